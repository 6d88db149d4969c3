"""Process points between and across the SKY130 corners, mixed from the kit's own corner deltas.

The kit's continuous models (libs.tech/combined/continuous) write every process parameter as

    .param NAME = {BASE + corner_factor * DELTA_c} [+ process_mc_factor * MC_PR_SWITCH * ...]

in parameters_fet_c.spice (c = tt ss ff sf fs, DELTA_tt = 0) and parameters_res_c.spice
(c = nom high low, DELTA_nom = 0). A process point x sets each parameter to

    NAME(x) = BASE + sum_c w_g(c) * DELTA_c(NAME)

where g is the parameter's group and w_g the point's weights for that group:

| group | parameters (fet file unless named) |
|---|---|
| nvth  | sw_vth0 of every nfet |
| nmob  | sw_u0 and sw_vsat of every nfet |
| pvth  | sw_vth0 of every pfet |
| pmob  | sw_u0 and sw_vsat of every pfet |
| fet   | the rest of the fet file (oxide, critical dimensions, junctions) |
| res   | the whole res file (res_high_po sheet, heads, other resistors and wires) |

The kit's models_fet.spice carries the lines that would read sw_u0 and sw_vsat (mulu0, mulvsat) as
comments: in this kit the nmob and pmob groups move nothing (records/processpoints: the mobility
points give tt's figures to every digit).

A point names weights for `fet` (which every fet group takes unless the point names that group
too) and for `res`. The cap file and everything else in the header stay tt's, as do the bipolar
and special-cell corners (corners/tt.spice): the sensor's npn is typical at every point.

`header(point, tt_header_text, folder)` writes the point's two parameter files into `folder` and
returns tt's header with its two parameter includes replaced by them; any other line (models,
seed, mismatch switch) is kept. `shifts(point)` gives the point's coordinates in the terms of
the calibration law: dVthn and dVthp in mV (nfet_01v8 and pfet_01v8 vth0 shifts), dun and dup
(relative u0 shifts of the same devices) and dRs (relative shift of the res_high_po sheet).
"""
import os
import re
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CONTINUOUS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous"
FET_CORNERS = ("ss", "ff", "sf", "fs")
RES_CORNERS = ("high", "low")
GROUPS = ("nvth", "nmob", "pvth", "pmob", "fet")

# .param NAME = {BASE+corner_factor*DELTA} TAIL
_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}(.*)$")


class PointError(ValueError):
    """A process point or a kit file that cannot give a header."""


def _read(path):
    if not path.is_file():
        raise PointError(f"missing kit file {path}")
    params = {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith(".param"):
            continue
        m = _PARAM.match(line.strip())
        if not m:
            raise PointError(f"{path.name}:{n}: not of the form {{BASE+corner_factor*DELTA}}: {line}")
        params[m[1]] = (float(m[2]), float(m[3]), m[4])
    if not params:
        raise PointError(f"{path.name} holds no parameters")
    return params


def kit(kind, corner):
    """{name: (base, delta, tail)} of parameters_KIND_CORNER.spice (kind fet or res)."""
    return _read(CONTINUOUS / f"parameters_{kind}_{corner}.spice")


def group_of(name):
    """The group of a fet-file parameter."""
    is_n = "nfet" in name or name == "sw_vth0_nat_v5"
    is_p = "pfet" in name
    if name.startswith("sw_vth0_"):
        if is_n:
            return "nvth"
        if is_p:
            return "pvth"
    if name.startswith(("sw_u0_", "sw_vsat_")):
        if is_n:
            return "nmob"
        if is_p:
            return "pmob"
    return "fet"


class Point:
    """A process point: a name and its weights on the corner deltas.

    weights = {"fet": {"ss": 0.5}, "res": {"high": 1.0}, "nmob": {"ff": 1.0}, ...}; a group
    that the point does not name takes the weights of "fet"; missing corners weigh 0.
    """

    def __init__(self, name, weights):
        if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name or ""):
            raise PointError(f"point name {name!r}: letters, digits and _.+- only")
        self.name = name
        self.weights = {}
        for group, w in weights.items():
            corners = RES_CORNERS if group == "res" else FET_CORNERS
            if group not in GROUPS + ("res",):
                raise PointError(f"point {name}: unknown group {group!r}")
            for c, v in w.items():
                if c not in corners:
                    raise PointError(f"point {name}: group {group} has no corner {c!r}")
                if not isinstance(v, (int, float)) or v != v:
                    raise PointError(f"point {name}: weight {c}={v!r} is not a number")
            self.weights[group] = {c: float(w.get(c, 0.0)) for c in corners}

    def w(self, group):
        if group in self.weights:
            return self.weights[group]
        if group == "res":
            return {c: 0.0 for c in RES_CORNERS}
        return self.weights.get("fet", {c: 0.0 for c in FET_CORNERS})

    def __repr__(self):
        return f"Point({self.name!r}, {self.weights!r})"


def _mixed(kind, point):
    corners = RES_CORNERS if kind == "res" else FET_CORNERS
    nominal = kit(kind, "nom" if kind == "res" else "tt")
    deltas = {c: kit(kind, c) for c in corners}
    values = {}
    for name, (base, d0, tail) in nominal.items():
        if d0 != 0.0:
            raise PointError(f"the nominal {kind} file moves {name} by {d0}")
        group = "res" if kind == "res" else group_of(name)
        w = point.w(group)
        total = base
        for c in corners:
            if name not in deltas[c]:
                raise PointError(f"parameters_{kind}_{c}.spice has no {name}")
            b, d, _ = deltas[c][name]
            if b != base:
                raise PointError(f"{name}: base {b} in {c}, {base} in the nominal file")
            total += w[c] * d
        values[name] = (total, tail)
    return values


def parameter_text(kind, point):
    """The point's parameters_KIND file (kind fet or res) as text."""
    lines = [f"* process point {point.name}: {kind} parameters mixed from the kit's corner deltas",
             f"* by benches/processpoint.py, weights {point.weights}"]
    for name, (value, tail) in _mixed(kind, point).items():
        lines.append(f".param {name} = {{{value!r}}}{tail}")
    return "\n".join(lines) + "\n"


def shifts(point):
    """The point's coordinates for the calibration law (see the module's docstring)."""
    fet = _mixed("fet", point)
    res = _mixed("res", point)
    base_rs = kit("res", "nom")["sw_sky130_fd_pr__res_high_po_rs"][0]
    return {
        "dvthn_mv": 1000 * fet["sw_vth0_sky130_fd_pr__nfet_01v8"][0],
        "dvthp_mv": 1000 * fet["sw_vth0_sky130_fd_pr__pfet_01v8"][0],
        "dun": fet["sw_u0_sky130_fd_pr__nfet_01v8"][0] - 1.0,
        "dup": fet["sw_u0_sky130_fd_pr__pfet_01v8"][0] - 1.0,
        "drs": res["sw_sky130_fd_pr__res_high_po_rs"][0] / base_rs - 1.0,
    }


_FET_INC = re.compile(r"^\.include\s+\S*continuous/parameters_fet_tt\.spice\s*$", re.M)
_RES_INC = re.compile(r"^\.include\s+\S*continuous/parameters_res_nom\.spice\s*$", re.M)


def header(point, tt_header, folder):
    """tt's header text with its fet and res parameter includes replaced by the point's files,
    written into folder. The header must be tt's: exactly one include of each nominal file."""
    for pattern, what in ((_FET_INC, "parameters_fet_tt"), (_RES_INC, "parameters_res_nom")):
        if len(pattern.findall(tt_header)) != 1:
            raise PointError(f"the header does not include {what}.spice exactly once: not tt's header")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    fet = folder / f"point_{point.name}_fet.spice"
    res = folder / f"point_{point.name}_res.spice"
    fet.write_text(parameter_text("fet", point))
    res.write_text(parameter_text("res", point))
    text = _FET_INC.sub(f".include {fet}", tt_header)
    text = _RES_INC.sub(f".include {res}", text)
    return f"* process point {point.name}\n" + text


def corner_point(name):
    """The five corners and the sheet's high and low as points (tt = no weight)."""
    table = {"tt": {}, "ss": {"fet": {"ss": 1}}, "ff": {"fet": {"ff": 1}}, "sf": {"fet": {"sf": 1}},
             "fs": {"fet": {"fs": 1}}}
    if name not in table:
        raise PointError(f"no corner {name!r}")
    return Point(name, table[name])


# ---- the set of process points that the record and the CI bench share ---------------------------------
#
# Every point is calibrated at its own supply and temperature (start-up) and its drift swept at that
# supply. The box: fet weights on the diamond |a| + |b| <= 1 spanned by the ss-ff axis (a > 0 towards
# ss) and the fs-sf axis (b > 0 towards fs), and a sheet weight s in [-1, 1] (s > 0 towards res high).
# A Latin hypercube over the square (p, q) in [-1, 1]^2, mapped onto the diamond by a = (p + q) / 2,
# b = (p - q) / 2 (so |a| + |b| = max(|p|, |q|)), and over s, with a fixed seed.

LHS_SEED = 20261225
LHS_POINTS = 24
CAL_VDD = 1.8      # V, the calibration supply of the box's points
CAL_TEMP = 27.0    # C, their calibration temperature
# the lock's five corners: process, passives, supply, temperature
LOCK = {"tt": ("tt", None, 1.8, 27.0), "ss": ("ss", "high", 1.5, -40.0), "ff": ("ff", "low", 1.95, 85.0),
        "sf": ("sf", None, 1.5, 85.0), "fs": ("fs", None, 1.95, -40.0)}
# passives against transistors, at the transistor corner's supply and temperature
CROSSINGS = {"ss_rlow": ("ss", "low"), "ff_rhigh": ("ff", "high"), "sf_rhigh": ("sf", "high"), "fs_rlow": ("fs", "low")}
# The points that the CI bench runs, spread over the box: the fs corner, two passives crossings and five
# box points near its far ends (lhs09 towards sf with res high, lhs19 towards fs with res low, lhs18
# towards ss with res high, lhs14 towards ff with res high, lhs17 between ff and fs with res low).
CI_POINTS = ("fs", "ss_rlow", "ff_rhigh", "lhs09", "lhs19", "lhs18", "lhs14", "lhs17")


# The points that the mismatch samples run (each sample: start-up, the latched code, the fine tap sweep)
MISMATCH_POINTS = ("tt", "ss27", "fs27")


class SetPoint:
    """A point of the set: the mixed process point, its group, its supply and its temperature."""

    def __init__(self, point, group, vdd=CAL_VDD, temp=CAL_TEMP):
        self.point, self.group, self.vdd, self.temp = point, group, float(vdd), float(temp)
        self.name = point.name

    def __repr__(self):
        return f"SetPoint({self.point!r}, {self.group!r}, {self.vdd}, {self.temp})"


def latin_hypercube(n, dims, seed):
    """n points in [-1, 1]^dims, one in each of n equal strata of every axis (fixed seed)."""
    import random
    rnd = random.Random(seed)
    cols = []
    for _ in range(dims):
        strata = list(range(n))
        rnd.shuffle(strata)
        cols.append([-1 + 2 * (k + rnd.random()) / n for k in strata])
    return [tuple(c[i] for c in cols) for i in range(n)]


def box_weights(a, b, s):
    """Weights of a point of the box: a on ss (a > 0) or ff, b on fs (b > 0) or sf, s on res high or low."""
    if abs(a) + abs(b) > 1 + 1e-12 or abs(s) > 1 + 1e-12:
        raise PointError(f"({a}, {b}, {s}) lies outside the box")
    fet = {("ss" if a > 0 else "ff"): abs(a), ("fs" if b > 0 else "sf"): abs(b)}
    w = {"fet": {c: round(v, 4) for c, v in fet.items() if v}}
    if s:
        w["res"] = {("high" if s > 0 else "low"): round(abs(s), 4)}
    return w


def lock_point(name):
    process, res, vdd, temp = LOCK[name]
    w = {"fet": {process: 1}} if process != "tt" else {}
    if res:
        w["res"] = {res: 1}
    return Point(name, w), vdd, temp


def point_set(which="record"):
    """The named set: 'record' (every point), 'ci' (CI_POINTS) or 'mismatch' (MISMATCH_POINTS), in order."""
    pts = []
    for i, (p, q, s) in enumerate(latin_hypercube(LHS_POINTS, 3, LHS_SEED), 1):
        pts.append(SetPoint(Point(f"lhs{i:02d}", box_weights((p + q) / 2, (p - q) / 2, s)), "box"))
    # the mobilities alone, at the corners' largest deltas (fs and sf: nfet u0 -/+5 %, pfet u0 +/-10 %)
    for name, w in (("nmob_slow", {"nmob": {"fs": 1}}), ("nmob_fast", {"nmob": {"sf": 1}}),
                    ("pmob_fast", {"pmob": {"fs": 1}}), ("pmob_slow", {"pmob": {"sf": 1}})):
        pts.append(SetPoint(Point(name, w), "nmob" if name.startswith("n") else "pmob"))
    for name in LOCK:
        point, vdd, temp = lock_point(name)
        pts.append(SetPoint(point, "corner", vdd, temp))
    # the corners' processes and passives calibrated at 1.8 V and 27 C, as the box's points are
    for name in ("ss", "ff", "sf", "fs"):
        point, _, _ = lock_point(name)
        pts.append(SetPoint(Point(f"{name}27", point.weights), "corner27"))
    for name, (process, res) in CROSSINGS.items():
        _, _, vdd, temp = LOCK[process]
        pts.append(SetPoint(Point(name, {"fet": {process: 1}, "res": {res: 1}}), "crossing", vdd, temp))
    if which == "record":
        return pts
    if which == "mismatch":   # the mismatch samples' points: tt and two corners' processes at 1.8 V, 27 C
        by_name = {p.name: p for p in pts}
        return [by_name[n] for n in MISMATCH_POINTS]
    if which == "ci":
        by_name = {p.name: p for p in pts}
        return [by_name[n] for n in CI_POINTS]
    raise PointError(f"no point set {which!r}: record, ci or mismatch")

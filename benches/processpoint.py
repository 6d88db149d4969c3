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

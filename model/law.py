"""The calibration law: b*, the sensor's margins and the V of drift against body bias, over process.

A process point x is written by its shifts from tt (benches/processpoint.py, shifts): dVthn and dVthp
(mV, vth0 of nfet_01v8 and pfet_01v8; the pfet's is negative, +37 mV at fs is a faster pfet), dun and
dup (relative u0 of the same devices) and dRs (relative res_high_po sheet). The record
(records/processpoints, benches/points.py) measures at each point of its set b* (the body bias of
least drift, at 27 C, from a fine tap sweep), the margins VS - THk just before the latch, the drift at
every code and each tap's voltage. This module fits, by least squares:

    b*(x)       = b0 + a_n dVthn + a_p dVthp + a_r dRs [+ a_un dun + a_up dup] [+ quadratic terms]
    M_k(x)      = c_k + g_nk dVthn + g_pk dVthp + g_rk dRs [+ ...]          (M_k = VS - THk, k = 1..4)
    T_k(x)      = t_k + ...                                                 (tap k at 27 C, k = 0..4)
    code(x)     = #{k : M_k(x) > trip}                                  (trip: the comparators' decision)
    D(b; x)     = Dmin + s_l (b*(x) - b)   for b <= b*(x)
                = Dmin + s_r (b - b*(x))   for b >  b*(x)                   (box drift, ppm/C)

so that the code and the drift of any process point follow: the part latches code(x) and drifts
D(T_code(x); x). The trip is the margin at which the comparators decide, midway between the least margin
that decided above and the largest that decided below over the record's points (their margins are
sampled 1.5 us before the latch); a record where the two overlap fails.

The kit's continuous models leave the mobility out of its corners (models_fet.spice holds the
mulu0 and mulvsat lines that would read sw_u0 and sw_vsat as comments), so dun and dup move
nothing here: the record's mobility points fit them as zero, and the law is written without them. The slopes s_l, s_r come from every held sweep of the record within VSPAN of its
point's b* (a line through the origin of D - Dmin against the distance from b*), Dmin from the fine
sweeps' least drifts.

A fit needs at least DOF_MIN points more than its unknowns and finite numbers everywhere; a singular
set (a term that no point moves) fails. Every failure is a LawError, never a default.
"""
import csv
import json
import math
from pathlib import Path

COORDS = ("dvthn_mv", "dvthp_mv", "drs", "dun", "dup")
LINEAR = ("dvthn_mv", "dvthp_mv", "drs")
MOBILITY = ("dun", "dup")
QUADRATIC = ("dvthn_mv^2", "dvthp_mv^2", "drs^2", "dvthn_mv*dvthp_mv")
DOF_MIN = 3
VSPAN_MV = 100.0   # the V's slopes from held sweeps within this distance of b*
CODES = range(5)


class LawError(ValueError):
    """A fit that cannot be made, or an input that cannot be read."""


def term(name, x):
    """The value of one term at shifts x ('dvthn_mv', 'drs^2', 'dvthn_mv*dvthp_mv')."""
    if "*" in name:
        a, b = name.split("*")
        return term(a, x) * term(b, x)
    if name.endswith("^2"):
        return term(name[:-2], x) ** 2
    if name not in COORDS:
        raise LawError(f"no coordinate {name!r}")
    v = x[name]
    if not isinstance(v, (int, float)) or not math.isfinite(v):
        raise LawError(f"coordinate {name} = {v!r} is not a number")
    return float(v)


def solve(a, b):
    """Solve a x = b (a square) by Gaussian elimination with partial pivoting."""
    n = len(a)
    m = [list(row) + [rhs] for row, rhs in zip(a, b)]
    scale = max(abs(v) for row in a for v in row) or 1.0
    for c in range(n):
        p = max(range(c, n), key=lambda r: abs(m[r][c]))
        if abs(m[p][c]) < 1e-10 * scale:
            raise LawError("the fit is singular: a term that no point of the set moves, or two that move together")
        m[c], m[p] = m[p], m[c]
        for r in range(c + 1, n):
            f = m[r][c] / m[c][c]
            for k in range(c, n + 1):
                m[r][k] -= f * m[c][k]
    x = [0.0] * n
    for c in reversed(range(n)):
        x[c] = (m[c][n] - sum(m[c][k] * x[k] for k in range(c + 1, n))) / m[c][c]
    return x


class Fit:
    """y = intercept + sum coef[t] * term(t, x), with its residuals over the points it came from."""

    def __init__(self, target, intercept, coef, residuals=None):
        self.target, self.intercept, self.coef = target, float(intercept), dict(coef)
        self.residuals = dict(residuals or {})

    def __call__(self, x):
        return self.intercept + sum(c * term(t, x) for t, c in self.coef.items())

    @property
    def rms(self):
        r = list(self.residuals.values())
        return math.sqrt(sum(v * v for v in r) / len(r)) if r else float("nan")

    @property
    def worst(self):
        if not self.residuals:
            return ("", float("nan"))
        name = max(self.residuals, key=lambda k: abs(self.residuals[k]))
        return name, self.residuals[name]

    def equation(self, digits=3):
        text = f"{self.target} = {self.intercept:.{digits}g}"
        for t, c in self.coef.items():
            text += f" {'-' if c < 0 else '+'} {abs(c):.{digits}g} {t}"
        return text

    def to_dict(self):
        return {"target": self.target, "intercept": self.intercept, "coef": self.coef}

    @classmethod
    def from_dict(cls, d):
        return cls(d["target"], d["intercept"], d["coef"])


def fit(rows, target, terms):
    """Least-squares fit of rows[i][target] on the terms (plus an intercept). rows: dicts holding the
    coordinates, the target and 'point' (a name)."""
    terms = list(terms)
    n_unknown = len(terms) + 1
    if len(rows) < n_unknown + DOF_MIN:
        raise LawError(f"{target}: {len(rows)} points for {n_unknown} unknowns: at least {n_unknown + DOF_MIN} needed")
    xs, ys = [], []
    for r in rows:
        y = r.get(target)
        if not isinstance(y, (int, float)) or not math.isfinite(y):
            raise LawError(f"{target} at point {r.get('point')!r} is {y!r}, not a number")
        xs.append([1.0] + [term(t, r) for t in terms])
        ys.append(float(y))
    # columns scaled to a unit largest value, so that mV and relative shifts weigh alike
    scale = [max(abs(row[j]) for row in xs) or 1.0 for j in range(n_unknown)]
    z = [[row[j] / scale[j] for j in range(n_unknown)] for row in xs]
    ata = [[sum(zr[i] * zr[j] for zr in z) for j in range(n_unknown)] for i in range(n_unknown)]
    aty = [sum(zr[i] * y for zr, y in zip(z, ys)) for i in range(n_unknown)]
    beta = [b / s for b, s in zip(solve(ata, aty), scale)]
    f = Fit(target, beta[0], dict(zip(terms, beta[1:])))
    f.residuals = {r.get("point", str(i)): y - f(r) for i, (r, y) in enumerate(zip(rows, ys))}
    return f


# ---- the record's tables ----------------------------------------------------------------------------

POINT_COLUMNS = ("point", "group", "vdd_v", "temp_c", *COORDS, "code", "margin1_mv", "margin2_mv", "margin3_mv",
                 "margin4_mv", "margin_mv", "tc_cal_ppm", *[f"tc{k}_ppm" for k in CODES], *[f"tap{k}_mv" for k in CODES],
                 "best_code", "bstar_mv", "fine_min_ppm")
TEXT = ("point", "group")


def _number(text, where):
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise LawError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise LawError(f"{where}: {text!r} is not finite")
    return v


def _table(path, columns):
    """(path, [(line number, row), ...]) of a record's CSV (comment lines skipped) that holds every column."""
    path = Path(path)
    if not path.is_file():
        raise LawError(f"missing {path}")
    with open(path, newline="") as f:
        reader = csv.DictReader(l for l in f if not l.startswith("#"))
        missing = [c for c in columns if c not in (reader.fieldnames or [])]
        if missing:
            raise LawError(f"{path}: no column {', '.join(missing)}")
        return path, list(enumerate(reader, 2))


def read_points(path):
    """The record's per-point table (records/processpoints/TAG.csv): every column a number but the names."""
    path, table = _table(path, POINT_COLUMNS)
    rows = []
    for n, r in table:
        row = {c: r[c] for c in TEXT}
        for c in POINT_COLUMNS:
            if c not in TEXT:
                row[c] = _number(r[c], f"{path.name}:{n} {c}")
        if not row["point"]:
            raise LawError(f"{path.name}:{n}: a row without a point")
        rows.append(row)
    if not rows:
        raise LawError(f"{path}: no points")
    return rows


def read_sweeps(path):
    """The record's held sweeps (records/processpoints/TAG_sweep.csv): {point: [(tap_mv, tc_ppm), ...]}."""
    path, table = _table(path, ("point", "kind", "index", "tap_mv", "tc_ppm"))
    out = {}
    for n, r in table:
        if r["kind"] not in ("code", "node"):
            raise LawError(f"{path.name}:{n}: kind {r['kind']!r}")
        out.setdefault(r["point"], []).append((_number(r["tap_mv"], f"{path.name}:{n}"),
                                               _number(r["tc_ppm"], f"{path.name}:{n}")))
    if not out:
        raise LawError(f"{path}: no sweeps")
    return out


def calibration_set(rows):
    """The points calibrated at 1.8 V and 27 C (the box, the mobilities, the corners' processes, tt)."""
    return [r for r in rows if abs(r["vdd_v"] - 1.8) < 1e-9 and abs(r["temp_c"] - 27) < 1e-9]


# ---- the V ----------------------------------------------------------------------------------------------

def v_slopes(rows, sweeps, span=VSPAN_MV):
    """(s_l, s_r, n_l, n_r, rms): slopes of D - Dmin against b* - b (left) and b - b* (right), each a line
    through the origin over every held sweep within span of its point's b*."""
    sums = {"l": [0.0, 0.0, 0, 0.0], "r": [0.0, 0.0, 0, 0.0]}
    pairs = []
    for r in rows:
        if r["point"] not in sweeps:
            raise LawError(f"no held sweeps for point {r['point']}")
        for tap, tc in sweeps[r["point"]]:
            d = tap - r["bstar_mv"]
            if abs(d) > span or abs(d) < 1e-9:
                continue
            side = "l" if d < 0 else "r"
            s = sums[side]
            s[0] += abs(d) * (tc - r["fine_min_ppm"])
            s[1] += d * d
            s[2] += 1
            pairs.append((side, abs(d), tc - r["fine_min_ppm"]))
    for side in "lr":
        if sums[side][2] < DOF_MIN:
            raise LawError(f"the V's {'left' if side == 'l' else 'right'} side has {sums[side][2]} sweeps within {span} mV of b*")
    sl, sr = sums["l"][0] / sums["l"][1], sums["r"][0] / sums["r"][1]
    res = [y - (sl if side == "l" else sr) * d for side, d, y in pairs]
    return sl, sr, sums["l"][2], sums["r"][2], math.sqrt(sum(e * e for e in res) / len(res))


def trip_margin(rows):
    """The margin at which the comparators decide: midway between the least margin of a comparator
    that decided above (k <= code) and the largest of one that decided below, over the points."""
    above = [r[f"margin{k}_mv"] for r in rows for k in range(1, 5) if k <= r["code"]]
    below = [r[f"margin{k}_mv"] for r in rows for k in range(1, 5) if k > r["code"]]
    if not above or not below:
        raise LawError("the record's comparators never decided both ways")
    if max(below) >= min(above):
        raise LawError(f"a comparator decided below at {max(below):+.2f} mV and another above at {min(above):+.2f} mV")
    return (max(below) + min(above)) / 2


class Law:
    """b*, the four margins, the five taps and the V, each a Fit; Dmin's fit too."""

    def __init__(self, bstar, margins, taps, dmin, s_left, s_right, trip_mv=0.0):
        self.bstar, self.margins, self.taps, self.dmin = bstar, list(margins), list(taps), dmin
        self.s_left, self.s_right, self.trip_mv = float(s_left), float(s_right), float(trip_mv)
        if len(self.margins) != 4 or len(self.taps) != 5:
            raise LawError("a law needs four margins and five taps")
        if not (self.s_left > 0 and self.s_right > 0):
            raise LawError(f"the V's slopes {self.s_left}, {self.s_right} are not both positive")

    def code(self, x, e_vs_mv=0.0):
        """The latched code: the count of positive margins (a VS error e_vs_mv moves all four)."""
        return sum(m(x) + e_vs_mv > self.trip_mv for m in self.margins)

    def drift(self, b_mv, x, e_bstar_mv=0.0):
        """D(b; x), ppm/C, with b* moved by e_bstar_mv (the core's mismatch)."""
        d = b_mv - (self.bstar(x) + e_bstar_mv)
        return max(self.dmin(x), 0.0) + (self.s_right * d if d > 0 else -self.s_left * d)

    def code_drift(self, code, x, e_bstar_mv=0.0):
        return self.drift(self.taps[code](x), x, e_bstar_mv)

    def to_dict(self):
        return {"bstar": self.bstar.to_dict(), "margins": [m.to_dict() for m in self.margins],
                "taps": [t.to_dict() for t in self.taps], "dmin": self.dmin.to_dict(),
                "s_left": self.s_left, "s_right": self.s_right, "trip_mv": self.trip_mv}

    @classmethod
    def from_dict(cls, d):
        try:
            return cls(Fit.from_dict(d["bstar"]), [Fit.from_dict(m) for m in d["margins"]],
                       [Fit.from_dict(t) for t in d["taps"]], Fit.from_dict(d["dmin"]), d["s_left"], d["s_right"],
                       d["trip_mv"])
        except (KeyError, TypeError) as e:
            raise LawError(f"a law file without {e}") from None


def fit_law(rows, sweeps, bstar_terms=LINEAR, sensor_terms=LINEAR):
    """The law from the record's calibration set (1.8 V, 27 C)."""
    cal = calibration_set(rows)
    bstar = fit(cal, "bstar_mv", bstar_terms)
    margins = [fit(cal, f"margin{k}_mv", sensor_terms) for k in range(1, 5)]
    taps = [fit(cal, f"tap{k}_mv", LINEAR) for k in CODES]
    dmin = fit(cal, "fine_min_ppm", LINEAR)
    sl, sr, _, _, _ = v_slopes(cal, sweeps)
    return Law(bstar, margins, taps, dmin, sl, sr, trip_margin(rows))


def save(law, path):
    Path(path).write_text(json.dumps(law.to_dict(), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LawError(f"missing {path}")
    try:
        return Law.from_dict(json.loads(path.read_text()))
    except json.JSONDecodeError as e:
        raise LawError(f"{path}: {e}") from None

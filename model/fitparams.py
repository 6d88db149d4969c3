"""Fits of the model's parameters (model/refmodel.py) to block-simulation data at one corner.

Each fit takes plain lists (the bench reads them from ngspice's tables) and returns a parameter
object of model/refmodel.py, with its fit residual:

  fit_nfet_table  rows (T, VDS, VGS, VB, ID) of one nfet geometry -> NfetTable: at each temperature,
                least squares on ln ID (Levenberg-Marquardt) over the currents, body biases and
                drain voltages that one role of the geometry works at with the body on the code's
                tap (nfet_windows; the drain's terms sigma and sigma2)
  fit_pfet_table  rows (T, VSG, ID) of a pfet unit's diode -> PfetTable, the same way over the
                diode's currents (PFET_WINDOWS: the pair unit for PG and PT, the single for PX)
  copy_gain     the copy block's gains against VSD -> CopyGain (tabulated, interpolated)
  fit_resistor  (T, R) of one unit -> Resistor; linear least squares on R0 (1 + tc1 dT + tc2 dT^2)
  fit_gain      (T, g) -> Gain, the same quadratic
  fit_tap       rows (T, I_PG, V) of one tap -> Tap; least squares on ln V
  fit_junction  rows (T, V, J) -> Junction; least squares on ln J where the junction conducts
                above the simulator's conductance floor (J_FLOOR)

Pure Python (standard library). Every input is checked: too few points, a non-number, a
non-positive current or resistance is a FitError, never a silent default.
"""
import math

import refmodel as rm


class FitError(ValueError):
    """The data cannot give the parameters."""


def _rows(rows, width, what):
    out = []
    for k, row in enumerate(rows):
        try:
            vals = [float(x) for x in row]
        except (TypeError, ValueError):
            raise FitError(f"{what}: row {k} is not numbers: {row!r}") from None
        if len(vals) != width:
            raise FitError(f"{what}: row {k} has {len(vals)} values, not {width}")
        if not all(math.isfinite(v) for v in vals):
            raise FitError(f"{what}: row {k} is not finite: {row!r}")
        out.append(vals)
    return out


def solve_linear(a, b):
    """Solve a x = b (Gaussian elimination with partial pivoting)."""
    n = len(b)
    m = [list(map(float, a[i])) + [float(b[i])] for i in range(n)]
    for col in range(n):
        piv = max(range(col, n), key=lambda r: abs(m[r][col]))
        if abs(m[piv][col]) < 1e-300:
            raise FitError("singular system: the data do not determine every parameter")
        m[col], m[piv] = m[piv], m[col]
        for r in range(col + 1, n):
            f = m[r][col] / m[col][col]
            if f:
                for c in range(col, n + 1):
                    m[r][c] -= f * m[col][c]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        x[r] = (m[r][n] - sum(m[r][c] * x[c] for c in range(r + 1, n))) / m[r][r]
    return x


def least_squares(residuals, p0, steps, iterations=100, tol=1e-10):
    """Levenberg-Marquardt: minimise sum(residuals(p)^2) from p0; steps are the finite-difference
    steps of each parameter. Returns (p, rms). residuals may raise ValueError for a bad p."""
    p = list(p0)
    r = residuals(p)
    cost = sum(x * x for x in r)
    lam = 1e-3
    done = False
    for _ in range(iterations):
        cols = []
        for j, h in enumerate(steps):
            q = list(p)
            q[j] += h
            try:
                rq = residuals(q)
            except ValueError:
                h = -h
                q[j] = p[j] + h
                rq = residuals(q)
            cols.append([(b - a) / h for a, b in zip(r, rq)])
        n = len(p)
        jtj = [[sum(cols[i][k] * cols[j][k] for k in range(len(r))) for j in range(n)] for i in range(n)]
        jtr = [sum(cols[i][k] * r[k] for k in range(len(r))) for i in range(n)]
        improved = False
        while lam < 1e12:
            a = [[jtj[i][j] + (lam * jtj[i][i] if i == j else 0.0) for j in range(n)] for i in range(n)]
            try:
                d = solve_linear(a, [-g for g in jtr])
                q = [pi + di for pi, di in zip(p, d)]
                rq = residuals(q)
            except (ValueError, OverflowError, ZeroDivisionError):
                lam *= 10
                continue
            cq = sum(x * x for x in rq)
            if cq < cost:
                done = cost - cq < tol * max(cost, 1e-30)
                p, r, cost = q, rq, cq
                lam = max(lam / 10, 1e-12)
                improved = True
                break
            lam *= 10
        if not improved or done:
            break
    return p, math.sqrt(cost / len(r))


def _polyfit(xs, ys, degree):
    """Least-squares polynomial coefficients c0..c_degree."""
    n = degree + 1
    if len(xs) < n:
        raise FitError(f"{len(xs)} points cannot fit a polynomial of degree {degree}")
    a = [[sum(x ** (i + j) for x in xs) for j in range(n)] for i in range(n)]
    b = [sum(y * x ** i for x, y in zip(xs, ys)) for i in range(n)]
    return solve_linear(a, b)


def fit_quadratic_tc(temps, values, what):
    """values = v0 (1 + c1 (T - 27) + c2 (T - 27)^2): returns v0, c1, c2 and the largest relative error."""
    rows = _rows(zip(temps, values), 2, what)
    if len({t for t, _ in rows}) < 3:
        raise FitError(f"{what}: fewer than three temperatures")
    if any(v <= 0 for _, v in rows):
        raise FitError(f"{what}: a value is not positive")
    c0, c1, c2 = _polyfit([t - 27.0 for t, _ in rows], [v for _, v in rows], 2)
    err = max(abs(c0 + c1 * (t - 27) + c2 * (t - 27) ** 2 - v) / v for t, v in rows)
    return c0, c1 / c0, c2 / c0, err


def fit_resistor(temps, resistances):
    r0, tc1, tc2, err = fit_quadratic_tc(temps, resistances, "resistor")
    return rm.Resistor(r0=r0, tc1=tc1, tc2=tc2), err


def fit_gain(temps, gains):
    g0, g1, g2, err = fit_quadratic_tc(temps, gains, "gain")
    return rm.Gain(g0=g0, g1=g1, g2=g2), err


# V: the blocks' forward body bias ends here (benches/model_blocks.py VB_SWEEP); a tap above it (code 4
# at some corners, up to 0.33 V) takes the window of a tap at 0.3 V.
VB_TOP = 0.3


def nfet_windows(vb):
    """Which currents, body biases (VB) and drain voltages (VDS) of the block data each fit uses,
    with the body on a tap at vb (the code's tap at 27 C): the range each role works in over
    -40..85 C. One compact law over every code's body bias and both M1's and an M2 unit's current
    left errors of 1 to 2 % at the operating points that changed with temperature
    (docs/design-notes.md, Model), so each role gets its own fit around its own bias.

    unit: M1 and M4, 0.85 to 1.1 uA, source on VSS, drain 0.12 to 0.17 V; unit_m2: one M2 unit, 0.1
    to 0.125 uA, source S 0.06 to 0.08 V above VSS, drain 0.12 to 0.17 V above S; stack: M3B, its
    source on VSS, 0.85 to 1 uA; stack_a: M3A, its source (MID) 0.45 to 0.57 V up (one fit over both
    body biases left C 0.6 mV off at fs, -40 C); share: MX, about 1 to 65 nA, drain
    0.22 to 0.34 V; trim: MT (W=9), 0.2 to 0.23 uA, drain 0.18 to 0.21 V; casc: the cascodes over M1, M4
    (1 uA), the M2 units (0.1 uA) and MT, their sources 0.12 to 0.23 V above VSS, VDS 0.3 to 0.9 V;
    casc_x: MCX (nA), its source 0.22 to 0.34 V up. Each window holds at least three of the block's
    body-bias steps (0.05 V) at every tap and three of its drain voltages.
    Tuple: (I low, I high, VB low, VB high, VDS low, VDS high); the VDS ends are included."""
    vb = min(vb, VB_TOP)
    return {"unit": (3e-7, 3e-6, vb - 0.12, vb + 0.12, 0.1, 0.2),
            "unit_m2": (3e-8, 4e-7, vb - 0.2, vb + 0.05, 0.1, 0.2),
            "stack": (3e-7, 3e-6, vb - 0.12, vb + 0.12, 0.0, 2.0),
            "stack_a": (3e-7, 3e-6, vb - 0.65, vb - 0.35, 0.0, 2.0),
            "share": (2e-11, 2e-7, vb - 0.12, vb + 0.12, 0.2, 0.4),
            "trim": (5e-8, 1e-6, vb - 0.12, vb + 0.12, 0.15, 0.3),
            "casc": (5e-8, 3e-6, vb - 0.3, vb - 0.05, 0.3, 0.9),
            "casc_x": (2e-11, 2e-7, vb - 0.4, vb - 0.15, 0.3, 0.9)}


# Which block geometry each fitted role is (benches/model_blocks.py GEOMETRIES).
ROLE_GEOMETRY = {"unit": "unit", "unit_m2": "unit", "stack": "stack", "stack_a": "stack", "share": "share", "trim": "trim",
                 "casc": "cascode", "casc_x": "cascode"}

# The pfet diodes' fits, currents (A): the pair unit as PG's units (0.95 uA) and PT (0.22 uA); the
# single unit as PX (MX's share, about 1 to 65 nA).
PFET_WINDOWS = {"pfet": (3e-8, 3e-6), "pfet_x": (3e-10, 1e-7)}
PFET_WINDOW = (1e-9, 3e-6)   # fit_pfet_table's default window: the diode currents of both units
# Points a temperature above which a fit takes every k-th one (the rows' order): the fit's time.
FIT_POINTS = 240


def _fit_table(data, select, model, residual, start, steps, what):
    """One least-squares fit at each temperature of data; returns {T: fitted object}, worst rms and
    the parameters of the last temperature."""
    temps = sorted({r[0] for r in data})
    if len(temps) < 2:
        raise FitError(f"{what}: {len(temps)} temperature(s)")
    entries, worst = {}, 0.0
    for t in temps:
        pts = [r for r in data if r[0] == t and select(r)]
        if len(pts) < 20:
            raise FitError(f"{what} at {t} C: {len(pts)} points in the window: too few to fit")
        pts = pts[::-(-len(pts) // FIT_POINTS)]
        def residuals(q, pts=pts, t=t):
            m = model(q)
            return [residual(m, r, t) for r in pts]
        p, rms = least_squares(residuals, start, steps)
        entries[t] = model(p)
        worst = max(worst, rms * entries[t].n * rm.thermal_voltage(t))
        start = p
    return entries, worst


def fit_nfet_table(rows, window, diode=False):
    """An NfetTable from rows (T, VDS, VGS, VB, ID): one fit of VTH, n, I_spec, gamma, phi and (not
    for a diode) the drain's terms sigma and sigma2 at each temperature, over window = (i_lo, i_hi, vb_lo, vb_hi,
    vds_lo, vds_hi). Returns (table, worst rms error in VGS, V)."""
    i_lo, i_hi, vb_lo, vb_hi, vds_lo, vds_hi = window
    data = _rows(rows, 5, "nfet")
    if len({round(r[3], 6) for r in data if vb_lo < r[3] < vb_hi}) < 3:
        raise FitError(f"nfet: fewer than three body biases in the window {window}")
    if not diode and len({round(r[1], 6) for r in data if vds_lo - 1e-9 <= r[1] <= vds_hi + 1e-9}) < 3:
        raise FitError(f"nfet: fewer than three drain voltages in the window {window}: no drain terms")

    def model(p):
        return rm.Nfet(vth0=p[0], kvt=0.0, n=p[1], ispec0=math.exp(p[2]), xmu=0.0, gamma=p[3], phi=p[4],
                       sigma=0.0 if diode else p[5], sigma2=0.0 if diode else p[6])

    def residual(m, r, t):
        _, vds, vgs, vb, i = r
        return math.log(m.current(vgs, -vb, t, None if diode else vds)) - math.log(i)

    def select(r):
        return i_lo < r[4] < i_hi and vb_lo < r[3] < vb_hi and (diode or vds_lo - 1e-9 <= r[1] <= vds_hi + 1e-9)

    start = [0.55, 1.45, math.log(5e-6), 0.45, 0.9] + ([] if diode else [0.0, 0.0])
    entries, worst = _fit_table(data, select, model, residual, start, [1e-5] * len(start), "nfet")
    return rm.NfetTable(entries), worst


def fit_pfet_table(rows, window=PFET_WINDOW):
    """A PfetTable from rows (T, VSG, ID) of the unit's diode: |VTH|, n and I_spec at each temperature
    over the currents window = (i_lo, i_hi). Returns (table, worst rms error in VSG, V)."""
    i_lo, i_hi = window
    data = _rows(rows, 3, "pfet")

    def model(p):
        return rm.Pfet(vth0=p[0], n=p[1], ispec0=math.exp(p[2]))

    def residual(m, r, t):
        return math.log(m.current(r[1], t)) - math.log(r[2])

    entries, worst = _fit_table(data, lambda r: i_lo < r[2] < i_hi, model, residual,
                                [0.9, 1.4, math.log(1e-6)], [1e-5] * 3, "pfet")
    return rm.PfetTable(entries), worst


def copy_gain(copy):
    """CopyGain from {T: [(VSD, gain)]} (benches/model_blocks.py read_copy)."""
    if not isinstance(copy, dict) or len(copy) < 2:
        raise FitError("copy: fewer than two temperatures")
    try:
        return rm.CopyGain({t: _rows(pts, 2, f"copy at {t} C") for t, pts in copy.items()})
    except rm.ModelError as e:
        raise FitError(str(e)) from None


def fit_tap(rows, iref=1.9e-6):
    """Tap parameters from rows (T, I_PG, V) of one tap."""
    data = _rows(rows, 3, "tap")
    if len(data) < 6:
        raise FitError(f"tap: {len(data)} points")
    if any(i <= 0 for _, i, _ in data):
        raise FitError("tap: a current is not positive")
    if all(abs(v) < 1e-6 for _, _, v in data):
        return rm.Tap(rho0=0.0, a1=0.0, a2=0.0, beta=1.0, iref=iref), 0.0
    if any(v <= 0 for _, _, v in data):
        raise FitError("tap: a voltage is not positive")

    def model(p):
        return rm.Tap(rho0=math.exp(p[0]), a1=p[1], a2=p[2], beta=p[3], iref=iref)

    def residuals(p):
        m = model(p)
        return [math.log(m.v(t, i)) - math.log(v) for t, i, v in data]

    v27 = sorted(data, key=lambda r: abs(r[0] - 27) + abs(r[1] - iref) * 1e6)[0]
    p, rms = least_squares(residuals, [math.log(v27[2] / iref), 0.0, 0.0, 1.0], [1e-6, 1e-8, 1e-10, 1e-6])
    return model(p), rms


# A/um2: below this the block's junction current is the simulator's minimum conductance across the
# junction (gmin), linear in V, not the diode: at -40 C the whole 0..0.4 V sweep lies there. Fitting
# those points bent the law (a factor 2 at 85 C); they carry under 0.01 % of I2 on S's 46 um2.
J_FLOOR = 1e-12


def fit_junction(rows, v_lo=0.1, j_floor=J_FLOOR):
    """Junction parameters from rows (T, V, J) where V > v_lo and J > j_floor."""
    data = [r for r in _rows(rows, 3, "junction") if r[1] > v_lo and r[2] > j_floor]
    if len(data) < 6 or len({r[0] for r in data}) < 2:
        raise FitError(f"junction: {len(data)} conducting points")

    def model(p):
        return rm.Junction(js0=math.exp(p[0]), eg=p[1], nj=p[2])

    def residuals(p):
        m = model(p)
        return [math.log(m.density(v, t)) - math.log(j) for t, v, j in data]

    p, rms = least_squares(residuals, [math.log(1e-17), 1.1, 1.0], [1e-5, 1e-5, 1e-5])
    return model(p), rms


def fit_core(blocks, area_s, code, vdd):
    """CoreParams from the block data of one corner for the body on tap `code`, and a report of each
    fit's residual.

    blocks: {"unit"/"stack"/"share"/"trim"/"cascode": rows (T, VDS, VGS, VB, ID), "pfet" (the pair
    unit's diode), "pfet_x" (the single unit's): rows (T, VSG, ID), "copy": {T: [(VSD, gain)]}, "junction": rows (T, V, J), "res": (temps, ohms), "ladder": rows (T, I_PG,
    [T1..T4]), "gains": (temps, {"pg", "px", "pt": [g]})}; vdd the corner's supply (V)."""
    need = ["unit", "stack", "share", "trim", "cascode", "pfet", "pfet_x", "copy", "junction", "res", "ladder", "gains"]
    missing = [k for k in need if k not in blocks]
    if missing:
        raise FitError(f"block data missing: {', '.join(missing)}")
    if code not in range(5):
        raise FitError(f"code {code!r} is not 0..4")
    parts, report = {}, {}
    parts["res"], report["res_fit"] = fit_resistor(*blocks["res"])
    temps, gains = blocks["gains"]
    for name in ("pg", "px", "pt"):
        if name not in gains:
            raise FitError(f"no gain for input {name}")
        parts[f"gain_{name}"], report[f"gain_{name}_fit"] = fit_gain(temps, gains[name])
    parts["junction"], report["junction_fit"] = fit_junction(blocks["junction"])
    ladder = _rows([(t, i, *v) for t, i, v in blocks["ladder"]], 6, "ladder")
    taps = [fit_tap([(t, i, 0.0) for t, i, *_ in ladder])[0]]
    for k in range(4):
        tap, rms = fit_tap([(r[0], r[1], r[2 + k]) for r in ladder])
        taps.append(tap)
        report[f"tap{k + 1}_fit"] = rms
    windows = nfet_windows(taps[code].v(27.0, taps[code].iref))
    for name, geometry in ROLE_GEOMETRY.items():
        table, rms_v = fit_nfet_table(blocks[geometry], windows[name], diode=(geometry == "stack"))
        parts[name] = table
        report[f"{name}_fit_mv"] = rms_v * 1e3
    for name, window in PFET_WINDOWS.items():
        parts[name], rms_v = fit_pfet_table(blocks[name], window)
        report[f"{name}_fit_mv"] = rms_v * 1e3
    parts["copy"] = copy_gain(blocks["copy"])
    try:
        return rm.CoreParams(taps=taps, area_s=area_s, vdd=vdd, **parts), report
    except rm.ModelError as e:
        raise FitError(str(e)) from None

"""Block simulations that give the Python model (model/refmodel.py) its parameters at one corner.

Each is a short .dc run of one block through the corner's models ($SIGNOFF_HEADER) and the cells'
netlists ($SIGNOFF_NETLIST), at the corner's supply, from -40 to 85 C in 5 C steps:

  nfet_<geometry>  one device of each core geometry as the layout draws it, each finger a kit
                   nfet_01v8 of nf=1 (as Magic extracts them), in a well of its own: gate swept
                   0.1..0.9 V in 5 mV steps, body (a forward bias up to 0.3 V, a reverse bias down
                   to -0.35 V, -0.6 V for the stack) in 0.05 V steps; drain at each of DRAINS (around what the cascodes
                   hold, 0.12 to 0.34 V; 0.3 to 0.9 V for the cascode itself), or on the gate for
                   the stack's diode. Columns: VGS, VB, ID; one table a drain voltage.
  pfet_<unit>      a pfet mirror unit as a diode, source and body together: VSG swept 0.4..1.8 V
                   in 5 mV steps. pair: the PG unit, two W=40 L=4 pfets in series, the upper one's
                   source on VDD (PG's and PT's diodes); single: one W=20 L=4 pfet (PX's diode).
                   Columns: VG, ID.
  copy             PG's diode of two pair units fed by a bench current source at 1.9 uA and one more
                   pair unit whose gates are on it, its drain swept over VSD 0.1..1.6 V in 25 mV
                   steps: the copy gain I_copy / (1.9 uA / 2) against VSD (MP1A/B into C, MR3 into R3).
  junction         one M2 unit (W=40 nf=2) with gate, drain and source at 0 and its body swept
                   0..0.4 V; the current of its drain alone, the inner diffusion between the two
                   gates (gate edges only, no field edge), per um2: the n+ that S is made of.
  res              one res_high_po unit (W=0.69 L=78) with 0.5 V across it, temperature 5 C steps.
  ladder           the ladder cell fed by a PG diode of two pair units from a bench current
                   source swept 1.0..3.2 uA: T1..T4 against the current.
  outmirror_<in>   the output mirror cell with each input on its diode as the core draws it (PG:
                   two pair units, PX: one single unit, PT: one pair unit) fed alone by a bench
                   current source, IOUT into 0.9 V: the copy gain IOUT / (weight x input current)
                   against temperature.

Bench sources stand only in these parameter runs, never in the circuit that the model is compared
with. Everything is written in the bench's run folder; no results are kept between benches.
"""
import re
from pathlib import Path

import wholecircuit as wc

TEMPS = tuple(-40.0 + 5 * k for k in range(26))     # the drift sweep's points
VGS_SWEEP = (0.1, 0.9, 0.005)
VB_SWEEP = (-0.35, 0.3, 0.05)
VDS = 0.15
IPG_SWEEP = (1.0e-6, 3.2e-6, 0.2e-6)

# name: (W of one finger, fingers, L, diode)  (cells/core.sch; layout/core.tcl draws each finger as
# a device of its own). The kit's fs and sf corner cards shift a W=40 nf=2 instance differently from
# two W=20 ones (0.3 to 0.5 % in current), so the blocks simulate the fingers as drawn.
GEOMETRIES = {"unit": (20, 2, 4, False),    # M1, M2 units, M4: W=40 nf=2
              "stack": (5, 2, 2, True),     # M3A, M3B, diode-connected: W=10 nf=2
              "share": (2, 1, 4, False),    # MX: W=2
              "trim": (4.5, 2, 4, False),   # MT: W=9 nf=2, 0.225 of M1
              "cascode": (10, 1, 1, False)}  # MC1, MC2_k, MC4, MCX, MCT: W=10 L=1
# V: drain voltages of each geometry's tables. The L=4 devices' drains sit at 0.12 to 0.21 V (MX's
# at 0.22 to 0.34 V); the cascodes' drain-source voltages at 0.3 (MC1) to 0.9 V (MC2_k, MC4).
DRAINS = {"unit": (0.1, 0.15, 0.2), "share": (0.2, 0.3, 0.4), "trim": (0.15, 0.2, 0.3),
          "cascode": (0.3, 0.6, 0.9), "stack": (None,)}
# V: the body sweep's low end where it is not VB_SWEEP's: the stack's M3A works at a reverse bias
# down to -0.6 V (its source MID sits 0.45 to 0.57 V up); the other windows end at -0.35 V (the
# cascodes' sources at tap 0).
VB_LOW = {"stack": -0.6}
# V: the pair's lower pfet works with its body (VDD) above its source, so the pair's diode needs a
# little more VSG than one W=20 L=4 of the same W/L: the sweep reaches past both at 3 uA
PFET_VSG = (0.4, 1.8, 0.005)
COPY_VSD = (0.1, 1.6, 0.025)
COPY_I = 1.9e-6       # A: PG's current into its two diode units

JUNCTION_VB = (0.0, 0.4, 0.01)
# The core's and the output mirror's pfet units (cells/core.sch, cells/outmirror.sch), each body on
# VDD. The PG unit (MP1A/B, MP2A/B, MR3, MPT; MO1..MO4, MT1) is two W=40 L=4 pfets in series, NAME_0
# on VDD over NAME_1 on the drain: the L = 4 device the core's balance rests on, at four times the
# area of one W=20 L=4 for its mismatch. The PX unit (MPX; MX1, MX2) stays one W=20 L=4 pfet, its
# gates charged by MX's nA share alone.
PAIR_PFET = "sky130_fd_pr__pfet_01v8 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58"
SINGLE_PFET = "sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58"
PFET_UNITS = ("pair", "single")
# The output mirror's inputs: weight (units), diode units in the core, the kind of unit, the bench's
# input current (PT: MT's 0.225 of M1's 1 uA).
MIRROR_INPUTS = {"pg": (4, 2, "pair", 1.9e-6), "px": (2, 1, "single", 5e-9), "pt": (1, 1, "pair", 0.225e-6)}
# An input that is off still carries 1 pA: a diode node with no current at all has no operating point
# that ngspice finds at ss, 1.5 V, -40 C (it falls back to a transient op).
I_OFF = 1e-12


def _mos_geometry(w, nf, l):
    """ad/as/pd/ps as the cells write them from W and nf (xschem's sky130 symbols)."""
    ad = int((nf + 1) / 2) * w / nf * 0.29
    as_ = int((nf + 2) / 2) * w / nf * 0.29
    pd = 2 * int((nf + 1) / 2) * (w / nf + 0.29)
    ps = 2 * int((nf + 2) / 2) * (w / nf + 0.29)
    return f"L={l} W={w} nf={nf} ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


def pfet_unit(name, drain, gate, source, kind):
    """Instance lines of one pfet unit from source to drain, its body on source: a pair is NAME_0 from
    source to the inner node NAME_m and NAME_1 from there to drain, both gates on gate."""
    if kind == "single":
        return [f"{name} {drain} {gate} {source} {source} {SINGLE_PFET}"]
    if kind == "pair":
        return [f"{name}_0 {name}_m {gate} {source} {source} {PAIR_PFET}",
                f"{name}_1 {drain} {gate} {name}_m {source} {PAIR_PFET}"]
    raise ValueError(f"no pfet unit {kind!r}")


def _head(corner, title):
    return [f"* {title}", f".include {corner.header}", f".include {corner.netlist}", ".option method=gear",
            ".options reltol=1e-5"]


def _temps_control(analysis, write):
    lines = []
    for k, t in enumerate(TEMPS):
        lines += [f"option temp={t}", analysis, write.format(k=k)]
    return lines


def nfet_deck(corner, name):
    w, fingers, l, diode = GEOMETRIES[name]
    drain = "g" if diode else "d"
    lines = _head(corner, f"model block: nfet {name}, {fingers} finger(s) W={w} L={l}")
    lines += [f"Vd d 0 DC {DRAINS[name][0] or 0}", "Vg g 0 DC 0.4", "Vb b 0 DC 0", "Vs s 0 DC 0"]
    lines += [f"Xm{k} {drain} g s b sky130_fd_pr__nfet_01v8 {_mos_geometry(w, 1, l)}" for k in range(fingers)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    probe = "i(vg)" if diode else "i(vd)"
    vb_low = VB_LOW.get(name, VB_SWEEP[0])
    sweep = f"dc vg {VGS_SWEEP[0]} {VGS_SWEEP[1]} {VGS_SWEEP[2]} vb {vb_low} {VB_SWEEP[1]} {VB_SWEEP[2]}"
    for k, t in enumerate(TEMPS):
        lines.append(f"option temp={t}")
        for j, vd in enumerate(DRAINS[name]):
            if vd is not None:
                lines.append(f"alter vd dc = {vd}")
            lines += [sweep, f"wrdata nfet_{name}_{k}_{j}.txt v(b) {probe}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pfet_deck(corner, kind):
    lines = _head(corner, f"model block: the {kind} pfet mirror unit as a diode, source and body at 0")
    lines += ["Vg g 0 DC -0.8"] + pfet_unit("Xp", "g", "g", "0", kind)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += _temps_control(f"dc vg {-PFET_VSG[1]} {-PFET_VSG[0]} {PFET_VSG[2]}",
                            f"wrdata pfet_{kind}_{{k}}.txt i(vg)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def copy_deck(corner):
    lines = _head(corner, "model block: a pair unit copying PG's diode of two pair units, its drain swept")
    lines += [f"Vsup vdd 0 DC {corner.vdd}"] + pfet_unit("XPA", "pg", "pg", "vdd", "pair")
    lines += pfet_unit("XPB", "pg", "pg", "vdd", "pair")
    lines += [f"Ipg pg 0 DC {COPY_I}"] + pfet_unit("XC", "cd", "pg", "vdd", "pair")
    lines += [f"Vc cd 0 DC {corner.vdd - 0.5}"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lo, hi = corner.vdd - COPY_VSD[1], corner.vdd - COPY_VSD[0]
    lines += _temps_control(f"dc vc {lo:.4f} {hi:.4f} {COPY_VSD[2]}", "wrdata copy_{k}.txt i(vc)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def junction_deck(corner):
    w, fingers, l, _ = GEOMETRIES["unit"]
    lines = _head(corner, "model block: forward body junction of an M2 unit's inner diffusion")
    lines += ["Vb b 0 DC 0", "Vd d 0 DC 0", "Vs s 0 DC 0",
              f"Xm d 0 s b sky130_fd_pr__nfet_01v8 {_mos_geometry(w * fingers, fingers, l)}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += _temps_control(f"dc vb {JUNCTION_VB[0]} {JUNCTION_VB[1]} {JUNCTION_VB[2]}", "wrdata junction_{k}.txt i(vd)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def junction_area_inner():
    """n+ area of one unit's inner diffusion (the drain pin of W=40 nf=2, ad), um2: the M2 units'
    source on S."""
    w, fingers, _, _ = GEOMETRIES["unit"]
    return int((fingers + 1) / 2) * w * 0.29


def res_deck(corner):
    lines = _head(corner, "model block: one res_high_po unit W=0.69 L=78")
    lines += ["Va a 0 DC 0.5", "Xr a 0 0 sky130_fd_pr__res_high_po W=0.69 L=78",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc temp -40 85 5", "wrdata res.txt i(va)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ladder_deck(corner):
    lines = _head(corner, "model block: ladder fed by a PG diode of two pair units")
    lines += [f"Vsup vdd 0 DC {corner.vdd}",
              "Xlad vdd 0 pg th1 th2 th3 th4 t0 t1 t2 t3 t4 ladder"]
    lines += pfet_unit("XPA", "pg", "pg", "vdd", "pair") + pfet_unit("XPB", "pg", "pg", "vdd", "pair")
    lines += ["Ipg pg 0 DC 1.9u",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += _temps_control(f"dc ipg {IPG_SWEEP[0]} {IPG_SWEEP[1]} {IPG_SWEEP[2]}",
                            "wrdata ladder_{k}.txt v(t1) v(t2) v(t3) v(t4)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def outmirror_deck(corner, name):
    """The output mirror with PG at its bench current (it biases the cascode too) and, unless name
    is "pg", one more input on."""
    lines = _head(corner, f"model block: output mirror, PG on" + ("" if name == "pg" else f", input {name.upper()} on"))
    lines += [f"Vsup vdd 0 DC {corner.vdd}", "Xout vdd 0 pg px pt iout outmirror", f"Vout iout 0 DC {corner.vout}"]
    for net, (_, n, kind, i) in MIRROR_INPUTS.items():
        for u in range(n):
            lines += pfet_unit(f"XD{net}{u}", net, net, "vdd", kind)
        lines.append(f"I{net} {net} 0 DC {i if net in ('pg', name) else I_OFF}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "dc temp -40 85 5", f"wrdata outmirror_{name}.txt i(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _temps_ran(text, expected):
    used = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    for t in expected:
        if not any(abs(u - t) < 0.01 for u in used):
            raise wc.BenchError(f"no analysis ran at {t} C (ran at {sorted(set(used))})")


def read_nfet(folder, name, temps=TEMPS):
    """Rows (T, VDS, VGS, VB, ID) of one geometry from its tables, one a temperature and drain
    voltage; a diode's VDS is its VGS."""
    rows = []
    for k, t in enumerate(temps):
        for j, vd in enumerate(DRAINS[name]):
            vgs, vb, i = wc.read_wrdata(Path(folder) / f"nfet_{name}_{k}_{j}.txt", 2)
            # the probe source's current flows into its + node: the drain current is its negative
            rows += [(t, g if vd is None else vd, g, b, -c) for g, b, c in zip(vgs, vb, i)]
    return rows


def read_pfet(folder, kind, temps=TEMPS):
    """Rows (T, VSG, ID) of a pfet unit's diode (kind: pair, single), one table a temperature."""
    if kind not in PFET_UNITS:
        raise wc.BenchError(f"no pfet unit {kind!r}")
    rows = []
    for k, t in enumerate(temps):
        vg, i = wc.read_wrdata(Path(folder) / f"pfet_{kind}_{k}.txt", 1)
        # the diode's current leaves its drain (the gate node) into the source's + node: i(vg)
        rows += [(t, -g, c) for g, c in zip(vg, i)]
    return rows


def read_copy(folder, vdd, temps=TEMPS):
    """{T: [(VSD, gain)]}: the copy's current over one diode unit's (COPY_I / 2) against its VSD."""
    out = {}
    for k, t in enumerate(temps):
        vd, i = wc.read_wrdata(Path(folder) / f"copy_{k}.txt", 1)
        # the copy's current leaves its drain into the probe source's + node: i(vc) is its value
        out[t] = [(vdd - v, c / (COPY_I / 2)) for v, c in zip(vd, i)]
        if min(g for _, g in out[t]) <= 0:
            raise wc.BenchError(f"copy block at {t} C: the copy carries no current")
    return out


def read_junction(folder, temps=TEMPS):
    """Rows (T, V, J), J the forward current per um2 of the inner diffusion's n+."""
    area = junction_area_inner()
    rows = []
    for k, t in enumerate(temps):
        vb, i = wc.read_wrdata(Path(folder) / f"junction_{k}.txt", 1)
        # the junction's current leaves the drain into the 0 V probe's + node: i(vd) is its value
        rows += [(t, v, c / area) for v, c in zip(vb, i)]
    return rows


def read_res(folder):
    """Temperatures and resistances of one unit (0.5 V across it)."""
    temps, i = wc.read_wrdata(Path(folder) / "res.txt", 1)
    if min(-c for c in i) <= 0:
        raise wc.BenchError("the resistor unit carries no current")
    return temps, [0.5 / -c for c in i]


def read_ladder(folder, temps=TEMPS):
    """Rows (T, I_PG, [T1, T2, T3, T4])."""
    rows = []
    for k, t in enumerate(temps):
        cols = wc.read_wrdata(Path(folder) / f"ladder_{k}.txt", 4)
        for j, i in enumerate(cols[0]):
            rows.append((t, i, [cols[c][j] for c in range(1, 5)]))
    return rows


def read_outmirror(folder):
    """Temperatures and the copy gain of each input, IOUT / ((output units / diode units) x input
    current); PX's and PT's from the difference their current makes over PG's alone."""
    # i(vout): the output current flows into the 0.9 V source's + node
    out = {name: wc.read_wrdata(Path(folder) / f"outmirror_{name}.txt", 1) for name in MIRROR_INPUTS}
    temps = out["pg"][0]
    gains = {}
    for name, (weight, units, _, current) in MIRROR_INPUTS.items():
        if out[name][0] != temps:
            raise wc.BenchError(f"outmirror_{name}: its temperatures differ from PG's")
        base = [0.0] * len(temps) if name == "pg" else out["pg"][1]
        gains[name] = [(c - b) / (weight / units * current) for c, b in zip(out[name][1], base)]
    if min(gains["pg"]) <= 0:
        raise wc.BenchError("the output mirror copies no PG current")
    return temps, gains


def read_all(folder, vdd):
    """Every block's tables from a run folder, as the model's fit takes them (fitparams.fit_core)."""
    data = {name: read_nfet(folder, name) for name in GEOMETRIES}
    data.update(pfet=read_pfet(folder, "pair"), pfet_x=read_pfet(folder, "single"), copy=read_copy(folder, vdd), junction=read_junction(folder),
                res=read_res(folder), ladder=read_ladder(folder), gains=read_outmirror(folder))
    return data


def run_all(corner):
    """Every block simulation at the corner in its run folder, then read_all of that folder. The
    nfet, pfet, copy, junction and ladder runs step the temperature themselves, and one that did not
    reach every temperature of TEMPS is an error; the resistor and output mirror runs are .dc
    temperature sweeps over the same range, read as written."""
    decks = [(nfet_deck(corner, name), f"model_nfet_{name}") for name in GEOMETRIES]
    decks += [(pfet_deck(corner, kind), f"model_pfet_{kind}") for kind in PFET_UNITS]
    decks += [(copy_deck(corner), "model_copy"),
              (junction_deck(corner), "model_junction"), (ladder_deck(corner), "model_ladder")]
    for deck, name in decks:
        _, text = wc.run(deck, name, corner)
        _temps_ran(text, TEMPS)
    wc.run(res_deck(corner), "model_res", corner)
    for name in MIRROR_INPUTS:
        wc.run(outmirror_deck(corner, name), f"model_outmirror_{name}", corner)
    return read_all(corner.dir, corner.vdd)

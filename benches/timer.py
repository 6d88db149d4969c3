"""Bench timer: the timer output ITMR (command bench, every corner).

1. Start-up transient of the whole circuit at the corner's supply and temperature, the sequencer
   co-simulated (benches/wholecircuit.py, TEN low as in every other bench): the latched code.
2. The held circuit at that code with TEN high (TEN through a kit buffer, ITMR into a source):
   - .dc temperature sweep -40..85 C, 5 C steps: box drift of ITMR (tc_ppm) and, beside it, of
     IOUT (iout_tc_ppm, reported), both by model/drift.py;
   - .dc supply sweep 1.5..1.95 V at 27 C: line sensitivity of ITMR (ls_pct_per_v), as bench line
     takes IOUT's;
   - .dc sweep of ITMR's node 0.2..1.2 V at the corner's temperature, at the corner's supply and at
     1.5 V, the lowest: compliance_pct, the larger of (I_max - I_min) / I(0.6 V) of the two;
   - the timer's period: ITMR charging 10 pF from 0.2 to 1.0 V. A transient of the held circuit at
     the corner's temperature (the capacitor held at 0.2 V by a switch that opens at 2 us) gives
     period_us, the time from the switch's opening to the node's crossing of 1.0 V. Over temperature
     the period comes from the current's own I(V) at each temperature (a nested .dc of the node
     at 0.2, 0.6 and 1.0 V inside the temperature sweep), T = C * integral dV / I(V), which is
     the charging time of a capacitor fed by a current that depends on its voltage only: the ramp
     (tens of us) is slow against the timer's own nodes. period_tc_ppm is its box drift;
     period_check_pct, the difference of that integral at the corner's temperature from the
     transient, says how well the two agree (reported);
   - operating points at the corner's temperature: ratio = ITMR / IOUT (the row with mismatch
     samples reads bench timer_ratio, the same operating point alone), itmr_na, and the supply with
     TEN high minus TEN low (ten_delta_ua).
3. TEN low, a copy of the analog top with a 0 V probe in the timer's VDD pin (probed_top below):
   .dc temperature sweep -40..85 C of ITMR (itmr_off_na) and of the timer's own supply draw
   (idd_off_na), each the largest magnitude over the sweep, so the hot end counts at every corner.

Each figure is measured here; none is assumed. A sweep that does not cover its span, a current at
or below zero with TEN high, or a deck whose form changed is an error, never a figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402
import wholecircuit as wc  # noqa: E402

T_STOP = 125e-6          # s: READY at cycle 111, a few cycles more for the code lines
V_LINE = (1.5, 1.95)     # V, the line sweep
V_LOW = 1.5              # V, the lowest supply: the compliance's worst case
NODE_SPAN = (0.2, 1.2)   # V, the timer capacitor's ramp: the compliance span
V_REF = 0.6              # V, the node at which the compliance is referred
C_TIMER = 10e-12         # F, the timer capacitor of the period figure
RAMP = (0.2, 1.0)        # V, the period's ramp: 32 us at 250 nA
RAMP_STEP = 0.4          # V, the node step of the period's I(V): 0.2, 0.6, 1.0 V (I(V) moves under 0.1 % over the ramp)
T_RELEASE = 2e-6         # s, the switch that holds the capacitor at 0.2 V opens here
T_PERIOD_STOP = 60e-6    # s, long enough for 45 us, a period 40 % over the nominal
PROBED = "chebbiref_ana_tmrp"


class TimerError(wc.BenchError):
    pass


# ---- measurements (known-answer tests: tests/test_timer.py) ---------------------------------------

def compliance_pct(volts, currents, span=NODE_SPAN, v_ref=V_REF):
    """(I_max - I_min) / I(v_ref) * 100 over a node sweep that must cover span and hold v_ref."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise TimerError(f"{len(volts)} node points and {len(currents)} currents")
    lo, hi = span
    if abs(min(volts) - lo) > 1e-6 or abs(max(volts) - hi) > 1e-6:
        raise TimerError(f"the node sweep spans {min(volts)} to {max(volts)} V, not {lo} to {hi} V")
    at = [i for v, i in zip(volts, currents) if abs(v - v_ref) < 1e-6]
    if len(at) != 1:
        raise TimerError(f"the node sweep holds {len(at)} points at {v_ref} V")
    if not at[0] > 0:
        raise TimerError(f"ITMR at {v_ref} V is {at[0]} A")
    return (max(currents) - min(currents)) / at[0] * 100


def charge_time(volts, currents, cap, ramp=RAMP):
    """Time for `currents` (A, a function of the node voltage sampled at `volts`) to charge `cap`
    across ramp: cap * integral of dV / I(V), trapezoids on the sampled points, which must span
    the ramp in increasing order with every current above zero."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise TimerError(f"{len(volts)} node points and {len(currents)} currents")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise TimerError("the node points are not in increasing order")
    lo, hi = ramp
    if abs(volts[0] - lo) > 1e-6 or abs(volts[-1] - hi) > 1e-6:
        raise TimerError(f"the node points span {volts[0]} to {volts[-1]} V, not {lo} to {hi} V")
    if min(currents) <= 0:
        raise TimerError(f"a charging current of {min(currents)} A")
    total = 0.0
    for (v0, i0), (v1, i1) in zip(zip(volts, currents), zip(volts[1:], currents[1:])):
        total += (v1 - v0) * (1 / i0 + 1 / i1) / 2
    return cap * total


def split_nested(inner, values, inner_grid, outer_grid):
    """A nested .dc written by wrdata (the inner sweep's scale, one value column): one block of the
    inner grid for each outer point, in order. Returns [values of each block]."""
    n, m = len(inner_grid), len(outer_grid)
    if len(inner) != n * m or len(values) != n * m:
        raise TimerError(f"{len(inner)} points, expected {n} x {m}")
    blocks = []
    for k in range(m):
        got = inner[k * n:(k + 1) * n]
        if any(abs(a - b) > 1e-6 for a, b in zip(got, inner_grid)):
            raise TimerError(f"block {k} of the nested sweep steps {got[:3]}..., not the grid")
        blocks.append(values[k * n:(k + 1) * n])
    return blocks


def grid(lo, hi, step):
    n = round((hi - lo) / step)
    if abs(lo + n * step - hi) > 1e-9:
        raise TimerError(f"{lo} to {hi} is no whole number of {step} steps")
    return [round(lo + k * step, 9) for k in range(n + 1)]


def probed_top(top_text, name=PROBED):
    """The analog top renamed to `name`, with a 0 V source (Vtmrp) between VDD and the timer
    instance's VDD pin (its first node): the timer's own supply current is i(v.xana.vtmrp)."""
    lines = top_text.splitlines()
    heads = [k for k, l in enumerate(lines) if l.lower().startswith(".subckt chebbiref_ana ")]
    if len(heads) != 1:
        raise TimerError(f"the top holds {len(heads)} .subckt chebbiref_ana lines")
    start = heads[0]
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise TimerError("the top's .subckt chebbiref_ana has no .ends")
    body = lines[start:end + 1]
    timers = [k for k, l in enumerate(body) if l.split() and l.split()[0].lower().startswith("x")
              and l.split()[-1].lower() == "timer"]
    if len(timers) != 1:
        raise TimerError(f"the top holds {len(timers)} timer instances, expected 1")
    words = body[timers[0]].split()
    if len(words) != 9 or words[1].upper() != "VDD":
        raise TimerError(f"the timer instance {' '.join(words)} has not VDD as its first of 7 pins")
    words[1] = "VDDTMR"
    body[timers[0]] = " ".join(words)
    head = body[0].split()
    body[0] = " ".join([".subckt", name] + head[2:])
    body.insert(timers[0], "Vtmrp VDD VDDTMR DC 0")
    return "* the analog top, a 0 V probe in the timer's VDD pin (bench timer)\n" + "\n".join(body) + "\n"


# ---- runs ------------------------------------------------------------------------------------------

def latched_code(corner, name="timer_startup"):
    values, _ = wc.run(wc.startup_deck(corner, corner.vdd, corner.temp, T_STOP), name, corner,
                       temp=corner.temp)
    wc.latch_cycle(values)  # READY must have risen
    return wc.decode(values, corner.vdd)


def operating_point(corner, code, ten, name):
    """ITMR, IOUT and the supply current (A) of the held circuit at the corner's temperature."""
    deck = wc.held_deck(corner, code, corner.vdd,
                        [f"option temp={corner.temp}", "op", "let itmr = i(vtload)", "let iout = i(vload)",
                         "let isup = -i(vsup)", "print itmr iout isup"],
                        f"held circuit, code {code}, TEN {'high' if ten else 'low'}, operating point", ten=ten)
    values, _ = wc.run(deck, name, corner, temp=corner.temp)
    return wc.need(values, "itmr", "iout", "isup")


def ratio_figure(itmr, iout):
    if not (itmr > 0 and iout > 0):
        raise TimerError(f"ITMR {itmr} A, IOUT {iout} A: no ratio")
    return itmr / iout


def node_sweep(corner, code, vdd, name):
    lo, hi = NODE_SPAN
    deck = wc.held_deck(corner, code, vdd,
                        [f"option temp={corner.temp}", "set wr_singlescale", "set wr_vecnames",
                         f"dc vtload {lo} {hi} 0.05", f"wrdata {name}.txt i(vtload)"],
                        f"held circuit, code {code}, TEN high, {vdd} V, ITMR's node swept", ten=True)
    wc.run(deck, name, corner, temp=corner.temp)
    return wc.read_wrdata(corner.dir / f"{name}.txt", 1)


def period_transient(corner, code):
    """10 pF on ITMR held at 0.2 V by a switch that opens at T_RELEASE; the time to 1.0 V."""
    lo, hi = RAMP
    deck = wc.held_deck(corner, code, corner.vdd,
                        [f"option temp={corner.temp}", f"tran 50n {T_PERIOD_STOP} 0 100n",
                         f"meas tran t_hi when v(itmr)={hi} rise=1",
                         f"meas tran v_start find v(itmr) at={T_RELEASE}",
                         f"let period_s = t_hi - {T_RELEASE}", "print period_s"],
                        f"held circuit, code {code}, TEN high, ITMR charging {C_TIMER:g} F", ten=True)
    # The period's capacitor and its reset switch in place of the 0.6 V source: the held deck's
    # ITMR load (Vtload, Rtload, Ctload) becomes 1 kOhm into 10 pF, held at 0.2 V until T_RELEASE.
    lines = deck.splitlines()
    want = [f"Vtload ntload 0 {wc.ITMR_NODE}", "Rtload itmr ntload 1k", "Ctload itmr 0 1p"]
    if any(lines.count(w) != 1 for w in want):
        raise TimerError("the held deck's ITMR load changed form")
    k = lines.index(want[0])
    lines[k:k + 3] = ["Rtload itmr ncap 1k",
                      f"Ctimer ncap 0 {C_TIMER:g}",
                      f"Vhold nhold 0 {lo}",
                      f"Vctl nctl 0 PWL(0 1 {T_RELEASE} 1 {T_RELEASE + 1e-9} 0)",
                      "Shold ncap nhold nctl 0 swhold",
                      ".model swhold sw vt=0.5 vh=0.1 ron=10 roff=1e12"]
    values, _ = wc.run("\n".join(lines) + "\n", "timer_period", corner, temp=corner.temp)
    period, v_start = wc.need(values, "period_s", "v_start")
    if abs(v_start - lo) > 0.01:
        raise TimerError(f"the capacitor sat at {v_start} V at the switch's opening, not {lo} V")
    if not period > 0:
        raise TimerError(f"the ramp took {period} s")
    return period


def period_over_temperature(corner, code):
    lo, hi = RAMP
    nodes = grid(lo, hi, RAMP_STEP)
    temps = grid(-40, 85, 5)
    deck = wc.held_deck(corner, code, corner.vdd,
                        ["set wr_singlescale", "set wr_vecnames",
                         f"dc vtload {lo} {hi} {RAMP_STEP} temp -40 85 5", "wrdata timer_ramp.txt i(vtload)"],
                        f"held circuit, code {code}, TEN high, ITMR's ramp at each temperature",
                        options=wc.SWEEP_OPTIONS, ten=True)
    wc.run(deck, "timer_ramp", corner)
    inner, values = wc.read_wrdata(corner.dir / "timer_ramp.txt", 1)
    blocks = split_nested(inner, values, nodes, temps)
    return temps, [charge_time(nodes, b, C_TIMER) for b in blocks]


def off_sweep(corner, code):
    """TEN low, the probed top: the largest |ITMR| and |timer supply| over -40..85 C."""
    path = corner.dir / "top_timer_probed.spice"
    path.write_text(probed_top(wc.TOP.read_text()))
    deck = wc.held_deck(corner, code, corner.vdd,
                        ["set wr_singlescale", "set wr_vecnames", "dc temp -40 85 5",
                         "wrdata timer_off.txt i(vtload) i(v.xana.vtmrp)"],
                        f"held circuit, code {code}, TEN low, the timer's supply probed",
                        options=wc.SWEEP_OPTIONS, ten=False, top_name=PROBED)
    lines = deck.splitlines()
    inc = f".include {wc.TOP}"
    if lines.count(inc) != 1:
        raise TimerError("the held deck's form changed: no single include of the top")
    lines.insert(lines.index(inc) + 1, f".include {path}")
    wc.run("\n".join(lines) + "\n", "timer_off", corner)
    temps, itmr, idd = wc.read_wrdata(corner.dir / "timer_off.txt", 2)
    if abs(min(temps) + 40) > 1e-6 or abs(max(temps) - 85) > 1e-6:
        raise TimerError(f"the TEN-low sweep spans {min(temps)} to {max(temps)} C")
    return max(abs(i) for i in itmr), max(abs(i) for i in idd)


def body(corner):
    code = latched_code(corner)
    temps, iout, itmr = wc.held_temperature_sweep(corner, code, "timer_temp", ten=True)
    tc = boxdrift.box_drift_ppm(temps, itmr)
    iout_tc = boxdrift.box_drift_ppm(temps, iout)

    lo, hi = V_LINE
    deck = wc.held_deck(corner, code, corner.vdd,
                        ["option temp=27", "set wr_singlescale", "set wr_vecnames", f"dc vsup {lo} {hi} 0.05",
                         "wrdata timer_line.txt i(vtload)"],
                        f"held circuit, code {code}, TEN high, supply sweep", options=wc.SWEEP_OPTIONS, ten=True)
    wc.run(deck, "timer_line", corner, temp=27)
    volts, currents = wc.read_wrdata(corner.dir / "timer_line.txt", 1)
    ls = wc.line_pct_per_v(volts, currents, lo, hi)

    comp = {}
    for tag, vdd in (("corner", corner.vdd), ("low", V_LOW)):
        comp[tag] = compliance_pct(*node_sweep(corner, code, vdd, f"timer_node_{tag}"))

    period = period_transient(corner, code)
    ptemps, periods = period_over_temperature(corner, code)
    period_tc = boxdrift.box_drift_ppm(ptemps, periods)
    near = min(range(len(ptemps)), key=lambda k: abs(ptemps[k] - corner.temp))
    if abs(ptemps[near] - corner.temp) > 2.5:
        raise TimerError(f"the ramp sweep holds no point near {corner.temp} C")
    check = (periods[near] - period) / period * 100

    itmr_on, iout_on, isup_on = operating_point(corner, code, True, "timer_op_on")
    _, _, isup_off = operating_point(corner, code, False, "timer_op_off")
    itmr_off, idd_off = off_sweep(corner, code)

    wc.emit(tc_ppm=round(tc, 3), iout_tc_ppm=round(iout_tc, 3), ls_pct_per_v=round(ls, 4),
            compliance_pct=round(max(comp.values()), 4), compliance_corner_pct=round(comp["corner"], 4),
            compliance_low_pct=round(comp["low"], 4), period_us=round(period * 1e6, 4),
            period_tc_ppm=round(period_tc, 3), period_check_pct=round(check, 4),
            ratio=round(ratio_figure(itmr_on, iout_on), 6), itmr_na=round(itmr_on * 1e9, 3),
            ten_delta_ua=round((isup_on - isup_off) * 1e6, 4), itmr_off_na=round(itmr_off * 1e9, 5),
            idd_off_na=round(idd_off * 1e9, 5), code=code)


if __name__ == "__main__":
    wc.main(body)

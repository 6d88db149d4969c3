"""Bench clkstop: the clock stopped for 1 ms in the middle of a re-decision (command bench, ss and ff).

The run of benches/recal.py at the corner's own temperature (start-up with the zone fixture, the
fixture's release at T_RELEASE, a re-decision on the held tap), with the clock taken away for
STOP = 1 ms from T_STOP0, about half-way through the re-decision's SETTLE cycles: an ideal switch
(100 Ohm on, 1 TOhm off) between the 1 MHz source and the clock's 1 kOhm, and 1 MOhm that holds CLK
low while it is open. The stop begins and ends in a low phase of the clock, so no edge is cut.

Figures:
- lines_moved: how many of READY, EN, SEL0..SEL4, CODE0..CODE2 move by more than a tenth of the
  supply while the clock is stopped (nothing may move without clock edges);
- iout_dev_pct: largest deviation of the output current during the stop, in % of the held
  circuit's operating point at the held code (the re-decision keeps it at the corners);
- ready_rises: READY rises after the clock returns, to the end of the run (the re-decision ends once);
- ready_delay_cycles: clock cycles from the clock's return to READY (the edges the sequence still
  needed when it stopped), reported; code_after: the code at the end, reported.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recal  # noqa: E402
import recal_measure as rm  # noqa: E402
import wholecircuit as wc  # noqa: E402

STOP = 1e-3                              # s, the clock's absence
T_STOP0 = recal.T_RELEASE + 50e-6        # s: about 45 gated edges into the re-decision, a low phase
T_RESUME = T_STOP0 + STOP
T_END = T_RESUME + 110e-6                # s: the remaining SETTLE edges, the zone wait and a margin
LINES = ["v(ready)", "v(en)", "v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)", "v(sel4)",
         "v(code0)", "v(code1)", "v(code2)"]


def zone_of(temp):
    """The zone of recal.ZONE_TEMPS nearest this temperature."""
    return min(recal.ZONE_TEMPS, key=lambda z: abs(recal.ZONE_TEMPS[z] - temp))


def clock_line(vdd):
    period, edge = wc.PERIOD, wc.EDGE
    return "\n".join([
        f"Vclkp clkp 0 PULSE(0 {vdd} {wc.RAMP + period / 2} {edge} {edge} {period / 2 - edge} {period})",
        f"Vrun run 0 PWL(0 {vdd} {T_STOP0} {vdd} {T_STOP0 + edge} 0 {T_RESUME} 0 {T_RESUME + edge} {vdd})",
        "Sclk clksrc clkp run 0 fixsw",
        "Rclkoff clksrc 0 1meg"])


def body(corner):
    z = zone_of(corner.temp)
    name = "clkstop"
    wc.run(recal.deck(corner, corner.temp, recal.FAKE[z], T_END, clock=clock_line(corner.vdd), name=name),
           name, corner, temp=corner.temp)
    t, w = recal.read_waves(corner, name)
    vdd = corner.vdd
    zone_real = rm.zone(recal.value_at(t, w["v(z0)"], t[-1]), recal.value_at(t, w["v(z1)"], t[-1]), vdd)
    if zone_real == sum(recal.FAKE[z]):
        raise wc.BenchError(f"the watch reads zone {zone_real}, the fixture's word: no re-decision")
    if recal.value_at(t, w["v(ready)"], T_STOP0) > vdd / 2:
        raise wc.BenchError("READY is high when the clock stops: the stop is not inside a re-decision")
    window = [(ti, k) for k, ti in enumerate(t) if T_STOP0 + 1e-6 <= ti <= T_RESUME]
    if len(window) < 2:
        raise wc.BenchError("no samples while the clock is stopped")
    moved = 0
    for line in LINES:
        vals = [w[line][k] for _, k in window]
        moved += int(max(vals) - min(vals) > 0.1 * vdd)
    held = recal.code_at(t, w, T_STOP0, vdd)
    i_ref = recal.held_op(corner, held, corner.temp, f"{name}_op")
    dev = rm.deviation_pct(t, w["i(vload)"], i_ref, T_STOP0, T_RESUME)
    rises = rm.rises(t, w["v(ready)"], vdd / 2, t_from=T_RESUME)
    during = rm.rises(t, w["v(ready)"], vdd / 2, t_from=T_STOP0, t_to=T_RESUME)
    ups = [x for x in rm.crossing_times(t, w["v(ready)"], vdd / 2) if x > T_RESUME]
    wc.emit(lines_moved=moved, iout_dev_pct=round(dev, 4), ready_rises=rises + during,
            ready_delay_cycles=round((ups[0] - T_RESUME) / wc.PERIOD, 2) if ups else -1,
            code_held=held, code_after=recal.code_at(t, w, t[-1], vdd))


if __name__ == "__main__":
    wc.main(body)

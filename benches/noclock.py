"""Bench noclock: the whole circuit with no clock edge ever (command bench).

The supply ramps from 0 to the corner's supply in 10 us at the corner's temperature; RST_N is low
from time zero (no edge on it) and rises at 100 us, after the ramp; CLK is held low through its
1 kOhm source for the whole run, so the sequencer (RTL in Icarus through d_cosim, behind the kit
buffer cells, spice/seq_cosim.spice) never sees a clock edge. The run goes on to 140 us. Two
windows are judged:
  held      90 to 100 us: RST_N still low, 80 us after the ramp;
  released  130 to 140 us: 30 us after RST_N rose, still no clock edge.
The windows start late because the ladder settles slowly from power-up: its follower gate RT
(5 pF of MOS capacitors, the body loop's dominant pole) charges from the 0.44 uA of its two PG
copies, and then approaches its final value with a time constant of about 5 us (RT's resistance
to VSS is MRD's 1/gm plus the 0.7 MOhm reference string); at tt, 10 to 20 us after the ramp the
output is still 0.6 % off; and comparators whose thresholds are still moving switch (each switch
kicks PG and the output by about 1 % for half a microsecond), the last at sf about 52 us from
the start of the ramp.
In each window the output current's extremes are compared with the operating point (.op) of the
held circuit at the typical code 2 (SEL2 held high through the kit buffers, EN low, as after a
calibration that latched code 2), same corner, supply and temperature:
- iout_dev_pct: the larger deviation of the two windows, in % of that operating point;
- sel_ok: 1 when, in both windows, SEL2 and EN stay above 90 % of the supply and SEL0, SEL1,
  SEL3, SEL4 and READY stay below 10 % of it (the typical tap on the body, sensor powered, no
  code latched), else 0.
Per-window figures go to the log (iout_held_dev_pct, iout_released_dev_pct, iout_ua, iout_code2_ua).
The figures come from the transistors of the analog top and the RTL; a failed run, a failed
measure or a co-simulation port mismatch is an error, never a figure.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholecircuit as wc  # noqa: E402

RST_RELEASE = 100e-6   # s: RST_N rises, after the 10 us ramp
T_STOP = 140e-6        # s
WINDOWS = {"held": (90e-6, RST_RELEASE - 0.1e-6), "released": (130e-6, T_STOP)}
SEL_OTHERS = ("sel0", "sel1", "sel3", "sel4", "ready")


def noclock_deck(corner):
    vdd, temp = corner.vdd, corner.temp
    lines = wc._common(corner, f"whole circuit with no clock edge at {vdd} V, {temp} C")
    lines.append(wc._harness(corner.dir))
    lines += [
        f".param vdd={vdd}",
        f"Vsup vsrc 0 PWL(0 0 {wc.RAMP} {vdd})",
        "Rsup vsrc vdd 1",
        "Csup vdd 0 100p",
        "* CLK held low: no edge for the whole run",
        "Vclk clksrc 0 DC 0",
        "Rclk clksrc clk 1k",
        "* RST_N low from time zero, released after the ramp",
        f"Vrst rstsrc 0 PWL(0 0 {RST_RELEASE} 0 {RST_RELEASE + wc.EDGE} {vdd})",
        "Rrst rstsrc rst_n 1k",
        *wc.dut_lines(corner.vout),
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
        "save vload#branch v(clk) v(en) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(ready)",
        f"tran 20n {T_STOP} 0 200n",
        f"meas tran clk_max max v(clk) from=0 to={T_STOP}"]
    for w, (t0, t1) in WINDOWS.items():
        lines += [f"meas tran iout_max_{w} max i(vload) from={t0} to={t1}",
                  f"meas tran iout_min_{w} min i(vload) from={t0} to={t1}",
                  f"meas tran sel2_min_{w} min v(sel2) from={t0} to={t1}",
                  f"meas tran en_min_{w} min v(en) from={t0} to={t1}"]
        lines += [f"meas tran {n}_max_{w} max v({n}) from={t0} to={t1}" for n in SEL_OTHERS]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sel_ok(values, vdd):
    """1 when SEL2 and EN are high and the other selects and READY low in every window."""
    ok = True
    for w in WINDOWS:
        sel2, en = wc.need(values, f"sel2_min_{w}", f"en_min_{w}")
        others = wc.need(values, *[f"{n}_max_{w}" for n in SEL_OTHERS])
        ok = ok and sel2 > 0.9 * vdd and en > 0.9 * vdd and all(v < 0.1 * vdd for v in others)
    return int(ok)


def body(corner):
    values, _ = wc.run(noclock_deck(corner), "noclock", corner, temp=corner.temp)
    (clk_max,) = wc.need(values, "clk_max")
    if clk_max > 0.1 * corner.vdd:
        raise wc.BenchError(f"CLK reached {clk_max} V: the bench must never give an edge")
    held = wc.held_deck(corner, 2, corner.vdd, [f"option temp={corner.temp}", "op",
                                                "let i_code2 = i(vload)", "print i_code2"],
                        "held circuit, code 2, operating point")
    op, _ = wc.run(held, "noclock_code2", corner, temp=corner.temp)
    (i_code2,) = wc.need(op, "i_code2")
    dev = {w: wc.settle_pct(*wc.need(values, f"iout_max_{w}", f"iout_min_{w}"), i_code2) for w in WINDOWS}
    wc.emit(iout_dev_pct=round(max(dev.values()), 4), sel_ok=sel_ok(values, corner.vdd),
            iout_held_dev_pct=round(dev["held"], 4), iout_released_dev_pct=round(dev["released"], 4),
            iout_ua=round(values["iout_min_released"] * 1e6, 5), iout_code2_ua=round(i_code2 * 1e6, 5))


if __name__ == "__main__":
    wc.main(body)

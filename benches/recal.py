"""Bench recal: a re-decision from a latched state of another zone (command bench, every corner).

ngspice cannot change the temperature inside a transient, so a zone change is presented to the
sequencer instead: at each zone's temperature (ZONE_TEMPS) the whole circuit starts up (supply ramp
to the corner's supply, 1 MHz clock, RST_N released at cycle 12, the sequencer co-simulated) with
its zone inputs held by a bench fixture at another zone's word (FAKE), so that the zone register
loads that word (the 130th edge). At T_RELEASE the fixture hands the zone inputs to the watch's own
outputs Z0 Z1: the sequencer sees the zone change it would see after a temperature change, and
re-decides on the held tap. The fixture is two pairs of ideal switches (100 Ohm on, 1 TOhm off) in
front of the sequencer's kit receivers; the watch's outputs drive the same receivers after the
release, as in the part. The run goes on two sequence lengths past the re-decision's READY.

Figures, each the worst over the three temperatures:
- ready_rises: READY rises after T_RELEASE (exactly one: one re-decision, no second trigger);
- iout_dev_pct: largest deviation of the output current from T_RELEASE to the end of the run, in %
  of the output's mean over the PRE window just before the zone change, where the code was kept: how
  far the re-decision itself moves the output (it powers the sensor and comparators on the held tap,
  with the output's gate lines held). iout_dev_op_pct, reported: the same window against the held
  circuit's operating point at the code held and the same temperature; pre_offset_pct, reported: the
  PRE window's mean against that operating point (at tt, -30 C the transient sits 0.076 % under it
  before any re-decision);
- code_moves: runs where the re-decision moved the code (reported; the rule moves it only when the
  new decision lies two or more steps away);
- piecewise_tc_ppm: the box drift over the piecewise I(T) of a part that starts up in one zone and
  then re-decides in each other zone with the rule (benches/recal_measure.py, kept_code): at each
  temperature of a held .dc sweep the current at the code it holds in the zone the watch reads
  there; the worst over the three starting zones. piecewise_full_tc_ppm: the same when every
  re-decision took its new code (no rule), reported. Each zone's decision is the start-up's at that
  zone's temperature (sensed on T2; a re-decision senses on the held tap, about 1 mV of VS - THk per
  step away from T2).
Per temperature: code_T (start-up), recal_code_T (after the re-decision), zone_T (the watch), rises_T,
dev_T_pct. Every run checks its log (benches/wholecircuit.py, run).
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402
import recal_measure as rm  # noqa: E402
import wholecircuit as wc  # noqa: E402

# A temperature well inside each zone at every corner: the watch rows bound the cold trip to -15..15 C
# and the hot trip to 30..60 C, each with at most 10 C of hysteresis.
ZONE_TEMPS = {0: -30.0, 1: 22.0, 2: 75.0}
FAKE = {0: (1, 0), 1: (1, 1), 2: (1, 0)}   # (Z0, Z1) the fixture presents: a neighbouring zone

# The sequencer's timing (rtl/chebbiref_seq.sv, header): READY at edge 110, the zone load at edge
# 130; a re-decision starts on the fifth edge after TRIG, latches SETTLE = 96 gated edges later and
# loads the zone WAIT = 32 edges after that: 133 edges from TRIG to the load edge.
T_RELEASE = 160.2e-6   # s: 50 us after the start-up latch (the output settled), in a low clock phase
SEQUENCE = 133e-6      # s: TRIG to the load edge
T_READY2 = T_RELEASE + 101e-6   # s: the re-decision's latch edge (fifth edge + 96)
T_STOP = T_READY2 + 2 * SEQUENCE + 1e-6
PRE = 10e-6            # s: the window before the zone change whose mean is the output's level


def fixture_lines(vdd, fake, t_release):
    """The zone inputs zs0 zs1 of the sequencer: the fake word until t_release, then Z0 Z1."""
    lines = [f"* bench fixture: zone word {fake[0]}{fake[1]} (Z0 Z1) until {t_release} s, then the watch",
             f"Vctl ctl 0 PWL(0 {vdd} {t_release} {vdd} {t_release + wc.EDGE} 0)",
             f"Vctlb ctlb 0 PWL(0 0 {t_release} 0 {t_release + wc.EDGE} {vdd})",
             f".model fixsw sw vt={vdd / 2} vh=0 ron=100 roff=1e12"]
    for k in range(2):
        lines += [f"Vfake{k} fake{k} 0 DC {vdd if fake[k] else 0}",
                  f"Sfake{k} zs{k} fake{k} ctl 0 fixsw",
                  f"Sreal{k} zs{k} z{k} ctlb 0 fixsw"]
    return lines


def fixture_dut(vout):
    """wholecircuit's part with the sequencer's zone inputs moved to the fixture's nets zs0 zs1."""
    out, moved = [], 0
    for line in wc.dut_lines(vout):
        if line.startswith("Xseq "):
            new, n = re.subn(r" z0 z1 ", " zs0 zs1 ", line)
            if n != 1:
                raise wc.BenchError("the sequencer's line has no 'z0 z1' zone inputs")
            line, moved = new, moved + 1
        out.append(line)
    if moved != 1:
        raise wc.BenchError("wholecircuit's part has no single Xseq line")
    return out


WAVES = ["v(ready)", "v(en)", "i(vload)", "v(z0)", "v(z1)", "v(clkreq)",
         "v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)", "v(sel4)", "v(code0)", "v(code1)", "v(code2)"]


def deck(corner, temp, fake, t_stop, clock=None, name="recal"):
    """Start-up with the zone fixture; writes NAME.txt (time and WAVES). clock: the CLK source line
    (the 1 MHz clock from the ramp when None)."""
    vdd = corner.vdd
    lines = wc._common(corner, f"re-decision from zone word {fake} at {vdd} V, {temp} C")
    lines.append(wc._harness(corner.dir))
    lines += [f".param vdd={vdd}",
              f"Vsup vsrc 0 PWL(0 0 {wc.RAMP} {vdd})",
              "Rsup vsrc vdd 1",
              "Csup vdd 0 100p",
              clock or f"Vclk clksrc 0 PULSE(0 {vdd} {wc.RAMP + wc.PERIOD / 2} {wc.EDGE} {wc.EDGE} "
                       f"{wc.PERIOD / 2 - wc.EDGE} {wc.PERIOD})",
              "Rclk clksrc clk 1k",
              f"Vrst rstsrc 0 PWL(0 0 {wc.RST_RELEASE} 0 {wc.RST_RELEASE + wc.EDGE} {vdd})",
              "Rrst rstsrc rst_n 1k",
              *fixture_dut(corner.vout),
              *fixture_lines(vdd, fake, T_RELEASE),
              ".control",
              "set num_threads=1",
              f"option temp={temp}",
              f"save {' '.join(w.replace('i(vload)', 'vload#branch') for w in WAVES)}",
              f"tran 20n {t_stop} 0 200n",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {name}.txt {' '.join(WAVES)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(corner, name):
    cols = wc.read_wrdata(corner.dir / f"{name}.txt", len(WAVES))
    return cols[0], dict(zip(WAVES, cols[1:]))


def value_at(times, values, t):
    """The sample at or just before t."""
    k = max(i for i, ti in enumerate(times) if ti <= t)
    return values[k]


def code_at(times, waves, t, vdd):
    bits = [value_at(times, waves[f"v(code{k})"], t) for k in range(3)]
    for b in bits:
        if 0.1 * vdd < b < 0.9 * vdd:
            raise wc.BenchError(f"a CODE output sits at {b:.3f} V at {t} s")
    code = sum(int(b > vdd / 2) << k for k, b in enumerate(bits))
    if code > 4:
        raise wc.BenchError(f"code {code} at {t} s")
    return code


def held_op(corner, code, temp, name):
    deck_text = wc.held_deck(corner, code, corner.vdd, [f"option temp={temp}", "op",
                                                        "let i_held = i(vload)", "print i_held"],
                             f"held circuit, code {code}, {temp} C, operating point")
    op, _ = wc.run(deck_text, name, corner, temp=temp)
    return wc.need(op, "i_held")[0]


def held_zone_sweep(corner, code, name):
    """.dc temperature sweep of the held circuit at one code: temperatures, currents, zones."""
    text = wc.held_deck(corner, code, corner.vdd,
                        ["set wr_singlescale", "set wr_vecnames", "dc temp -40 85 5",
                         f"wrdata {name}.txt i(vload) v(z0) v(z1)"],
                        f"held circuit, code {code}, temperature sweep with the watch", options=wc.SWEEP_OPTIONS)
    wc.run(text, name, corner)
    temps, cur, z0, z1 = wc.read_wrdata(corner.dir / f"{name}.txt", 3)
    return temps, cur, [rm.zone(a, b, corner.vdd) for a, b in zip(z0, z1)]


def one_temperature(corner, zone_index):
    temp = ZONE_TEMPS[zone_index]
    name = f"recal_{zone_index}"
    wc.run(deck(corner, temp, FAKE[zone_index], T_STOP, name=name), name, corner, temp=temp)
    t, w = read_waves(corner, name)
    vdd = corner.vdd
    if rm.rises(t, w["v(ready)"], vdd / 2, t_to=T_RELEASE) != 1:
        raise wc.BenchError(f"{temp} C: READY did not rise once before the release")
    first = code_at(t, w, T_RELEASE - 1e-6, vdd)
    zone_real = rm.zone(value_at(t, w["v(z0)"], t[-1]), value_at(t, w["v(z1)"], t[-1]), vdd)
    if zone_real == sum(FAKE[zone_index]):
        raise wc.BenchError(f"{temp} C: the watch reads zone {zone_real}, the fixture's word: no zone change")
    rises = rm.rises(t, w["v(ready)"], vdd / 2, t_from=T_RELEASE)
    after = code_at(t, w, t[-1], vdd)
    i_ref = held_op(corner, first, temp, f"{name}_op")
    before = [i for ti, i in zip(t, w["i(vload)"]) if T_RELEASE - PRE <= ti <= T_RELEASE]
    if len(before) < 2:
        raise wc.BenchError(f"{temp} C: fewer than two samples before the zone change")
    level = sum(before) / len(before)
    kept = after == first
    dev = rm.deviation_pct(t, w["i(vload)"], level, T_RELEASE, t[-1]) if kept else None
    dev_op = rm.deviation_pct(t, w["i(vload)"], i_ref, T_RELEASE, t[-1]) if kept else None
    return dict(temp=temp, first=first, after=after, zone=zone_real, rises=rises, dev=dev, dev_op=dev_op,
                offset=(level - i_ref) / i_ref * 100)


def body(corner):
    runs = {z: one_temperature(corner, z) for z in ZONE_TEMPS}
    kept = [r["dev"] for r in runs.values() if r["dev"] is not None]
    if not kept:
        raise wc.BenchError("every re-decision moved the code: no run keeps one to judge")
    for z, r in runs.items():
        if r["zone"] != z:
            raise wc.BenchError(f"at {r['temp']} C the watch reads zone {r['zone']}, not {z}")
    decision = {z: r["first"] for z, r in runs.items()}
    codes = set(decision.values())
    sweeps, zones = {}, None
    for c in sorted(codes):
        temps, cur, zs = held_zone_sweep(corner, c, f"recal_sweep{c}")
        sweeps[c] = cur
        zones = zones or {}
        zones[c] = zs
    worst_rule, worst_full = 0.0, 0.0
    for start in ZONE_TEMPS:
        held = decision[start]
        rule = {z: rm.kept_code(held, decision[z]) for z in ZONE_TEMPS}
        full = {z: decision[z] for z in ZONE_TEMPS}
        zone_of_temp = zones[held]
        worst_rule = max(worst_rule, boxdrift.box_drift_ppm(temps, rm.piecewise_currents(temps, zone_of_temp, sweeps, rule)))
        worst_full = max(worst_full, boxdrift.box_drift_ppm(temps, rm.piecewise_currents(temps, zone_of_temp, sweeps, full)))
    figures = dict(ready_rises_min=min(r["rises"] for r in runs.values()),
                   ready_rises_max=max(r["rises"] for r in runs.values()),
                   iout_dev_pct=round(max(kept), 4),
                   iout_dev_op_pct=round(max(r["dev_op"] for r in runs.values() if r["dev_op"] is not None), 4),
                   pre_offset_pct=round(max((r["offset"] for r in runs.values()), key=abs), 4),
                   code_moves=sum(int(r["after"] != r["first"]) for r in runs.values()),
                   piecewise_tc_ppm=round(worst_rule, 3), piecewise_full_tc_ppm=round(worst_full, 3))
    for z, r in runs.items():
        figures[f"code_{z}"] = r["first"]
        figures[f"recal_code_{z}"] = r["after"]
        figures[f"rises_{z}"] = r["rises"]
        if r["dev"] is not None:
            figures[f"dev_{z}_pct"] = round(r["dev"], 4)
    wc.emit(**figures)


if __name__ == "__main__":
    wc.main(body)

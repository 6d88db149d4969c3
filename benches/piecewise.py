"""Bench piecewise: the drift of a part that re-decides in each zone, at process points near the
thresholds (command bench at tt; the design record `make piecewise`, outside CI).

For each point of POINTS (benches/processpoint.py's set, mixed from tt's header as benches/points.py
does, at the point's supply):
1. a start-up of the whole circuit (sequencer co-simulated) at each zone's temperature
   (benches/recal.py, ZONE_TEMPS): the decision a part makes in that zone;
2. the held circuit swept -40..85 C at each code decided, with the watch's zone bits: the current
   and the zone the watch reads at each temperature;
3. for each starting zone s: the piecewise I(T) of a part that latched in zone s and re-decided in
   the others by the rule (benches/recal_measure.py, kept_code: the new code only when two or more
   steps away), and of a part that took every new decision (no rule); their box drift.
Prints per point codes_P (the three zones' decisions), rule_P_ppm and full_P_ppm (worst over the
starting zones), and worst_rule_ppm, worst_full_ppm over the points. The points: those whose
margin to each threshold is smallest in the process-point record (records/processpoints/new.csv,
1.8 V and 27 C): TH1 sf with res high; TH2 lhs07, lhs20; TH3 lhs05, lhs24; TH4 fs27.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402
import points  # noqa: E402
import processpoint as pp  # noqa: E402
import recal  # noqa: E402
import recal_measure as rm  # noqa: E402
import wholecircuit as wc  # noqa: E402

POINTS = ("sf_rhigh", "lhs07", "lhs20", "lhs05", "lhs24", "fs27")
T_STOP = 125e-6   # s: READY at cycle 110 and a few cycles for the code lines (as benches/drift.py)


def piecewise(temps, zones, sweeps, decision):
    """Worst box drift over the starting zones: (with the rule, every new decision taken)."""
    worst_rule = worst_full = 0.0
    for start in decision:
        held = decision[start]
        rule = {z: rm.kept_code(held, decision[z]) for z in decision}
        cur_rule = rm.piecewise_currents(temps, zones[held], sweeps, rule)
        cur_full = rm.piecewise_currents(temps, zones[held], sweeps, dict(decision))
        worst_rule = max(worst_rule, boxdrift.box_drift_ppm(temps, cur_rule))
        worst_full = max(worst_full, boxdrift.box_drift_ppm(temps, cur_full))
    return worst_rule, worst_full


def run_point(base, sp):
    pc = points.PointCorner(base, sp, base.dir / "piecewise" / sp.name)
    decision = {}
    for z, temp in recal.ZONE_TEMPS.items():
        values, _ = wc.run(wc.startup_deck(pc, pc.vdd, temp, T_STOP), f"startup_{z}", pc, temp=temp)
        wc.latch_cycle(values)
        decision[z] = wc.decode(values, pc.vdd)
    sweeps, zones, temps = {}, {}, None
    for c in sorted(set(decision.values())):
        temps, cur, zs = recal.held_zone_sweep(pc, c, f"sweep{c}")
        sweeps[c], zones[c] = cur, zs
    return decision, piecewise(temps, zones, sweeps, decision)


def body(base):
    by_name = {p.name: p for p in pp.point_set("record")}
    missing = [n for n in POINTS if n not in by_name]
    if missing:
        raise wc.BenchError(f"no process point {', '.join(missing)} in the record's set")
    figures, rules, fulls = {}, [], []
    for name in POINTS:
        decision, (rule, full) = run_point(base, by_name[name])
        figures[f"codes_{name}"] = int("".join(str(decision[z]) for z in sorted(decision)))
        figures[f"rule_{name}_ppm"] = round(rule, 3)
        figures[f"full_{name}_ppm"] = round(full, 3)
        rules.append(rule)
        fulls.append(full)
    wc.emit(worst_rule_ppm=round(max(rules), 3), worst_full_ppm=round(max(fulls), 3), **figures)


if __name__ == "__main__":
    wc.main(body)

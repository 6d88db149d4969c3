"""Bench watchwell: does the body tap move the watch's trips? (command bench, G6)

G6: a watch node inside the core's isolated p-well (VBODY) moves with the body tap, so a code change
moves the trips: the zone read at one tap is not the zone read at another. The watch's devices sit on
the substrate and its nodes are free of the current level, so its trips must not follow the code.

Circuit: the held whole circuit at the corner's supply (bench watch's derived top and deck), codes 0
to 4, one .dc temperature sweep per code, 85..-40 C in 5 C steps (downwards, with bench watch's Newton limits). Each
code's rising cold and hot trips are taken where WR0 and WR1 cross VBE (watch.trips).

Prints:
  cold_spread_c, hot_spread_c  largest minus smallest rising trip over codes 0..4 (C). The rows bound
                               each by 2 C, the smallest hysteresis the rows allow: a code change
                               alone then never carries a part across a band, so the re-decision
                               that a zone change starts cannot start another by its own code change.
  node_in_well                 transistors of the ptat cell whose body reaches the top's VBODY, read
                               from the netlist against the top's Xptat instance (reported)
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import watch as W  # noqa: E402
import wholecircuit as wc  # noqa: E402

COLUMNS = ["vbe", "wr0", "wf0", "wr1", "wf1"]


def spreads(tables):
    """(cold, hot) spread of the rising trips over the tables of codes 0..4, in C."""
    if sorted(tables) != list(range(5)):
        raise wc.BenchError(f"sweeps of codes {sorted(tables)}, not 0..4")
    trip = [W.trips(tables[c]) for c in range(5)]
    cold = [t[0] for t in trip]
    hot = [t[2] for t in trip]
    for c in range(5):
        print(f"code {c}: cold rise {cold[c]:.2f} C, hot rise {hot[c]:.2f} C")
    return max(cold) - min(cold), max(hot) - min(hot)


def body(corner):
    top_text = wc.TOP.read_text()
    count = W.node_in_well(corner.netlist.read_text(), top_text)
    path = corner.dir / "top_watchwell.spice"
    path.write_text("* the analog top, derived by bench watchwell\n" + "\n".join(W.derived_top(top_text)) + "\n")
    vec = "v(xana.vbe) v(xana.wr0) v(xana.wf0) v(xana.wr1) v(xana.wf1)"
    analysis = ["set wr_singlescale", "set wr_vecnames"]
    for code in range(5):
        analysis += W.select(code, corner.vdd) + [f"dc temp 85 -40 {-W.STEP}", f"wrdata watchwell_c{code}.txt {vec}"]
    wc.run(W.deck(corner, corner.vdd, analysis, f"held circuit at {corner.vdd} V, codes 0..4, watch trips",
                  path, "chebbiref_ana_watch", options=wc.SWEEP_OPTIONS + W.ITERATIONS), "watchwell", corner)
    tables = {c: W.read_table(corner.dir / f"watchwell_c{c}.txt", COLUMNS) for c in range(5)}
    cold, hot = spreads(tables)
    wc.emit(cold_spread_c=round(cold, 3), hot_spread_c=round(hot, 3), node_in_well=count)


if __name__ == "__main__":
    wc.main(body)

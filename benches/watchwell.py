"""Bench watchwell: is the watch's PTAT node outside the core's well? (command bench, G6)

G6: a watch node inside the core's isolated p-well (VBODY) moves with the body tap, so the zone read
at the latched tap differs from the zone read at the typical tap. The node must sit on the substrate.
This bench reads the netlist that signoff simulates ($SIGNOFF_NETLIST: the ptat cell) against the
analog top's Xptat instance (spice/chebbiref_ana.spice) and counts the ptat cell's transistors whose
body reaches the top's net VBODY (node_in_well). It also solves the held circuit's operating point
at the corner's temperature and supply at codes 0 and 4 and prints VX at each and their difference
(vx_code_mv, reported): the node's own movement with the code, through the PG copy's current and,
were it in the well, through the body.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import watch as W  # noqa: E402
import wholecircuit as wc  # noqa: E402


def body(corner):
    top_text = wc.TOP.read_text()
    count = W.node_in_well(corner.netlist.read_text(), top_text)
    vx = {}
    for code in (0, 4):
        analysis = [f"option temp={corner.temp}", "op", "let vx_node = v(xana.vx)", "print vx_node"]
        vals, _ = wc.run(wc.held_deck(corner, code, corner.vdd, analysis, f"held circuit, code {code}, VX"),
                         f"watchwell_c{code}", corner, temp=corner.temp)
        (vx[code],) = wc.need(vals, "vx_node")
        if not 0.05 < vx[code] < 0.5:
            raise wc.BenchError(f"VX sits at {vx[code]} V at code {code}: not the watch's PTAT node")
    wc.emit(node_in_well=count, vx_code0_mv=round(vx[0] * 1e3, 3), vx_code4_mv=round(vx[4] * 1e3, 3),
            vx_code_mv=round((vx[4] - vx[0]) * 1e3, 3))


if __name__ == "__main__":
    wc.main(body)

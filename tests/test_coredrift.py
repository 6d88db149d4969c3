"""Known-answer tests of the core-alone bench (benches/coredrift.py) and of the f7 bench's reading of
an extracted core (Magic's cards: plain numbers, one card a finger, no nf)."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import coredrift  # noqa: E402
import f7  # noqa: E402
import wholecircuit as wc  # noqa: E402


class FakeCorner:
    vdd = 1.5
    vout = 0.9
    header = Path("/nonexistent/header.spice")
    netlist = Path("/nonexistent/core.spice")


def test_deck_sums_the_output_mirror_weights_at_the_typical_code():
    deck = coredrift.deck(FakeCorner())
    # the output mirror's units: PG and PT units two W=40 L=4 in series, PX units one W=20 L=4
    single = re.findall(r"^XMO\d+ nout (\w+) vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=20 ", deck, re.M)
    upper = re.findall(r"^XMO(\d+)_0 XMO\1_m (\w+) vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=40 ", deck, re.M)
    lower = re.findall(r"^XMO(\d+)_1 nout (\w+) XMO\1_m vdd sky130_fd_pr__pfet_01v8 L=4 W=40 ", deck, re.M)
    assert sorted(single) == ["px", "px"]
    assert sorted(upper) == sorted(lower) and sorted(g for _, g in upper) == sorted(["pg"] * 4 + ["pt"])
    assert len(re.findall(r"^XMO", deck, re.M)) == 2 * 5 + 2
    # the selects through kit buffers, only SEL2's input on VDD
    sel = {k: tie for k, tie, out in re.findall(r"^Xbsel(\d) (\w+) 0 0 vdd vdd sel(\d) sky130_fd_sc_hd__buf_2",
                                                   deck, re.M) if k == out}
    assert sel == {"0": "0", "1": "0", "2": "vdd", "3": "0", "4": "0"}
    # each tap at its 27 C value through the ladder's output resistance
    taps = dict(re.findall(r"^Vt(\d) tsrc\d 0 DC (\S+)", deck, re.M))
    assert taps == {"0": "0.0", "1": "0.0833", "2": "0.1187", "3": "0.1394", "4": "0.3085"}
    assert len(re.findall(r"^Rt(\d) tsrc\1 t\1 44k$", deck, re.M)) == 5


def test_deck_well_equals_the_analog_top():
    # The core-alone bench and the analog top must carry the same drawn well junction.
    top = (ROOT / "spice" / "chebbiref_ana.spice").read_text()
    m = re.search(r"^Xdpw\s+VBODY VDD well_pw2dn area=(\S+) perim=(\S+)", top, re.M)
    assert m, "the analog top has no well junction line"
    assert float(m[1]) == coredrift.WELL_AREA_UM2
    assert float(m[2]) == coredrift.WELL_PERIM_UM
    assert f"area={coredrift.WELL_AREA_UM2} perim={coredrift.WELL_PERIM_UM}" in coredrift.deck(FakeCorner())


EXTRACTED = """* core, extracted by Magic
.subckt core VDD VSS PG VBODY
X0 s a d2 VBODY sky130_fd_pr__nfet_01v8 ad=2.8 pd=20.28 as=5.3 ps=40.53 w=20 l=4
X1 VSS a d4 VBODY sky130_fd_pr__nfet_01v8 ad=2.8 pd=20.28 as=5.3 ps=40.53 w=20 l=4
X2 VBODY VBODY VBODY VBODY sky130_fd_pr__nfet_01v8 ad=1.5 pd=11 as=0.5 ps=3 w=5 l=4
X3 x c VSS VSS sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=1 l=1
X4 PG PG VDD VDD sky130_fd_pr__pfet_01v8 ad=9 pd=9 as=9 ps=9 w=20 l=4
.ends
"""


def test_f7_reads_extracted_cards():
    # in the well: X0 and X1 (8.1 um2, 60.81 um each) and the dummy X2 (2.0 um2, 14 um); X3 and X4 are not
    area, perim, found = f7.well_diffusions(EXTRACTED)
    assert [f[0] for f in found] == ["X0", "X1", "X2"]
    assert area == pytest.approx(2 * 8.1 + 2.0, abs=1e-9)
    assert perim == pytest.approx(2 * 60.81 + 14.0, abs=1e-9)


def test_f7_refuses_an_extracted_card_without_junctions():
    broken = EXTRACTED.replace("ad=2.8 pd=20.28 as=5.3 ps=40.53 w=20 l=4\nX1", "w=20 l=4\nX1")
    assert broken != EXTRACTED
    with pytest.raises(wc.BenchError):
        f7.well_diffusions(broken)

"""Known-answer tests of what the loop and f7 benches derive from the netlists' text."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import f7  # noqa: E402
import loop  # noqa: E402
import wholecircuit as wc  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = (CASES / "derive_netlist.spice").read_text()


def test_nplus_area_known_answer():
    # tests/cases/derive_netlist.spice's core: in the well (body VBODY) an nfet W=40 nf=2, one W=10
    # nf=1 written twice by the same formula, and one W=6 nf=3 with mult=2; out of the well an nfet
    # on VSS and a pfet, which do not count.
    # W=40 nf=2: ad = 1 * 20 * 0.29 = 5.8, as = 2 * 20 * 0.29 = 11.6; pd = 2 * 20.29 = 40.58, ps = 81.16
    # W=10 nf=1: ad = as = 2.9; pd = ps = 20.58
    # W=6 nf=3, mult=2: ad = 2 * 2 * 0.29 = 1.16, as = 2 * 2 * 0.29 = 1.16; pd = 4 * 2.29 = 9.16,
    #   ps = 4 * 2.29 = 9.16; twice
    area, perim, found = f7.well_diffusions(NETLIST)
    assert [f[0] for f in found] == ["XM1", "XM3A", "XM3B", "XM6"]
    assert area == pytest.approx(17.4 + 5.8 + 5.8 + 2 * 2.32, abs=1e-9)
    assert perim == pytest.approx(121.74 + 41.16 + 41.16 + 2 * 18.32, abs=1e-9)


def test_nplus_area_refuses_what_it_cannot_read():
    # XM3A written without ad, as, pd, ps
    no_ad = "\n".join(l.split(" ad=")[0] if l.startswith("XM3A") else l for l in NETLIST.splitlines())
    assert no_ad != NETLIST
    with pytest.raises(wc.BenchError):
        f7.well_diffusions(no_ad)
    with pytest.raises(wc.BenchError):
        f7.well_diffusions(NETLIST, well="NOWELL")
    with pytest.raises(wc.BenchError):
        f7.well_diffusions(NETLIST, cell="nocell")
    with pytest.raises(wc.BenchError):
        f7.evaluate("__import__('os')", {"w": 1.0})
    with pytest.raises(wc.BenchError):
        f7.evaluate("W ** 2", {"w": 1.0})
    assert f7.evaluate("int((nf+1)/2) * W/nf * 0.29", {"W": 40.0, "nf": 2.0}) == pytest.approx(5.8)


def test_ladder_break_moves_only_the_followers():
    cards, followers = loop.break_ladder(NETLIST)
    assert followers == ["XMF1", "XMF2", "XMF3"]
    assert cards[0].split()[-2:] == ["RT", "RTF"]
    byname = {c.split()[0]: c.split() for c in cards[1:]}
    assert byname["XMRD"][1:4] == ["RT", "RT", "R4"]      # the replica diode keeps RT
    assert byname["XMCC1"][1:5] == ["VSS", "RT", "VSS", "VSS"]  # the MOS capacitor keeps RT
    assert byname["XMF2"][1:5] == ["VDD", "RTF", "T4", "VSS"]
    assert byname["XMR1"][1:3] == ["RT", "PG"]            # the PG copy's drain stays on RT


def test_ladder_break_needs_a_follower():
    text = "\n".join(l for l in NETLIST.splitlines() if not l.startswith("XMF"))
    with pytest.raises(wc.BenchError):
        loop.break_ladder(text)


def test_top_break_changes_only_the_ladder_line():
    top = (ROOT / "spice" / "chebbiref_ana.spice").read_text()
    cards = loop.break_top(top)
    orig = loop.subckt(top, "chebbiref_ana")
    assert cards[0].split()[2:] == orig[0].split()[2:] + ["RT", "RTF"]
    changed = [(a, b) for a, b in zip(orig[1:], cards[1:]) if a != b]
    assert len(changed) == 1 and changed[0][1].split()[-3:] == ["RT", "RTF", "ladder_lb"]


def test_probed_top_moves_the_core_pin_only():
    top = (ROOT / "spice" / "chebbiref_ana.spice").read_text()
    cards = f7.probed_top(top)
    core = [c for c in cards if c.split()[-1].lower() == "core"]
    assert len(core) == 1 and "T4C" in core[0].split() and "T4" not in core[0].split()
    ladder = [c for c in cards if c.split()[-1].lower() == "ladder"]
    assert "T4" in ladder[0].split()
    assert "Vt4p T4 T4C DC 0" in cards

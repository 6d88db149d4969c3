"""Bench loop: phase margin of the body loop (command bench).

The loop: body (VBODY) -> core current -> PG -> the ladder's PG copies -> follower gate RT ->
followers MF1..MF3 -> T4 and the tap string -> the selected body switch -> VBODY. It is broken at
the followers' gates: the bench derives from $SIGNOFF_NETLIST's ladder a copy (ladder_lb) in which
every MOS with its gate on RT that is neither the replica diode (drain on RT) nor a MOS capacitor
(drain on its source) has its gate moved to a new node RTF, and brings RT and RTF out as two more
ports; RT keeps MRD and the MOS capacitors. From spice/chebbiref_ana.spice it derives the analog
top's copy (chebbiref_ana_lb) with that ladder and the two nodes as more ports. Only the ladder's
instance line and the subcircuit line change, so the copy follows the core and the ladder when
they change.

The circuit is the held whole circuit (benches/wholecircuit.py: SEL at one code and EN low through
the kit buffer cells, the output into 0.9 V through its load), at the corner's supply, codes 0 to
4, at -40 and 85 C. At the break sit the measuring probes: a voltage source Vinj (RT to the
injection node m), a 0 V sense source (m to RTF) and a current source Iinj into m, all 0 in DC, so
the operating point is the held circuit's. Two AC runs (1 Hz to 10 GHz, 20 points a decade) give
the loop gain by Middlebrook's double injection and its margins (benches/loopgain.py, with
known-answer tests in tests/test_loopgain.py).

Prints pm_deg (the worst phase margin over codes and temperatures; 180 where the loop gain never
reaches unity, negative for an unstable loop), and for the worst case (among equal phase margins,
the one with the smallest gain margin) its ugf_hz, worst_code, worst_temp and dc_gain_db;
the loop gain's largest value over all cases (peak_gain_db); the smallest gain margin (gm_db,
-20 log10 |T| where the phase reaches 180 degrees: the figure that says how far a loop whose gain
never reaches unity is from ringing); and a line per case in the log.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopgain as lg  # noqa: E402
import wholecircuit as wc  # noqa: E402

CODES = range(5)
TEMPS = (-40.0, 85.0)
AC = "ac dec 20 1 10g"


def _cards(text):
    """SPICE cards of a netlist: continuation lines joined, comments dropped."""
    cards = []
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and cards:
            cards[-1] += " " + s[1:].strip()
        else:
            cards.append(s)
    return cards


def subckt(text, name):
    """The cards of .subckt NAME .. .ends from a netlist's text."""
    cards = _cards(text)
    for i, c in enumerate(cards):
        w = c.split()
        if w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == name.lower():
            for j in range(i + 1, len(cards)):
                if cards[j].split()[0].lower() == ".ends":
                    return cards[i:j + 1]
            raise wc.BenchError(f".subckt {name} has no .ends")
    raise wc.BenchError(f"the netlist holds no .subckt {name}")


def is_mos(card):
    w = card.split()
    return (w[0][0] in "xXmM" and len(w) > 5
            and any(re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", t) for t in w[5:6]))


def break_ladder(text, gate="RT", new="RTF", name="ladder_lb"):
    """The ladder with its followers' gates split off `gate` onto `new`; RT and RTF become ports.
    Returns (cards, followers)."""
    cards = subckt(text, "ladder")
    head = cards[0].split()
    if any(p.upper() in (gate.upper(), new.upper()) for p in head[2:]):
        raise wc.BenchError(f"the ladder already has a port named {gate} or {new}")
    out = [" ".join([".subckt", name] + head[2:] + [gate, new])]
    followers = []
    for c in cards[1:]:
        w = c.split()
        if is_mos(c):
            d, g, s = w[1], w[2], w[3]
            if g.upper() == gate.upper() and d.upper() != gate.upper() and d.upper() != s.upper():
                w[2] = new
                followers.append(w[0])
                c = " ".join(w)
        out.append(c)
    if not followers:
        raise wc.BenchError(f"no follower (a MOS with its gate on {gate} that is no diode and no capacitor) in the ladder")
    return out, followers


def break_top(text, name="chebbiref_ana_lb", ladder="ladder_lb", ports=("RT", "RTF")):
    """The analog top with its ladder instance on the broken ladder and RT, RTF as more ports."""
    cards = subckt(text, "chebbiref_ana")
    head = cards[0].split()
    out = [" ".join([".subckt", name] + head[2:] + list(ports))]
    found = 0
    for c in cards[1:]:
        w = c.split()
        if w[0].lower().startswith("x") and w[-1].lower() == "ladder":
            w = w[:-1] + list(ports) + [ladder]
            found += 1
            c = " ".join(w)
        out.append(c)
    if found != 1:
        raise wc.BenchError(f"the analog top holds {found} ladder instances, expected 1")
    return out


def deck(corner, code, derived):
    analysis = ["save v(rt) v(rtf) vinj#branch vsense#branch"]
    for t in TEMPS:
        tag = f"c{code}_{'m' if t < 0 else 'p'}{abs(int(t))}"
        analysis += [f"option temp={t}",
                     "alter @vinj[acmag] = 1", "alter @iinj[acmag] = 0", AC,
                     f"wrdata v_{tag}.txt v(rt) v(rtf)",
                     "alter @vinj[acmag] = 0", "alter @iinj[acmag] = 1", AC,
                     f"wrdata i_{tag}.txt i(vinj) i(vsense)"]
    text = wc.held_deck(corner, code, corner.vdd, ["set wr_singlescale", "set wr_vecnames", *analysis],
                        f"held circuit, code {code}, body loop broken at the followers' gates")
    lines = text.splitlines()
    top = f".include {wc.TOP}"
    if top not in lines or ".control" not in lines:
        raise wc.BenchError("the held deck's form changed: no top include or no .control")
    lines.insert(lines.index(top) + 1, f".include {derived}")
    xana = [k for k, l in enumerate(lines) if l.startswith("Xana ") and l.endswith(" chebbiref_ana")]
    if len(xana) != 1:
        raise wc.BenchError("the held deck has no single Xana line")
    lines[xana[0]] = lines[xana[0]][: -len("chebbiref_ana")] + "rt rtf chebbiref_ana_lb"
    probes = ["* measuring probes at the break (0 in DC): Vinj from RT to m, Vsense m to RTF, Iinj into m",
              "Vinj m rt DC 0 AC 1",
              "Vsense m rtf DC 0",
              "Iinj 0 m DC 0 AC 0"]
    k = lines.index(".control")
    lines[k:k] = probes
    return "\n".join(lines) + "\n"


def body(corner):
    ladder, followers = break_ladder(corner.netlist.read_text())
    top = break_top(wc.TOP.read_text())
    derived = corner.dir / "loop_break.spice"
    derived.write_text("* the ladder and the analog top with the body loop broken at the followers' gates "
                       f"({', '.join(followers)})\n" + "\n".join(ladder + [""] + top) + "\n")
    results = []
    for code in CODES:
        _, text = wc.run(deck(corner, code, derived), f"loop_c{code}", corner)
        used = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if used != set(TEMPS):
            raise wc.BenchError(f"code {code}: analyses ran at {sorted(used)} C, not {list(TEMPS)}")
        for t in TEMPS:
            tag = f"c{code}_{'m' if t < 0 else 'p'}{abs(int(t))}"
            try:
                fv, v = lg.read_ac_table(corner.dir / f"v_{tag}.txt", ["v(rt)", "v(rtf)"])
                fi, i = lg.read_ac_table(corner.dir / f"i_{tag}.txt", ["i(vinj)", "i(vsense)"])
                if fv != fi:
                    raise lg.LoopGainError("the voltage and current runs' frequencies differ")
                loop = lg.double_injection(v["v(rt)"], v["v(rtf)"], i["i(vinj)"], i["i(vsense)"])
                m = lg.margins(fv, loop)
            except lg.LoopGainError as e:
                raise wc.BenchError(f"code {code}, {t} C: {e}") from None
            results.append((code, t, m))
            print(f"case code {code}, {t:g} C: pm {m['pm_deg']:.2f} deg, ugf {m['ugf_hz']:.4g} Hz, "
                  f"dc loop gain {m['dc_gain']:.4g} ({m['dc_gain_db']:.2f} dB), peak {m['peak_gain_db']:.2f} dB, "
                  f"gain margin {m['gm_db']:.2f} dB, crossings {m['crossings']}, unstable {m['unstable']}")
    # the worst case: the smallest phase margin; among equal margins (180 where no case reaches
    # unity gain) the smallest gain margin
    code, t, worst = min(results, key=lambda r: (r[2]["pm_deg"], r[2]["gm_db"]))
    wc.emit(pm_deg=round(worst["pm_deg"], 3), ugf_hz=round(worst["ugf_hz"], 1), worst_code=code,
            worst_temp=t, dc_gain_db=round(worst["dc_gain_db"], 3),
            peak_gain_db=round(max(r[2]["peak_gain_db"] for r in results), 3))
    gm = min(r[2]["gm_db"] for r in results)
    if gm != float("inf"):
        wc.emit(gm_db=round(gm, 3))


if __name__ == "__main__":
    wc.main(body)

"""Bench watch: the temperature watch's trips, hysteresis and supply current (command bench).

Circuit: the held whole circuit (benches/wholecircuit.py: SEL held at one code through the kit
buffer cells, EN low as in run mode, Z0 Z1 into kit buf_1 inputs), at the corner's supply and at
1.5 V, codes 0 to 4. The watch compares the PTAT taps WR0 WF0 WR1 WF1 (cells/ptat.sch) with the
CTAT node VBE (cells/ctat.sch) through two watch comparators (cells/watchcomp.sch), each selecting
its rising-trip tap WR while its output is low and its falling-trip tap WF while it is high.
The analog top is a derived copy of spice/chebbiref_ana.spice:
  * the watch (Xptat, Xctat, Xwc0, Xwc1) takes its VDD through a 0 V probe (Vwp): its supply current;
  * in the check deck only, four more watch comparators read VBE with both tap inputs on one tap
    (Xwr0: WR0, Xwf0: WF0, Xwr1: WR1, Xwf1: WF1): each is the watch's comparator with its loop's
    state held, so its output flips where the closed loop would trip in that direction; and
    closed-loop copies (Xba0/Xbb0, Xba1/Xbb1) for the bistability check.
Why held states: in a .dc sweep ngspice did not carry the closed loop's state from point to point
(docs/design-notes.md, "Temperature watch"): up and down sweeps gave the same state at each point.

Sweeps: per supply one deck, per code one .dc temperature sweep 85..-40 C in 5 C steps, downwards and
with Newton's iteration limits raised (ITERATIONS): upwards, the first point at -40 C fell back to a
transient operating point at 1.5 V, code 4, which left the pnp's 14 nA node uncharged; with the
default limits one point in mid-sweep did so at tt, 1.8 V. A trip is the temperature where a tap crosses VBE
(linear interpolation between the two points that bracket it; the nodes are smooth, so the
interpolation resolves well under 0.5 C). Rising trip: WR - VBE crosses upwards; falling trip:
WF - VBE crosses upwards too (the taps rise and VBE falls with temperature), and the closed loop
falls back there when the temperature falls. Outside both bands each output has one state: every
sweep must show Z0 and Z1 low at -40 C and high at 85 C (the comparators' inputs within their range
at the sweep's ends), else the bench fails.
Check decks (code 2, the corner's supply). Held: in a derived top whose two watch comparators have
both tap inputs on their rising-trip tap (Z0, Z1), with two more on the falling-trip taps (ZF0, ZF1),
so that no loop with two states is left to trouble the operating points (inside a band the closed
loop's operating point fell back to a transient one, which left the stack's 14 nA nodes uncharged):
operating points 0.25 C either side of each of the four crossings; each held comparator must be low
below and high above (its own decision lies within 0.25 C of its inputs' crossing). Loop: a
transient at the corner's temperature in which two closed-loop copies per trip, their VC input a
source halfway between their two taps (inside the band), start pushed 20 mV up (A: selected tap
below, output low) or down (B: output high) and are released at 20 us: 60 us later each must still
hold the state it was pushed to (`bistable ...` in the log). Either failing is a bench error.

Prints, worst over codes 0..4 and both supplies:
  cold_rise_min_c, cold_rise_max_c, hot_rise_min_c, hot_rise_max_c  (rising trips, C)
  cold_hyst_min_c, cold_hyst_max_c, hot_hyst_min_c, hot_hyst_max_c  (rising minus falling, C)
  cold_spread_c, hot_spread_c   (largest rising trip minus smallest, over codes at one supply)
  iwatch_max_ua                 (watch supply current, largest over every settled point of every sweep:
                                both zone outputs at a rail; iwatch_points_left_out counts the others)
  ref_code_mv                   (WR0 - VBE at code 4 minus code 0 at 27 C, corner supply; reported)
  tail_min_mv                   (lowest tail node of the two watch comparators, every point; reported)
  stack_headroom_mv             (lowest VDD - G3, the PTAT stack's top gate, over its PG copy; reported)
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholecircuit as wc  # noqa: E402
from loop import subckt  # noqa: E402

WATCH = ("Xptat", "Xctat", "Xwc0", "Xwc1")
STEP = 5.0
COLUMNS = ["vbe", "wr0", "wf0", "wr1", "wf1", "z0", "z1", "iw", "cs0", "cs1", "g3"]
ITERATIONS = (".options itl1=500 itl2=500",)  # Newton limits: operating point, sweep point
OFFSET = 0.25  # C either side of a crossing for the comparator check
PUSH_V, PUSH_T1, T_END = 0.02, 20e-6, 80e-6  # the bistability check's push, its release and the run


def derived_top(top_text, name="chebbiref_ana_watch", copies=None):
    """The analog top with the watch's VDD probed. copies="held": the watch's own comparators get
    both tap inputs on their rising-trip tap and two more read the falling-trip taps (no loop with
    two states anywhere, for the check's operating points); copies="loop": closed-loop copies for the
    bistability transient, their VC input pushed out of the band from time zero, then released."""
    cards = subckt(top_text, "chebbiref_ana")
    head = cards[0].split()
    out = [" ".join([".subckt", name] + head[2:])]
    found = set()
    for c in cards[1:-1]:
        w = c.split()
        if w[0] in WATCH:
            if w[1].upper() != "VDD":
                raise wc.BenchError(f"{w[0]}'s first pin is {w[1]}, not VDD")
            w[1] = "VDDW"
            found.add(w[0])
            if copies == "held" and w[0] in ("Xwc0", "Xwc1"):
                if len(w) != 9 or w[-1] != "watchcomp":
                    raise wc.BenchError(f"{w[0]} is not VDD VSS PG VC RR RF OUT watchcomp")
                w[6] = w[5]
            c = " ".join(w)
        out.append(c)
    if found != set(WATCH):
        raise wc.BenchError(f"the analog top lacks {sorted(set(WATCH) - found)}")
    out += ["* bench probe: the watch's supply", "Vwp VDD VDDW DC 0"]
    if copies == "held":
        out += ["* bench copies: Xwc0, Xwc1 above read the rising-trip taps with their state held (Z0, Z1);",
                "* these read the falling-trip taps",
                "Xwf0 VDD VSS PG VBE WF0 WF0 ZF0 watchcomp", "Xwf1 VDD VSS PG VBE WF1 WF1 ZF1 watchcomp"]
    elif copies == "loop":
        out += ["* bench copies: closed-loop watch comparators for the bistability check, their VC input",
                "* 20 mV above (A) or below (B) the middle of the band from time zero, released at 20 us"]
        for n in range(2):
            out += [f"Bmid{n} MID{n} VSS V = 0.5 * (V(WR{n}) + V(WF{n}))",
                    f"Vpa{n} INA{n} MID{n} PWL(0 {PUSH_V} {PUSH_T1} {PUSH_V} {PUSH_T1 + 1e-7} 0)",
                    f"Vpb{n} INB{n} MID{n} PWL(0 {-PUSH_V} {PUSH_T1} {-PUSH_V} {PUSH_T1 + 1e-7} 0)",
                    f"Xba{n} VDD VSS PG INA{n} WR{n} WF{n} ZA{n} watchcomp",
                    f"Xbb{n} VDD VSS PG INB{n} WR{n} WF{n} ZB{n} watchcomp"]
    elif copies is not None:
        raise wc.BenchError(f"no such copies: {copies}")
    return out + [cards[-1]]


def deck(corner, vdd, analysis, title, path, top, options=()):
    """The held deck at code 0 with the SEL buffers' inputs on sources Vsel0..4 (altered per code)."""
    text = wc.held_deck(corner, 0, vdd, analysis, title, options=options)
    lines = wc.with_derived_top(text, path, top).splitlines()
    out = []
    for l in lines:
        m = re.match(r"^Xbsel(\d) (\S+) (.*)$", l)
        if m:
            k = int(m[1])
            out.append(f"Vsel{k} selin{k} 0 DC {vdd if k == 0 else 0}")
            l = f"Xbsel{k} selin{k} {m[3]}"
        out.append(l)
    if sum(1 for l in out if l.startswith("Vsel")) != 5:
        raise wc.BenchError("the held deck has not five SEL buffers")
    return "\n".join(out) + "\n"


def select(code, vdd):
    return [f"alter vsel{k} dc={vdd if k == code else 0}" for k in range(5)]


def crossing(temps, diff, rising=True):
    """Temperature where diff crosses zero (upwards if rising), by linear interpolation; the index of
    the bracket's lower point. Exactly one crossing is required."""
    if len(temps) != len(diff) or len(temps) < 2:
        raise wc.BenchError(f"{len(temps)} temperatures and {len(diff)} values")
    hits = []
    for i in range(len(temps) - 1):
        a, b = diff[i], diff[i + 1]
        if (a < 0 <= b) if rising else (a >= 0 > b):
            hits.append((temps[i] + (temps[i + 1] - temps[i]) * (-a) / (b - a), i))
    if len(hits) != 1:
        raise wc.BenchError(f"{len(hits)} crossings of the tap, expected one")
    return hits[0]


def trips(table):
    """(cold rise, cold fall, hot rise, hot fall) in C: where WR0, WF0, WR1, WF1 cross VBE upwards."""
    t = table["temp"]
    return [crossing(t, [x - y for x, y in zip(table[tap], table["vbe"])])[0]
            for tap in ("wr0", "wf0", "wr1", "wf1")]


def read_table(path, columns=COLUMNS):
    """A sweep's table, its points in rising temperature (the sweeps run downwards)."""
    cols = wc.read_wrdata(path, len(columns))
    order = sorted(range(len(cols[0])), key=lambda i: cols[0][i])
    if len({cols[0][i] for i in order}) != len(order):
        raise wc.BenchError(f"{Path(path).name}: a temperature appears twice")
    table = {"temp": [cols[0][i] for i in order]}
    table.update({name: [c[i] for i in order] for name, c in zip(columns, cols[1:])})
    return table


def settled_current(tables, vdd):
    """The watch's largest supply current over the settled points of the sweeps, and the number of
    points left out. A point is settled when both zone outputs sit within a tenth of the supply of a
    rail and neither changes state from the point before it or to the point after it: a .dc point
    that lands on a comparator's switching point (its output, or an inner stage, between the rails,
    an inverter conducting through) is no state the loop rests in, since its hysteresis snaps
    through it. Every sweep must keep at least two settled points."""
    best, left_out = None, 0
    for table in tables:
        state = [tuple(z > vdd / 2 for z in zs) for zs in zip(table["z0"], table["z1"])]
        n = len(state)
        kept = [table["iw"][k] for k in range(n)
                if all(z < 0.1 * vdd or z > 0.9 * vdd for z in (table["z0"][k], table["z1"][k]))
                and state[max(k - 1, 0)] == state[k] == state[min(k + 1, n - 1)]]
        if len(kept) < 2:
            raise wc.BenchError("a sweep holds fewer than two points with both zone outputs at a rail")
        left_out += len(table["iw"]) - len(kept)
        best = max(kept) if best is None else max(best, max(kept))
    if best is None:
        raise wc.BenchError("no sweep to take the watch's current from")
    return best, left_out


def ends_ok(table, vdd):
    """Both outputs low at the sweep's coldest point and high at its hottest (one state there)."""
    lo, hi = 0, len(table["temp"]) - 1
    if table["temp"][lo] > -40 or table["temp"][hi] < 85:
        raise wc.BenchError(f"the sweep spans {table['temp'][lo]}..{table['temp'][hi]} C, not -40..85 C")
    return all(table[z][lo] < 0.1 * vdd and table[z][hi] > 0.9 * vdd for z in ("z0", "z1"))


def node_in_well(netlist_text, top_text):
    """Devices of the ptat cell whose body reaches the top's VBODY."""
    cell = subckt(netlist_text, "ptat")
    ports = cell[0].split()[2:]
    inst = [c.split() for c in subckt(top_text, "chebbiref_ana")[1:] if c.split()[0] == "Xptat"]
    if len(inst) != 1 or inst[0][-1] != "ptat" or len(inst[0]) - 2 != len(ports):
        raise wc.BenchError("the analog top has no single Xptat instance matching the ptat cell's ports")
    net = dict(zip([p.upper() for p in ports], [n.upper() for n in inst[0][1:-1]]))
    count = devices = 0
    for c in cell[1:-1]:
        w = c.split()
        if len(w) > 5 and "fet" in w[5]:
            devices += 1
            if net.get(w[4].upper(), "") == "VBODY":
                count += 1
    if devices == 0:
        raise wc.BenchError("the ptat cell holds no transistor")
    return count


def body(corner):
    top_text = wc.TOP.read_text()
    path = corner.dir / "top_watch.spice"
    path.write_text("* the analog top, derived by bench watch\n" + "\n".join(derived_top(top_text))
                    + "\n" + "\n".join(derived_top(top_text, "chebbiref_ana_wheld", copies="held"))
                    + "\n" + "\n".join(derived_top(top_text, "chebbiref_ana_wloop", copies="loop")) + "\n")
    top = "chebbiref_ana_watch"
    supplies = sorted({corner.vdd, 1.5}, reverse=True)
    vec = ("v(xana.vbe) v(xana.wr0) v(xana.wf0) v(xana.wr1) v(xana.wf1) v(z0) v(z1) i(v.xana.vwp) "
           "v(xana.xwc0.cs) v(xana.xwc1.cs) v(xana.xptat.g3)")
    results = {}
    for s, vdd in enumerate(supplies):
        analysis = ["set wr_singlescale", "set wr_vecnames"]
        for code in range(5):
            analysis += select(code, vdd) + [f"dc temp 85 -40 {-STEP}", f"wrdata watch_s{s}_c{code}.txt {vec}"]
        wc.run(deck(corner, vdd, analysis, f"held circuit at {vdd} V, codes 0..4, watch sweeps",
                    path, top, options=wc.SWEEP_OPTIONS + ITERATIONS), f"watch_s{s}", corner)
        for code in range(5):
            results[(s, code)] = read_table(corner.dir / f"watch_s{s}_c{code}.txt")
            if not ends_ok(results[(s, code)], vdd):
                raise wc.BenchError(f"at {vdd} V, code {code}: Z0 Z1 not low at -40 C and high at 85 C")
    figures = {}
    trip = {k: trips(v) for k, v in results.items()}
    for k, (cr, cf, hr, hf) in sorted(trip.items()):
        print(f"trips at {supplies[k[0]]} V, code {k[1]}: cold {cr:.2f} up / {cf:.2f} down, "
              f"hot {hr:.2f} up / {hf:.2f} down (C)")
    cold = [v[0] for v in trip.values()]
    hot = [v[2] for v in trip.values()]
    ch = [v[0] - v[1] for v in trip.values()]
    hh = [v[2] - v[3] for v in trip.values()]
    spread_c = max(max(trip[(s, c)][0] for c in range(5)) - min(trip[(s, c)][0] for c in range(5))
                   for s in range(len(supplies)))
    spread_h = max(max(trip[(s, c)][2] for c in range(5)) - min(trip[(s, c)][2] for c in range(5))
                   for s in range(len(supplies)))
    iw, iw_left_out = 0.0, 0
    for s, vdd in enumerate(supplies):
        i_s, n_s = settled_current([results[(s, c)] for c in range(5)], vdd)
        iw, iw_left_out = max(iw, i_s), iw_left_out + n_s
    if min(min(t["iw"]) for t in results.values()) <= 0:
        raise wc.BenchError("the watch's probe carries no current into the watch")

    # the cold reference's difference against the code at 27 C (corner supply), from the sweeps
    def at27(t, col):
        for i in range(len(t["temp"]) - 1):
            if t["temp"][i] <= 27 <= t["temp"][i + 1]:
                f = (27 - t["temp"][i]) / (t["temp"][i + 1] - t["temp"][i])
                return t[col][i] + f * (t[col][i + 1] - t[col][i])
        raise wc.BenchError("the sweep does not span 27 C")
    ref_code = ((at27(results[(0, 4)], "wr0") - at27(results[(0, 4)], "vbe"))
                - (at27(results[(0, 0)], "wr0") - at27(results[(0, 0)], "vbe"))) * 1e3
    tail = min(min(t["cs0"] + t["cs1"]) for t in results.values())
    head = min(supplies[k[0]] - max(t["g3"]) for k, t in results.items())

    # check decks (code 2, corner supply): held comparators either side of each crossing (operating
    # points), and closed-loop copies left halfway between their taps after a push (a transient)
    cr, cf, hr, hf = trip[(0, 2)]
    v = corner.vdd
    analysis = select(2, v)
    checks = []
    for name, z, tc in (("cold rise", "z0", cr), ("cold fall", "xana.zf0", cf), ("hot rise", "z1", hr),
                        ("hot fall", "xana.zf1", hf)):
        for side, tm in (("below", tc - OFFSET), ("above", tc + OFFSET)):
            tag = f"{z.split('.')[-1]}_{side}"
            checks.append((name, z, side, tm, tag))
            analysis += [f"option temp={tm:.3f}", "op", f"let {tag} = v({z})", f"print {tag}"]
    vals, _ = wc.run(deck(corner, v, analysis, "watch check: held comparators", path, "chebbiref_ana_wheld",
                          options=wc.SWEEP_OPTIONS + ITERATIONS), "watch_held", corner)
    analysis = select(2, v) + [f"option temp={corner.temp}", f"tran 0.5u {T_END}",
                               *[f"meas tran {z}{n}_end find v(xana.{z}{n}) at={T_END}"
                                 for n in range(2) for z in ("za", "zb")]]
    loop, _ = wc.run(deck(corner, v, analysis, "watch check: the closed loop's two states", path,
                          "chebbiref_ana_wloop", options=wc.SWEEP_OPTIONS + ITERATIONS), "watch_loop", corner)
    vals.update(loop)
    for name, z, side, tm, tag in checks:
        (out,) = wc.need(vals, tag)
        want_high = side == "above"
        ok = out > 0.9 * v if want_high else out < 0.1 * v
        print(f"comparator {name} at {tm:.2f} C ({side} the crossing): {out:.3f} V {'ok' if ok else 'WRONG'}")
        if not ok:
            raise wc.BenchError(f"the {name} comparator disagrees with its inputs at {tm:.2f} C")
    for n in range(2):
        za, zb = wc.need(vals, f"za{n}_end", f"zb{n}_end")
        held = za < 0.1 * v and zb > 0.9 * v
        print(f"bistable {['cold', 'hot'][n]} at {corner.temp} C, input halfway between the taps, "
              f"{(T_END - PUSH_T1) * 1e6:.0f} us after a 20 mV push up / down: {za:.3f} V / {zb:.3f} V: "
              f"{'both states hold' if held else 'NOT bistable'}")
        if not held:
            raise wc.BenchError(f"the closed loop does not hold both states inside the {['cold', 'hot'][n]} band")

    figures.update(cold_rise_min_c=round(min(cold), 3), cold_rise_max_c=round(max(cold), 3),
                   hot_rise_min_c=round(min(hot), 3), hot_rise_max_c=round(max(hot), 3),
                   cold_hyst_min_c=round(min(ch), 3), cold_hyst_max_c=round(max(ch), 3),
                   hot_hyst_min_c=round(min(hh), 3), hot_hyst_max_c=round(max(hh), 3),
                   cold_spread_c=round(spread_c, 3), hot_spread_c=round(spread_h, 3),
                   iwatch_max_ua=round(iw * 1e6, 4), iwatch_points_left_out=iw_left_out, ref_code_mv=round(ref_code, 3),
                   tail_min_mv=round(tail * 1e3, 1), stack_headroom_mv=round(head * 1e3, 1))
    wc.emit(**figures)


if __name__ == "__main__":
    wc.main(body)

"""Bench watch: the temperature watch's trips, hysteresis and supply current (command bench).

Circuit: the held whole circuit (benches/wholecircuit.py: SEL held at one code through the kit
buffer cells, EN low as in run mode, Z0 Z1 into kit buf_1 inputs), at the corner's supply and at
1.5 V, codes 0 to 4. The analog top is a derived copy of spice/chebbiref_ana.spice:
  * the watch (Xptat, Xwc0, Xwc1) takes its VDD through a 0 V probe (Vwp): the watch's supply current;
  * four more watch comparators read the same PTAT node VX with both tap inputs on one tap
    (Xwr0: WH0, Xwf0: WL0, Xwr1: WH1, Xwf1: WL1): each is the watch's comparator with its loop's
    state held, so its output flips where the closed loop would trip in that direction.
Why held states: in a .dc sweep ngspice did not carry the closed loop's state from point to point
(docs/design-notes.md, "Temperature watch"): up and down sweeps gave the same state at each point.
The closed loop's bistability is shown apart: at code 2 and the corner's supply, two closed-loop
copies (Xba0/Xbb0, Xba1/Xbb1) solved at one operating point inside each trip's band from opposite
nodesets must hold opposite states (printed to the log as `bistable ...`), else the bench fails.

Per (supply, code) one .dc temperature sweep -40..85 C in 5 C steps. A trip is the temperature where
VX crosses the tap (linear interpolation between the two points that bracket it; the nodes are
smooth, so it resolves well under 0.5 C), and the held comparator's output must flip inside that
bracket (else the bench fails: the comparator's own decision disagrees with its inputs by more than
one step). Rising trip: VX - WH crosses upwards; falling trip: VX - WL.

Prints, worst over codes 0..4 and both supplies:
  cold_rise_min_c, cold_rise_max_c, hot_rise_min_c, hot_rise_max_c  (rising trips, C)
  cold_hyst_min_c, cold_hyst_max_c, hot_hyst_min_c, hot_hyst_max_c  (rising minus falling, C)
  cold_spread_c, hot_spread_c   (largest rising trip minus smallest, over codes at one supply)
  iwatch_max_ua                 (watch supply current, largest over every point of every sweep)
  vx_code_mv                    (VX at code 4 minus code 0 at 27 C, corner supply; reported)
  node_in_well                  (devices of the PTAT node whose body is the core's well VBODY,
                                 from the netlist: G6 says the node must sit outside the well)
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholecircuit as wc  # noqa: E402
from loop import subckt  # noqa: E402

WATCH = ("Xptat", "Xwc0", "Xwc1")
STEP = 5.0
COLUMNS = ["vx", "wh0", "wl0", "wh1", "wl1", "zr0", "zf0", "zr1", "zf1", "iw"]


def derived_top(top_text, name="chebbiref_ana_watch"):
    """The analog top with the watch's VDD probed and four held-state watch comparators added."""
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
            c = " ".join(w)
        out.append(c)
    if found != set(WATCH):
        raise wc.BenchError(f"the analog top lacks {sorted(set(WATCH) - found)}")
    out += ["* bench probe: the watch's supply", "Vwp VDD VDDW DC 0",
            "* bench copies: watch comparators with their state held (both taps on one tap)",
            "Xwr0 VDD VSS PG VX WH0 WH0 ZR0 watchcomp", "Xwf0 VDD VSS PG VX WL0 WL0 ZF0 watchcomp",
            "Xwr1 VDD VSS PG VX WH1 WH1 ZR1 watchcomp", "Xwf1 VDD VSS PG VX WL1 WL1 ZF1 watchcomp",
            "* bench copies: closed-loop watch comparators for the bistability check",
            "Xba0 VDD VSS PG VX WH0 WL0 ZA0 watchcomp", "Xbb0 VDD VSS PG VX WH0 WL0 ZB0 watchcomp",
            "Xba1 VDD VSS PG VX WH1 WL1 ZA1 watchcomp", "Xbb1 VDD VSS PG VX WH1 WL1 ZB1 watchcomp",
            cards[-1]]
    return out


def deck(corner, vdd, analysis, title, path, top, options=()):
    """The held deck at code 0 with the SEL buffers' inputs on sources Vsel0..4 (altered per code)."""
    text = wc.held_deck(corner, 0, vdd, analysis, title, options=options)
    lines = text.splitlines()
    inc = f".include {wc.TOP}"
    xana = [k for k, l in enumerate(lines) if l.startswith("Xana ") and l.endswith(" chebbiref_ana")]
    if inc not in lines or len(xana) != 1:
        raise wc.BenchError("the held deck's form changed: no top include or no single Xana line")
    lines[xana[0]] = lines[xana[0]][: -len("chebbiref_ana")] + top
    lines.insert(lines.index(inc) + 1, f".include {path}")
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


def flip_index(temps, logic, vdd):
    """Index of the last point before the held comparator's output goes from low to high."""
    states = []
    for v in logic:
        if 0.1 * vdd < v < 0.9 * vdd:
            raise wc.BenchError(f"a watch output sits at {v:.3f} V, neither low nor high")
        states.append(v > vdd / 2)
    flips = [i for i in range(len(states) - 1) if states[i] != states[i + 1]]
    if len(flips) != 1 or states[0] or not states[-1]:
        raise wc.BenchError(f"the held comparator's output does not rise exactly once ({len(flips)} changes)")
    return flips[0]


def trips(table, vdd):
    """(cold rise, cold fall, hot rise, hot fall) in C from one sweep's columns; the held
    comparators' flips must lie in the bracket of each crossing."""
    t = table["temp"]
    out = []
    for tap, z in (("wh0", "zr0"), ("wl0", "zf0"), ("wh1", "zr1"), ("wl1", "zf1")):
        temp, i = crossing(t, [x - y for x, y in zip(table["vx"], table[tap])])
        j = flip_index(t, table[z], vdd)
        if j != i:
            raise wc.BenchError(f"VX crosses {tap} at {temp:.2f} C but its comparator flips between "
                                f"{t[j]} and {t[j + 1]} C")
        out.append(temp)
    return out


def read_table(path):
    cols = wc.read_wrdata(path, len(COLUMNS))
    table = {"temp": cols[0]}
    table.update(dict(zip(COLUMNS, cols[1:])))
    return table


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
    path.write_text("* the analog top, derived by bench watch\n" + "\n".join(derived_top(top_text)) + "\n")
    top = "chebbiref_ana_watch"
    supplies = sorted({corner.vdd, 1.5}, reverse=True)
    vec = ("v(xana.vx) v(xana.wh0) v(xana.wl0) v(xana.wh1) v(xana.wl1) v(xana.zr0) v(xana.zf0) "
           "v(xana.zr1) v(xana.zf1) i(v.xana.vwp)")
    results = {}
    for s, vdd in enumerate(supplies):
        analysis = ["set wr_singlescale", "set wr_vecnames"]
        for code in range(5):
            analysis += select(code, vdd) + [f"dc temp -40 85 {STEP}", f"wrdata watch_s{s}_c{code}.txt {vec}"]
        wc.run(deck(corner, vdd, analysis, f"held circuit at {vdd} V, codes 0..4, watch sweeps",
                    path, top, options=wc.SWEEP_OPTIONS), f"watch_s{s}", corner)
        for code in range(5):
            results[(s, code)] = read_table(corner.dir / f"watch_s{s}_c{code}.txt")
    figures = {}
    trip = {k: trips(v, supplies[k[0]]) for k, v in results.items()}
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
    iw = max(max(t["iw"]) for t in results.values())
    if min(min(t["iw"]) for t in results.values()) <= 0:
        raise wc.BenchError("the watch's probe carries no current into the watch")

    # VX against the code at 27 C (corner supply), from the sweeps (interpolated)
    def at27(t, col):
        for i in range(len(t["temp"]) - 1):
            if t["temp"][i] <= 27 <= t["temp"][i + 1]:
                f = (27 - t["temp"][i]) / (t["temp"][i + 1] - t["temp"][i])
                return t[col][i] + f * (t[col][i + 1] - t[col][i])
        raise wc.BenchError("the sweep does not span 27 C")
    vx_code = (at27(results[(0, 4)], "vx") - at27(results[(0, 0)], "vx")) * 1e3

    # bistability: two closed-loop copies inside each band (code 2, corner supply), opposite nodesets
    cr, cf, hr, hf = trip[(0, 2)]
    mids = ((cr + cf) / 2, (hr + hf) / 2)
    v = corner.vdd
    ns = (f".nodeset v(xana.xba0.zi)=0 v(xana.xba0.zn)={v} v(xana.xba0.z)={v} "
          f"v(xana.xbb0.zi)={v} v(xana.xbb0.zn)=0 v(xana.xbb0.z)=0 "
          f"v(xana.xba1.zi)=0 v(xana.xba1.zn)={v} v(xana.xba1.z)={v} "
          f"v(xana.xbb1.zi)={v} v(xana.xbb1.zn)=0 v(xana.xbb1.z)=0")
    analysis = select(2, v)
    for n, tm in enumerate(mids):
        analysis += [f"option temp={tm:.3f}", "op", f"let za{n} = v(xana.za{n})", f"let zb{n} = v(xana.zb{n})",
                     f"print za{n} zb{n}"]
    vals, _ = wc.run(deck(corner, v, analysis, "closed-loop watch inside each band, opposite nodesets",
                          path, top, options=(ns,)), "watch_bistable", corner)
    for n, tm in enumerate(mids):
        za, zb = wc.need(vals, f"za{n}", f"zb{n}")
        held = za < 0.1 * v and zb > 0.9 * v
        print(f"bistable {['cold', 'hot'][n]} at {tm:.2f} C: from low {za:.3f} V, from high {zb:.3f} V: "
              f"{'both states hold' if held else 'NOT bistable'}")
        if not held:
            raise wc.BenchError(f"the closed loop does not hold both states inside the {['cold', 'hot'][n]} band")

    figures.update(cold_rise_min_c=round(min(cold), 3), cold_rise_max_c=round(max(cold), 3),
                   hot_rise_min_c=round(min(hot), 3), hot_rise_max_c=round(max(hot), 3),
                   cold_hyst_min_c=round(min(ch), 3), cold_hyst_max_c=round(max(ch), 3),
                   hot_hyst_min_c=round(min(hh), 3), hot_hyst_max_c=round(max(hh), 3),
                   cold_spread_c=round(spread_c, 3), hot_spread_c=round(spread_h, 3),
                   iwatch_max_ua=round(iw * 1e6, 4), vx_code_mv=round(vx_code, 3),
                   node_in_well=node_in_well(corner.netlist.read_text(), top_text))
    wc.emit(**figures)


if __name__ == "__main__":
    wc.main(body)

"""Bench watch: the temperature watch's trips, hysteresis and supply current (command bench).

Circuit: the held whole circuit (benches/wholecircuit.py: SEL held at one code through the kit
buffer cells, EN low as in run mode, Z0 Z1 into kit buf_1 inputs), at the corner's supply and at
1.5 V, codes 0 to 4. The analog top is a derived copy of spice/chebbiref_ana.spice:
  * the watch (Xptat, Xwc0, Xwc1) takes its VDD through a 0 V probe (Vwp): the watch's supply current;
  * in the check deck only, four more watch comparators read the same PTAT node VX with both tap
    inputs on one tap (Xwr0: WH0, Xwf0: WL0, Xwr1: WH1, Xwf1: WL1): each is the watch's comparator
    with its loop's state held, so its output flips where the closed loop would trip in that
    direction; and closed-loop copies (Xba0/Xbb0, Xba1/Xbb1) for the bistability check.
Why held states: in a .dc sweep ngspice did not carry the closed loop's state from point to point
(docs/design-notes.md, "Temperature watch"): up and down sweeps gave the same state at each point.

Sweeps: per supply one deck, per code one .dc temperature sweep -40..85 C in 5 C steps. A trip is
the temperature where VX crosses the tap (linear interpolation between the two points that bracket
it; the nodes are smooth, so the interpolation resolves well under 0.5 C). Rising trip: VX - WH
crosses upwards; falling trip: VX - WL crosses upwards too (VX rises with temperature), and the
closed loop falls back there when the temperature falls.
Check deck (code 2, the corner's supply): operating points 0.25 C either side of each of the four
crossings: each held comparator must be low below and high above (its own decision lies within
0.25 C of its inputs' crossing); and a transient at the corner's temperature in which two
closed-loop copies per trip, their input held halfway between their two taps (inside the band),
are pushed 20 mV down or up for 20 us and released: 55 us later each must still hold the state it
was pushed to (`bistable ...` in the log). Either failing is a bench error.

Prints, worst over codes 0..4 and both supplies:
  cold_rise_min_c, cold_rise_max_c, hot_rise_min_c, hot_rise_max_c  (rising trips, C)
  cold_hyst_min_c, cold_hyst_max_c, hot_hyst_min_c, hot_hyst_max_c  (rising minus falling, C)
  cold_spread_c, hot_spread_c   (largest rising trip minus smallest, over codes at one supply)
  iwatch_max_ua                 (watch supply current, largest over every point of every sweep)
  vx_code_mv                    (VX at code 4 minus code 0 at 27 C, corner supply; reported)
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholecircuit as wc  # noqa: E402
from loop import subckt  # noqa: E402

WATCH = ("Xptat", "Xwc0", "Xwc1")
STEP = 5.0
COLUMNS = ["vx", "wh0", "wl0", "wh1", "wl1", "z0", "z1", "iw"]
OFFSET = 0.25  # C either side of a crossing for the comparator check
PUSH_V, PUSH_T0, PUSH_T1, T_END = 0.02, 5e-6, 25e-6, 80e-6  # the bistability check's push and run


def derived_top(top_text, name="chebbiref_ana_watch", copies=False):
    """The analog top with the watch's VDD probed; with copies, the held-state and closed-loop
    watch comparators of the check deck added."""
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
    out += ["* bench probe: the watch's supply", "Vwp VDD VDDW DC 0"]
    if not copies:
        return out + [cards[-1]]
    out += ["* bench copies: watch comparators with their state held (both taps on one tap)",
            "Xwr0 VDD VSS PG VX WH0 WH0 ZR0 watchcomp", "Xwf0 VDD VSS PG VX WL0 WL0 ZF0 watchcomp",
            "Xwr1 VDD VSS PG VX WH1 WH1 ZR1 watchcomp", "Xwf1 VDD VSS PG VX WL1 WL1 ZF1 watchcomp",
            "* bench copies: closed-loop watch comparators for the bistability check, their input in the",
            "* middle of the band (halfway between the taps), pushed 20 mV down (A) or up (B) for 20 us"]
    for n in range(2):
        out += [f"Bmid{n} MID{n} VSS V = 0.5 * (V(WH{n}) + V(WL{n}))",
                f"Vpa{n} INA{n} MID{n} PWL(0 0 {PUSH_T0} 0 {PUSH_T0 + 1e-7} {-PUSH_V} {PUSH_T1} {-PUSH_V} {PUSH_T1 + 1e-7} 0)",
                f"Vpb{n} INB{n} MID{n} PWL(0 0 {PUSH_T0} 0 {PUSH_T0 + 1e-7} {PUSH_V} {PUSH_T1} {PUSH_V} {PUSH_T1 + 1e-7} 0)",
                f"Xba{n} VDD VSS PG INA{n} WH{n} WL{n} ZA{n} watchcomp",
                f"Xbb{n} VDD VSS PG INB{n} WH{n} WL{n} ZB{n} watchcomp"]
    return out + [cards[-1]]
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


def trips(table):
    """(cold rise, cold fall, hot rise, hot fall) in C: where VX crosses WH0, WL0, WH1, WL1."""
    t = table["temp"]
    return [crossing(t, [x - y for x, y in zip(table["vx"], table[tap])])[0]
            for tap in ("wh0", "wl0", "wh1", "wl1")]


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
    path.write_text("* the analog top, derived by bench watch\n" + "\n".join(derived_top(top_text))
                    + "\n" + "\n".join(derived_top(top_text, "chebbiref_ana_wcheck", copies=True)) + "\n")
    top = "chebbiref_ana_watch"
    supplies = sorted({corner.vdd, 1.5}, reverse=True)
    vec = "v(xana.vx) v(xana.wh0) v(xana.wl0) v(xana.wh1) v(xana.wl1) v(z0) v(z1) i(v.xana.vwp)"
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

    # check deck (code 2, corner supply): held comparators either side of each crossing, and
    # closed-loop copies held halfway between their taps after a push down or up (a transient)
    cr, cf, hr, hf = trip[(0, 2)]
    v = corner.vdd
    analysis = select(2, v)
    checks = []
    for name, z, tc in (("cold rise", "zr0", cr), ("cold fall", "zf0", cf), ("hot rise", "zr1", hr),
                        ("hot fall", "zf1", hf)):
        for side, tm in (("below", tc - OFFSET), ("above", tc + OFFSET)):
            tag = f"{z}_{side}"
            checks.append((name, z, side, tm, tag))
            analysis += [f"option temp={tm:.3f}", "op", f"let {tag} = v(xana.{z})", f"print {tag}"]
    analysis += [f"option temp={corner.temp}", f"tran 0.5u {T_END}",
                 *[f"meas tran {z}{n}_end find v(xana.{z}{n}) at={T_END}" for n in range(2) for z in ("za", "zb")]]
    vals, _ = wc.run(deck(corner, v, analysis, "watch check: held comparators and the closed loop",
                          path, "chebbiref_ana_wcheck"), "watch_check", corner)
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
              f"{T_END * 1e6:.0f} us after a 20 mV push down / up: {za:.3f} V / {zb:.3f} V: "
              f"{'both states hold' if held else 'NOT bistable'}")
        if not held:
            raise wc.BenchError(f"the closed loop does not hold both states inside the {['cold', 'hot'][n]} band")

    figures.update(cold_rise_min_c=round(min(cold), 3), cold_rise_max_c=round(max(cold), 3),
                   hot_rise_min_c=round(min(hot), 3), hot_rise_max_c=round(max(hot), 3),
                   cold_hyst_min_c=round(min(ch), 3), cold_hyst_max_c=round(max(ch), 3),
                   hot_hyst_min_c=round(min(hh), 3), hot_hyst_max_c=round(max(hh), 3),
                   cold_spread_c=round(spread_c, 3), hot_spread_c=round(spread_h, 3),
                   iwatch_max_ua=round(iw * 1e6, 4), vx_code_mv=round(vx_code, 3))
    wc.emit(**figures)


if __name__ == "__main__":
    wc.main(body)

"""Bench f7: the sag of tap T4 under the well's forward-biased n+ junctions (command bench, F7).

When the body sits on T4 (0.3 V of forward bias) the n+ drains and sources of the nfets in the
core's p-well conduct into the well, and the ladder's T4 must carry that current. The bench
loads T4 with that junction as one kit diode, sky130_fd_pr__diode_pw2nd_05v5 (the n+ diffusion
to p-well diode), anode on T4 and cathode on VSS (every n+ at 0 V: the most forward bias any of
them sees), with the area and perimeter of all those diffusions, computed here from the core
subcircuit in $SIGNOFF_NETLIST: every nfet whose body is VBODY, its ad + as and pd + ps evaluated
from the expressions written on the instance (the cells write them from W and nf), times its
multiplicity. rs_int=0, as the core's own well diode (spice/well_diode.py says why).

Circuit: the held whole circuit (benches/wholecircuit.py: SEL2 high, EN low through the kit
buffer cells, output into 0.9 V) at the corner's supply and the row's temperature (85 C). The body
is on T2, so T4 carries only its tap string and the diode; the loaded copy of the analog top is
derived from spice/chebbiref_ana.spice's text by adding, before .ends, a 0 V probe source (to read
the diode current) and the diode. Operating points (.op), each a held circuit:
  bare   code 2, the analog top as it is: V(T4);
  diode  code 2, T4 loaded by the diode: V(T4) and the diode current;
  ipr    code 2, T4 loaded by a 50 nA measuring current (a bench load): T4's output resistance;
  body4  code 4, a 0 V probe between the ladder's T4 and the core's T4 pin (found as the net T4 on
         the core's instance line): the current that the body really draws from T4 at code 4, its
         n+ junctions at the potentials of their own nets, through the MOS models' own junctions.
Prints t4_sag_mv = i_body x r_t4, the sag of T4 at code 4 under the current that the body really
draws there (the row's figure: each n+ junction at the potential of its own net, through the MOS
models' own junctions), with i_body_code4_na and r_t4_kohm; and t4_sag_bound_mv = V(T4) bare minus
V(T4) with the diode, a bound reported beside it: it takes every n+ diffusion in the well at 0 V,
also the cascodes' drains at PG, A and C (0.4 to 1.1 V), which are reverse-biased, so its current
(i_diode_na) is about 25 times the body's. Also t4_mv, the area (um2) and perimeter (um) used and
the nfets counted (each in the log).
"""
import ast
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholecircuit as wc  # noqa: E402
from loop import is_mos, subckt  # noqa: E402

WELL = "VBODY"
DIODE = "sky130_fd_pr__diode_pw2nd_05v5"


def _params(words):
    """name=value pairs of an instance card (names lower-cased, quotes dropped)."""
    text = " ".join(words)
    out = {}
    for m in re.finditer(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)", text):
        out[m[1].lower()] = m[2].strip("'\"{}")
    return out


def evaluate(expr, names):
    """An arithmetic expression of numbers, the given names (case-insensitive), + - * / ( ) and
    int(), as the cells write ad, as, pd and ps. Anything else is an error."""
    low = {k.lower(): v for k, v in names.items()}
    try:
        tree = ast.parse(expr.strip(), mode="eval")
    except SyntaxError:
        raise wc.BenchError(f"cannot read the expression {expr!r}") from None

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id.lower() not in low:
                raise wc.BenchError(f"unknown name {n.id} in {expr!r}")
            return low[n.id.lower()]
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            a, b = ev(n.left), ev(n.right)
            if isinstance(n.op, ast.Add):
                return a + b
            if isinstance(n.op, ast.Sub):
                return a - b
            if isinstance(n.op, ast.Mult):
                return a * b
            if b == 0:
                raise wc.BenchError(f"division by zero in {expr!r}")
            return a / b
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.USub, ast.UAdd)):
            v = ev(n.operand)
            return -v if isinstance(n.op, ast.USub) else v
        if (isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and n.func.id.lower() == "int"
                and len(n.args) == 1 and not n.keywords):
            return float(int(ev(n.args[0])))
        raise wc.BenchError(f"cannot evaluate {ast.dump(n)} in {expr!r}")

    return ev(tree)


def _number(text, what):
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(u|n|p|m)?", text.strip(), re.I)
    if not m:
        raise wc.BenchError(f"{what} = {text!r} is not a plain number")
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, None: 1.0}[m[2].lower() if m[2] else None]
    if scale != 1.0:
        raise wc.BenchError(f"{what} = {text!r}: the cells write W and L in um without a suffix")
    return float(m[1])


def well_diffusions(netlist_text, cell="core", well=WELL):
    """n+ area (um2) and perimeter (um) of every nfet in `cell` whose body is `well`.
    Returns (area, perimeter, [(name, area, perimeter), ...])."""
    cards = subckt(netlist_text, cell)
    found = []
    for c in cards[1:]:
        if not is_mos(c):
            continue
        w = c.split()
        if "nfet" not in w[5] or w[4].upper() != well.upper():
            continue
        p = _params(w[6:])
        for key in ("w", "ad", "as", "pd", "ps"):
            if key not in p:
                raise wc.BenchError(f"{w[0]} has no {key}: every MOS in the well must carry ad, as, pd and ps")
        names = {"w": _number(p["w"], f"{w[0]} W"), "l": _number(p.get("l", "0"), f"{w[0]} L"),
                 "nf": _number(p.get("nf", "1"), f"{w[0]} nf")}
        mult = _number(p.get("mult", "1"), f"{w[0]} mult") * _number(p.get("m", "1"), f"{w[0]} m")
        area = (evaluate(p["ad"], names) + evaluate(p["as"], names)) * mult
        perim = (evaluate(p["pd"], names) + evaluate(p["ps"], names)) * mult
        if not (area > 0 and perim > 0):
            raise wc.BenchError(f"{w[0]}: n+ area {area} um2, perimeter {perim} um")
        found.append((w[0], area, perim))
    if not found:
        raise wc.BenchError(f"no nfet with its body on {well} in {cell}")
    return sum(f[1] for f in found), sum(f[2] for f in found), found


def _top_copy(top_text, name):
    cards = subckt(top_text, "chebbiref_ana")
    if not any("T4" in [t.upper() for t in c.split()[1:]] for c in cards[1:]):
        raise wc.BenchError("the analog top has no node T4")
    head = cards[0].split()
    return [" ".join([".subckt", name] + head[2:])] + cards[1:-1], cards[-1]


def loaded_top(top_text, area, perim, name="chebbiref_ana_f7"):
    """The analog top with the well's n+ junction as a diode on T4, a 0 V probe in series."""
    body, ends = _top_copy(top_text, name)
    return body + ["* bench load: the well's n+ junctions on T4 (anode), VSS (cathode), through a 0 V probe",
                   "Vf7 T4 F7A DC 0",
                   f"Xf7 F7A VSS {DIODE} rs_int=0 area={area:.6g} perim={perim:.6g}",
                   ends]


def current_top(top_text, amps, name="chebbiref_ana_ipr"):
    """The analog top with a measuring load current out of T4."""
    body, ends = _top_copy(top_text, name)
    return body + [f"* bench load: {amps:g} A out of T4 into VSS, to measure T4's output resistance",
                   f"Ipr T4 VSS DC {amps:g}", ends]


def probed_top(top_text, name="chebbiref_ana_t4p"):
    """The analog top with a 0 V probe between the ladder's T4 and the core's T4 pin, found as the
    net T4 on the core's instance line (the instance whose subcircuit is `core`)."""
    body, ends = _top_copy(top_text, name)
    out, n = [], 0
    for c in body:
        w = c.split()
        if w[0].lower().startswith("x") and w[-1].lower() == "core":
            if [t.upper() for t in w[1:-1]].count("T4") != 1:
                raise wc.BenchError("the core's instance has not exactly one pin on T4")
            w = [w[0]] + ["T4C" if t.upper() == "T4" else t for t in w[1:-1]] + [w[-1]]
            c = " ".join(w)
            n += 1
        out.append(c)
    if n != 1:
        raise wc.BenchError(f"the analog top holds {n} core instances, expected 1")
    return out + ["* bench probe: 0 V between the ladder's T4 and the core's T4 pin", "Vt4p T4 T4C DC 0", ends]


def held(corner, code, analysis, title, derived=None):
    """The held deck; with `derived` = (file, subcircuit), the analog top is that derived copy."""
    text = wc.held_deck(corner, code, corner.vdd, analysis, title)
    if derived is None:
        return text
    path, top = derived
    return wc.with_derived_top(text, path, top)


I_PROBE = 50e-9  # A: a measuring load of about the body current, for T4's output resistance


def body(corner):
    area, perim, found = well_diffusions(corner.netlist.read_text())
    for name, a, p in found:
        print(f"well n+: {name} {a:.4g} um2 {p:.4g} um")
    top_text = wc.TOP.read_text()
    tops = {"f7": ("chebbiref_ana_f7", loaded_top(top_text, area, perim)),
            "ipr": ("chebbiref_ana_ipr", current_top(top_text, I_PROBE)),
            "t4p": ("chebbiref_ana_t4p", probed_top(top_text))}
    files = {}
    for tag, (name, cards) in tops.items():
        files[tag] = (corner.dir / f"top_{tag}.spice", name)
        files[tag][0].write_text(f"* the analog top, derived by bench f7 ({tag})\n" + "\n".join(cards) + "\n")
    op = [f"option temp={corner.temp}", "op", "let v_t4 = v(xana.t4)", "print v_t4"]
    runs = {
        "bare": (2, op, None, "T4 bare"),
        "diode": (2, op + ["let i_diode = i(v.xana.vf7)", "print i_diode"], files["f7"],
                  "T4 loaded by the well's n+ junctions"),
        "ipr": (2, op, files["ipr"], f"T4 under a {I_PROBE:g} A measuring load"),
        "body4": (4, op + ["let i_body = i(v.xana.vt4p)", "print i_body"], files["t4p"],
                  "code 4, the body current through a probe in the core's T4 pin"),
    }
    v = {}
    for tag, (code, analysis, derived, what) in runs.items():
        v[tag], _ = wc.run(held(corner, code, analysis, f"held circuit, code {code}, {what}", derived),
                           f"f7_{tag}", corner, temp=corner.temp)
    (v_bare,) = wc.need(v["bare"], "v_t4")
    v_diode, i_diode = wc.need(v["diode"], "v_t4", "i_diode")
    (v_ipr,) = wc.need(v["ipr"], "v_t4")
    (i_body,) = wc.need(v["body4"], "i_body")
    if not 0.1 < v_bare < 0.6:
        raise wc.BenchError(f"T4 sits at {v_bare} V without the load: not the 0.3 V tap")
    if not i_diode > 0:
        raise wc.BenchError(f"the diode carries {i_diode} A: not forward")
    if not i_body > 0:
        raise wc.BenchError(f"the body draws {i_body} A from T4 at code 4: not forward")
    r_t4 = (v_bare - v_ipr) / I_PROBE
    if not r_t4 > 0:
        raise wc.BenchError(f"T4's output resistance comes out at {r_t4} Ohm")
    wc.emit(t4_sag_mv=round(i_body * r_t4 * 1e3, 4), i_body_code4_na=round(i_body * 1e9, 3),
            r_t4_kohm=round(r_t4 / 1e3, 3), t4_mv=round(v_bare * 1e3, 3),
            t4_sag_bound_mv=round((v_bare - v_diode) * 1e3, 4), i_diode_na=round(i_diode * 1e9, 3),
            nplus_area_um2=round(area, 3), nplus_perim_um=round(perim, 3), nfets_in_well=len(found))


if __name__ == "__main__":
    wc.main(body)

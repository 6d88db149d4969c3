"""Decks of the whole circuit, shared by the command benches (drift, line, startup, noise).

Two circuits, both the analog top `chebbiref_ana` as transistors:

* the start-up circuit: the supply ramps from 0 in 10 us; the sequencer runs as RTL in Icarus
  through ngspice's d_cosim (spice/seq_cosim.spice), behind kit sky130_fd_sc_hd cells as
  transistors; CLK (1 MHz) and RST_N come through a 1 kOhm source resistance with 1 ns edges;
  RST_N is released at cycle 12, after the supply has reached its final value (RST_N is
  asynchronous and must stay low until VDD has reached 1.5 V).
* the held circuit: the same analog top with SEL, EN and HOLD driven by the same kit buffer cells,
  whose inputs are tied to the rails for one code, with EN and HOLD low as after calibration. Temperature and
  supply sweeps and operating points run on it (.dc), since a transient per point would not fit CI.

In both, the output drives 0.9 V (the corner's vout) through its real load: 1 kOhm of wiring and
receiver input and 2 pF, into the 0.9 V node; the output current is the current into that node.
The timer output ITMR drives a source at 0.6 V (ITMR_NODE, inside a timer capacitor's 0.2 to 1.2 V
ramp) through 1 kOhm and 1 pF; its current is the current into that source (i(vtload)). TEN comes
through a kit buffer cell as SEL does, its input tied low in every deck unless a bench asks for the
timer (ten=True): TEN low leaves the output and every figure of the benches that do not use the
timer as they were.

Every run checks its log: an ngspice error, a failed measure, a failed operating point that fell
back to a transient one, or a co-simulation port mismatch is an error, never a figure.
"""
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1e-6          # s, the 1 MHz clock
RAMP = 10e-6           # s, supply ramp from 0
RST_RELEASE = 12e-6    # s, RST_N rises at cycle 12, after the ramp
EDGE = 1e-9            # s, clock and reset edges
STD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
HARNESS = ROOT / "spice" / "seq_cosim.spice"
TOP = ROOT / "spice" / "chebbiref_ana.spice"
CODE_TABLE = ROOT / "model" / "code_table.csv"


# Tolerance of the temperature and supply sweeps (.dc on the held circuit). With ngspice's default
# reltol (1e-3) neighbouring points of a drift sweep can jump by hundreds of ppm; at 1e-5 ten times
# tighter moves the drift by under 0.01 ppm/C (docs/design-notes.md). A tighter vntol or abstol makes
# the whole circuit's operating point fail, so they stay at their defaults. The Newton limits
# (itl1 for the operating point, itl2 for each sweep point; defaults 100 and 50) are raised since
# the watch's comparators and the timer's stacks joined the top: under mismatch at ss, -40 C, 12 of
# 40 held sweeps fell back to a transient operating point with the defaults (docs/design-notes.md).
SWEEP_OPTIONS = (".options reltol=1e-5", ".options itl1=500 itl2=500")


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None or value == "":
        raise BenchError(f"SIGNOFF_{name} is not set: run this bench through signoff")
    return value


class Corner:
    """The corner that signoff runs this bench at."""

    def __init__(self):
        self.name = env("CORNER")
        self.process = env("PROCESS")
        self.vdd = float(env("VDD"))
        self.temp = float(env("TEMP"))
        self.vout = float(os.environ.get("SIGNOFF_VOUT", "0.9"))
        self.header = Path(env("HEADER"))
        self.netlist = Path(env("NETLIST"))
        self.dir = Path(env("DIR"))
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist, TOP, STD_CELLS):
            if not path.is_file():
                raise BenchError(f"missing file {path}")


def table_code(process):
    """The code that model/code_table.csv gives the process corner."""
    if not CODE_TABLE.is_file():
        raise BenchError(f"missing {CODE_TABLE}")
    with open(CODE_TABLE) as f:
        rows = {r["process"].strip(): r["code"].strip() for r in csv.DictReader(f)}
    if process not in rows:
        raise BenchError(f"{CODE_TABLE} has no row for process {process!r}")
    code = int(rows[process])
    if not 0 <= code <= 4:
        raise BenchError(f"{CODE_TABLE}: code {code} for {process} is not 0..4")
    return code


def _harness(run_dir):
    """The sequencer harness, with the compiled RTL linked into the run folder.

    ngspice lowers the case of a path in d_cosim's sim_args, so the file is linked under a
    lower-case name beside the deck.
    """
    if not HARNESS.is_file():
        raise BenchError(f"missing {HARNESS}")
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), HARNESS.read_text())

    def link(match):
        target = Path(match[2])
        if not target.is_file():
            raise BenchError(f"the harness names {target}, which is not built: run make rtl")
        place = run_dir / f"cosim_{target.name.lower()}"
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(target)
        return f'{match[1]}./{place.name}'

    return re.sub(r'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def _common(corner, title):
    return [f"* {title}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            f".include {TOP}",
            f".include {STD_CELLS}",
            ".option method=gear"]


ITMR_NODE = 0.6      # V, the source that ITMR drives in every deck (a timer capacitor's mid-ramp)


def _load(vout, vtmr=ITMR_NODE):
    # Output into 0.9 V through its real load: wiring plus receiver input. ITMR into a source at
    # vtmr through a small load of its own.
    return [f"Vload nload 0 {vout}",
            "Rload iout nload 1k",
            "Cload iout 0 2p",
            f"Vtload ntload 0 {vtmr}",
            "Rtload itmr ntload 1k",
            "Ctload itmr 0 1p"]


ANA = "Xana vdd 0 iout en sel0 sel1 sel2 sel3 sel4 cmp0 cmp1 cmp2 cmp3 itmr ten z0 z1 hold chebbiref_ana"
# The watch's zone bits each drive a kit buffer input, as the comparator outputs do.
ZONE_LOADS = [f"Xbz{k} z{k} 0 0 vdd vdd zq{k} sky130_fd_sc_hd__buf_1" for k in range(2)]


def ten_line(ten):
    """TEN through a kit buffer cell, its input tied to the supply (ten=True) or to ground."""
    return f"Xbten {'vdd' if ten else '0'} 0 0 vdd vdd ten sky130_fd_sc_hd__buf_2"


def dut_lines(vout, ten=False):
    """The part as a user wires it: analog top, co-simulated sequencer, output into its load, TEN
    through a kit buffer (low unless ten=True), ITMR into its source. RECAL_N is tied high through
    1 kOhm (no recalibration request) and CLKREQ drives a kit buffer's input, as the SoC's receiver.
    The watch's zone bits Z0 Z1 drive the sequencer's zone inputs (its kit receivers are their load). The sequencer's HOLD drives the analog top's HOLD (the
    output's gate lines held during a re-decision)."""
    return [ANA,
            "Xseq vdd 0 clk rst_n cmp0 cmp1 cmp2 cmp3 z0 z1 recal_n en sel0 sel1 sel2 sel3 sel4 ready "
            "code0 code1 code2 clkreq hold chebbiref_seq_ams",
            "Rrecal vdd recal_n 1k",
            "Xbclkreq clkreq 0 0 vdd vdd clkreq_r sky130_fd_sc_hd__buf_1",
            ten_line(ten),
            *_load(vout)]


def startup_deck(corner, vdd, temp, t_stop, extra=()):
    """Supply ramp, co-simulated sequencer, run to t_stop. Prints t_ready, code, en_end, iout_end."""
    lines = _common(corner, f"start-up of the whole circuit at {vdd} V, {temp} C")
    lines.append(_harness(corner.dir))
    lines += [
        f".param vdd={vdd}",
        f"Vsup vsrc 0 PWL(0 0 {RAMP} {vdd})",
        "Rsup vsrc vdd 1",
        "Csup vdd 0 100p",
        f"Vclk clksrc 0 PULSE(0 {vdd} {RAMP + PERIOD / 2} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})",
        "Rclk clksrc clk 1k",
        f"Vrst rstsrc 0 PWL(0 0 {RST_RELEASE} 0 {RST_RELEASE + EDGE} {vdd})",
        "Rrst rstsrc rst_n 1k",
        *dut_lines(corner.vout),
        ".control",
        "set num_threads=1",
        f"option temp={temp}",
        f"tran 20n {t_stop} 0 200n",
        f"meas tran t_ready when v(ready)={vdd / 2} rise=1",
        f"meas tran code0_end find v(code0) at={t_stop}",
        f"meas tran code1_end find v(code1) at={t_stop}",
        f"meas tran code2_end find v(code2) at={t_stop}",
        f"meas tran en_end find v(en) at={t_stop}",
        f"meas tran iout_end find i(vload) at={t_stop}",
        "let t_sample = t_ready - 1.5u",
        *[f"let dvs{k} = v(xana.vs) - v(xana.th{k})" for k in range(1, 5)],
        *[f"meas tran vs_th{k} find dvs{k} at=t_sample" for k in range(1, 5)],
        *extra,
        ".endc",
        ".end"]
    return "\n".join(lines) + "\n"


def held_deck(corner, code, vdd, analysis, title, extra=(), options=(), supply_ac=False, ten=False,
              vtmr=ITMR_NODE, top_name="chebbiref_ana"):
    """The analog top with SEL held at one-hot(code) EN low and HOLD low (the output tracks
    the core), through the kit buffer cells; TEN
    low unless ten=True; ITMR into a source at vtmr. top_name instantiates a derived copy of the top
    (same ports) instead, which the caller includes."""
    if not 0 <= code <= 4:
        raise BenchError(f"code {code} is not 0..4")
    lines = _common(corner, title)
    lines += list(options)
    lines += [f".param vdd={vdd}",
              f"Vsup vdd 0 DC {vdd}" + (" AC 1" if supply_ac else ""),
              ANA if top_name == "chebbiref_ana" else ANA[: -len("chebbiref_ana")] + top_name]
    for k in range(5):
        tie = "vdd" if k == code else "0"
        lines.append(f"Xbsel{k} {tie} 0 0 vdd vdd sel{k} sky130_fd_sc_hd__buf_2")
    lines.append("Xben 0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2")
    lines.append(ten_line(ten))
    lines.append("Xbhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2")
    for k in range(4):
        lines.append(f"Xbcmp{k} cmp{k} 0 0 vdd vdd cmpq{k} sky130_fd_sc_hd__buf_1")
    lines += ZONE_LOADS
    lines += _load(corner.vout, vtmr)
    lines += [".control", "set num_threads=1", *analysis, *extra, ".endc", ".end"]
    return "\n".join(lines) + "\n"



def with_derived_top(text, path, top):
    """A deck of this module with its analog top instance Xana moved to a derived copy of the top
    (subcircuit `top`, same ports), whose file `path` is included right after the top's."""
    lines = text.splitlines()
    inc = f".include {TOP}"
    xana = [k for k, l in enumerate(lines) if l.startswith("Xana ") and l.endswith(" chebbiref_ana")]
    if inc not in lines or len(xana) != 1:
        raise BenchError("the held deck's form changed: no top include or no single Xana line")
    lines[xana[0]] = lines[xana[0]][: -len("chebbiref_ana")] + top
    lines.insert(lines.index(inc) + 1, f".include {path}")
    return "\n".join(lines) + "\n"


def held_temperature_sweep(corner, code, name, ten=False):
    """.dc temperature sweep -40..85 C in 5 C steps of the held circuit at one code (SWEEP_OPTIONS),
    written to NAME.txt in the run folder: (temperatures, output currents in A), in rising
    temperature. A current that falls to zero or below is an error. With ten=True the timer is on
    and the sweep also returns ITMR: (temperatures, output currents, timer currents). The sweep runs
    from 85 down to -40 C: under mismatch at ss the operating point at -40 C, the first point of a
    rising sweep, failed gmin and source stepping in one of 40 samples and fell back to a transient
    operating point, where the one at 85 C converges and the sweep follows it down."""
    probes = "i(vload) i(vtload)" if ten else "i(vload)"
    deck = held_deck(corner, code, corner.vdd,
                     ["set wr_singlescale", "set wr_vecnames", "dc temp 85 -40 -5",
                      f"wrdata {name}.txt {probes}"],
                     f"held circuit, code {code}, temperature sweep" + (", timer on" if ten else ""),
                     options=SWEEP_OPTIONS, ten=ten)
    run(deck, name, corner)
    columns = read_wrdata(corner.dir / f"{name}.txt", 2 if ten else 1)
    order = sorted(range(len(columns[0])), key=lambda k: columns[0][k])
    columns = [[c[k] for k in order] for c in columns]
    for what, currents in zip(("output", "timer"), columns[1:]):
        if min(currents) <= 0:
            raise BenchError(f"code {code}: the {what} current falls to {min(currents)} A")
    return tuple(columns)

# "name = number", optionally followed by ngspice's "at= ..." or "from= ... to= ..."
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|to)=.*)?\s*$")


def run(deck, name, corner, temp=None):
    """Run one deck in the bench's folder; return its printed `name = value` lines as floats.

    With temp given, every analysis must have run at that temperature."""
    path = corner.dir / f"{name}.spice"
    log = corner.dir / f"{name}.log"
    path.write_text(deck)
    init = corner.dir / ".spiceinit"
    if not init.exists():
        init.write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.dir, capture_output=True, text=True,
                              timeout=1800)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice timed out on {path}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = []
    if done.returncode != 0:
        problems.append(f"exit code {done.returncode}")
    for line in text.splitlines():
        low = line.lower()
        if (low.startswith("error") or " error:" in low or "could not find a valid modelname" in low
                or "mismatched" in low or ("meas" in low and "failed" in low)
                or "simulation interrupted" in low or "transient op" in low or "timestep too small" in low):
            problems.append(line.strip())
    if temp is not None:
        used = {float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
        if not used or any(abs(t - temp) > 0.01 for t in used):
            problems.append(f"analyses ran at {sorted(used)} C, not {temp} C")
    if problems:
        raise BenchError(f"{name}: {problems[0]} (log: {log})")
    values = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if m:
            values[m[1].lower()] = float(m[2])
    return values, text


def need(values, *names):
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"the run printed no {', '.join(missing)}")
    return [values[n] for n in names]


def decode(values, vdd):
    """The latched code from the harness's CODE outputs at the end of the run."""
    bits = need(values, "code0_end", "code1_end", "code2_end")
    for b in bits:
        if 0.1 * vdd < b < 0.9 * vdd:
            raise BenchError(f"a CODE output sits at {b:.3f} V, neither low nor high")
    code = sum(int(b > vdd / 2) << k for k, b in enumerate(bits))
    if code > 4:
        raise BenchError(f"the sequencer latched code {code}, outside 0..4")
    return code


def latch_cycle(values):
    (t_ready,) = need(values, "t_ready")
    if not t_ready > 0:
        raise BenchError(f"READY rose at {t_ready}")
    return math.ceil(t_ready / PERIOD - 1e-6)


def vs_margin_mv(values):
    """Signed margin VS - THk of the comparator nearest its decision, in mV, just before the latch."""
    margins = need(values, "vs_th1", "vs_th2", "vs_th3", "vs_th4")
    return 1000 * min(margins, key=abs)


def read_wrdata(path, columns):
    """A table written by `set wr_singlescale` + `set wr_vecnames` + `wrdata FILE v1 v2 ...`:
    one header line, then the sweep variable and the vectors, one point a line."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the run wrote no {path.name}")
    lines = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no points")
    rows = []
    for n, words in enumerate(lines[1:], 2):
        if len(words) != columns + 1:
            raise BenchError(f"{path.name}:{n}: expected {columns + 1} columns, got {len(words)}")
        try:
            rows.append([float(w) for w in words])
        except ValueError:
            raise BenchError(f"{path.name}:{n}: not numbers: {' '.join(words)}") from None
    return [list(c) for c in zip(*rows)]


def settle_pct(i_max, i_min, i_final):
    """Largest deviation, in %, of a window's extremes from the final value."""
    if not i_final > 0:
        raise BenchError(f"final output current {i_final} A")
    if i_max < i_min:
        raise BenchError(f"window maximum {i_max} below its minimum {i_min}")
    return max(abs(i_max - i_final), abs(i_min - i_final)) / i_final * 100


def line_pct_per_v(volts, currents, v_lo, v_hi):
    """(I_max - I_min) / I_mean / (v_hi - v_lo) * 100 over a supply sweep that must span v_lo..v_hi."""
    if len(volts) != len(currents) or len(volts) < 2:
        raise BenchError(f"{len(volts)} supply points and {len(currents)} currents")
    if abs(min(volts) - v_lo) > 1e-6 or abs(max(volts) - v_hi) > 1e-6:
        raise BenchError(f"the sweep spans {min(volts)} to {max(volts)} V, not {v_lo} to {v_hi} V")
    mean = sum(currents) / len(currents)
    if not mean > 0:
        raise BenchError(f"mean output current {mean} A")
    return (max(currents) - min(currents)) / mean / (v_hi - v_lo) * 100


def emit(**figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def main(body):
    try:
        body(Corner())
    except BenchError as e:
        print(f"bench error: {e}", file=sys.stderr)
        sys.exit(1)

"""Bench flow: the sequencer through the kit's stock OpenROAD flow, timed and simulated (command bench).

1. ORFS ($FLOW_HOME, platform sky130hd) from scratch on rtl/chebbiref_seq.sv with flow/config.mk and
   flow/constraint.sdc: synthesis (Yosys, slang front end), floorplan, placement, clock tree, timing
   repair at the slow and fast corners, routing, fill, extraction (OpenRCX). Its work folder,
   build/flow, is emptied first: no result of an earlier run is reused.
2. Routing: violations = the detailed router's DRC violations after its last iteration (its log,
   checked against its DRC report) plus the unrouted nets of the final design (flow/unrouted.tcl's
   report).
3. Timing: OpenSTA on the routed netlist (6_final.v) with the flow's extracted parasitics
   (6_final.spef, one nominal RC corner), the committed SDC with its 5 % derates, one library corner
   per session: slow ss -40 C 1.44 V and fast ff -40 C 1.95 V. setup_slack_ns and hold_slack_ns are
   the worst over both (recovery and removal count as setup and hold). Any OpenSTA warning fails.
4. Gate level: the sequencer's Icarus bench (tests/rtl/tb_chebbiref_seq.sv with GATE_LEVEL) on
   6_final.v with the kit's functional cell models (FUNCTIONAL; UNIT_DELAY = #0.1, a 100 ps
   clock-to-Q on every flop and zero delay in the gates, so that a flop's new output cannot race the
   zero-delay clock tree into the next flop). It covers the product's SETTLE = 96 in the timed
   instance and the no-clock instance (rst_n low from time zero, no edge on it), the zone wait, the
   re-decisions on a zone change (all 25 pairs of held and new code), RECAL_N, CLKREQ and the
   stopped clock, all from the ports; not the RTL's SETTLE = 3 instance, nor the checks on inner
   flops by name. Prints gl_failures (failed checks, unknown outputs at clock edges included) and
   gl_codes_checked.
5. Activity: the same gate-level bench twice more, with +power=run and +power=sense, each ending in
   a window of 50 clock periods (1 MHz, cmp held still) dumped to a VCD of every signal under the
   instance dut: run mode (code latched, clock running at the port) and sensing (10 edges after a
   reset release). Both runs must pass every check as well. OpenSTA (flow/power.tcl) reads each VCD
   onto the routed netlist with the flow's parasitics, one Liberty corner a session, every pin
   annotated from the VCD, and reports the power.
Reported, not bound: area_um2 (standard cells placed by the flow, fill cells not counted),
core_area_um2, die_area_um2, dyn_current_ua (internal plus switching power of the flow's final
report_power at the fast corner, ff -40 C 1.95 V, over 1.95 V, with OpenSTA's default activity:
the 1 MHz clock, every other input 0.1 transitions a clock period, propagated through the logic)
and dyn_current_slow_ua (the same at ss -40 C 1.44 V); run_current_ua and sense_current_ua
(internal plus switching plus leakage power of the run-mode and sensing windows' activity at ff
-40 C 1.95 V, over 1.95 V) and run_current_slow_ua, sense_current_slow_ua (the same at ss -40 C
1.44 V). The activity is the functional models' (zero-delay gates, 100 ps on the flops), so
glitches are not counted; the clock port's own net is driven from outside the block and its
switching power is not in these figures.
No analog corner bears on any of it: the figures come from the kit's Liberty corners named above.
"""
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_parse as fp  # noqa: E402

ROOT = Path.cwd()  # signoff starts command benches in the project's root
BUILD = ROOT / "build" / "flow"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB_DIR = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
CELL_MODELS = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CORNERS = {"slow": ("sky130_fd_sc_hd__ss_n40C_1v44.lib", 1.44),
           "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", 1.95)}
DESIGN = "chebbiref_seq"
TOOLS = ["make", "yosys", "openroad", "sta", "klayout", "iverilog", "vvp"]


class BenchError(Exception):
    pass


def run(cmd, log, timeout, **kw):
    """Run cmd with its output in log; a non-zero exit or a time-out is a BenchError."""
    with open(log, "w") as out:
        try:
            proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, timeout=timeout, **kw)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{cmd[0]} timed out after {timeout} s (log {log})") from None
    return proc.returncode


def tail(path, n=25):
    return "\n".join(Path(path).read_text(errors="replace").splitlines()[-n:])


def check_setup():
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        raise BenchError("missing tools: " + " ".join(missing))
    for path in [FLOW_HOME / "Makefile", CELL_MODELS / "primitives.v",
                 CELL_MODELS / "sky130_fd_sc_hd.v"] + [LIB_DIR / lib for lib, _ in CORNERS.values()]:
        if not path.is_file():
            raise BenchError(f"missing {path}")


def run_flow():
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    log = BUILD / "flow.log"
    cmd = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
           f"WORK_HOME={BUILD}", "NUM_CORES=2"]
    start = time.time()
    if run(cmd, log, timeout=1800) != 0:
        raise BenchError("the flow failed:\n" + tail(log))
    return time.time() - start


def dirs():
    sub = Path("sky130hd") / DESIGN / "base"
    return BUILD / "logs" / sub, BUILD / "reports" / sub, BUILD / "results" / sub


def timing(results):
    setup, hold = {}, {}
    for corner, (lib, _) in CORNERS.items():
        log = BUILD / f"sta_{corner}.log"
        env = dict(os.environ, LIB=str(LIB_DIR / lib), NETLIST=str(results / "6_final.v"),
                   SPEF=str(results / "6_final.spef"), SDC=str(ROOT / "flow" / "constraint.sdc"),
                   CORNER=corner)
        for name in ("NETLIST", "SPEF"):
            if not Path(env[name]).is_file():
                raise BenchError(f"the flow wrote no {env[name]}")
        if run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "sta.tcl")], log, 600, env=env) != 0:
            raise BenchError(f"OpenSTA failed at {corner}:\n" + tail(log))
        setup[corner], hold[corner] = fp.sta_slacks(fp.read(log), corner)
    return setup, hold


def gate_level(results):
    vvp = BUILD / "gl" / "tb_chebbiref_seq_gl.vvp"
    vvp.parent.mkdir(parents=True, exist_ok=True)
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise BenchError(f"the flow wrote no {netlist}")
    cmd = ["iverilog", "-g2012", "-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(vvp),
           str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"), str(netlist),
           str(ROOT / "tests" / "rtl" / "tb_chebbiref_seq.sv")]
    if run(cmd, vvp.parent / "compile.log", 600) != 0:
        raise BenchError("iverilog failed on the routed netlist:\n" + tail(vvp.parent / "compile.log"))
    log = vvp.parent / "sim.log"
    code = run(["vvp", "-n", str(vvp)], log, 600)
    failures, codes, passed = fp.seq_bench(fp.read(log))
    if (code == 0) != (failures == 0 and codes == 16):
        raise BenchError(f"gate-level bench exited {code} with {failures} failures, {codes} codes:\n"
                         + tail(log))
    return failures, codes, passed, vvp


def activity(results, vvp):
    """Gate-level runs with each activity window; {mode: VCD path}."""
    vcds = {}
    for mode in ("run", "sense"):
        vcd = vvp.parent / f"{mode}.vcd"
        vcd.unlink(missing_ok=True)
        log = vvp.parent / f"sim_{mode}.log"
        code = run(["vvp", "-n", str(vvp), f"+power={mode}", f"+vcd={vcd}"], log, 600)
        failures, codes, _ = fp.seq_bench(fp.read(log))
        if code != 0 or failures != 0 or codes != 16:
            raise BenchError(f"gate-level run with the {mode} window: exit {code}, {failures} failures, "
                             f"{codes} codes:\n" + tail(log))
        if not vcd.is_file() or vcd.stat().st_size == 0:
            raise BenchError(f"the gate-level run wrote no {vcd}")
        vcds[mode] = vcd
    return vcds


def vcd_power(results, vcds):
    """{(mode, corner): power in W} from OpenSTA on each VCD at each corner."""
    out = {}
    for mode, vcd in vcds.items():
        for corner, (lib, _) in CORNERS.items():
            log = BUILD / f"power_{mode}_{corner}.log"
            env = dict(os.environ, LIB=str(LIB_DIR / lib), NETLIST=str(results / "6_final.v"),
                       SPEF=str(results / "6_final.spef"), SDC=str(ROOT / "flow" / "constraint.sdc"),
                       VCD=str(vcd), CORNER=corner, MODE=mode)
            if run(["sta", "-no_init", "-exit", str(ROOT / "flow" / "power.tcl")], log, 600, env=env) != 0:
                raise BenchError(f"OpenSTA's power run failed ({mode}, {corner}):\n" + tail(log))
            out[(mode, corner)] = fp.vcd_power(fp.read(log), corner, mode)
    return out


def main():
    try:
        check_setup()
        wall = run_flow()
        logs, reports, results = dirs()
        violations = fp.violations(fp.read(logs / "5_2_route.log"), fp.read(reports / "5_route_drc.rpt"),
                                   fp.read(reports / "6_unrouted.rpt"))
        setup, hold = timing(results)
        power = {c: fp.power(fp.read(reports / "6_finish.rpt"), c) for c in CORNERS}
        area = fp.areas(fp.read(logs / "6_report.json"))
        gl_failures, gl_codes, gl_passed, vvp = gate_level(results)
        window = vcd_power(results, activity(results, vvp))
    except (BenchError, fp.ParseError) as err:
        print(f"flow bench: {err}", file=sys.stderr)
        return 1
    setup_ws, setup_corner = fp.worst(setup)
    hold_ws, hold_corner = fp.worst(hold)
    print(f"note: flow wall time {wall:.0f} s; worst setup at {setup_corner}, worst hold at "
          f"{hold_corner}; gate-level checks passed {gl_passed}")
    for corner in CORNERS:
        print(f"note: {corner}: setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup_ws:.4f}")
    print(f"hold_slack_ns = {hold_ws:.4f}")
    print(f"gl_failures = {gl_failures}")
    print(f"gl_codes_checked = {gl_codes}")
    print(f"area_um2 = {area['cell']:.1f}")
    print(f"core_area_um2 = {area['core']:.1f}")
    print(f"die_area_um2 = {area['die']:.1f}")
    print(f"dyn_current_ua = {fp.dynamic_current_ua(power['fast'], CORNERS['fast'][1]):.4f}")
    print(f"dyn_current_slow_ua = {fp.dynamic_current_ua(power['slow'], CORNERS['slow'][1]):.4f}")
    for mode in ("run", "sense"):
        for corner, suffix in (("fast", ""), ("slow", "_slow")):
            print(f"{mode}_current{suffix}_ua = {fp.current_ua(window[(mode, corner)], CORNERS[corner][1]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

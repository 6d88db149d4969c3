"""Bench seq: the sequencer's self-checking and reset bench in Icarus (command bench, no corners).

Runs `make -s seqtest` (tests/rtl/tb_chebbiref_seq.sv on rtl/chebbiref_seq.sv; the bench's header
lists its checks) and prints its two figures, failures and codes_checked, for rows seq_bench and
seq_codes. The bench itself stops with a non-zero status when a check fails; here a run that
reached its summary is a measurement whatever its checks found, so a failing check is a figure
(failures = N), not a crash. It is an error (non-zero exit, no figure) when the run stopped before
its summary (a compile error, the bench's own time-out, a crash), or when its exit status disagrees
with its summary. The whole printout goes to seqtest.log in $SIGNOFF_DIR (build/rtl by hand).
"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flow_parse as fp  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl")
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "seqtest.log"
    try:
        done = subprocess.run(["make", "-s", "seqtest"], cwd=ROOT, capture_output=True, text=True,
                              timeout=1800)
    except subprocess.TimeoutExpired:
        print("seq: make seqtest did not finish", file=sys.stderr)
        return 1
    log.write_text(done.stdout + done.stderr)
    try:
        failures, codes, _ = fp.seq_bench(done.stdout)
    except fp.ParseError as e:
        print(f"seq: {e} (see {log})", file=sys.stderr)
        return 1
    if (done.returncode == 0) != (failures == 0 and codes == 16):
        print(f"seq: make seqtest exited {done.returncode} with failures = {failures}, "
              f"codes_checked = {codes} (see {log})", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"codes_checked = {codes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

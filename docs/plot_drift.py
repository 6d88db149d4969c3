"""Draws the datasheet's output current against temperature at each corner (docs/iout_vs_temp.png).

Reads the run folders of bench drift that `signoff run signoff/chebbiref.toml` (or `signoff sim
signoff/chebbiref.toml drift --corner tt,ss,ff,sf,fs --samples 0`) leaves under SPEC/drift/CORNER/:
command.log, where the bench printed the latched code ("code = N"), and drift_codeN.txt, the held
circuit's .dc temperature sweep (wrdata: temperature, output current) at the latched code and at the
typical code 2. Solid: the calibrated current (latched code); dashed: the code forced to 2. Left:
the current; right: its deviation from the curve's own mean, in %. The drift of each curve (box
method, model/drift.py) is printed in the legend.

    python3 docs/plot_drift.py build/signoff/chebbiref/spec docs/iout_vs_temp.png

A missing folder, log line or sweep is an error. Needs matplotlib (`make record-deps`).
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TYPICAL = 2


def latched_code(run):
    log = run / "command.log"
    if not log.is_file():
        raise SystemExit(f"missing {log}")
    found = re.findall(r"^code = (\d+)\s*$", log.read_text(), re.M)
    if len(found) != 1:
        raise SystemExit(f"{log}: expected one 'code = N' line, found {len(found)}")
    return int(found[0])


def sweep(run, code):
    path = run / f"drift_code{code}.txt"
    rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()] if path.is_file() else []
    if not rows:
        raise SystemExit(f"missing or empty {path}")
    temps = [float(r[0]) for r in rows]
    amps = [float(r[1]) for r in rows]
    return temps, amps


def main(spec, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax, axn) = plt.subplots(1, 2, figsize=(10, 4.4), dpi=80)
    colours = dict(zip(CORNERS, ("k", "tab:blue", "tab:red", "tab:green", "tab:purple")))
    for corner in CORNERS:
        run = Path(spec) / "drift" / corner
        code = latched_code(run)
        t, i = sweep(run, code)
        curves = [(code, "-", t, i)]
        if code != TYPICAL:
            curves.append((TYPICAL, "--") + sweep(run, TYPICAL))
        for c, style, t, i in curves:
            mean = sum(i) / len(i)
            ax.plot(t, [x * 1e6 for x in i], style, color=colours[corner],
                    label=f"{corner} code {c}: {boxdrift.box_drift_ppm(t, i):.1f} ppm/C")
            axn.plot(t, [(x / mean - 1) * 100 for x in i], style, color=colours[corner])
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("IOUT into 0.9 V (uA)")
    ax.set_title("IOUT: calibrated (solid), code forced to 2 (dashed)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    axn.set_xlabel("temperature (C)")
    axn.set_ylabel("deviation from the curve's mean (%)")
    axn.set_title("the same curves, each about its own mean", fontsize=10)
    axn.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_drift.py SPEC_DIR OUT.png")
    main(sys.argv[1], sys.argv[2])

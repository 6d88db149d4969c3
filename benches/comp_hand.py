"""Run benches/comp.spice by hand at one corner: records/kitcorner.py's model header, the schematic netlists
from build/cells (make netlists), and {vdd} set to the corner's supply. Usage: python3 benches/comp_hand.py [CORNER [SEED]]
(a SEED switches the kit mismatch on with that fixed seed)
Prints the deck's 'name = number' lines; exits non-zero on a failed simulation or a missing figure."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "records"))
from kitcorner import CORNERS, SPICEINIT, header  # noqa: E402

corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
seed = int(sys.argv[2]) if len(sys.argv) > 2 else None
cells = [ROOT / "build" / "cells" / f"{c}.spice" for c in ("core", "ladder", "sensor", "comp")]
cells.append(ROOT / "build" / "models" / "well_pw2dn.spice")  # the well junction beside the core (make models)
for c in cells:
    if not c.is_file():
        sys.exit(f"missing {c}: run make netlists models")
bench = (ROOT / "benches" / "comp.spice").read_text().splitlines()
text = [bench[0], header(corner, mismatch=seed is not None, seed=seed)] + [f".include {c}" for c in cells] + bench[1:]
text = "\n".join(text).replace("{vdd}", str(CORNERS[corner][2])) + "\n"
work = ROOT / "build" / "comp_hand"
work.mkdir(parents=True, exist_ok=True)
(work / ".spiceinit").write_text(SPICEINIT)
(work / f"comp_{corner}{seed or ''}.sp").write_text(text)
p = subprocess.run(["ngspice", "-b", f"comp_{corner}{seed or ''}.sp"], cwd=work, capture_output=True, text=True, timeout=1200)
log = p.stdout + p.stderr
(work / f"comp_{corner}{seed or ''}.log").write_text(log)
bad = [b for b in ("Transient op", "could not find a valid modelname", "Error", "failed") if b.lower() in log.lower()]
figs = re.findall(r"^(trip_\w+)\s*=\s*(-?[\d.]+e[-+]\d+)", log, re.M)
if p.returncode or bad or len(figs) != 18:
    sys.exit(f"comp bench failed at {corner}: rc={p.returncode} {bad} figures={len(figs)}; log {work}/comp_{corner}{seed or ''}.log")
for n, v in figs:
    print(f"{n} = {float(v):.4f}")

"""Writes build/models/well_pw2dn.spice: the kit's p-well to deep n-well junction model, as ngspice can
solve it. Run by make (target models); the output is built, not committed.

The junction between the core's isolated p-well (VBODY) and its deep n-well (VDD) is the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn. Its model card fixes the series resistance at
rs = 900e-12 Ohm per unit area, which at the well's area (thousands of um2) is about 1e-13 Ohm: the
current through that resistance never meets ngspice's convergence test, and an operating point with
the diode in it fails (gmin and source stepping both fail, or the run hangs), even for the diode alone
reverse-biased behind 20 kOhm. A series resistance of 1e-3 Ohm, or none, converges.

So this script reads the kit's card where it lies ($PDK_ROOT/sky130A/libs.tech/combined/continuous/
models_diodes.spice), takes the subcircuit sky130_fd_pr__model__parasitic__diode_pw2dn as it is, renames
it well_pw2dn and sets its series resistance to zero (the node drops out of the matrix). Every other
parameter, and every corner parameter it reads (sw_pw_dnw_cj, sw_func_pw_dnw_cj), stays the kit's.
The text is read afresh at each build, so the model follows the kit that is installed; nothing of the
kit is committed. Any change in the kit's card that this script does not expect stops it with a message.

    python3 spice/well_diode.py [OUT]      # default build/models/well_pw2dn.spice
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CARD = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
            / "continuous" / "models_diodes.spice")
KIT_NAME = "sky130_fd_pr__model__parasitic__diode_pw2dn"
NAME = "well_pw2dn"
RS_LINE = re.compile(r"^\+\s*rs\s*=\s*\{900\*1e-12\}\s*$", re.M)


class ModelError(RuntimeError):
    pass


def derive(text):
    """The well_pw2dn subcircuit from the text of the kit's diode models."""
    block = re.findall(rf"^\.subckt\s+{KIT_NAME}\s+a\s+c\b.*?^\.ends\s+{KIT_NAME}\s*$", text, re.M | re.S)
    if len(block) != 1:
        raise ModelError(f"expected one subcircuit {KIT_NAME} in the kit's diode models, found {len(block)}")
    body = block[0]
    if len(RS_LINE.findall(body)) != 1:
        raise ModelError(f"{KIT_NAME}: the series resistance line '+ rs = {{900*1e-12}}' is not there once")
    body = RS_LINE.sub("+ rs = 0", body)
    body = re.sub(rf"\b{KIT_NAME}\b", NAME, body)
    return body


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "models" / f"{NAME}.spice"
    if not KIT_CARD.is_file():
        raise ModelError(f"no kit diode models at {KIT_CARD}")
    body = derive(KIT_CARD.read_text())
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {NAME}: written by spice/well_diode.py from {KIT_CARD}\n"
                   f"* (the kit's {KIT_NAME}, series resistance set to zero; see the script)\n" + body + "\n")
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ModelError as e:
        print(f"well_diode: {e}", file=sys.stderr)
        sys.exit(1)

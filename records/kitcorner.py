"""Model header of one SKY130 corner, for the design records (tap sweep, sensor sweep).

The design records run outside sign-off, so they write their own ngspice decks. This module gives
the same corners as signoff/chebbiref.limits.toml: process, resistor/capacitor corner, supply and
start-up temperature. It reads the kit's libs.tech/combined files in place and copies nothing.
"""
import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# ngspice's start-up file for a record's run folder: one thread, and the kit's compatibility mode
# (libs.tech/combined/spinit: ngbehavior=hsa, which sets how nf and W combine in the BSIM4 cards),
# as signoff's own start-up file does. Without hsa a device with nf=2 and the drift come out
# differently from the sign-off benches (docs/design-notes.md).
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# name: (process, res/cap corner or None for nominal, vdd, start-up temperature in C)
CORNERS = {
    "tt": ("tt", None, 1.8, 27),
    "ss": ("ss", "high", 1.5, -40),
    "ff": ("ff", "low", 1.95, 85),
    "sf": ("sf", None, 1.5, 85),
    "fs": ("fs", None, 1.95, -40),
}


def header(corner, mismatch=False, seed=None):
    """SPICE lines that load the models of `corner` (a key of CORNERS).

    mismatch=True switches the kit's mismatch on (MC_MM_SWITCH=1); seed fixes ngspice's generator.
    """
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    process, rescap, _, _ = CORNERS[corner]
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"no SKY130 models at {COMBINED}")
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{rescap or 'nom'}.spice",
        f"continuous/parameters_cap_{rescap or 'nom'}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
    ]
    rc = f"res_{rescap}__cap_{rescap}" if rescap else "res_typical__cap_typical"
    files += [f"rescap/{rc}.spice", f"rescap/{rc}__lin.spice"]
    lines = [f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED / f}" for f in files]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"

"""Bench timer_ratio: ITMR / IOUT at one operating point (command bench; the mismatch row's bench).

The held circuit (benches/wholecircuit.py) at the code that model/code_table.csv gives the process
corner, TEN high, at the corner's supply and temperature: one operating point, ITMR and IOUT from
their sources' currents. Prints ratio (ITMR / IOUT) and itmr_na. Bench timer prints the same ratio
at the code that its start-up latches; this bench skips the start-up so that its 40 mismatch
samples stay short: ITMR and IOUT share the core, so the code moves their ratio far less than the
mismatch of the copy (the two benches' ratios at the nominal corner say by how much).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import timer  # noqa: E402
import wholecircuit as wc  # noqa: E402


def body(corner):
    code = wc.table_code(corner.process)
    itmr, iout, _ = timer.operating_point(corner, code, True, "timer_ratio_op")
    wc.emit(ratio=round(timer.ratio_figure(itmr, iout), 6), itmr_na=round(itmr * 1e9, 3), code=code)


if __name__ == "__main__":
    wc.main(body)

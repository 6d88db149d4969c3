"""Bench drift: calibrated temperature drift of the output current (command bench).

1. Start-up transient of the whole circuit at the corner's supply and temperature, the sequencer
   co-simulated, to READY plus a few cycles: gives the latched code and, just before the latch,
   the comparators' margins VS - THk (vs_margin_mv, the analog witness that mismatch moves).
2. .dc temperature sweep -40..85 C in 5 C steps of the held circuit (same cells, same seed) with
   SEL at the latched code, and again at the typical code 2.
Prints tc_ppm (box method, model/drift.py), ratio (tc at the latched code over tc at code 2),
code, table_step (distance from model/code_table.csv's code for the process corner), ok (1 when
within one step of the table's code and tc_ppm <= 250) and vs_margin_mv; reported, not bound:
tc_typical_code_ppm and iout_ua, the calibrated output current at 25 C (a point of the sweep), the
untrimmed absolute current that the datasheet's spread over corners and mismatch samples reads.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402
import wholecircuit as wc  # noqa: E402

T_STOP = 125e-6   # s: READY comes at cycle 12 + 96 + 3 = 111; a few cycles more for the code lines
LIMIT_PPM = 250.0


def temperature_drift(corner, code):
    temps, currents = wc.held_temperature_sweep(corner, code, f"drift_code{code}")
    grid = [round(t) for t in temps]
    if 25 not in grid:
        raise wc.BenchError(f"code {code}: the sweep holds no 25 C point")
    return boxdrift.box_drift_ppm(temps, currents), currents[grid.index(25)]


def body(corner):
    values, _ = wc.run(wc.startup_deck(corner, corner.vdd, corner.temp, T_STOP), "drift_startup", corner, temp=corner.temp)
    code = wc.decode(values, corner.vdd)
    wc.latch_cycle(values)  # READY must have risen
    margin = wc.vs_margin_mv(values)
    tc, i25 = temperature_drift(corner, code)
    tc_typ = tc if code == 2 else temperature_drift(corner, 2)[0]
    step = abs(code - wc.table_code(corner.process))
    wc.emit(tc_ppm=round(tc, 3), ratio=round(boxdrift.drift_ratio(tc, tc_typ), 4), code=code,
            table_step=step, ok=int(step <= 1 and tc <= LIMIT_PPM), vs_margin_mv=round(margin, 3),
            tc_typical_code_ppm=round(tc_typ, 3), iout_ua=round(i25 * 1e6, 4))


if __name__ == "__main__":
    wc.main(body)

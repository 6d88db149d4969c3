"""Bench drift: calibrated temperature drift of the output current (command bench).

1. Start-up transient of the whole circuit at the corner's supply and temperature, the sequencer
   co-simulated, to READY plus a few cycles: gives the latched code and, just before the latch,
   the comparators' margins VS - THk (vs_margin_mv, the analog witness that mismatch moves).
2. .dc temperature sweep -40..85 C in 5 C steps of the held circuit (same cells, same seed) with
   SEL at the latched code, and again at the typical code 2.
Prints tc_ppm (box method, model/drift.py), ratio (tc at the latched code over tc at code 2),
code, table_step (distance from model/code_table.csv's code for the process corner), ok (1 when
within one step of the table's code and tc_ppm <= 250) and vs_margin_mv.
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
    deck = wc.held_deck(corner, code, corner.vdd,
                        ["set wr_singlescale", "set wr_vecnames", "dc temp -40 85 5",
                         f"wrdata drift_code{code}.txt i(vload)"],
                        f"held circuit, code {code}, temperature sweep", options=wc.SWEEP_OPTIONS)
    wc.run(deck, f"drift_code{code}", corner)
    temps, currents = wc.read_wrdata(corner.dir / f"drift_code{code}.txt", 1)
    if min(currents) <= 0:
        raise wc.BenchError(f"code {code}: the output current falls to {min(currents)} A")
    return boxdrift.box_drift_ppm(temps, currents)


def body(corner):
    values, _ = wc.run(wc.startup_deck(corner, corner.vdd, corner.temp, T_STOP), "drift_startup", corner, temp=corner.temp)
    code = wc.decode(values, corner.vdd)
    wc.latch_cycle(values)  # READY must have risen
    margin = wc.vs_margin_mv(values)
    tc = temperature_drift(corner, code)
    tc_typ = tc if code == 2 else temperature_drift(corner, 2)
    step = abs(code - wc.table_code(corner.process))
    wc.emit(tc_ppm=round(tc, 3), ratio=round(boxdrift.drift_ratio(tc, tc_typ), 4), code=code,
            table_step=step, ok=int(step <= 1 and tc <= LIMIT_PPM), vs_margin_mv=round(margin, 3),
            tc_typical_code_ppm=round(tc_typ, 3))


if __name__ == "__main__":
    wc.main(body)

"""Bench noise: output current noise from 10 Hz to 100 kHz, an estimate from .noise (command bench).

ngspice has no periodic noise analysis and its devices are silent in transient, so this is the
small-signal noise of the held circuit at its calibrated operating point: SEL at the code that
model/code_table.csv gives the process corner (the code_table row holds the latched code to it),
EN low as after calibration. The output current is sensed by a current-controlled voltage source
on the 0.9 V load (1 V per A, noiseless), so the output noise in V is the current noise in A; the
load resistor's own thermal noise is the receiver's, not the reference's, and is left out by
giving the noise output across the sense only.
irms_pct = integrated rms noise current / output current * 100. `.options sparse`: KLU breaks
.noise in ngspice.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholecircuit as wc  # noqa: E402


def body(corner):
    code = wc.table_code(corner.process)
    analysis = [f"option temp={corner.temp}",
                "op", "let iout_op = i(vload)", "print iout_op",
                "noise v(isense) vsup dec 20 10 100k",
                "setplot noise2", "print onoise_total"]
    deck = wc.held_deck(corner, code, corner.vdd, analysis, f"held circuit, code {code}, output noise",
                        options=[".options sparse", "Hsense isense 0 Vload 1"], supply_ac=True)
    values, _ = wc.run(deck, "noise", corner, temp=corner.temp)
    i_op, total = wc.need(values, "iout_op", "onoise_total")
    if i_op <= 0 or total <= 0:
        raise wc.BenchError(f"output current {i_op} A, integrated noise {total}")
    wc.emit(irms_pct=round(total / i_op * 100, 6), irms_na=round(total * 1e9, 4), code=code)


if __name__ == "__main__":
    wc.main(body)

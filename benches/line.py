"""Bench line: line sensitivity of the output current, 1.5 to 1.95 V (command bench).

Start-up transient of the whole circuit at the corner's supply and the row's temperature (27 C)
gives the latched code; the held circuit with that code then sweeps its supply (every block, the
buffer cells that hold SEL included) from 1.5 to 1.95 V in 50 mV steps (.dc).
ls_pct_per_v = (I_max - I_min) / I_mean / 0.45 V * 100.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholecircuit as wc  # noqa: E402

T_STOP = 125e-6
V_LO, V_HI = 1.5, 1.95


def body(corner):
    values, _ = wc.run(wc.startup_deck(corner, corner.vdd, corner.temp, T_STOP), "line_startup", corner, temp=corner.temp)
    code = wc.decode(values, corner.vdd)
    deck = wc.held_deck(corner, code, corner.vdd,
                        [f"option temp={corner.temp}",
                         "set wr_singlescale", "set wr_vecnames", f"dc vsup {V_LO} {V_HI} 0.05",
                         "wrdata line.txt i(vload)"],
                        f"held circuit, code {code}, supply sweep", options=wc.SWEEP_OPTIONS)
    wc.run(deck, "line_sweep", corner, temp=corner.temp)
    volts, currents = wc.read_wrdata(corner.dir / "line.txt", 1)
    ls = wc.line_pct_per_v(volts, currents, V_LO, V_HI)
    wc.emit(ls_pct_per_v=round(ls, 4), code=code)


if __name__ == "__main__":
    wc.main(body)

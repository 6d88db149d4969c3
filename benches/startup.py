"""Bench startup: start-up from a 10 us supply ramp to 1.5 V with a 1 MHz clock (command bench).

At the row's temperature (-40 or 85 C): the whole circuit ramps its supply to 1.5 V in 10 us;
RST_N is released at cycle 12; the run goes on to cycle 210.
- latch_cycle: the clock cycle, counted from the start of the ramp, in which READY rises.
- settle_pct: the largest deviation of the output current from its final value from cycle 200 to
  the end of the run, where the final value is the operating point (.op) of the same circuit at
  the same temperature and supply with the latched SEL held and EN low. Taking the final value
  from the run itself would compare the output with itself and pass a slow tail.
- code_step: distance between the code latched here and the code latched in a second start-up
  transient at 27 C, run to READY.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wholecircuit as wc  # noqa: E402

VDD_START = 1.5          # V: the specification's start-up condition, at every corner
T_STOP = 210e-6          # s
T_JUDGE = 200e-6         # s: cycle 200
T_STOP_27 = 125e-6


def body(corner):
    extra = [f"meas tran iout_max max i(vload) from={T_JUDGE} to={T_STOP}",
             f"meas tran iout_min min i(vload) from={T_JUDGE} to={T_STOP}"]
    values, _ = wc.run(wc.startup_deck(corner, VDD_START, corner.temp, T_STOP, extra), "startup_hot_cold", corner, temp=corner.temp)
    code = wc.decode(values, VDD_START)
    cycle = wc.latch_cycle(values)
    i_max, i_min = wc.need(values, "iout_max", "iout_min")
    held = wc.held_deck(corner, code, VDD_START, [f"option temp={corner.temp}", "op", "let i_final = i(vload)", "print i_final"],
                        f"held circuit, code {code}, final operating point")
    op, text = wc.run(held, "startup_final", corner, temp=corner.temp)
    (i_final,) = wc.need(op, "i_final")
    settle = wc.settle_pct(i_max, i_min, i_final)
    values27, _ = wc.run(wc.startup_deck(corner, VDD_START, 27, T_STOP_27), "startup_27", corner, temp=27.0)
    code27 = wc.decode(values27, VDD_START)
    wc.emit(latch_cycle=cycle, settle_pct=round(settle, 4), code_step=abs(code - code27), code=code,
            code_27=code27, iout_final_ua=round(i_final * 1e6, 5))


if __name__ == "__main__":
    wc.main(body)

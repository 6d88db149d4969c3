"""Bench model: the Python model of the output current against the transistors (command bench).

1. Start-up transient of the whole circuit at the corner's supply and temperature, the sequencer
   co-simulated (as bench drift does): the code that the transistors latch.
2. .dc temperature sweep -40..85 C in 5 C steps of the held whole circuit (benches/wholecircuit.py)
   with SEL at that latched code: the transistors' output current into 0.9 V.
3. The model's block simulations at this corner (benches/model_blocks.py: each core geometry as drawn,
   its fingers as nf=1 kit nfets, over gate voltage, body bias, drain voltage and temperature, the
   cascode among them; the PG unit, two W=40 L=4 pfets in series, and the PX unit, one W=20 L=4, as
   diodes, and the PG unit as a copy of PG's diode against its drain voltage; the forward-biased
   junction of a unit's inner diffusion; one resistor unit; the ladder;
   the output mirror), its
   parameters fitted from them alone around the latched code's tap (model/fitparams.py), and its
   output current at that code (model/refmodel.py). No figure of the whole-circuit sweep of step 2
   enters the model.
Prints err_pct, the largest |I_model - I_transistors| / I_transistors x 100 over -40..85 C, with the
code, both drifts (box method, model/drift.py), both currents at 25 C, and the fitted parameters:
the unit nfet's threshold, its temperature slope, slope factor n and eta at the latched code's tap,
the resistor's R0, tc1 and tc2, MX's specific current, the tap voltage, the mirror gain, the
unit's DIBL term, the model's drain voltage under M1 and the copy gains of MP1A/B and MR3 at 27 C,
and each fit's residual.
Signoff does not check that these figures came from a simulation: this bench runs every one of them.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift as boxdrift  # noqa: E402
import fitparams  # noqa: E402
import model_blocks as blocks  # noqa: E402
import refmodel  # noqa: E402
import wholecircuit as wc  # noqa: E402

T_STOP = 125e-6   # s: READY comes at cycle 111 (bench drift)
# n+ of the M2 units' sources on S, the inner diffusion (drain pin) of eight W=40 nf=2 units, um2
AREA_S = 8 * blocks.junction_area_inner()


def transistor_curve(corner, code):
    return wc.held_temperature_sweep(corner, code, f"model_held_code{code}")


def body(corner):
    values, _ = wc.run(wc.startup_deck(corner, corner.vdd, corner.temp, T_STOP), "model_startup", corner,
                       temp=corner.temp)
    code = wc.decode(values, corner.vdd)
    wc.latch_cycle(values)
    temps, i_tr = transistor_curve(corner, code)
    try:
        params, report = fitparams.fit_core(blocks.run_all(corner), AREA_S, code, corner.vdd)
        m_temps, i_model = refmodel.iout_curve(params, code, temps)
        err = refmodel.error_pct(m_temps, i_model, temps, i_tr)
        op27 = refmodel.operating_point(params, 27.0, code)
    except (refmodel.ModelError, fitparams.FitError) as e:
        raise wc.BenchError(f"model: {e}") from None
    at25 = [round(t) for t in temps].index(25)
    unit25 = params.unit.at(25.0)
    vth27, kvt = params.unit.vth_line()
    wc.emit(err_pct=round(err, 4), code=code,
            tc_model_ppm=round(boxdrift.box_drift_ppm(m_temps, i_model), 3),
            tc_transistor_ppm=round(boxdrift.box_drift_ppm(temps, i_tr), 3),
            iout_model_ua=round(i_model[at25] * 1e6, 4), iout_transistor_ua=round(i_tr[at25] * 1e6, 4),
            vb_code_mv=round(op27.vb * 1e3, 2),
            eta_code=round(unit25.eta(op27.vb), 4),
            n_code=round(unit25.slope(-op27.vb), 4),
            n_unit=round(unit25.n, 4), vth_unit_mv=round(vth27 * 1e3, 2),
            kvt_unit_uv_per_c=round(kvt * 1e6, 2), gamma_unit=round(unit25.gamma, 4),
            phi_unit=round(unit25.phi, 4),
            r_unit_kohm=round(params.res.r0 * 1e-3, 4), tc1_ppm=round(params.res.tc1 * 1e6, 2),
            tc2_ppm=round(params.res.tc2 * 1e6, 4),
            share_ispec_na=round(params.share.at(25.0).ispec0 * 1e9, 3), gain_pg=round(params.gain_pg.g0, 5),
            sigma_unit=round(unit25.sigma, 5), vds_m1_mv=round(op27.bias.vds1 * 1e3, 2),
            copy_c_pct=round((op27.bias.g_c - 1) * 100, 3), copy_r3_pct=round((op27.bias.g_r3 - 1) * 100, 3),
            **{k: round(v, 5) for k, v in report.items()})


if __name__ == "__main__":
    wc.main(body)

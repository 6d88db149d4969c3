"""Known-answer tests of the Python model (model/refmodel.py), its fits (model/fitparams.py) and the
model bench's readers of block-simulation tables (benches/model_blocks.py)."""
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))      # first: model/drift.py, not the drift bench
import drift  # noqa: E402
import fitparams as fp  # noqa: E402
import model_blocks as mb  # noqa: E402
import refmodel as rm  # noqa: E402
import wholecircuit as wc  # noqa: E402

CASES = ROOT / "tests" / "cases"
N = 1.5
IS = 0.5          # A: the currents of uA lie deep in weak inversion
VTH = 1.3         # A then lies 0.9 V (-40 C) to 0.7 V (85 C) up: room for the cascodes under it
VTH_CASC = 1.05   # the cascodes: their sources (the devices' drains) 0.5 to 1 V up, saturating M1..MX
VDD = 5.0
TINY_GAMMA = 1e-9
BIG_PHI = 500.0    # with gamma ~ 0 and phi this large the body bias moves neither VTH nor n


def vt(t):
    return 8.617333262e-5 * (t + 273.15)


def fet(vth=VTH, ispec=IS, n=N, gamma=TINY_GAMMA, phi=BIG_PHI, sigma=0.0, sigma2=0.0):
    return rm.Nfet(vth0=vth, kvt=0.0, n=n, ispec0=ispec, xmu=0.0, gamma=gamma, phi=phi, sigma=sigma, sigma2=sigma2)


def flat_copy(g=1.0):
    return rm.CopyGain({-40.0: [(0.0, g), (6.0, g)], 85.0: [(0.0, g), (6.0, g)]})


# ---- a core designed backwards: the currents are chosen, the parameters follow by hand ----------
# At T = -40 and 85 C the core shall carry I1 and I2 below. With equal thresholds, no body effect
# (code 0, T0 = VSS), no DIBL, the cascodes' sources at least 0.4 V up (12 VT: every drain term
# within 1e-5 of 1) and copies without error, each VGS from the EKV form solved by hand:
#   (2)  I2 R2 = VGS1(I1) - VGS2(I2 / 8)    (= n VT ln(8 I1 / I2) in weak inversion)
#                                           -> R2, the unit R = R2 / 2, then R0 and tc1
#   (1)  I1 R1 = 2 VGS3(I2) - VGS1(I1)      -> the stack's threshold at each temperature
# and IOUT = 2 (I1 + I2) + 2 I_X + I_T with I_T = I1 / 4 (MT: M1's threshold, a quarter of its I_spec)
# and I_X the current of MX (VTH_X, IS_X) at VG = (I1 + I2) / 2 x 12 R.
TARGET = {-40.0: (1.0e-6, 0.8e-6), 85.0: (0.9e-6, 0.85e-6)}
VTH_X = 1.2
IS_X = 1e-4


def drain_factor(t):
    return 1.0      # saturated: test_designed_core_drains_are_saturated holds each drain >= 0.4 V


def n_at(vsb):
    """n(VSB) = 1 + (n - 1) sqrt(phi / (phi + VSB)): 1.5 at VSB = 0, 1.49975 at 0.5 V with phi = 500."""
    return 1 + (N - 1) * math.sqrt(BIG_PHI / (BIG_PHI + vsb))


def ekv_vgs(i, vth, ispec, t, d=1.0, vsb=0.0):
    """VGS of I = I_spec ln^2(1 + exp((VGS - VTH) / (2 n VT))) d, solved by hand."""
    return vth + 2 * n_at(vsb) * vt(t) * math.log(math.exp(math.sqrt(i / (ispec * d))) - 1)


def ekv_current(vgs, vth, ispec, t, d=1.0):
    return ispec * math.log(1 + math.exp((vgs - vth) / (2 * N * vt(t)))) ** 2 * d


def designed():
    r_unit = {}
    for t, (i1, i2) in TARGET.items():
        s = 0.07
        for _ in range(5):      # M2's source S = I2 R2 sets its own n(VSB = S)
            s = ekv_vgs(i1, VTH, IS, t, drain_factor(t)) - ekv_vgs(i2 / 8, VTH, IS, t, drain_factor(t), s)
        r_unit[t] = s / i2 / 2
    slope = (r_unit[85.0] - r_unit[-40.0]) / 125.0         # ohm/C
    r0 = r_unit[-40.0] + 67.0 * slope
    stack = {}
    for t, (i1, i2) in TARGET.items():
        vgs1 = ekv_vgs(i1, VTH, IS, t, drain_factor(t))
        vth3 = 0.5
        for _ in range(8):      # M3A's source sits on M3B's VGS: its n(VSB)
            vgs3b = ekv_vgs(i2, vth3, IS, t)
            vgs3a = ekv_vgs(i2, vth3, IS, t, vsb=vgs3b)
            vth3 += (i1 * 19 * r_unit[t] + vgs1 - vgs3a - vgs3b) / 2
        stack[t] = fet(vth=vth3)
    zero_tap = rm.Tap(rho0=0.0, a1=0.0, a2=0.0, beta=1.0, iref=1.9e-6)
    tap = rm.Tap(rho0=6e4, a1=0.0, a2=0.0, beta=1.0, iref=1.9e-6)
    unit_gain = rm.Gain(g0=1.0, g1=0.0, g2=0.0)
    p = rm.CoreParams(taps=[zero_tap, tap, tap, tap, tap], area_s=46.4, vdd=VDD,
                      unit=fet(), unit_m2=fet(), stack=rm.NfetTable(stack), stack_a=rm.NfetTable(stack), share=fet(vth=VTH_X, ispec=IS_X), trim=fet(ispec=IS / 4),
                      casc=fet(vth=VTH_CASC), casc_x=fet(vth=VTH_CASC), pfet=rm.Pfet(vth0=0.8, n=N, ispec0=IS),
                      pfet_x=rm.Pfet(vth0=0.8, n=N, ispec0=IS),
                      copy=flat_copy(), res=rm.Resistor(r0=r0, tc1=slope / r0, tc2=0.0),
                      gain_pg=unit_gain, gain_px=unit_gain, gain_pt=unit_gain,
                      junction=rm.Junction(js0=1e-25, eg=1.1, nj=1.0))
    return p, r_unit


def expected_iout(t, r_unit):
    i1, i2 = TARGET[t]
    vg = (i1 + i2) / 2 * 12 * r_unit[t]
    i_x = ekv_current(vg, VTH_X, IS_X, t, drain_factor(t))
    return 2 * (i1 + i2) + 2 * i_x + i1 / 4, i_x


@pytest.mark.parametrize("t", [-40.0, 85.0])
def test_designed_core_gives_its_currents(t):
    p, r_unit = designed()
    pt = rm.operating_point(p, t, 0)
    i1, i2 = TARGET[t]
    assert pt.vb == 0.0
    assert pt.i1 == pytest.approx(i1, rel=1e-4)
    assert pt.i2 == pytest.approx(i2, rel=1e-4)
    assert pt.i_pg == pytest.approx(i1 + i2, rel=1e-4)
    assert pt.i_t == pytest.approx(i1 / 4, rel=1e-4)
    iout, i_x = expected_iout(t, r_unit)
    assert 1e-16 < i_x < 1e-9                     # MX: a small share, as in the part
    assert pt.i_x == pytest.approx(i_x, rel=2e-3)
    assert pt.iout == pytest.approx(iout, rel=1e-4)


def test_designed_core_hand_figures():
    # the figures by hand, once, so that the design above cannot drift with the code it tests
    p, r_unit = designed()
    assert vt(-40.0) == pytest.approx(0.0200913, rel=1e-5)
    # deep weak inversion: S = n VT ln(8 I1 / I2) = 1.5 x 20.0913 mV x ln 10 = 69.39 mV, R = S / 1.6 uA
    assert r_unit[-40.0] == pytest.approx(1.5 * 0.0200913 * math.log(10) / 1.6e-6, rel=3e-3)
    assert r_unit[-40.0] == pytest.approx(43370.6, rel=3e-3)
    assert p.res.r(-40.0) == pytest.approx(r_unit[-40.0], rel=1e-12)
    assert p.res.r(85.0) == pytest.approx(r_unit[85.0], rel=1e-12)


def test_designed_core_known_drift():
    p, r_unit = designed()
    temps, iout = rm.iout_curve(p, 0, [-40.0, 85.0])
    a, _ = expected_iout(-40.0, r_unit)
    b, _ = expected_iout(85.0, r_unit)
    expected = abs(b - a) / ((a + b) / 2) / 125 * 1e6
    assert drift.box_drift_ppm(temps, iout) == pytest.approx(expected, rel=2e-3)
    # 2 (1.8 u) + 0.25 u = 3.85 uA cold, 2 (1.75 u) + 0.225 u = 3.725 uA hot (less I_X): near 260 ppm/C
    assert 200 < expected < 300


def test_ptat_log_argument_and_factor():
    # Equation (2) with its argument swapped (ln(8 I2/I1)) or n doubled would move I2 far off.
    p, _ = designed()
    pt = rm.operating_point(p, -40.0, 0)
    s = pt.i2 * 2 * p.res.r(-40.0)
    assert s == pytest.approx(N * vt(-40) * math.log(8 * pt.i1 / pt.i2), rel=1e-3)
    assert abs(s - N * vt(-40) * math.log(8 * pt.i2 / pt.i1)) > 0.01      # 13 mV off
    assert abs(s - 2 * N * vt(-40) * math.log(8 * pt.i1 / pt.i2)) > 0.05      # 69 mV off


# ---- the body term ---------------------------------------------------------------------------------
def test_eta_known_answer_and_sign():
    f = fet(gamma=0.5, phi=0.8)
    assert f.eta(0.2) == pytest.approx(0.5 / (2 * math.sqrt(0.6)), rel=1e-12)   # 0.32275
    assert f.eta(0.2) == pytest.approx(0.322749, rel=1e-5)
    assert f.eta(0.0) == pytest.approx(0.5 / (2 * math.sqrt(0.8)), rel=1e-12)
    assert f.eta(0.2) > f.eta(0.0)          # a forward bias raises eta; the reverse form would lower it
    # the threshold falls by about eta x Vb under a forward bias (VSB = -Vb)
    drop = f.vth(27.0, 0.0) - f.vth(27.0, -0.2)
    assert drop == pytest.approx(0.5 * (math.sqrt(0.8) - math.sqrt(0.6)), rel=1e-12)
    assert 0.2 * f.eta(0.0) < drop < 0.2 * f.eta(0.2)
    with pytest.raises(rm.ModelError):
        f.eta(0.8)


def test_forward_bias_raises_the_share():
    p, _ = designed()
    f = fet(vth=VTH_X, ispec=IS_X, gamma=0.5, phi=0.8)
    p.share = f
    lo = rm.solve_core(p, 27.0, 0.0)
    hi = rm.solve_core(p, 27.0, 0.1)
    ratio = hi.i_x / lo.i_x
    n_hi = f.slope(-0.1)
    assert n_hi > f.slope(0.0)
    # I_X grows as exp(dVTH / (n VT)), the drop of VTH at 0.1 V of forward bias
    dv = f.vth(27.0, 0.0) - f.vth(27.0, -0.1)
    assert dv > 0
    assert ratio > 1.5


def test_slope_factor_follows_the_body():
    f = fet(n=1.5, phi=0.8, gamma=0.5)
    assert f.slope(0.0) == pytest.approx(1.5, rel=1e-12)
    assert f.slope(0.6) == pytest.approx(1 + 0.5 * math.sqrt(0.8 / 1.4), rel=1e-12)
    assert f.slope(-0.2) == pytest.approx(1 + 0.5 * math.sqrt(0.8 / 0.6), rel=1e-12)


def test_current_and_vgs_are_inverse_and_weak_inversion_exponential():
    f = fet(vth=0.6, ispec=2e-6, n=1.4, gamma=0.45, phi=0.9)
    for vgs in (0.3, 0.5, 0.7, 0.9):
        i = f.current(vgs, -0.1, 60.0, 0.15)
        assert f.vgs(i, -0.1, 60.0, 0.15) == pytest.approx(vgs, abs=1e-9)
    # deep weak inversion: a decade per n VT ln 10
    a = f.current(0.0, 0.0, 27.0)
    b = f.current(0.0 + 1.4 * vt(27) * math.log(10), 0.0, 27.0)
    assert b / a == pytest.approx(10.0, rel=1e-3)


def test_drain_law_reverse_half_known_answer():
    # moderate inversion, 0.2 V over VTH at 27 C, VDS = 50 mV: x_f = 0.2 / (2 x 1.5 x 25.865 mV) = 2.5775,
    # x_r = x_f - 0.05 / (2 VT) = 1.6109; I = 1 uA (F(2.5775) - F(1.6109)) = 1 uA (7.0263 - 3.2149)
    f = fet(vth=0.5, ispec=1e-6)
    vt27 = vt(27.0)
    xf = 0.2 / (2 * N * vt27)
    xr = xf - 0.05 / (2 * vt27)
    want = 1e-6 * (math.log1p(math.exp(xf)) ** 2 - math.log1p(math.exp(xr)) ** 2)
    assert f.current(0.7, 0.0, 27.0, 0.05) == pytest.approx(want, rel=1e-12)
    assert f.current(0.7, 0.0, 27.0, 0.05) == pytest.approx(3.8113e-6, rel=1e-4)
    # the weak-inversion factor (1 - exp(-VDS/VT)) alone would give 6.01 uA; saturated, 7.026 uA
    assert f.current(0.7, 0.0, 27.0) == pytest.approx(7.0263e-6, rel=1e-4)
    # deep in weak inversion the two halves give the factor 1 - exp(-VDS/VT)
    w = fet(vth=1.3)
    assert w.current(0.0, 0.0, 27.0, 0.05) / w.current(0.0, 0.0, 27.0) == pytest.approx(-math.expm1(-0.05 / vt27), rel=1e-6)
    with pytest.raises(rm.ModelError):
        f.vgs(1e-6, 0.0, 27.0, -0.01)


def test_dibl_known_answer_and_sign():
    # weak inversion: VTH falls by sigma VDS, so I(0.3 V) / I(0.15 V) = exp(sigma 0.15 / (n VT)) x the
    # drain factors' ratio = 1.03942 x 1.00304 = 1.04256 at 27 C with sigma = 0.01
    vt27 = vt(27.0)
    ratio = math.exp(0.01 * 0.15 / (N * vt27)) * (-math.expm1(-0.3 / vt27)) / (-math.expm1(-0.15 / vt27))
    assert ratio == pytest.approx(1.04256, rel=1e-5)
    f = fet(vth=1.3, sigma=0.01)
    got = f.current(0.0, 0.0, 27.0, 0.3) / f.current(0.0, 0.0, 27.0, 0.15)
    assert got == pytest.approx(ratio, rel=1e-6)
    g = fet(vth=1.3, sigma=0.02)
    assert g.current(0.0, 0.0, 27.0, 0.3) / g.current(0.0, 0.0, 27.0, 0.15) > ratio * 1.03     # twice sigma
    h = fet(vth=1.3, sigma=-0.01)
    assert h.current(0.0, 0.0, 27.0, 0.3) / h.current(0.0, 0.0, 27.0, 0.15) < 1.0             # the sign
    # a diode carries no DIBL term
    assert f.current(0.4, 0.0, 27.0) == fet(vth=1.3).current(0.4, 0.0, 27.0)
    # the bend: sigma2 = -0.02 /V takes 0.02 x (0.3^2 - 0.15^2) = 1.35 mV off the threshold's fall,
    # a factor exp(-1.35 mV / (n VT)) = 0.96580: 1.04256 x 0.96580 = 1.00691
    b = fet(vth=1.3, sigma=0.01, sigma2=-0.02)
    bent = b.current(0.0, 0.0, 27.0, 0.3) / b.current(0.0, 0.0, 27.0, 0.15)
    assert bent == pytest.approx(ratio * math.exp(-0.02 * (0.3 ** 2 - 0.15 ** 2) / (N * vt27)), rel=1e-6)
    assert bent == pytest.approx(1.00691, rel=1e-5)
    assert b.dibl(0.2) == pytest.approx(0.01 * 0.2 - 0.02 * 0.04, rel=1e-12) and b.dibl(None) == 0.0


def test_vgs_inverts_the_drain_law_in_moderate_inversion():
    f = fet(vth=0.6, ispec=2e-6, n=1.4, gamma=0.45, phi=0.9, sigma=0.008, sigma2=-0.01)
    for vgs in (0.4, 0.6, 0.75, 0.9):
        for vds in (0.04, 0.13, 0.3):
            i = f.current(vgs, 0.05, 85.0, vds)
            assert f.vgs(i, 0.05, 85.0, vds) == pytest.approx(vgs, abs=1e-9)


def test_pfet_diode_known_answer():
    # VSG = |VTH| + 2 n VT ln(e^sqrt(I / I_spec) - 1) = 0.9 + 2 x 1.4 x 25.865 mV x ln(e^0.70711 - 1)
    p = rm.Pfet(vth0=0.9, n=1.4, ispec0=2e-6)
    assert p.vsg(1e-6, 27.0) == pytest.approx(0.9 + 2 * 1.4 * vt(27.0) * math.log(math.expm1(math.sqrt(0.5))), rel=1e-12)
    assert p.vsg(1e-6, 27.0) == pytest.approx(0.902008, abs=1e-6)
    assert p.current(p.vsg(1e-6, 27.0), 27.0) == pytest.approx(1e-6, rel=1e-12)
    assert p.vsg(2e-6, 27.0) > p.vsg(1e-6, 27.0)
    with pytest.raises(rm.ModelError):
        rm.Pfet(vth0=0.9, n=1.4)


def test_copy_gain_interpolates_and_checks():
    g = rm.CopyGain({-40.0: [(0.5, 0.99), (1.0, 1.0), (1.5, 1.004)], 85.0: [(0.5, 0.995), (1.0, 1.0), (1.5, 1.006)]})
    assert g.gain(-40.0, 0.75) == pytest.approx(0.995, rel=1e-12)            # halfway in VSD
    assert g.gain(85.0, 1.25) == pytest.approx(1.003, rel=1e-12)
    assert g.gain(22.5, 0.5) == pytest.approx(0.9925, rel=1e-12)             # halfway in T
    assert g.gain(-40.0, 0.6) < g.gain(-40.0, 0.9)                           # a lower drain copies less
    for bad_t, bad_v in ((90.0, 1.0), (27.0, 0.4), (27.0, 1.6)):
        with pytest.raises(rm.ModelError):
            g.gain(bad_t, bad_v)
    for bad in ({27.0: [(0.5, 1.0), (1.0, 1.0)]},                                 # one temperature
                {-40.0: [(0.5, 1.0), (0.5, 1.0)], 85.0: [(0.5, 1.0), (1.0, 1.0)]},   # a VSD twice
                {-40.0: [(0.5, -1.0), (1.0, 1.0)], 85.0: [(0.5, 1.0), (1.0, 1.0)]},  # a gain not positive
                {-40.0: [(0.5, "x"), (1.0, 1.0)], 85.0: [(0.5, 1.0), (1.0, 1.0)]}):
        with pytest.raises(rm.ModelError):
            rm.CopyGain(bad)


def test_copy_gains_enter_c_and_r3():
    # a copy gain of 0.99 at every VSD is the same part as copy errors k_c = k_r3 = -1 %
    p, _ = designed()
    parts = {k: getattr(p, k) for k in rm.CoreParams.PARTS}
    q = rm.CoreParams(taps=p.taps, area_s=p.area_s, vdd=p.vdd, **dict(parts, copy=flat_copy(0.99)))
    a = rm.operating_point(q, -40.0, 0)
    b = rm.operating_point(p, -40.0, 0, mismatch(k_c=-0.01, k_r3=-0.01))
    assert a.iout == pytest.approx(b.iout, rel=1e-9) and a.i1 == pytest.approx(b.i1, rel=1e-9)
    # VG = g_R3 (I_PG / 2) 12 R: the gain once, on half of PG's current
    assert a.vg == pytest.approx(0.99 * a.i_pg / 2 * 12 * p.res.r(-40.0), rel=1e-9)
    n = rm.operating_point(p, -40.0, 0)
    assert a.bias.g_c == 0.99 and n.bias.g_c == 1.0
    assert a.i1 < n.i1          # less copied into C: the stack's VGS and with it I1 fall


def test_designed_core_drains_are_saturated():
    p, _ = designed()
    for t in (-40.0, 85.0):
        b = rm.operating_point(p, t, 0).bias
        assert min(b.vds1, b.vds2, b.vds4, b.vdst, b.vdsx) > 0.4


def test_cascodes_set_the_drains_known_answer_and_sign():
    # CG is R1's tap six units above A; each cascode's source is D = CG - VGS_casc(I, VDS = drain - D)
    p, _ = designed()
    t = -40.0
    pt = rm.operating_point(p, t, 0)
    r = p.res.r(t)
    assert pt.cg == pytest.approx(pt.a + 6 * r * pt.i1, rel=1e-12)
    assert abs(pt.cg - (pt.a + 12 * r * pt.i1)) > 0.1
    d1 = pt.bias.vds1
    want = pt.cg - ekv_vgs(pt.i1, VTH_CASC, IS, t, -math.expm1(-(pt.a - d1) / vt(t)), vsb=d1)
    assert d1 == pytest.approx(want, abs=1e-7)
    # the M2 units' cascodes carry I2 / 8 each: D2 - S above S
    d2 = pt.s + pt.bias.vds2
    v_pg = VDD - p.pfet.vsg(pt.i_pg / 2, t)
    want2 = pt.cg - ekv_vgs(pt.i2 / 8, VTH_CASC, IS, t, -math.expm1(-(v_pg - d2) / vt(t)), vsb=d2)
    assert d2 == pytest.approx(want2, abs=1e-7)
    # a cascode 10 mV stronger lifts every drain by 10 mV (M1 saturated: A and CG stay)
    parts = {k: getattr(p, k) for k in rm.CoreParams.PARTS}
    q = rm.CoreParams(taps=p.taps, area_s=p.area_s, vdd=p.vdd, **dict(parts, casc=fet(vth=VTH_CASC - 0.01)))
    assert rm.operating_point(q, t, 0).bias.vds1 - d1 == pytest.approx(0.01, abs=1e-5)


def test_px_drain_takes_the_single_unit_and_pt_the_pair():
    # PX's diode is the single W=20 L=4 unit (pfet_x), PG's and PT's the pair (pfet): each law is
    # asked for its own diodes' currents only
    class Asked(rm.Pfet):
        def vsg(self, i_d, t_c):
            self.asked.append(i_d)
            return super().vsg(i_d, t_c)
    p, _ = designed()
    pair, single = Asked(vth0=0.8, n=N, ispec0=IS), Asked(vth0=0.8, n=N, ispec0=IS)
    pair.asked, single.asked = [], []
    parts = {k: getattr(p, k) for k in rm.CoreParams.PARTS}
    q = rm.CoreParams(taps=p.taps, area_s=p.area_s, vdd=p.vdd, **dict(parts, pfet=pair, pfet_x=single))
    pt = rm.solve_core(q, -40.0, 0.0)
    assert single.asked == [pytest.approx(pt.i_x, rel=1e-12)]
    assert sorted(pair.asked) == [pytest.approx(pt.i_t, rel=1e-12), pytest.approx(pt.i_pg / 2, rel=1e-12)]
    assert pt.i_t != pytest.approx(pt.i_pg / 2, rel=0.1)

def test_m3a_takes_its_own_fit_on_mid():
    # C = VGS3B(I3, VSB = 0) + VGS3A(I3, VSB = VGS3B): M3A's fit (stack_a) with a body factor, M3B's without
    p, _ = designed()
    parts = {k: getattr(p, k) for k in rm.CoreParams.PARTS}
    body = rm.NfetTable({t: fet(vth=f.vth0, gamma=0.5, phi=0.8) for t, f in p.stack.entries.items()})
    q = rm.CoreParams(taps=p.taps, area_s=p.area_s, vdd=p.vdd, **dict(parts, stack_a=body))
    t = -40.0
    pt = rm.operating_point(q, t, 0)
    i3 = pt.i_pg - pt.i1                  # copy gain 1: the stack carries I_PG - I1
    vgs3b = p.stack.vgs(i3, 0.0, t)
    assert pt.c == pytest.approx(vgs3b + body.vgs(i3, vgs3b, t), abs=1e-9)
    # M3A's body effect lifts C by about 0.5 (sqrt(0.8 + VGS3B) - sqrt(0.8)), against the plain stack
    assert pt.c - rm.operating_point(p, t, 0).c > 0.05


def test_bias_checks():
    b = rm.Bias.start()
    assert b.vds1 == rm.VDS_START and b.g_c == 1.0
    with pytest.raises(rm.ModelError):
        rm.Bias(vds1=0.1)
    assert b.distance(rm.Bias(**dict({k: getattr(b, k) for k in rm.Bias.FIELDS}, vdst=0.17))) == pytest.approx(0.02)


def test_resistor_tc_known_answer_and_sign():
    r = rm.Resistor(r0=37262.0, tc1=514e-6, tc2=1.22e-6)
    assert r.r(85.0) == pytest.approx(37262.0 * (1 + 514e-6 * 58 + 1.22e-6 * 58 ** 2), rel=1e-12)
    assert r.r(85.0) == pytest.approx(38525.78, rel=1e-6)      # 37262 x (1 + 0.029812 + 0.004104)
    assert r.r(-40.0) == pytest.approx(36182.84, rel=1e-6)      # 37262 x (1 - 0.034438 + 0.005477)
    assert r.r(85.0) > r.r(27.0) > r.r(-40.0)


def test_tap_and_gain_known_answers():
    tap = rm.Tap(rho0=6e4, a1=-1e-3, a2=0.0, beta=1.0, iref=2e-6)
    assert tap.v(27.0, 2e-6) == pytest.approx(0.12, rel=1e-12)
    assert tap.v(77.0, 2e-6) == pytest.approx(0.12 * 0.95, rel=1e-12)
    assert tap.v(27.0, 1e-6) == pytest.approx(0.06, rel=1e-12)
    g = rm.Gain(g0=0.99, g1=1e-4, g2=0.0)
    assert g.g(127.0) == pytest.approx(0.99 * 1.01, rel=1e-12)


def test_junction_known_answer():
    j = rm.Junction(js0=1e-17, eg=1.1, nj=1.0)
    assert j.density(0.3, 27.0) == pytest.approx(1e-17 * math.expm1(0.3 / vt(27)), rel=1e-9)
    assert j.density(0.3, 85.0) > 100 * j.density(0.3, 27.0)     # the junction matters at the hot end
    assert j.density(-0.3, 27.0) < 0


# ---- comparison with the transistors ----------------------------------------------------------------
def test_error_pct_known_answer_in_both_orders():
    temps = [-40.0, 0.0, 85.0]
    ref = [4.0e-6, 4.0e-6, 4.0e-6]
    assert rm.error_pct(temps, [4.04e-6, 3.98e-6, 4.0e-6], temps, ref) == pytest.approx(1.0)
    assert rm.error_pct(temps, [3.98e-6, 4.04e-6, 4.0e-6], temps, ref) == pytest.approx(1.0)
    assert rm.error_pct(temps[::-1], [4.0e-6, 3.98e-6, 4.04e-6], temps, ref) == pytest.approx(1.0)
    # relative to the transistors, not to the model: 4.4 against 4.0 is 10 %, not 9.09 %
    assert rm.error_pct([27.0], [4.4e-6], [27.0], [4.0e-6]) == pytest.approx(10.0)


@pytest.mark.parametrize("tm,im,tr,ir", [
    ([-40.0, 85.0], [1e-6, 1e-6], [-40.0, 80.0], [1e-6, 1e-6]),      # other temperatures
    ([-40.0, 85.0], [1e-6], [-40.0, 85.0], [1e-6, 1e-6]),             # lengths differ
    ([-40.0, 85.0], [1e-6, "x"], [-40.0, 85.0], [1e-6, 1e-6]),        # garbled
    ([-40.0, 85.0], [1e-6, 1e-6], [-40.0, 85.0], [1e-6, 0.0]),        # no reference current
    ([-40.0, -40.0], [1e-6, 1e-6], [-40.0, -40.0], [1e-6, 1e-6]),     # repeated temperature
    ([], [], [], []),
])
def test_error_pct_bad_input(tm, im, tr, ir):
    with pytest.raises(rm.ModelError):
        rm.error_pct(tm, im, tr, ir)


# ---- missing or garbled parameters --------------------------------------------------------------------
def test_missing_parameter_is_named():
    with pytest.raises(rm.ModelError, match="missing parameter.*gamma"):
        rm.Nfet(vth0=0.5, kvt=0.0, n=1.5, ispec0=1e-6, xmu=0.0, phi=0.8)


@pytest.mark.parametrize("bad", [{"n": "abc"}, {"n": float("nan")}, {"n": 0.5}, {"ispec0": -1e-6},
                                 {"phi": 0.0}, {"bogus": 1.0}, {"vth0": None}])
def test_garbled_parameter_fails(bad):
    good = dict(vth0=0.5, kvt=0.0, n=1.5, ispec0=1e-6, xmu=0.0, gamma=0.5, phi=0.8)
    good.update(bad)
    with pytest.raises(rm.ModelError):
        rm.Nfet(**good)


def test_core_params_incomplete_fail():
    p, _ = designed()
    parts = {k: getattr(p, k) for k in rm.CoreParams.PARTS}
    with pytest.raises(rm.ModelError, match="missing part"):
        rm.CoreParams(taps=p.taps, area_s=1.0, vdd=VDD, **{k: v for k, v in parts.items() if k != "share"})
    with pytest.raises(rm.ModelError, match="missing part"):
        rm.CoreParams(taps=p.taps, area_s=1.0, vdd=VDD, **{k: v for k, v in parts.items() if k != "copy"})
    with pytest.raises(rm.ModelError, match="five Tap"):
        rm.CoreParams(taps=p.taps[:4], area_s=1.0, vdd=VDD, **parts)
    with pytest.raises(rm.ModelError, match="not a Resistor"):
        rm.CoreParams(taps=p.taps, area_s=1.0, vdd=VDD, **dict(parts, res=p.gain_pg))
    with pytest.raises(rm.ModelError, match="not a Pfet"):
        rm.CoreParams(taps=p.taps, area_s=1.0, vdd=VDD, **dict(parts, pfet=fet()))
    with pytest.raises(rm.ModelError, match="missing part"):
        rm.CoreParams(taps=p.taps, area_s=1.0, vdd=VDD, **{k: v for k, v in parts.items() if k != "pfet_x"})
    with pytest.raises(rm.ModelError, match="not a CopyGain"):
        rm.CoreParams(taps=p.taps, area_s=1.0, vdd=VDD, **dict(parts, copy=p.gain_pg))
    with pytest.raises(rm.ModelError, match="vdd"):
        rm.CoreParams(taps=p.taps, area_s=1.0, vdd="x", **parts)
    with pytest.raises(rm.ModelError):
        rm.operating_point(p, 27.0, 5)


def test_nfet_table_checks_and_interpolates():
    a, b = fet(vth=0.6), fet(vth=0.5)
    t = rm.NfetTable({-40.0: a, 85.0: b})
    assert t.at(22.5).vth0 == pytest.approx(0.55, rel=1e-12)
    assert t.at(85.0) is b
    with pytest.raises(rm.ModelError):
        t.at(90.0)
    with pytest.raises(rm.ModelError):
        rm.NfetTable({27.0: a})
    with pytest.raises(rm.ModelError):
        rm.NfetTable({-40.0: a, 85.0: rm.Nfet(vth0=0.5, kvt=-1e-3, n=1.5, ispec0=1e-6, xmu=0.0, gamma=0.5, phi=0.8)})
    s = t.shifted(dvth=0.01, dbeta=0.1)
    assert s.at(-40.0).vth0 == pytest.approx(0.61) and s.at(-40.0).ispec0 == pytest.approx(IS * 1.1)
    v27, slope = t.vth_line()
    assert slope == pytest.approx(-0.1 / 125) and v27 == pytest.approx(0.6 - 0.1 * 67 / 125)


# ---- fits on synthetic data with a known answer ---------------------------------------------------------
def synthetic_nfet_rows(truth_at, temps, drains=(0.1, 0.15, 0.2)):
    rows = []
    for t in temps:
        f = truth_at(t)
        for vds in drains:
            for vb in (-0.6, -0.4, -0.2, 0.0, 0.1, 0.2, 0.3):
                for k in range(40):
                    vgs = 0.2 + 0.015 * k
                    rows.append((t, vds, vgs, vb, f.current(vgs, -vb, t, vds)))
    return rows


def test_fit_nfet_table_recovers_known_parameters():
    def truth(t):
        return rm.Nfet(vth0=0.6 - 4e-4 * (t - 27), kvt=0.0, n=1.45, ispec0=8e-6 * ((t + 273.15) / 300.15) ** 1.6,
                       xmu=0.0, gamma=0.47, phi=0.95, sigma=0.006, sigma2=-0.01)
    rows = synthetic_nfet_rows(truth, [-40.0, 85.0])
    table, rms_v = fp.fit_nfet_table(rows, (1e-9, 1e-5, -0.65, 0.35, 0.1, 0.2))
    assert rms_v < 1e-5
    for t in (-40.0, 85.0):
        got, want = table.at(t), truth(t)
        assert got.vth0 == pytest.approx(want.vth0, abs=1e-4)
        assert got.n == pytest.approx(1.45, rel=1e-3)
        assert got.gamma == pytest.approx(0.47, rel=1e-2)
        assert got.phi == pytest.approx(0.95, rel=2e-2)
        assert got.ispec0 == pytest.approx(want.ispec0, rel=1e-2)
        assert got.sigma == pytest.approx(0.006, rel=2e-2)        # the drain's terms, their signs kept
        assert got.sigma2 == pytest.approx(-0.01, rel=5e-2)
    # a diode's fit carries no DIBL term
    diode_rows = [(t, vgs, vgs, vb, truth(t).current(vgs, -vb, t)) for t, _, vgs, vb, _ in rows]
    d = fp.fit_nfet_table(diode_rows, (1e-9, 1e-5, -0.65, 0.35, 0.0, 2.0), diode=True)[0].at(85.0)
    assert d.sigma == 0.0 and d.sigma2 == 0.0
    # two drain voltages cannot give both drain terms
    with pytest.raises(fp.FitError, match="drain"):
        fp.fit_nfet_table([r for r in rows if r[1] != 0.15], (1e-9, 1e-5, -0.65, 0.35, 0.1, 0.2))


def test_fit_nfet_table_too_little_data_fails():
    rows = [(27.0, vds, 0.4, vb, 1e-7) for vds in (0.1, 0.15, 0.2) for vb in (0.0, 0.1, 0.2)]
    rows += [(85.0, vds, vgs, vb, i) for t, vds, vgs, vb, i in rows]
    with pytest.raises(fp.FitError, match="too few"):
        fp.fit_nfet_table(rows, (1e-9, 1e-5, -0.65, 0.35, 0.1, 0.2))
    with pytest.raises(fp.FitError):
        fp.fit_nfet_table([(27.0, 0.15, 0.4, "x", 1e-7)], (1e-9, 1e-5, -0.65, 0.35, 0.1, 0.2))
    with pytest.raises(fp.FitError, match="values"):
        fp.fit_nfet_table([(27.0, 0.4, 0.0, 1e-7)], (1e-9, 1e-5, -0.65, 0.35, 0.1, 0.2))   # the old 4 columns


def test_fit_pfet_table_recovers_known_parameters():
    def truth(t):
        return rm.Pfet(vth0=1.0 - 1.5e-3 * (t - 27), n=1.35, ispec0=1.2e-6)
    rows = [(t, 0.5 + 0.01 * k, truth(t).current(0.5 + 0.01 * k, t)) for t in (-40.0, 85.0) for k in range(90)]
    table, rms_v = fp.fit_pfet_table(rows)
    assert rms_v < 1e-5
    for t in (-40.0, 85.0):
        assert table.at(t).vth0 == pytest.approx(truth(t).vth0, abs=1e-4)
        assert table.at(t).n == pytest.approx(1.35, rel=1e-3)
        assert table.vsg(0.95e-6, t) == pytest.approx(truth(t).vsg(0.95e-6, t), abs=1e-5)
    with pytest.raises(fp.FitError):
        fp.fit_pfet_table(rows[:10])
    with pytest.raises(fp.FitError):
        fp.fit_pfet_table([(27.0, 1.0, "x")])


def test_fit_core_names_missing_blocks():
    for name in ("cascode", "pfet", "pfet_x", "copy"):
        blocks = {k: [] for k in ("unit", "stack", "share", "trim", "cascode", "pfet", "pfet_x", "copy", "junction",
                                  "res", "ladder", "gains") if k != name}
        with pytest.raises(fp.FitError, match=f"missing: {name}"):
            fp.fit_core(blocks, 46.4, 2, 1.8)
    with pytest.raises(fp.FitError):
        fp.copy_gain({27.0: [(0.5, 1.0), (1.0, 1.0)]})
    with pytest.raises(fp.FitError):
        fp.copy_gain({-40.0: [(0.5, 1.0), (1.0, 1.0)], 85.0: [(0.5, 1.0, 3.0)]})


def test_fit_resistor_known_answer_and_sign():
    temps = [-40.0 + 5 * k for k in range(26)]
    r = [37262.0 * (1 + 514e-6 * (t - 27) + 1.22e-6 * (t - 27) ** 2) for t in temps]
    got, err = fp.fit_resistor(temps, r)
    assert got.r0 == pytest.approx(37262.0, rel=1e-9)
    assert got.tc1 == pytest.approx(514e-6, rel=1e-6)
    assert got.tc2 == pytest.approx(1.22e-6, rel=1e-6)
    assert err < 1e-9
    falling = [37262.0 * (1 - 514e-6 * (t - 27)) for t in temps]
    assert fp.fit_resistor(temps, falling)[0].tc1 == pytest.approx(-514e-6, rel=1e-6)
    with pytest.raises(fp.FitError):
        fp.fit_resistor([27.0, 85.0], [1.0, 1.1])
    with pytest.raises(fp.FitError):
        fp.fit_resistor(temps, [-x for x in r])


def test_fit_tap_and_gain_known_answers():
    truth = rm.Tap(rho0=6.1e4, a1=-4e-4, a2=3e-6, beta=0.95, iref=1.9e-6)
    rows = [(t, i * 1e-6, truth.v(t, i * 1e-6)) for t in (-40.0, 0.0, 27.0, 85.0) for i in (1.0, 1.9, 3.0)]
    got, rms = fp.fit_tap(rows)
    assert got.rho0 == pytest.approx(6.1e4, rel=1e-4)
    assert got.a1 == pytest.approx(-4e-4, rel=1e-3)
    assert got.beta == pytest.approx(0.95, rel=1e-4)
    zero, _ = fp.fit_tap([(t, i, 0.0) for t, i, _ in rows])
    assert zero.v(85.0, 2e-6) == 0.0
    temps = [-40.0, 0.0, 27.0, 85.0]
    g, _ = fp.fit_gain(temps, [0.99 * (1 + 3e-5 * (t - 27)) for t in temps])
    assert g.g0 == pytest.approx(0.99, rel=1e-9) and g.g1 == pytest.approx(3e-5, rel=1e-6)


def test_fit_junction_known_answer():
    truth = rm.Junction(js0=3e-17, eg=1.12, nj=1.05)
    rows = [(t, 0.15 + 0.01 * k, truth.density(0.15 + 0.01 * k, t)) for t in (-40.0, 27.0, 85.0) for k in range(25)]
    got, rms = fp.fit_junction(rows)
    assert got.nj == pytest.approx(1.05, rel=1e-3)
    assert got.eg == pytest.approx(1.12, rel=1e-3)
    assert got.js0 == pytest.approx(3e-17, rel=1e-2)


def test_fit_junction_leaves_out_the_conductance_floor():
    # a diode plus the simulator's 1e-12 S across 17.4 um2: the floor's points must not bend the law
    truth = rm.Junction(js0=3e-15, eg=0.88, nj=1.3)
    g = 1e-12 / 17.4
    rows = [(t, 0.01 * k, truth.density(0.01 * k, t) + g * 0.01 * k) for t in (-40.0, 27.0, 55.0, 85.0) for k in range(41)]
    got, _ = fp.fit_junction(rows)
    for t, v in ((85.0, 0.22), (55.0, 0.3)):
        assert got.density(v, t) == pytest.approx(truth.density(v, t), rel=0.02)
    with pytest.raises(fp.FitError):
        fp.fit_junction([(t, v, 0.5 * fp.J_FLOOR) for t, v, _ in rows])     # nothing above the floor


def test_read_junction_is_the_drain_current_per_inner_area(tmp_path):
    for k in range(2):
        (tmp_path / f"junction_{k}.txt").write_text("v-sweep i(vd)\n0.2 5.8e-10\n0.3 1.16e-08\n")
    rows = mb.read_junction(tmp_path, temps=(27.0, 85.0))
    assert rows[0] == pytest.approx((27.0, 0.2, 1e-10)) and rows[3] == pytest.approx((85.0, 0.3, 2e-9))


def test_nfet_windows_follow_the_tap():
    for vb in (0.0, 0.116, 0.306):
        w = fp.nfet_windows(vb)
        for name, (i_lo, i_hi, lo, hi, d_lo, d_hi) in w.items():
            geometry = fp.ROLE_GEOMETRY[name]
            low = mb.VB_LOW.get(geometry, mb.VB_SWEEP[0])
            grid = [round(low + 0.05 * k, 3) for k in range(int(round((mb.VB_SWEEP[1] - low) / 0.05)) + 1)]
            assert sum(lo < v < hi for v in grid) >= 3, (vb, name)
            if geometry != "stack":
                assert sum(d_lo <= d <= d_hi for d in mb.DRAINS[geometry]) >= 3, (vb, name)
        assert w["unit"][0] < 0.85e-6 and w["unit"][1] > 1.1e-6          # M1 and M4's currents
        assert w["unit_m2"][0] < 0.1e-6 < 0.125e-6 < w["unit_m2"][1]      # one M2 unit's
        assert w["unit_m2"][2] < vb - 0.08 and w["unit"][2] < vb < w["unit"][3]
    assert fp.nfet_windows(0.3)["unit"][2] == pytest.approx(fp.nfet_windows(0.0)["unit"][2] + 0.3)
    assert fp.nfet_windows(0.34) == fp.nfet_windows(0.3)                 # past the blocks' 0.3 V sweep


def test_m2_units_use_their_own_fit():
    p, _ = designed()
    base = rm.operating_point(p, 27.0, 2)
    parts = {k: getattr(p, k) for k in rm.CoreParams.PARTS}
    parts["unit_m2"] = fet(vth=VTH + 0.002)                   # a weaker M2 fit: less PTAT current
    q = rm.CoreParams(taps=p.taps, area_s=p.area_s, vdd=p.vdd, **parts)
    got = rm.operating_point(q, 27.0, 2)
    assert got.i2 < base.i2 * 0.99 and got.i1 == pytest.approx(base.i1, rel=2e-3)


def test_least_squares_line():
    xs = [0.0, 1.0, 2.0, 3.0]
    p, rms = fp.least_squares(lambda p: [p[0] + p[1] * x - (2 - 3 * x) for x in xs], [0.0, 0.0], [1e-6, 1e-6])
    assert p == pytest.approx([2.0, -3.0], abs=1e-6) and rms < 1e-6


# ---- readers of the block simulations' tables ----------------------------------------------------------
def test_read_block_tables_known_answers():
    temps, r = mb.read_res(CASES / "model_blocks_good")
    assert temps == [-40.0, 27.0, 85.0]
    assert r == pytest.approx([0.5 / 1.3808e-5, 0.5 / 1.34185e-5, 0.5 / 1.29877e-5], rel=1e-12)
    temps, g = mb.read_outmirror(CASES / "model_blocks_good")
    assert g["pg"] == pytest.approx([3.76 / 3.8, 3.78 / 3.8], rel=1e-9)      # 4 units over 2 diode units
    assert g["px"] == pytest.approx([0.99, 0.996], rel=1e-6)                # its difference over PG alone
    assert g["pt"] == pytest.approx([0.99, 0.992], rel=1e-6)


def test_read_drain_pfet_and_copy_tables_known_answers():
    rows = mb.read_nfet(CASES / "model_blocks_good", "unit", temps=(27.0,))
    # one table a drain voltage (0.1, 0.15, 0.2 V), the drain current the probe's negative
    assert [r[1] for r in rows] == [0.1, 0.1, 0.15, 0.15, 0.2, 0.2]
    assert rows[3] == pytest.approx((27.0, 0.15, 0.405, 0.05, 1.11e-7))
    assert rows[4] == pytest.approx((27.0, 0.2, 0.4, 0.0, 1.02e-7))
    pf = mb.read_pfet(CASES / "model_blocks_good", "pair", temps=(27.0,))
    assert pf == [pytest.approx((27.0, 1.0, 2.5e-6)), pytest.approx((27.0, 0.995, 2.4e-6))]
    # the single unit's table is its own (PX's diode), not the pair's
    px = mb.read_pfet(CASES / "model_blocks_good", "single", temps=(27.0,))
    assert px == [pytest.approx((27.0, 1.19, 9.5e-7)), pytest.approx((27.0, 1.185, 9.0e-7))]
    with pytest.raises(wc.BenchError):
        mb.read_pfet(CASES / "model_blocks_good", "quad", temps=(27.0,))
    cp = mb.read_copy(CASES / "model_blocks_good", 1.8, temps=(27.0,))
    # VSD = VDD - the drain; the gain over one diode unit's 0.95 uA
    assert cp[27.0] == [pytest.approx((1.5, 0.94e-6 / 0.95e-6)), pytest.approx((0.5, 1.0))]


@pytest.mark.parametrize("folder", ["model_blocks_garbled", "model_blocks_short", "no_such_folder"])
def test_read_block_tables_reject_bad_input(folder):
    with pytest.raises(wc.BenchError):
        mb.read_res(CASES / folder)
    with pytest.raises(wc.BenchError):
        mb.read_outmirror(CASES / folder)
    with pytest.raises(wc.BenchError):
        mb.read_nfet(CASES / folder, "unit", temps=(27.0,))
    for kind in ("pair", "single"):
        with pytest.raises(wc.BenchError):
            mb.read_pfet(CASES / folder, kind, temps=(27.0,))
    with pytest.raises(wc.BenchError):
        mb.read_copy(CASES / folder, 1.8, temps=(27.0,))


def test_block_decks_name_the_kit_devices():
    class C:
        header = Path("/nonexistent/header.spice")
        netlist = Path("/nonexistent/cells.spice")
        vdd = 1.8
        vout = 0.9
    deck = mb.nfet_deck(C, "stack")
    # each finger a device of its own, as drawn: the stack's diode of two W=5 fingers
    assert "Xm0 g g s b sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1" in deck and "Xm1 g g s b sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1" in deck
    assert "Xm2 " not in deck
    assert deck.count("option temp=") == 26
    unit = mb.nfet_deck(C, "unit")
    assert unit.count("sky130_fd_pr__nfet_01v8 L=4 W=20 nf=1") == 2 and "nf=2" not in unit
    # the junction block reads the inner diffusion alone: W=40 nf=2's drain, its own probe
    jd = mb.junction_deck(C)
    assert "Xm d 0 s b sky130_fd_pr__nfet_01v8 L=4 W=40 nf=2 ad=5.8 as=11.6" in jd and "i(vd)" in jd
    assert mb.junction_area_inner() == pytest.approx(5.8)
    lad = mb.ladder_deck(C)
    assert "Xlad vdd 0 pg th1 th2 th3 th4 t0 t1 t2 t3 t4 ladder" in lad
    # the L=4 devices at three drain voltages, the cascode (W=10 L=1) at three more
    assert [l for l in unit.splitlines() if l.startswith("alter")][:3] == ["alter vd dc = 0.1", "alter vd dc = 0.15", "alter vd dc = 0.2"]
    casc = mb.nfet_deck(C, "cascode")
    assert "Xm0 d g s b sky130_fd_pr__nfet_01v8 L=1 W=10 nf=1" in casc and "alter vd dc = 0.9" in casc
    assert "alter" not in deck
    cd = mb.copy_deck(C)
    # the PG unit: two W=40 L=4 pfets in series, the upper one's source on VDD, both bodies on VDD
    pair = "sky130_fd_pr__pfet_01v8 L=4 W=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58"
    for name, drain in (("XPA", "pg"), ("XPB", "pg"), ("XC", "cd")):
        assert f"{name}_0 {name}_m pg vdd vdd {pair}" in cd and f"{name}_1 {drain} pg {name}_m vdd {pair}" in cd
    assert "W=20" not in cd and "Ipg pg 0 DC 1.9e-06" in cd
    assert "dc vc 0.2000 1.7000 0.025" in cd                       # VSD 1.6 down to 0.1 V
    assert "Xp g g 0 0 sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1" in mb.pfet_deck(C, "single")
    pd = mb.pfet_deck(C, "pair")
    assert f"Xp_0 Xp_m g 0 0 {pair}" in pd and f"Xp_1 g g Xp_m 0 {pair}" in pd and "W=20" not in pd
    assert "wrdata pfet_pair_0.txt" in pd and "wrdata pfet_single_25.txt" in mb.pfet_deck(C, "single")
    assert "XPA_1 pg pg XPA_m vdd" in lad and "XPB_1 pg pg XPB_m vdd" in lad and "W=20" not in lad
    om = mb.outmirror_deck(C, "px")
    assert "Ipx px 0 DC 5e-09" in om and "Ipg pg 0 DC 1.9e-06" in om and "Ipt pt 0 DC 1e-12" in om
    # the diodes as the core draws them: PG two pairs, PX one single unit, PT one pair
    assert "XDpg0_1 pg pg XDpg0_m vdd" in om and "XDpg1_1 pg pg XDpg1_m vdd" in om and "XDpg2" not in om
    assert "XDpx0 px px vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=20" in om and "XDpx0_" not in om
    assert "XDpt0_1 pt pt XDpt0_m vdd" in om and "XDpt1" not in om
    # MT: W=9 as two W=4.5 fingers
    trim = mb.nfet_deck(C, "trim")
    assert trim.count("sky130_fd_pr__nfet_01v8 L=4 W=4.5 nf=1") == 2 and "W=5 " not in trim


# ---- one sample's device errors ---------------------------------------------------------------------------
def mismatch(**kw):
    d = {k: 0.0 for k in rm.Mismatch.FIELDS}
    d.update(kw)
    return rm.Mismatch(**d)


def test_no_mismatch_is_the_nominal_part():
    p, _ = designed()
    a = rm.operating_point(p, -40.0, 0)
    b = rm.operating_point(p, -40.0, 0, rm.Mismatch.none())
    assert a.iout == b.iout and a.i1 == b.i1


def test_output_copy_errors_known_answer_and_sign():
    # +1 % on the four PG output units adds 1 % of 2 I_PG and nothing else
    p, _ = designed()
    a = rm.operating_point(p, -40.0, 0)
    b = rm.operating_point(p, -40.0, 0, mismatch(k_pg=0.01))
    assert b.iout - a.iout == pytest.approx(0.01 * 2 * a.i_pg, rel=1e-6)
    c = rm.operating_point(p, -40.0, 0, mismatch(k_pt=-0.02))
    assert c.iout - a.iout == pytest.approx(-0.02 * a.i_t, rel=1e-6)


def test_m4_threshold_shift_moves_pg_by_its_copy():
    # M4 n VT ln 2 higher in weak inversion carries half of I1 (to 0.2 %): PG = I2 + I1 / 2, and the
    # stack, fed I_PG - I1, gets I1 / 2 less, so C and with it I1 fall
    p, _ = designed()
    a = rm.operating_point(p, -40.0, 0)
    b = rm.operating_point(p, -40.0, 0, mismatch(dvth_m4=N * vt(-40.0) * math.log(2)))
    assert b.i_pg == pytest.approx(b.i2 + b.i1 / 2, rel=2e-3)
    assert b.i1 < 0.97 * a.i1 and b.c < a.c


def test_tap_error_moves_the_body():
    p, _ = designed()
    a = rm.operating_point(p, 27.0, 2)
    b = rm.operating_point(p, 27.0, 2, mismatch(k_tap=0.05))
    assert b.vb == pytest.approx(1.05 * a.vb, rel=1e-3)


@pytest.mark.parametrize("bad", [{"k_pg": "x"}, {"k_pg": 1.5}, {"dvth_m1": float("inf")}])
def test_mismatch_garbled_fails(bad):
    with pytest.raises(rm.ModelError):
        mismatch(**bad)
    with pytest.raises(rm.ModelError, match="missing"):
        rm.Mismatch(k_pg=0.0)


# ---- the yield record's reading of the model's drift against the transistors' ----------------------------
def _yield_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("yield_record", ROOT / "records" / "yield" / "yield.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_drift_agreement_band_known_answers():
    agrees = _yield_module().drift_agrees
    assert agrees(14.2, 9.3) and not agrees(14.4, 9.3)        # 5 ppm/C where 30 % is smaller
    assert agrees(4.4, 9.3) and not agrees(4.2, 9.3)
    assert agrees(60.0, 85.0) and not agrees(59.0, 85.0)      # 30 % of 85 is 25.5 ppm/C
    assert agrees(110.0, 85.0) and not agrees(111.0, 85.0)
    assert not agrees(85.0, 60.0) and agrees(60.0, 85.0)      # the band is the transistors', not the model's
    band = _yield_module().drift_band
    assert band(9.3) == 5.0 and band(85.0) == pytest.approx(25.5) and band(-85.0) == pytest.approx(25.5)

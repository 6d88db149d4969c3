"""Output current of chebbiref over temperature at one code, built from the parts of its core.

The core (cells/core.sch gives each device's reason) is solved as its equations, with device
parameters fitted from block simulations at the same corner (model/fitparams.py):

  M1 (gate A, source VSS) carries I1, and the R1 branch closes the threshold-referenced loop:
      I1 = (VGS3a + VGS3b - VGS1) / R1                                     (1)
  where the two-VGS stack M3A/M3B carries what MP1A/B copy into C less I1, that is I2.
  The eight M2 units (gate A, source S on R2) against M1 give the PTAT part:
      I2 R2 = VGS1 - VGS2(I2/8, VSB = I2 R2 - Vb)                          (2)
  which in weak inversion with the body term is n VT ln(K I1/I2) / (1 + eta) with K = 8.
  M4 copies I1 into PG, so the PG diode carries I_PG = I1 + I2, one unit of it I_PG/2.
  MR3 copies one unit into R3:  VG = (I_PG/2) R3.
  MX (gate VG, in the well) gives the exponential share   I_X ~ exp((VG - VTH)/(n VT)).
  MT (gate A, W=9 against M1's W=40) copies 0.225 of M1:    I_T = I_MT(VGS1).
  The output mirror sums four PG units, two PX units and one PT unit:
      IOUT = g_PG 2 I_PG + g_PX 2 I_X + g_PT I_T                           (3)
  with each input's copy gain g (the output mirror's block simulation).

Drain voltages. M1, the M2 units, M4, MT and MX sit under W=10 L=1 cascodes whose gate CG is a tap
of R1, six of its nineteen units above A:  CG = A + 6 R I1. Each cascode's source is its device's
drain:  D = CG - VGS_casc(I, VSB = D - Vb, VDS = X - D), X the cascode's own drain (A, PG, PX, PT).
The PG unit is two W=40 L=4 pfets in series (MP1A/B, MP2A/B, MR3, MPT; the output mirror's
MO1..MO4, MT1), the PX unit one W=20 L=4 (MPX; MX1, MX2). The pfet copies see their own drains: MP1A/B copy PG's two units into C with VSD = VDD - C, MR3 one
unit into R3 with VSD = VDD - VG, against the diode's VSD = VSG. With g(T, VSD) a unit's current
over the diode unit's, its gate on PG (the copy block, tabulated: CopyGain):
      g_C = g(T, VDD - C),  g_R3 = g(T, VDD - VG)                                    (4)
      I3 = g_C I_PG - I1,   VG = g_R3 (I_PG / 2) R3.
The diodes' own voltages, VDD - VSG at I_PG/2 (PG) and I_T (PT) from the pair unit's diode law,
at I_X (PX) from the single unit's (Pfet each), set the cascodes' drains.
These voltages depend on the solution itself; operating_point iterates them together with the body
tap until neither moves (Bias).

Every nfet of the core sits in one isolated p-well whose body Vb is the selected tap, a forward
bias. A device's drain current is the source-referenced EKV interpolation

      I_D = I_spec(T) [F(x_f) - F(x_r)],   F(x) = ln^2(1 + e^x)
      x_f = (VGS - VTH + sigma VDS + sigma2 VDS^2) / (2 n VT),   x_r = x_f - VDS / (2 VT)
      I_spec(T) = I_spec0 (T/T0)^x_mu
      VTH(T, VSB) = VTH0 + k_vt (T - 27 C) + gamma (sqrt(phi + VSB) - sqrt(phi))
      n(VSB) = 1 + (n0 - 1) sqrt(phi / (phi + VSB))

the forward and reverse halves of the channel (in weak inversion F(x_r) / F(x_f) = exp(-VDS/VT)),
with the drain's lowering of the threshold (DIBL) for the drain's own slope. That slope falls with
VDS in the kit's L=4 devices (at tt, 85 C: 0.96 mV of threshold from 0.10 to 0.15 V, 0.40 mV from
0.15 to 0.20 V), so the lowering is sigma VDS + sigma2 VDS^2, not one slope. A diode (the stack;
Pfet, a pfet unit as PG's, PX's or PT's diode) is saturated: I_D = I_spec F(x_f). VSB is the
source-to-body voltage (negative when the body is forward-biased). The fits take these
parameters at each block-simulation temperature (NfetTable: the drift sweep's 5 C points), so the
temperature law is the kit's as the block simulations show it; a single Nfet carries the law above.
Each role is fitted around its own current and body bias with the body on the code's tap: M1 and M4
(unit), the M2 units (unit_m2, the same geometry at a tenth of M1's current), M3B (stack), M3A
(stack_a, the same geometry with its source on MID), MX, MT and the cascodes.
The body therefore acts as an equivalent gate shift dVg = eta dVb, in the form of the macromodel section of "Impact of
Kink Effect on CMOS Readout Circuits for Cryogenic Operation" (Liu, Feng and Ding, 2007): only its
body term is taken, and since that document writes the source-to-body voltage, positive in reverse,
its "+" becomes "-" for a forward bias Vb:

      eta = gamma / (2 sqrt(phi - Vb))       (phi = 2 phi_F)

Resistors are res_high_po units: R(T) = R0 (1 + tc1 (T - 27) + tc2 (T - 27)^2); R1, R2 and R3 are
19, 2 and 12 units. The tap Vb(T) follows the ladder, a copy of I_PG into a resistor string:
Vb = rho_k(T) I_ref (I_PG/I_ref)^beta_k. At the hot end the body's forward junctions conduct: the
n+ sources of the M2 units sit on S (each unit's inner diffusion, between its two gates: gate edges,
no field edge, the density the junction block measures), so J(Vb - VS, T) A_S flows into R2 too:
      VS = (I2 + I_jS) R2.

A sample's device errors (Mismatch: threshold shifts of M1, the M2 group, M4, M3A, M3B, MX, MT;
copy errors of the pfet copies; resistor and tap errors) enter the same equations; the nominal part
has none. Units: volts, amperes, ohms, degrees C. Any missing or non-finite parameter is an error
(ModelError), never a default.
"""
import math

T0_K = 300.15             # K, 27 C: the temperature the parameters refer to
KB_Q = 8.617333262e-5     # V/K, Boltzmann constant over the elementary charge
T_LO, T_HI, T_STEP = -40.0, 85.0, 5.0

# The core's structure (cells/core.sch): units of each resistor, M2's ratio.
N_R1, N_R2, N_R3 = 19, 2, 12
K_RATIO = 8
# Units of R1 between A and the cascodes' gate CG (cells/core.sch: R1_13..R1_18).
N_CG = 6
# V: drain-source voltage under each cascode where the iteration starts (operating_point)
VDS_START = 0.15


class ModelError(ValueError):
    """A parameter set or an input that cannot give a current."""


def thermal_voltage(t_c):
    t_k = t_c + 273.15
    if not t_k > 0:
        raise ModelError(f"temperature {t_c} C is below absolute zero")
    return KB_Q * t_k


def _number(value, what):
    try:
        f = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(f):
        raise ModelError(f"{what} is not finite: {value!r}")
    return f


class Params:
    """A named set of numbers; every field must be given, finite and within its range."""
    FIELDS = {}   # name -> (low, high) open bounds, None for no bound

    def __init__(self, **values):
        name = type(self).__name__
        unknown = set(values) - set(self.FIELDS)
        if unknown:
            raise ModelError(f"{name}: unknown parameter(s) {', '.join(sorted(unknown))}")
        missing = [k for k in self.FIELDS if k not in values]
        if missing:
            raise ModelError(f"{name}: missing parameter(s) {', '.join(missing)}")
        for key, (lo, hi) in self.FIELDS.items():
            v = _number(values[key], f"{name}.{key}")
            if (lo is not None and not v > lo) or (hi is not None and not v < hi):
                raise ModelError(f"{name}.{key} = {v} lies outside ({lo}, {hi})")
            setattr(self, key, v)

    def as_dict(self):
        return {k: getattr(self, k) for k in self.FIELDS}

    def __repr__(self):
        return f"{type(self).__name__}({', '.join(f'{k}={getattr(self, k):.6g}' for k in self.FIELDS)})"


class Nfet(Params):
    """One nfet geometry in the well (source-referenced EKV, weak to moderate inversion)."""
    FIELDS = {"vth0": (-1.0, 2.0),      # V at 27 C, VSB = 0
              "kvt": (-0.01, 0.01),     # V/C, threshold's temperature slope
              "n": (1.0, 3.0),          # subthreshold slope factor at VSB = 0
              "ispec0": (0.0, 1.0),     # A, specific current at 27 C
              "xmu": (-5.0, 5.0),       # exponent of I_spec in T (mobility and VT^2)
              "gamma": (0.0, 3.0),      # V^0.5, body factor
              "phi": (0.35, 1e3),       # V, 2 phi_F; a forward bias must stay below it
              "sigma": (-0.5, 0.5),     # DIBL: VTH falls by sigma VDS + sigma2 VDS^2
              "sigma2": (-5.0, 5.0)}

    def vth(self, t_c, vsb):
        if not self.phi + vsb > 0:
            raise ModelError(f"VSB = {vsb} V forward-biases the body past phi = {self.phi} V")
        return self.vth0 + self.kvt * (t_c - 27.0) + self.gamma * (math.sqrt(self.phi + vsb) - math.sqrt(self.phi))

    def eta(self, vb):
        """Equivalent gate shift per volt of forward body bias vb (source at 0)."""
        if not self.phi - vb > 0:
            raise ModelError(f"forward bias {vb} V reaches phi = {self.phi} V")
        return self.gamma / (2 * math.sqrt(self.phi - vb))

    def slope(self, vsb):
        """Subthreshold slope factor at VSB: n(VSB) = 1 + (n - 1) sqrt(phi / (phi + VSB)), the depletion
        capacitance's dependence on the body bias."""
        if not self.phi + vsb > 0:
            raise ModelError(f"VSB = {vsb} V forward-biases the body past phi = {self.phi} V")
        return 1 + (self.n - 1) * math.sqrt(self.phi / (self.phi + vsb))

    def ispec(self, t_c):
        return self.ispec0 * ((t_c + 273.15) / T0_K) ** self.xmu

    def current(self, vgs, vsb, t_c, vds=None):
        """Drain current; vds None for a diode (saturated, no DIBL)."""
        vov = vgs - self.vth(t_c, vsb) + self.dibl(vds)
        return ekv_current(vov, self.slope(vsb), thermal_voltage(t_c), self.ispec(t_c), vds)

    def vgs(self, i_d, vsb, t_c, vds=None):
        """The gate-source voltage at which the device carries i_d (the inverse of current)."""
        vov = ekv_overdrive(i_d, self.slope(vsb), thermal_voltage(t_c), self.ispec(t_c), vds)
        return vov + self.vth(t_c, vsb) - self.dibl(vds)

    def dibl(self, vds):
        """The threshold's fall under the drain, sigma VDS + sigma2 VDS^2 (0 for a diode)."""
        return 0.0 if vds is None else (self.sigma + self.sigma2 * vds) * vds


class Pfet(Params):
    """A pfet mirror unit as a diode, body on its source: I = I_spec F((VSG - |VTH|) / (2 n VT)). For the
    pair unit the law is the pair's as one device: its lower pfet's body effect is in |VTH| and n."""
    FIELDS = {"vth0": (0.0, 3.0),       # V, |VTH|
              "n": (1.0, 3.0),
              "ispec0": (0.0, 1.0)}     # A

    def current(self, vsg, t_c):
        return ekv_current(vsg - self.vth0, self.n, thermal_voltage(t_c), self.ispec0)

    def vsg(self, i_d, t_c):
        return self.vth0 + ekv_overdrive(i_d, self.n, thermal_voltage(t_c), self.ispec0)


def _soft(x):
    """ln(1 + e^x)."""
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


def _f(x):
    """F(x) = ln^2(1 + e^x)."""
    return _soft(x) ** 2


def _df(x):
    """dF/dx = 2 ln(1 + e^x) / (1 + e^-x)."""
    return 2 * _soft(x) / (1 + math.exp(-x)) if x > -700 else 0.0


def ekv_current(vov, n, vt, ispec, vds=None):
    """I_spec [F(x_f) - F(x_r)], x_f = vov / (2 n VT), x_r = x_f - VDS / (2 VT); vds None: F(x_f) alone."""
    xf = vov / (2 * n * vt)
    if vds is None:
        return ispec * _f(xf)
    return ispec * (_f(xf) - _f(xf - vds / (2 * vt)))


def ekv_overdrive(i_d, n, vt, ispec, vds=None):
    """The vov at which ekv_current gives i_d: closed form for the diode, and in weak inversion for
    a drain at vds, then Newton steps on ln I for the reverse half in moderate inversion."""
    if not i_d > 0:
        raise ModelError(f"drain current {i_d} A is not positive")
    if vds is not None and not vds > 0:
        raise ModelError(f"drain-source voltage {vds} V is not positive")
    d = 1.0 if vds is None else -math.expm1(-vds / vt)
    y = math.sqrt(i_d / (ispec * d))
    # ln^2(1 + e^(x)) = y^2  ->  x = ln(e^y - 1)
    x = y + math.log(-math.expm1(-y)) if y > 30 else math.log(math.expm1(y))
    vov = 2 * n * vt * x
    if vds is None:
        return vov
    dx = vds / (2 * vt)
    for _ in range(30):
        xf = vov / (2 * n * vt)
        i = ispec * (_f(xf) - _f(xf - dx))
        err = math.log(i / i_d)
        if abs(err) < 1e-12:
            return vov
        slope = ispec * (_df(xf) - _df(xf - dx)) / (2 * n * vt) / i      # d ln I / d vov
        vov -= err / slope
    raise ModelError(f"no overdrive found for {i_d} A at VDS = {vds} V")


class NfetTable:
    """One nfet geometry as Nfet parameters fitted at each block-simulation temperature.

    Each entry holds the values at its own temperature (its kvt and xmu are 0, its vth0 and ispec0
    are VTH and I_spec at that temperature), so the temperature dependence is the block
    simulation's, not a formula's. Between entries each parameter is interpolated linearly."""

    KIND = Nfet

    def __init__(self, entries):
        entries = dict(entries)
        name = type(self).__name__
        if len(entries) < 2:
            raise ModelError(f"{name}: fewer than two temperatures")
        for t, fet in entries.items():
            _number(t, f"{name} temperature")
            if not isinstance(fet, self.KIND):
                raise ModelError(f"{name}: the entry at {t} C is a {type(fet).__name__}, not a {self.KIND.__name__}")
            if self.KIND is Nfet and (fet.kvt != 0 or fet.xmu != 0):
                raise ModelError(f"{name}: the entry at {t} C carries a temperature law (kvt, xmu not 0)")
        self.temps = sorted(float(t) for t in entries)
        self.entries = {float(t): f for t, f in entries.items()}

    def at(self, t_c):
        key = float(t_c)
        for t in self.temps:
            if abs(t - key) < 1e-9:
                return self.entries[t]
        if not self.temps[0] < key < self.temps[-1]:
            raise ModelError(f"{t_c} C lies outside the table's {self.temps[0]} to {self.temps[-1]} C")
        hi = next(t for t in self.temps if t > key)
        lo = self.temps[self.temps.index(hi) - 1]
        w = (key - lo) / (hi - lo)
        a, b = self.entries[lo].as_dict(), self.entries[hi].as_dict()
        return self.KIND(**{k: a[k] + w * (b[k] - a[k]) for k in a})

    def current(self, vgs, vsb, t_c, vds=None):
        return self.at(t_c).current(vgs, vsb, t_c, vds)

    def vgs(self, i_d, vsb, t_c, vds=None):
        return self.at(t_c).vgs(i_d, vsb, t_c, vds)

    def shifted(self, dvth=0.0, dbeta=0.0):
        """The same geometry with its threshold moved by dvth and its current factor by (1 + dbeta)."""
        out = {}
        for t, f in self.entries.items():
            d = f.as_dict()
            d["vth0"] += dvth
            d["ispec0"] *= 1 + dbeta
            out[t] = self.KIND(**d)
        return type(self)(out)

    def vth_line(self):
        """Threshold at 27 C and its temperature slope, a least-squares line through the entries."""
        ts = self.temps
        vs = [self.entries[t].vth0 for t in ts]
        tm, vm = sum(ts) / len(ts), sum(vs) / len(vs)
        slope = sum((t - tm) * (v - vm) for t, v in zip(ts, vs)) / sum((t - tm) ** 2 for t in ts)
        return vm + slope * (27.0 - tm), slope


class PfetTable(NfetTable):
    """The pfet unit's diode as Pfet parameters at each block-simulation temperature (interpolated alike)."""
    KIND = Pfet

    def current(self, vsg, t_c):
        return self.at(t_c).current(vsg, t_c)

    def vsg(self, i_d, t_c):
        return self.at(t_c).vsg(i_d, t_c)

    def vgs(self, *args):
        raise ModelError("PfetTable: a pfet has vsg, not vgs")


class CopyGain:
    """A pfet unit's copy of PG's diode against its own drain voltage (4): at each block temperature
    T_k the gain g_k(VSD) = I_copy / I_unit on a grid of VSD, the copy's gate on the PG diode of two
    units at the PG current. Between grid points and temperatures g is interpolated linearly.

    The unit's output characteristic bends the whole way (at tt, -40 C: -0.68 % at 0.5 V, -0.24 % at
    0.9 V, +0.14 % at 1.4 V against 1.19 V, the diode's VSG), which no one slope follows."""

    def __init__(self, entries):
        entries = dict(entries)
        if len(entries) < 2:
            raise ModelError("CopyGain: fewer than two temperatures")
        self.temps = sorted(_number(t, "CopyGain temperature") for t in entries)
        self.grid = {}
        for t, pts in entries.items():
            pts = sorted((_number(v, "CopyGain VSD"), _number(g, "CopyGain gain")) for v, g in pts)
            if len(pts) < 2 or any(not g > 0 for _, g in pts):
                raise ModelError(f"CopyGain at {t} C: fewer than two points or a gain that is not positive")
            if any(b[0] - a[0] <= 0 for a, b in zip(pts, pts[1:])):
                raise ModelError(f"CopyGain at {t} C: a VSD appears twice")
            self.grid[float(t)] = pts

    def _at(self, t, vsd):
        pts = self.grid[t]
        if not pts[0][0] <= vsd <= pts[-1][0]:
            raise ModelError(f"VSD = {vsd} V lies outside the copy block's {pts[0][0]} to {pts[-1][0]} V")
        k = next(j for j in range(1, len(pts)) if pts[j][0] >= vsd)
        (v0, g0), (v1, g1) = pts[k - 1], pts[k]
        return g0 + (g1 - g0) * (vsd - v0) / (v1 - v0)

    def gain(self, t_c, vsd):
        key = float(t_c)
        for t in self.temps:
            if abs(t - key) < 1e-9:
                return self._at(t, vsd)
        if not self.temps[0] < key < self.temps[-1]:
            raise ModelError(f"{t_c} C lies outside the copy block's {self.temps[0]} to {self.temps[-1]} C")
        hi = next(t for t in self.temps if t > key)
        lo = self.temps[self.temps.index(hi) - 1]
        w = (key - lo) / (hi - lo)
        return self._at(lo, vsd) + w * (self._at(hi, vsd) - self._at(lo, vsd))


class Resistor(Params):
    """One res_high_po unit (W=0.69 L=78) over temperature."""
    FIELDS = {"r0": (0.0, None), "tc1": (-0.01, 0.01), "tc2": (-1e-4, 1e-4)}

    def r(self, t_c):
        dt = t_c - 27.0
        return self.r0 * (1 + self.tc1 * dt + self.tc2 * dt * dt)


class Tap(Params):
    """One body tap of the ladder: Vb = rho(T) I_ref (I_PG / I_ref)^beta, rho(T) = rho0 (1 + a1 dT + a2 dT^2).
    Code 0's tap T0 is VSS: rho0 = 0."""
    FIELDS = {"rho0": (-1e-9, 1e7), "a1": (-0.05, 0.05), "a2": (-1e-3, 1e-3), "beta": (0.0, 3.0),
              "iref": (0.0, 1e-3)}

    def v(self, t_c, i_pg):
        if self.rho0 == 0:
            return 0.0
        dt = t_c - 27.0
        return self.rho0 * (1 + self.a1 * dt + self.a2 * dt * dt) * self.iref * (i_pg / self.iref) ** self.beta


class Gain(Params):
    """A copy gain of the output mirror over temperature: g(T) = g0 (1 + g1 dT + g2 dT^2)."""
    FIELDS = {"g0": (0.0, 10.0), "g1": (-0.05, 0.05), "g2": (-1e-3, 1e-3)}

    def g(self, t_c):
        dt = t_c - 27.0
        return self.g0 * (1 + self.g1 * dt + self.g2 * dt * dt)


class Junction(Params):
    """The n+ to p-well junction per um2: J = js0 (T/T0)^3 exp(eg/VT0 - eg/VT) (exp(V/(nj VT)) - 1)."""
    FIELDS = {"js0": (0.0, 1e-6), "eg": (0.1, 2.0), "nj": (0.5, 3.0)}

    def density(self, v, t_c):
        vt = thermal_voltage(t_c)
        vt0 = KB_Q * T0_K
        js = self.js0 * ((t_c + 273.15) / T0_K) ** 3 * math.exp(self.eg / vt0 - self.eg / vt)
        return js * math.expm1(v / (self.nj * vt))


class CoreParams:
    """Everything the model needs at one corner.

    unit: M1 and M4 (W=40 nf=2 L=4); unit_m2: one M2 unit, the same geometry fitted at its own current
    and body bias; stack: M3B (W=10 nf=2 L=2), source on VSS; stack_a: M3A, its source on MID; share: MX (W=2 L=4); trim: MT (W=9 nf=2 L=4);
    casc: the W=10 L=1 cascodes over M1, the M2 units, M4 and MT; casc_x: the same device over MX
    (nA); pfet: the PG unit (two W=40 L=4 in series) as a diode (PG, PT); pfet_x: the PX unit (one
    W=20 L=4) as a diode (PX); copy: the PG unit's copy gain against its drain voltage (CopyGain); res: one resistor unit; taps: five Tap (codes 0..4);
    gain_pg, gain_px, gain_pt: output mirror copy gains; junction and area_s (um2 of n+ on S, the M2
    units' sources); vdd: the supply (V)."""
    PARTS = {"unit": Nfet, "unit_m2": Nfet, "stack": Nfet, "stack_a": Nfet, "share": Nfet, "trim": Nfet, "casc": Nfet,
             "casc_x": Nfet, "pfet": Pfet, "pfet_x": Pfet, "copy": CopyGain, "res": Resistor, "gain_pg": Gain, "gain_px": Gain, "gain_pt": Gain,
             "junction": Junction}

    def __init__(self, taps, area_s, vdd, **parts):
        missing = [k for k in self.PARTS if k not in parts]
        if missing:
            raise ModelError(f"CoreParams: missing part(s) {', '.join(missing)}")
        unknown = set(parts) - set(self.PARTS)
        if unknown:
            raise ModelError(f"CoreParams: unknown part(s) {', '.join(sorted(unknown))}")
        tables = {Nfet: NfetTable, Pfet: PfetTable}
        for key, kind in self.PARTS.items():
            part = parts[key]
            ok = isinstance(part, kind) or (kind in tables and type(part) is tables[kind])
            if not ok:
                raise ModelError(f"CoreParams.{key} is a {type(part).__name__}, not a {kind.__name__}")
            setattr(self, key, part)
        taps = list(taps)
        if len(taps) != 5 or not all(isinstance(t, Tap) for t in taps):
            raise ModelError("CoreParams: taps must be five Tap, codes 0..4")
        self.taps = taps
        self.area_s = _number(area_s, "CoreParams.area_s")
        if self.area_s < 0:
            raise ModelError(f"CoreParams.area_s = {self.area_s} um2 is negative")
        self.vdd = _number(vdd, "CoreParams.vdd")
        if not self.vdd > 0:
            raise ModelError(f"CoreParams.vdd = {self.vdd} V is not positive")


def brent(f, lo, hi, xtol=1e-15, rtol=1e-12, maxiter=200):
    """A root of f in [lo, hi] (Brent's method); f(lo) and f(hi) must differ in sign."""
    a, b = lo, hi
    fa, fb = f(a), f(b)
    if fa == 0:
        return a
    if fb == 0:
        return b
    if (fa > 0) == (fb > 0):
        raise ModelError(f"no sign change between {lo:.4g} and {hi:.4g} ({fa:.3g}, {fb:.3g})")
    c, fc = a, fa
    d = e = b - a
    for _ in range(maxiter):
        if (fb > 0) == (fc > 0):
            c, fc = a, fa
            d = e = b - a
        if abs(fc) < abs(fb):
            a, b, c = b, c, b
            fa, fb, fc = fb, fc, fb
        tol = 2 * rtol * abs(b) + xtol / 2
        m = (c - b) / 2
        if abs(m) <= tol or fb == 0:
            return b
        if abs(e) >= tol and abs(fa) > abs(fb):
            s = fb / fa
            if a == c:
                p, q = 2 * m * s, 1 - s
            else:
                q, r = fa / fc, fb / fc
                p = s * (2 * m * q * (q - r) - (b - a) * (r - 1))
                q = (q - 1) * (r - 1) * (s - 1)
            if p > 0:
                q = -q
            p = abs(p)
            if 2 * p < min(3 * m * q - abs(tol * q), abs(e * q)):
                e, d = d, p / q
            else:
                d = e = m
        else:
            d = e = m
        a, fa = b, fb
        b += d if abs(d) > tol else (tol if m > 0 else -tol)
        fb = f(b)
    raise ModelError("root search did not converge")


class Point:
    """The solved core at one temperature: currents (A) and node voltages (V)."""

    def __init__(self, **kw):
        self.__dict__.update(kw)


class Mismatch(Params):
    """One sample's device errors (all 0 for the nominal part).

    dvth_*: threshold shifts (V) of M1, the M2 group, M4, M3A, M3B, MX and MT; k_*: relative errors
    of the copies MP1A/B into C (c), MR3 into R3 (r3), the output mirror's PG, PX and PT units (pg,
    px, pt), of R1, R2 and R3 against their units (r1, r2, r3res) and of the selected tap (tap)."""
    FIELDS = {k: (-1.0, 1.0) for k in ("dvth_m1", "dvth_m2", "dvth_m4", "dvth_m3a", "dvth_m3b", "dvth_mx",
                                        "dvth_mt", "k_c", "k_r3", "k_pg", "k_px", "k_pt", "k_r1", "k_r2",
                                        "k_r3res", "k_tap")}

    @classmethod
    def none(cls):
        return cls(**{k: 0.0 for k in cls.FIELDS})


class Bias:
    """The voltages that the solution sets for itself (V) and the pfet copies' gains they give (4):
    vds1, vds2, vds4, vdst, vdsx the drain-source voltages of M1, the M2 units, M4, MT and MX under
    their cascodes; g_c, g_r3 the copy gains of MP1A/B into C and of MR3 into R3."""
    FIELDS = ("vds1", "vds2", "vds4", "vdst", "vdsx", "g_c", "g_r3")

    def __init__(self, **kw):
        if set(kw) != set(self.FIELDS):
            raise ModelError(f"Bias: needs {', '.join(self.FIELDS)}")
        for k in self.FIELDS:
            setattr(self, k, _number(kw[k], f"Bias.{k}"))

    @classmethod
    def start(cls):
        return cls(**{k: VDS_START for k in cls.FIELDS[:5]}, g_c=1.0, g_r3=1.0)

    def distance(self, other):
        return max(abs(getattr(self, k) - getattr(other, k)) for k in self.FIELDS)


def solve_core(p, t_c, vb, mm=None, bias=None):
    """The core's currents at temperature t_c with the body at vb (forward bias, V) and the drain
    voltages and copy gains of bias (Bias.start() if None); the Point also holds the Bias that its
    own solution gives (next_bias)."""
    mm = mm or _nominal()
    bias = bias or Bias.start()
    r_unit = p.res.r(t_c)
    r1, r2 = N_R1 * r_unit * (1 + mm.k_r1), N_R2 * r_unit * (1 + mm.k_r2)

    def ptat(a):
        """I2 from (2) at gate voltage A, and S."""
        def g(i2):
            s = (i2 + p.area_s * p.junction.density(vb - i2 * r2, t_c)) * r2
            return K_RATIO * p.unit_m2.current(a - s - mm.dvth_m2, s - vb, t_c, bias.vds2) - i2
        top = K_RATIO * p.unit_m2.current(a - mm.dvth_m2, -vb, t_c, bias.vds2)
        i2 = brent(g, 0.0, top * 1.001 + 1e-18)
        s = (i2 + p.area_s * p.junction.density(vb - i2 * r2, t_c)) * r2
        return i2, s

    def branch(i1):
        a = p.unit.vgs(i1, -vb, t_c, bias.vds1) + mm.dvth_m1
        i2, s = ptat(a)
        i4 = p.unit.current(a - mm.dvth_m4, -vb, t_c, bias.vds4)
        i3 = (1 + mm.k_c) * bias.g_c * (i4 + i2) - i1          # MP1A/B copy PG into C; R1 takes I1
        if not (i2 > 0 and i3 > 0):
            return None
        vgs3b = p.stack.vgs(i3, -vb, t_c) + mm.dvth_m3b
        vgs3a = p.stack_a.vgs(i3, vgs3b - vb, t_c) + mm.dvth_m3a
        return a, i2, i4, s, vgs3a, vgs3b

    def residual(i1):
        got = branch(i1)
        if got is None:      # PG's copy cannot feed both R1 and the stack: I1 is too large
            return -i1
        a, _, _, _, vgs3a, vgs3b = got
        return (vgs3a + vgs3b - a) / r1 - i1

    i1 = brent(residual, 1e-9, 50e-6, xtol=1e-16)
    a, i2, i4, s, vgs3a, vgs3b = branch(i1)
    i_pg = i4 + i2
    c = vgs3a + vgs3b
    vg = (1 + mm.k_r3) * bias.g_r3 * i_pg / 2 * N_R3 * r_unit * (1 + mm.k_r3res)
    i_x = p.share.current(vg - mm.dvth_mx, -vb, t_c, bias.vdsx)
    i_t = p.trim.current(a - mm.dvth_mt, -vb, t_c, bias.vdst)
    iout = (p.gain_pg.g(t_c) * (1 + mm.k_pg) * 2 * i_pg + p.gain_px.g(t_c) * (1 + mm.k_px) * 2 * i_x
            + p.gain_pt.g(t_c) * (1 + mm.k_pt) * i_t)

    # the voltages this solution sets: the cascodes' sources and the pfet copies' drains
    cg = a + N_CG * r_unit * (1 + mm.k_r1) * i1
    v_pg = p.vdd - p.pfet.vsg(i_pg / 2, t_c)

    def source(fet, i, d, drain):
        """D = CG - VGS_casc(I, VSB = D - Vb, VDS = drain - D), at the previous D."""
        return cg - fet.vgs(i, d - vb, t_c, drain - d)
    d2 = source(p.casc, i2 / K_RATIO, s + bias.vds2, v_pg)
    nxt = Bias(vds1=source(p.casc, i1, bias.vds1, a), vds2=d2 - s,
               vds4=source(p.casc, i4, bias.vds4, v_pg),
               vdst=source(p.casc, i_t, bias.vdst, p.vdd - p.pfet.vsg(i_t, t_c)),
               vdsx=source(p.casc_x, i_x, bias.vdsx, p.vdd - p.pfet_x.vsg(i_x, t_c)),
               g_c=p.copy.gain(t_c, p.vdd - c), g_r3=p.copy.gain(t_c, p.vdd - vg))
    return Point(t=t_c, vb=vb, i1=i1, i2=i2, i_pg=i_pg, i_x=i_x, i_t=i_t, iout=iout, a=a, s=s, vg=vg,
                 c=c, cg=cg, r_unit=r_unit, bias=bias, next_bias=nxt)


_NOMINAL = []


def _nominal():
    if not _NOMINAL:
        _NOMINAL.append(Mismatch.none())
    return _NOMINAL[0]


def operating_point(p, t_c, code, mm=None, iterations=40, tol=1e-7):
    """The core with its body on tap `code`, the tap following the core's own current, and the
    drain voltages and copy gains following the solution (Bias): iterated until neither moves by
    more than tol (V, and relative for the gains)."""
    if code not in range(5):
        raise ModelError(f"code {code!r} is not 0..4")
    mm = mm or _nominal()
    tap = p.taps[code]
    vb = tap.v(t_c, 1.9e-6) * (1 + mm.k_tap)
    bias = Bias.start()
    for _ in range(iterations):
        pt = solve_core(p, t_c, vb, mm, bias)
        new = tap.v(t_c, pt.i_pg) * (1 + mm.k_tap)
        if abs(new - vb) < tol and pt.next_bias.distance(bias) < tol:
            return solve_core(p, t_c, new, mm, pt.next_bias)
        vb, bias = new, pt.next_bias
    raise ModelError(f"the body loop and the drain voltages did not settle at {t_c} C, code {code}")


def temperatures(lo=T_LO, hi=T_HI, step=T_STEP):
    n = int(round((hi - lo) / step))
    return [lo + k * step for k in range(n + 1)]


def iout_curve(p, code, temps=None, mm=None):
    """IOUT (A) at each temperature (C), as two lists."""
    temps = temperatures() if temps is None else list(temps)
    return temps, [operating_point(p, t, code, mm).iout for t in temps]


def error_pct(temps_model, i_model, temps_ref, i_ref):
    """Largest |I_model - I_ref| / I_ref * 100 over common temperature points; both curves must hold
    the same temperatures (in any order) and positive reference currents."""
    def table(temps, currents, what):
        temps = [_number(t, f"{what} temperature") for t in temps]
        currents = [_number(i, f"{what} current") for i in currents]
        if len(temps) != len(currents) or not temps:
            raise ModelError(f"{what}: {len(temps)} temperatures and {len(currents)} currents")
        out = {}
        for t, i in zip(temps, currents):
            key = round(t, 6)
            if key in out:
                raise ModelError(f"{what}: temperature {t} appears twice")
            out[key] = i
        return out
    m = table(temps_model, i_model, "model")
    r = table(temps_ref, i_ref, "reference")
    if set(m) != set(r):
        raise ModelError(f"the curves hold different temperatures: {sorted(set(m) ^ set(r))}")
    if any(not i > 0 for i in r.values()):
        raise ModelError("a reference current is not positive")
    return max(abs(m[t] - r[t]) / r[t] * 100 for t in r)

"""Loop gain from a double injection at one break point, and its margins.

The loop is broken at one node: the driver side a, the load side b, joined through a voltage
source Vinj (V(m) = V(a) + Vinj) and a 0 V sense source (m to b), with a current source Iinj
into m. Two AC runs:
  voltage run (Vinj AC 1, Iinj AC 0): Tv = -V(a) / V(b)
  current run (Vinj AC 0, Iinj AC 1): Ti = -i_r / i_f, where i_r is the current that the driver
      returns into m (from a through Vinj, i.e. -I(Vinj) in SPICE's sign) and i_f the current
      into the load (I(Vsense)); so Ti = I(Vinj) / I(Vsense).
The loop gain of the single loop through the break, with the loading of both sides kept, is
Middlebrook's combination of the two,
  T = (Tv Ti - 1) / (Tv + Ti + 2),
exact for any driver and load impedance ("Measurement of Loop Gain in Feedback Systems",
Middlebrook, 1975, the double-injection result). T is defined so that a negative-feedback loop
has T(0) > 0 and the closed loop's characteristic equation is 1 + T = 0.

Margins (margins()):
- ugf_hz: the highest frequency at which |T| falls through 1;
- pm_deg: at each unity crossing, 180 - |arg T| (degrees, arg in (-180, 180]), the angle by which
  T misses -1; the smallest over the crossings. With no crossing (|T| < 1 at every frequency,
  as in a loop whose gain never reaches unity) it is 180: no phase can bring T to -1, and the
  peak loop gain is printed beside it. When the Nyquist count says the closed loop is unstable
  (1 + T winds around the origin; the open loop is taken as stable), the margin is printed
  negative;
- gm_db: the gain margin, -20 log10 |T| where T crosses the negative real axis (the smallest over
  such crossings; infinite when the phase never reaches 180 degrees);
- dc_gain: T at the lowest frequency (real part; its sign says negative (+) or positive (-)
  feedback), peak_gain_db: the largest |T| in dB.
Input that is missing, short, not finite, not in rising frequency, or whose sweep ends with
|T| still at or above 1 is an error, never a margin.
"""
import cmath
import math
from pathlib import Path


class LoopGainError(RuntimeError):
    pass


def read_ac_table(path, names):
    """A table written by `set wr_singlescale` + `set wr_vecnames` + `wrdata FILE v1 v2 ...` after
    an AC run: a header line, then frequency and each vector's real and imaginary part.
    Returns (freqs, {name: [complex, ...]})."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"no AC table {path.name}")
    lines = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if len(lines) < 2:
        raise LoopGainError(f"{path.name} holds no points")
    head = lines[0]
    want = ["frequency"] + [n for n in names for _ in (0, 1)]
    if [h.lower() for h in head] != [w.lower() for w in want]:
        raise LoopGainError(f"{path.name}: header {' '.join(head)}, expected {' '.join(want)}")
    freqs, cols = [], {n: [] for n in names}
    for k, words in enumerate(lines[1:], 2):
        if len(words) != len(want):
            raise LoopGainError(f"{path.name}:{k}: {len(words)} columns, expected {len(want)}")
        try:
            nums = [float(w) for w in words]
        except ValueError:
            raise LoopGainError(f"{path.name}:{k}: not numbers: {' '.join(words)}") from None
        freqs.append(nums[0])
        for j, n in enumerate(names):
            cols[n].append(complex(nums[1 + 2 * j], nums[2 + 2 * j]))
    return freqs, cols


def double_injection(va, vb, i_vinj, i_sense):
    """T at each frequency from the voltage run (va, vb) and the current run (I(Vinj), I(Vsense))."""
    if not (len(va) == len(vb) == len(i_vinj) == len(i_sense)) or not va:
        raise LoopGainError("the two runs' vectors differ in length or are empty")
    out = []
    for a, b, ir, i_f in zip(va, vb, i_vinj, i_sense):
        if b == 0 or i_f == 0:
            raise LoopGainError("a zero load-side voltage or current: the injection did not reach the load")
        tv = -a / b
        ti = ir / i_f
        den = tv + ti + 2
        if den == 0:
            raise LoopGainError("Tv + Ti + 2 = 0")
        out.append((tv * ti - 1) / den)
    return out


def _deg(z):
    return math.degrees(cmath.phase(z))


def margins(freqs, loop, min_points=20):
    """Phase margin, unity-gain frequency, DC and peak loop gain of T sampled at rising frequencies."""
    if len(freqs) != len(loop):
        raise LoopGainError(f"{len(freqs)} frequencies and {len(loop)} loop-gain values")
    if len(freqs) < min_points:
        raise LoopGainError(f"only {len(freqs)} frequency points (at least {min_points})")
    for f, t in zip(freqs, loop):
        if not (math.isfinite(f) and f > 0 and math.isfinite(t.real) and math.isfinite(t.imag)):
            raise LoopGainError(f"a point that is not finite or not at a positive frequency: {f}, {t}")
    if any(f2 <= f1 for f1, f2 in zip(freqs, freqs[1:])):
        raise LoopGainError("frequencies do not rise")
    mags = [abs(t) for t in loop]
    if mags[-1] >= 1:
        raise LoopGainError(f"|T| is {mags[-1]:.3g} at {freqs[-1]:.3g} Hz, the sweep's end: it must run past the last unity crossing")
    crossings = []
    for k in range(len(loop) - 1):
        m1, m2 = mags[k], mags[k + 1]
        if (m1 - 1) * (m2 - 1) <= 0 and m1 != m2 and not (m1 < 1 and m2 == 1):
            # interpolate in log |T| against log f; the phase along the same fraction
            l1, l2 = math.log(m1), math.log(m2)
            x = (0 - l1) / (l2 - l1)
            f = math.exp(math.log(freqs[k]) + x * (math.log(freqs[k + 1]) - math.log(freqs[k])))
            dp = cmath.phase(loop[k + 1] / loop[k])  # the short way round between neighbours
            ph = _deg(loop[k]) + math.degrees(dp) * x
            ph = (ph + 180) % 360 - 180
            crossings.append((f, 180 - abs(ph)))
    # gain margin: where T crosses the negative real axis (phase through 180 degrees)
    gms = []
    for t1, t2 in zip(loop, loop[1:]):
        if t1.imag * t2.imag < 0 or (t2.imag == 0 and t1.imag != 0):
            x = t1.imag / (t1.imag - t2.imag)
            re = t1.real + x * (t2.real - t1.real)
            if re < 0:
                gms.append(-20 * math.log10(-re))
    # Nyquist: arg(1 + T) from the lowest frequency (T real there) to the highest (T about 0)
    winding = 0.0
    for t1, t2 in zip(loop, loop[1:]):
        winding += cmath.phase((1 + t2) / (1 + t1))
    unstable = abs(winding) > math.pi / 2
    if crossings:
        pm = min(p for _, p in crossings)
        ugf = max(f for f, _ in crossings)
    else:
        pm, ugf = 180.0, 0.0
    if unstable:
        pm = -abs(pm)
    return {"pm_deg": pm, "ugf_hz": ugf, "dc_gain": loop[0].real,
            "dc_gain_db": 20 * math.log10(mags[0]) if mags[0] > 0 else -math.inf,
            "peak_gain_db": 20 * math.log10(max(mags)), "crossings": len(crossings),
            "gm_db": min(gms) if gms else math.inf,
            "unstable": int(unstable)}

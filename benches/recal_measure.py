"""Figures of the re-decision benches (benches/recal.py, benches/clkstop.py), from waveforms.

    rises(t, v, level)              number of upward crossings of `level`
    deviation_pct(t, i, i_ref, ..)  largest |i - i_ref| / i_ref in a window, in %
    kept_code(held, new)            the sequencer's rule: new only when two or more steps away
    piecewise_currents(...)         I(T) of a part that holds, in each zone, the code it would hold there

A missing window, an empty waveform or a reference current that is not positive is an error, never a
figure.
"""


class MeasureError(ValueError):
    """The waveform cannot give the figure."""


def _check(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} time points but {len(values)} values")
    if len(times) < 2:
        raise MeasureError("fewer than two time points")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError("time does not increase")


def rises(times, volts, level, t_from=None, t_to=None):
    """Upward crossings of `level` (a sample below it followed by one at or above it) whose later
    sample lies in t_from..t_to (the whole run when not given)."""
    _check(times, volts)
    lo = times[0] if t_from is None else t_from
    hi = times[-1] if t_to is None else t_to
    if hi <= lo:
        raise MeasureError(f"empty window {lo} to {hi}")
    count = 0
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        if v0 < level <= v1 and lo <= t1 <= hi:
            count += 1
    return count


def crossing_times(times, volts, level, rising=True):
    """Times (linear interpolation) at which `volts` crosses `level` upward (or downward)."""
    _check(times, volts)
    out = []
    for (t0, v0), (t1, v1) in zip(zip(times, volts), zip(times[1:], volts[1:])):
        up = v0 < level <= v1
        down = v0 > level >= v1
        if (up and rising) or (down and not rising):
            out.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return out


def deviation_pct(times, currents, i_ref, t_from, t_to):
    """Largest deviation of the current from i_ref within t_from..t_to, in % of i_ref."""
    _check(times, currents)
    if not i_ref > 0:
        raise MeasureError(f"reference current {i_ref} A")
    window = [i for t, i in zip(times, currents) if t_from <= t <= t_to]
    if len(window) < 2:
        raise MeasureError(f"fewer than two samples between {t_from} and {t_to} s")
    return max(abs(i - i_ref) for i in window) / i_ref * 100


def kept_code(held, new):
    """The code a re-decision leaves: the new decision only when it lies two or more steps from the
    held code (one wrong comparator moves one step)."""
    for c in (held, new):
        if c not in range(5):
            raise MeasureError(f"code {c} is not 0..4")
    return new if abs(new - held) >= 2 else held


def piecewise_currents(temps, zone_of_temp, sweeps, code_of_zone):
    """The output current over temperature of a part that holds code_of_zone[z] while the watch
    reads zone z: at each temperature point t the current of the sweep at that code.

    temps: the sweep's temperatures; zone_of_temp: the zone (0, 1, 2) read at each of them;
    sweeps: {code: currents at temps}; code_of_zone: {zone: code}."""
    if len(zone_of_temp) != len(temps):
        raise MeasureError(f"{len(temps)} temperatures but {len(zone_of_temp)} zones")
    out = []
    for k, (t, z) in enumerate(zip(temps, zone_of_temp)):
        if z not in code_of_zone:
            raise MeasureError(f"no code for zone {z} (read at {t} C)")
        code = code_of_zone[z]
        if code not in sweeps:
            raise MeasureError(f"no sweep at code {code}")
        if len(sweeps[code]) != len(temps):
            raise MeasureError(f"the sweep at code {code} has {len(sweeps[code])} points, not {len(temps)}")
        out.append(sweeps[code][k])
    return out


def zone(z0, z1, vdd):
    """Zone 0, 1 or 2 from the watch's two thermometer bits (volts); 10 is no zone."""
    bits = []
    for v in (z0, z1):
        if 0.1 * vdd < v < 0.9 * vdd:
            raise MeasureError(f"a zone bit sits at {v:.3f} V, neither low nor high")
        bits.append(v > vdd / 2)
    if bits[1] and not bits[0]:
        raise MeasureError("zone bits 10: Z1 high with Z0 low")
    return int(bits[0]) + int(bits[1])

"""Box-method temperature drift of a current, the figure that the drift rows judge.

    drift = (I_max - I_min) / (I_mean * (T_hi - T_lo)) * 1e6      [ppm/C]

over the specification's range T_lo = -40 C to T_hi = 85 C. I_mean is the mean of the currents
sampled in that range. The sweep must reach both ends of the range; points outside it are not used.

Used as a library (box_drift_ppm, read_sweep) and from the command line:

    python3 model/drift.py SWEEP_FILE [--lo -40] [--hi 85]

where SWEEP_FILE holds two numeric columns, temperature in C and current (any unit), one point a
line, as ngspice's wrdata writes them. It prints "tc_ppm = VALUE". Any missing, garbled or
too-short input is an error with a message, never a figure.
"""
import argparse
import math
import sys

T_LO = -40.0
T_HI = 85.0
_EDGE_TOL = 1e-6  # C: a sweep point this close to an end counts as reaching it


class DriftError(ValueError):
    """The input cannot give a drift figure."""


def _finite(values, what):
    out = []
    for i, v in enumerate(values):
        try:
            f = float(v)
        except (TypeError, ValueError):
            raise DriftError(f"{what}[{i}] is not a number: {v!r}") from None
        if not math.isfinite(f):
            raise DriftError(f"{what}[{i}] is not finite: {v!r}")
        out.append(f)
    return out


def box_drift_ppm(temps, currents, t_lo=T_LO, t_hi=T_HI):
    """Box-method drift in ppm/C of `currents` sampled at `temps` (C), over t_lo..t_hi."""
    temps = _finite(temps, "temperature")
    currents = _finite(currents, "current")
    if len(temps) != len(currents):
        raise DriftError(f"{len(temps)} temperatures but {len(currents)} currents")
    if not t_hi > t_lo:
        raise DriftError(f"empty range {t_lo} to {t_hi} C")
    if len(set(temps)) != len(temps):
        raise DriftError("a temperature appears twice in the sweep")
    inside = [(t, i) for t, i in zip(temps, currents) if t_lo - _EDGE_TOL <= t <= t_hi + _EDGE_TOL]
    if len(inside) < 2:
        raise DriftError(f"fewer than two points between {t_lo} and {t_hi} C")
    ts = [t for t, _ in inside]
    if min(ts) > t_lo + _EDGE_TOL or max(ts) < t_hi - _EDGE_TOL:
        raise DriftError(f"the sweep spans {min(ts)} to {max(ts)} C, not {t_lo} to {t_hi} C")
    vals = [i for _, i in inside]
    mean = sum(vals) / len(vals)
    if mean <= 0:
        raise DriftError(f"mean current {mean} is not positive: wrong sign or no current")
    return (max(vals) - min(vals)) / (mean * (t_hi - t_lo)) * 1e6


def drift_ratio(calibrated_ppm, typical_code_ppm):
    """Calibrated drift over the drift with the code forced to typical."""
    if typical_code_ppm <= 0:
        raise DriftError(f"drift at the typical code is {typical_code_ppm}, cannot divide by it")
    if calibrated_ppm < 0:
        raise DriftError(f"calibrated drift {calibrated_ppm} is negative")
    return calibrated_ppm / typical_code_ppm


def worst(figures):
    """The largest drift of a mapping name -> ppm/C, as (name, value)."""
    if not figures:
        raise DriftError("no drift figures to compare")
    name = max(figures, key=lambda k: figures[k])
    return name, figures[name]


def read_sweep(path):
    """Two numeric columns (temperature, current) from a text file, one point a line."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise DriftError(f"cannot read sweep {path}: {e}") from None
    temps, currents = [], []
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise DriftError(f"{path}:{n}: expected two columns, got {len(words)}: {line!r}")
        try:
            t, i = float(words[0]), float(words[1])
        except ValueError:
            raise DriftError(f"{path}:{n}: not numbers: {line!r}") from None
        temps.append(t)
        currents.append(i)
    if not temps:
        raise DriftError(f"{path}: no points")
    return temps, currents


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("sweep")
    ap.add_argument("--lo", type=float, default=T_LO)
    ap.add_argument("--hi", type=float, default=T_HI)
    args = ap.parse_args(argv)
    try:
        temps, currents = read_sweep(args.sweep)
        print(f"tc_ppm = {box_drift_ppm(temps, currents, args.lo, args.hi):.4f}")
    except DriftError as e:
        print(f"drift: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math

import numpy as np


class WaveformError(ValueError):
    """A waveform that cannot give a settling time."""


# INPUT CHECKS

def check_waveform(time, value):
    """Return time and value as float arrays, or raise on anything a settling time can't use."""
    try:
        t = np.asarray(time, dtype=float)
        v = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as err:
        raise WaveformError(f"waveform is not numeric: {err}") from None
    if t.ndim != 1 or v.ndim != 1:
        raise WaveformError("waveform must be one-dimensional")
    if t.size != v.size:
        raise WaveformError(f"{t.size} times against {v.size} values")
    if t.size < 3:
        raise WaveformError(f"waveform has {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds a non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise WaveformError("time does not increase")
    return t, v


def read_wrdata(path, columns=2):
    """Read an ngspice wrdata file (single scale) as columns of floats."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                # wr_vecnames writes one header line of names
                if number == 1 and not rows:
                    continue
                raise WaveformError(f"{path}:{number}: not a number") from None
            if len(row) != columns:
                raise WaveformError(f"{path}:{number}: {len(row)} columns, expected {columns}")
            rows.append(row)
    if not rows:
        raise WaveformError(f"{path}: no data")
    return np.array(rows).T


# SETTLING TIME

def value_at(time, value, when):
    t, v = check_waveform(time, value)
    if not t[0] <= when <= t[-1]:
        raise WaveformError(f"record {t[0]:.4g} to {t[-1]:.4g} s does not reach {when:.4g} s")
    return float(np.interp(when, t, v))


def settling_time(time, value, t_step, band=0.8e-3, t_final=None, window=None):
    """Time from t_step to the last exit from final +- band.

    The final value is read at t_final (default: the last sample). The waveform must then stay
    inside the band for at least `window` before t_final (default: a tenth of t_final - t_step),
    or it is taken as not settled within its record, and WaveformError is raised.
    """
    t, v = check_waveform(time, value)
    if not band > 0:
        raise WaveformError(f"band {band} is not positive")
    if t_final is None:
        t_final = t[-1]
    if not t[0] <= t_step < t_final:
        raise WaveformError(f"step at {t_step:.4g} s is outside the record before {t_final:.4g} s")
    if t_final > t[-1]:
        raise WaveformError(f"record ends at {t[-1]:.4g} s, before the final value at {t_final:.4g} s")
    if window is None:
        window = 0.1 * (t_final - t_step)
    final = float(np.interp(t_final, t, v))

    inside = np.abs(v - final) <= band
    span = (t >= t_step) & (t <= t_final)
    outside = np.nonzero(span & ~inside)[0]
    if outside.size == 0:
        raise WaveformError("waveform never leaves the band: no step in the record")
    last = outside[-1]
    if last + 1 >= t.size:
        raise WaveformError("waveform is outside the band at the end of its record")

    # CROSSING
    # linear between the last sample outside and the next one, on the edge that it crossed
    edge = final + band if v[last] > final else final - band
    t_exit = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    if t_exit > t_final - window:
        raise WaveformError(f"not settled {window:.3g} s before the final value: last exit at "
                            f"{t_exit - t_step:.4g} s after the step")
    return t_exit - t_step


# SLEW
def _first_reach(t, share, level):
    hits = np.nonzero(share >= level)[0]
    if hits.size == 0:
        raise WaveformError(f"waveform never reaches {100 * level:g} % of its step")
    i = hits[0]
    if i == 0:
        return t[0]
    return t[i - 1] + (level - share[i - 1]) * (t[i] - t[i - 1]) / (share[i] - share[i - 1])


def slew_rate(time, value, t_step, v_start, v_end, low=0.1, high=0.6):
    """Mean slope from low to high share of the step v_start to v_end, after t_step, in V/s."""
    t, v = check_waveform(time, value)
    size = v_end - v_start
    if size == 0 or not math.isfinite(size):
        raise WaveformError("step has no size")
    after = t >= t_step
    share = (v[after] - v_start) / size
    t_low = _first_reach(t[after], share, low)
    t_high = _first_reach(t[after], share, high)
    return (high - low) * abs(size) / (t_high - t_low)


# WORST CASE

def worst(figures, larger_is_worse=True):
    """The (name, value) pair with the worst value, from a mapping or from pairs, in any order."""
    items = list(figures.items()) if hasattr(figures, "items") else list(figures)
    if not items:
        raise WaveformError("no figures to compare")
    for name, number in items:
        if not isinstance(number, (int, float)) or isinstance(number, bool) or not math.isfinite(number):
            raise WaveformError(f"figure of {name} is not a finite number: {number!r}")
    pick = max if larger_is_worse else min
    return pick(items, key=lambda item: item[1])

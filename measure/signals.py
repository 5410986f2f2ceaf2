# ==============================================================================
# signals.py: bands, windows, resampling and single-bin DFT
# ==============================================================================

import numpy as np

from .files import MeasureError

REL_TOL = 1e-6
STEP = 1e-12


def db20(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


def covered(scale, low, high, what):
    """Clamp [low, high] to the data, failing unless the data reach both ends."""
    if scale[0] > low * (1 + REL_TOL) or scale[-1] < high * (1 - REL_TOL):
        raise MeasureError(f"{what}: data span {scale[0]:.6g} to {scale[-1]:.6g}, "
                           f"{low:.6g} to {high:.6g} is needed")
    return max(low, scale[0]), min(high, scale[-1])


def band(scale, values, low, high, what):
    """Points inside [low, high], with both ends interpolated in."""
    low, high = covered(scale, low, high, what)
    inside = (scale > low) & (scale < high)
    x = np.concatenate(([low], scale[inside], [high]))
    y = np.concatenate(([np.interp(low, scale, values)], values[inside],
                        [np.interp(high, scale, values)]))
    return x, y


def resample(time, values, start, stop, endpoint=True):
    count = int(round((stop - start) / STEP))
    grid = start + STEP * np.arange(count + 1 if endpoint else count)
    return grid, np.interp(grid, time, values)


def tone(grid, values, frequency):
    """Complex amplitude of one DFT bin, rectangular window."""
    return 2 * np.mean(values * np.exp(-2j * np.pi * frequency * grid))


def first_rise(time, values, level):
    above = values >= level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        return None
    return crossing(time, values, level, rises[0])


def crossing(time, values, level, index):
    t0, t1 = time[index], time[index + 1]
    y0, y1 = values[index], values[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def average(time, values, start, stop, what):
    """Trapezoid mean over [start, stop] on a non-uniform grid."""
    x, y = band(time, values, start, stop, what)
    return np.trapezoid(y, x) / (x[-1] - x[0])

# Clock phases and sampling

import numpy as np

from meas.wavefile import MeasError

NS = 1e-9
LONG_PHASE = 500e-9
HELD = 1e-6
EDGE_ROOM = 0.5e-9


def _crossings(time, level, threshold, rising):
    above = level > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, clock, name):
    peak = float(np.max(clock))
    if peak <= 0:
        raise MeasError(f"clock {name} never goes high")
    threshold = peak / 2
    return _crossings(time, clock, threshold, True), _crossings(time, clock, threshold, False)


def phases(time, clock, name):
    rises, falls = edges(time, clock, name)

    # Pair each rise with the next fall and drop a phase cut by either end of the file
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((float(rise), float(later[0])))
    return pairs


def sample(time, wave, at, name):
    if at < time[0] or at > time[-1]:
        raise MeasError(f"{name} is needed at {at:.4g} s, outside the file ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(at, time, wave))


def held_phases(pairs):
    # Take the long p2 phases as references, and refuse one shorter than the 1 us that defines the settled value
    held = [(rise, fall) for rise, fall in pairs if fall - rise > LONG_PHASE]
    for rise, fall in held:
        if fall - rise < HELD - EDGE_ROOM:
            raise MeasError(f"held phase from {rise * 1e9:.1f} ns lasts {(fall - rise) * 1e9:.1f} ns, less than 1 us")
    return held

# ======================================================================
# measure.py  crossings, values and integrals of sampled waveforms
# ======================================================================
from bisect import bisect_left, bisect_right

from sorrel.errors import SorrelError


def crossing(time, values, level, rising, after=None, name="waveform"):
    """Time of the first crossing of level in the given sense at or after
    a time, by linear interpolation between samples."""
    start = 1 if after is None else max(1, bisect_left(time, after))
    for index in range(start, len(time)):
        before, now = values[index - 1], values[index]
        if rising and before < level <= now or not rising and before > level >= now:
            share = (level - before) / (now - before)
            found = time[index - 1] + share * (time[index] - time[index - 1])
            if after is None or found >= after:
                return found
    sense = "rising" if rising else "falling"
    where = "" if after is None else f" after {after:.4g} s"
    raise SorrelError(f"{name} has no {sense} crossing of {level:.4g}{where}")


def value_at(time, values, when):
    """The waveform at a time, by linear interpolation. A time that lies
    past the last sample by rounding alone is taken as the last sample."""
    slack = 1e-12 * (time[-1] - time[0])
    if time[-1] < when <= time[-1] + slack:
        when = time[-1]
    if not time[0] <= when <= time[-1]:
        raise SorrelError(f"time {when:.4g} s lies outside the simulation ({time[0]:.4g} to {time[-1]:.4g} s)")
    index = bisect_right(time, when)
    if index >= len(time):
        return values[-1]
    earlier, later = time[index - 1], time[index]
    share = 0.0 if later == earlier else (when - earlier) / (later - earlier)
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(time, values, start, end):
    """Trapezoidal integral of a waveform from start to end."""
    slack = 1e-12 * (time[-1] - time[0])
    if time[-1] < end <= time[-1] + slack:
        end = time[-1]
    if not time[0] <= start < end <= time[-1]:
        raise SorrelError(f"integral from {start:.4g} to {end:.4g} s lies outside the simulation")
    points = [(start, value_at(time, values, start))]
    first, last = bisect_right(time, start), bisect_left(time, end)
    points += [(time[index], values[index]) for index in range(first, last)]
    points.append((end, value_at(time, values, end)))
    return sum((later - earlier) * (a + b) / 2 for (earlier, a), (later, b) in zip(points, points[1:]))


def transition(time, values, low, high, rising, after, name="waveform"):
    """Times at which an edge passes its lower and upper slew thresholds
    (20% and 80% of the swing as the caller gives them)."""
    if rising:
        return (crossing(time, values, low, True, after, name),
                crossing(time, values, high, True, after, name))
    return (crossing(time, values, high, False, after, name),
            crossing(time, values, low, False, after, name))

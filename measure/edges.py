import math

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time_s, values):
    time_s = np.asarray(time_s, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_s.shape != values.shape or time_s.ndim != 1:
        raise MeasureError(f"time and values differ in shape ({time_s.shape}, {values.shape})")
    if time_s.size < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time_s) < 0):
        raise MeasureError("time is not monotonic")
    return time_s, values


def _rising(time_s, values, threshold, hysteresis):
    # Schmitt state: low below the lower band edge, high above the upper one, held in between.
    half = 0.5 * abs(hysteresis)
    state = np.full(values.size, -1, dtype=np.int64)
    state[values < threshold - half] = 0
    state[values > threshold + half] = 1
    defined = np.flatnonzero(state >= 0)
    if defined.size < 2:
        return np.empty(0)
    settled = state[defined]
    armed = defined[1:][(settled[1:] == 1) & (settled[:-1] == 0)]

    # Each armed sample takes the last upward threshold crossing before it, so noise
    # inside the band moves the edge time but never adds an edge.
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    starts = np.flatnonzero(below & above)
    pick = starts[np.searchsorted(starts, armed, side="left") - 1]

    v0, v1 = values[pick], values[pick + 1]
    t0, t1 = time_s[pick], time_s[pick + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def crossings(time_s, values, threshold, edge="rising", hysteresis=0.0):
    """Times at which values cross threshold, linearly interpolated.

    edge is "rising", "falling" or "both". With hysteresis h an edge counts only once
    the waveform has gone from below threshold - h/2 to above threshold + h/2 (or the
    reverse), and its time is that of the last threshold crossing on the way.
    """
    time_s, values = _check(time_s, values)
    if edge not in ("rising", "falling", "both"):
        raise MeasureError(f"edge must be rising, falling or both, not {edge!r}")
    found = []
    if edge in ("rising", "both"):
        found.append(_rising(time_s, values, threshold, hysteresis))
    if edge in ("falling", "both"):
        found.append(_rising(time_s, -values, -threshold, hysteresis))
    return np.sort(np.concatenate(found))


def periods(edges_s):
    return np.diff(np.asarray(edges_s, dtype=float))


def edges_in_window(edges_s, start_s, stop_s, what="waveform", minimum=3):
    """Edges inside [start_s, stop_s], checked for a waveform that runs through the window."""
    edges_s = np.asarray(edges_s, dtype=float)
    inside = edges_s[(edges_s >= start_s) & (edges_s <= stop_s)]
    if inside.size < minimum:
        raise MeasureError(f"{what}: {inside.size} edges in the window "
                           f"{start_s:.6g} s to {stop_s:.6g} s, {minimum} needed")

    # A waveform that stops or starts inside the window leaves a long gap at one end.
    longest = 2.0 * np.median(np.diff(inside))
    if inside[0] - start_s > longest or stop_s - inside[-1] > longest:
        raise MeasureError(f"{what}: edges stop short of the window ends "
                           f"(first at {inside[0]:.6g} s, last at {inside[-1]:.6g} s)")
    return inside


def average_frequency_hz(edges_s, start_s, stop_s, what="waveform"):
    """Whole periods between the first and last edge in the window over their span."""
    inside = edges_in_window(edges_s, start_s, stop_s, what)
    return (inside.size - 1) / (inside[-1] - inside[0])


def clip(time_s, values, start_s, stop_s):
    """The waveform restricted to [start_s, stop_s], with interpolated end samples."""
    time_s, values = _check(time_s, values)
    if start_s < time_s[0] or stop_s > time_s[-1] or stop_s <= start_s:
        raise MeasureError(f"window {start_s:.6g} s to {stop_s:.6g} s is not inside the run "
                           f"({time_s[0]:.6g} s to {time_s[-1]:.6g} s)")
    inner = (time_s > start_s) & (time_s < stop_s)
    ends = np.interp([start_s, stop_s], time_s, values)
    clipped_time = np.concatenate(([start_s], time_s[inner], [stop_s]))
    clipped_values = np.concatenate(([ends[0]], values[inner], [ends[1]]))
    return clipped_time, clipped_values


def window_mean(time_s, values, start_s, stop_s):
    """Time average over [start_s, stop_s] by the trapezoid rule (steps are uneven)."""
    clipped_time, clipped_values = clip(time_s, values, start_s, stop_s)
    steps = np.diff(clipped_time)
    area = np.sum(0.5 * (clipped_values[1:] + clipped_values[:-1]) * steps)
    return area / (stop_s - start_s)


def high_intervals(time_s, values, threshold, start_s, stop_s):
    """(on, off) pairs, shape (k, 2), in which values exceed threshold inside the window."""
    clipped_time, clipped_values = clip(time_s, values, start_s, stop_s)
    rises = _rising(clipped_time, clipped_values, threshold, 0.0)
    falls = _rising(clipped_time, -clipped_values, -threshold, 0.0)
    settled = clipped_values[clipped_values != threshold]
    if settled.size and settled[0] > threshold:
        rises = np.concatenate(([start_s], rises))
    if settled.size and settled[-1] > threshold:
        falls = np.concatenate((falls, [stop_s]))
    if rises.size != falls.size or np.any(falls < rises):
        raise MeasureError("could not pair the rising and falling crossings")
    return np.column_stack((rises, falls))


def high_time_s(intervals, start_s, stop_s):
    """Total length of the intervals inside [start_s, stop_s]."""
    on = np.clip(intervals[:, 0], start_s, stop_s)
    off = np.clip(intervals[:, 1], start_s, stop_s)
    return float(np.sum(off - on))


def overlap(first, second):
    """True if any interval of first overlaps any interval of second (both sorted, disjoint)."""
    if len(first) == 0 or len(second) == 0:
        return False
    following = np.searchsorted(second[:, 1], first[:, 0], side="right")
    valid = following < len(second)
    return bool(np.any(second[following[valid], 0] < first[valid, 1]))


def phase_edges(time_s, phase_cycles, fnom_hz):
    """Rising edges of an oscillator whose phase is given in cycles off a fnom_hz grid.

    The total phase u = phase + fnom*t is monotonic for any real oscillator, and an edge
    is placed where u passes a whole number.
    """
    time_s, phase_cycles = _check(time_s, phase_cycles)
    total = phase_cycles + fnom_hz * time_s
    if np.any(np.diff(total) <= 0):
        raise MeasureError("oscillator phase does not advance")
    first = math.floor(total[0]) + 1
    last = math.floor(total[-1])
    if last < first:
        raise MeasureError("oscillator phase spans no whole cycle")
    return np.interp(np.arange(first, last + 1, dtype=float), total, time_s)

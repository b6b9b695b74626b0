"""Settling, level moves and time over the rating from the mode-change transients."""

import numpy as np

from bronc import linearity, measure


def _waveform(time, v):
    time = measure._finite("time", np.asarray(time, dtype=float))
    v = measure._finite("v", np.asarray(v, dtype=float))
    if time.shape != v.shape or time.ndim != 1 or len(time) < 2:
        raise ValueError("time and v must be equal, one-dimensional and hold two points at least")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise strictly")
    return time, v


def _crossings(time, v, level):
    """Times at which v passes level, either way, interpolated between the samples."""
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1]


def edge(time, v, level, after=0.0, rising=True):
    """The first time after `after` at which v passes level in the given direction."""
    time, v = _waveform(time, v)
    times, rises = _crossings(time, v, level)
    found = times[(times > after) & (rises == rising)]
    if found.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge through {level:g} after {after:g} s")
    return float(found[0])


def cycle_gains(time, v, freq, start, stop, source):
    """Gain in dB against a source amplitude over each whole cycle of freq from start to stop.

    Returns the end of each cycle and its gain.
    """
    time, v = _waveform(time, v)
    count = int(np.floor((stop - start) * freq * (1 + 1e-9)))
    if count < 1:
        raise ValueError(f"{start:g} to {stop:g} s holds no whole cycle of {freq:g} Hz")
    ends = start + np.arange(1, count + 1) / freq
    gains = [linearity.gain_db(measure.tone_amplitude(time, v, freq, end - 1 / freq, end), source) for end in ends]
    return ends, np.array(gains)


def settling_time(ends, gains, edge_time, final_start, tolerance_db):
    """Time from edge_time until the gain stays within tolerance_db of its final value, with the
    final value and the gain step.

    The final value is the mean of the cycles that end after final_start. The gain is taken to
    settle at the end of the last cycle outside the tolerance, so the answer is late by up to a
    cycle.
    """
    ends = measure._finite("ends", np.asarray(ends, dtype=float))
    gains = measure._finite("gains", np.asarray(gains, dtype=float))
    if ends.shape != gains.shape or np.any(np.diff(ends) <= 0):
        raise ValueError("ends must rise strictly and match gains")
    final = ends > final_start
    if not final.any() or final.all():
        raise ValueError(f"final_start {final_start:g} s leaves no cycles before or after it")
    value = float(np.mean(gains[final]))
    outside = np.flatnonzero(np.abs(gains - value) > tolerance_db)
    if outside.size == 0:
        raise ValueError(f"no cycle lies more than {tolerance_db:g} dB from the final gain, so the step does not show")
    settled = ends[outside[-1]]
    if settled >= final_start:
        raise ValueError(f"the gain is still outside {tolerance_db:g} dB of its final value at {settled:g} s")
    return float(settled - edge_time), value


def cycle_means(time, v, freq, start, stop, points=64):
    """Mean of v over each whole cycle of freq from start to stop, with the end of each cycle."""
    time, v = _waveform(time, v)
    count = int(np.floor((stop - start) * freq * (1 + 1e-9)))
    if count < 1 or start < time[0] or start + count / freq > time[-1] * (1 + 1e-12):
        raise ValueError(f"{start:g} to {stop:g} s holds no whole cycle of {freq:g} Hz inside the data")
    grid = start + (np.arange(count * points) + 0.5) / (points * freq)
    means = np.interp(grid, time, v).reshape(count, points).mean(axis=1)
    return start + np.arange(1, count + 1) / freq, means


def largest_move(time, v, reference_start, reference_stop, freq=None):
    """Largest distance of v after reference_stop from its mean over the reference window.

    With freq, v is first averaged over each cycle of freq, so a tone's ripple drops out and
    only a move of the line's level counts.
    """
    time, v = _waveform(time, v)
    if freq is None:
        reference = (time >= reference_start) & (time <= reference_stop)
        later = time > reference_stop
        if not reference.any() or not later.any():
            raise ValueError(f"the reference window {reference_start:g} to {reference_stop:g} s is not inside the data")
        return float(np.max(np.abs(v[later] - np.mean(v[reference]))))
    _, before = cycle_means(time, v, freq, reference_start, reference_stop)
    _, after = cycle_means(time, v, freq, reference_stop, time[-1])
    return float(np.max(np.abs(after - np.mean(before))))


def time_over(time, v, level):
    """Time from the first instant above level to the last, zero if v never passes it.

    A tone crosses the level twice a cycle, so this is the span of the excursions, not their sum.
    v must end below level, or the span would be cut short by the end of the run.
    """
    time, v = _waveform(time, v)
    if v[-1] > level:
        raise ValueError(f"still above {level:g} at the end of the run, {time[-1]:g} s")
    if not np.any(v > level):
        return 0.0
    if v[0] > level:
        raise ValueError(f"already above {level:g} at the start of the run")
    times, rises = _crossings(time, v, level)
    return float(times[~rises][-1] - times[rises][0])


def envelope_expression(pairs, name="worst"):
    """ngspice control lines that build the largest magnitude across any pair at each time
    point, with max(a, b) written as (a + b + |a - b|) / 2, and the peak of each pair.

    pairs is a list of (low, high) node names, "0" for ground. Returns the lines and the names
    of the peak vectors in the order of pairs.
    """
    if not pairs:
        raise ValueError("no pairs")

    def across(low, high):
        if high == "0":
            low, high = high, low
        return f"abs(v({high}))" if low == "0" else f"abs(v({high})-v({low}))"

    lines, peaks = [], []
    for index, (low, high) in enumerate(pairs):
        if low == high:
            raise ValueError(f"pair {low}, {high} spans one node")
        term = across(low, high)
        if index == 0:
            lines.append(f"let {name} = {term}")
        else:
            lines.append(f"let {name} = 0.5*({name}+{term}+abs({name}-{term}))")
        peaks.append(f"peak_{index}")
        lines.append(f"let peak_{index} = vecmax({term})")
    return lines, peaks

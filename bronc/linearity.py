"""Compression, third-order intercept and rated input from transient waveforms."""

import numpy as np

from bronc import measure

SOURCE_OHMS = 50.0
RATING_V = 1.6


def _levels(levels_dbm, count=2):
    levels = measure._finite("levels_dbm", np.asarray(levels_dbm, dtype=float))
    if levels.ndim != 1 or len(levels) < count:
        raise ValueError(f"need at least {count} input levels, not {levels.shape}")
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"input levels must rise strictly: {levels}")
    return levels


def _per_level(name, values, levels):
    values = measure._finite(name, np.asarray(values, dtype=float))
    if values.shape[:1] != levels.shape:
        raise ValueError(f"{name} has {values.shape[0] if values.ndim else 0} entries for {len(levels)} levels")
    return values


def _crossing(levels, values, target):
    """Index of the first level whose value reaches target, after the one below it."""
    reached = np.flatnonzero(values >= target)
    if reached.size == 0:
        raise ValueError(f"no level reaches {target:g}: {values} at {levels} dBm")
    index = reached[0]
    if index == 0:
        raise ValueError(f"the lowest level {levels[0]:g} dBm already reaches {target:g}")
    return index


# Source

def available_dbm(amplitude):
    """Available power of a 50 Ohm source with this open-circuit peak amplitude."""
    return float(10 * np.log10(amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3))


def source_amplitude(dbm):
    """Open-circuit peak amplitude of a 50 Ohm source with this available power."""
    return float(np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (dbm / 10)))


# Waveforms

def read_waveforms(path, names):
    """Time and the named vectors from a wrdata file of those vectors, in that order."""
    data = measure.read_wrdata(path, 2 * len(names))
    time = data[:, 0]

    # wrdata repeats the time column before every vector
    if not np.array_equal(data[:, 0::2], np.repeat(time[:, None], len(names), axis=1)):
        raise ValueError(f"{path}: the time columns differ")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise strictly")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def tone_amplitudes(time, v, freqs, start, stop):
    """Peak amplitudes of the tones at freqs in v over [start, stop].

    The window must hold whole periods of every tone, so each drops out of the others' DFT.
    """
    length = stop - start
    for freq in freqs:
        periods = length * freq
        if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
            raise ValueError(f"the window of {length:g} s holds {periods:.6f} periods of {freq:g} Hz")
    return np.array([measure.tone_amplitude(time, v, freq, start, stop) for freq in freqs])


def window_peak(time, v, start, stop):
    """The largest magnitude of v over [start, stop]."""
    time = measure._finite("time", np.asarray(time, dtype=float))
    v = measure._finite("v", np.asarray(v, dtype=float))
    if time.shape != v.shape:
        raise ValueError("time and v differ in length")
    if start < time[0] or stop > time[-1] or not start < stop:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the data")
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(v[inside])))


def two_tone(time, v, f1, f2, start, stop):
    """The fundamental and the worse third-order product of two tones at f1 and f2.

    The fundamental is the mean in dB of the two tones. The tank tilts the two IM3 products
    (2 f1 - f2 and 2 f2 - f1) apart, and we keep the larger so the intercept is the worse one.
    """
    fundamentals = tone_amplitudes(time, v, [f1, f2], start, stop)
    products = tone_amplitudes(time, v, [2 * f1 - f2, 2 * f2 - f1], start, stop)
    return float(np.sqrt(fundamentals[0] * fundamentals[1])), float(np.max(products))


# Figures

def gain_db(output, source):
    """Gain in dB from an output amplitude and the source's open-circuit amplitude."""
    output = float(measure._finite("output", float(output)))
    source = float(measure._finite("source", float(source)))
    if output <= 0 or source <= 0:
        raise ValueError(f"amplitudes must be positive: {output:g}, {source:g}")
    return float(20 * np.log10(output / source))


def p1db_dbm(levels_dbm, gains_db, small_signal_db):
    """Input level at which the gain is 1 dB below small_signal_db.

    Compression grows about in proportion to input power well below the intercept, so we
    interpolate it against power in mW, which holds closer than a line in dBm.
    """
    levels = _levels(levels_dbm)
    gains = _per_level("gains_db", gains_db, levels)
    compression = float(small_signal_db) - gains
    index = _crossing(levels, compression, 1.0)

    power = 10 ** (levels[index - 1:index + 1] / 10)
    fraction = (1.0 - compression[index - 1]) / (compression[index] - compression[index - 1])
    return float(10 * np.log10(power[0] + fraction * (power[1] - power[0])))


def iip3_dbm(levels_dbm, fundamentals, products):
    """Input third-order intercept of each two-tone level, by slopes of 1 and 3, and the worse.

    levels_dbm is the available power of each tone, fundamentals and products the output
    amplitudes of the fundamental and of the IM3 product at each level.
    """
    levels = _levels(levels_dbm, 1)
    fundamentals = _per_level("fundamentals", fundamentals, levels)
    products = _per_level("products", products, levels)
    if np.any(fundamentals <= 0) or np.any(products <= 0):
        raise ValueError("amplitudes must be positive")
    intercepts = levels + 10 * np.log10(fundamentals / products)
    return float(np.min(intercepts))


def im3_slope(fundamentals, products):
    """Rise of the IM3 product in dB over that of the fundamental between two levels."""
    fundamentals = measure._finite("fundamentals", np.asarray(fundamentals, dtype=float))
    products = measure._finite("products", np.asarray(products, dtype=float))
    if fundamentals.shape != (2,) or products.shape != (2,):
        raise ValueError("the slope needs two levels")
    if np.any(fundamentals <= 0) or np.any(products <= 0):
        raise ValueError("amplitudes must be positive")
    rise = 20 * np.log10(fundamentals[1] / fundamentals[0])
    if abs(rise) < 1e-3:
        raise ValueError("the fundamental does not change between the two levels")
    return float(20 * np.log10(products[1] / products[0]) / rise)


def rated_input_dbm(levels_dbm, peaks, rating=RATING_V):
    """Input level at which the largest device voltage reaches the rating.

    peaks holds one row a level and one column a device. The largest of each row is
    interpolated between the two levels that straddle the rating, against the source's
    amplitude, since a device's peak is its bias plus a swing about in proportion to it.
    """
    levels = _levels(levels_dbm)
    peaks = _per_level("peaks", peaks, levels)
    if peaks.ndim != 2 or peaks.shape[1] < 1:
        raise ValueError(f"peaks must hold one row a level and a column a device, not {peaks.shape}")
    largest = np.max(peaks, axis=1)
    index = _crossing(levels, largest, rating)

    amplitudes = [source_amplitude(level) for level in levels[index - 1:index + 1]]
    fraction = (rating - largest[index - 1]) / (largest[index] - largest[index - 1])
    return available_dbm(amplitudes[0] + fraction * (amplitudes[1] - amplitudes[0]))


# Device voltages

def terminal_pairs(devices):
    """Each pair of distinct nodes that some device spans, with the first device that spans it.

    devices holds (name, model, nodes) entries, nodes being drain, gate, source and bulk.
    """
    pairs = {}
    for name, _, nodes in devices:
        if len(nodes) < 4:
            raise ValueError(f"{name} has {len(nodes)} terminals, not four")
        for first in range(4):
            for second in range(first + 1, 4):
                key = tuple(sorted((nodes[first], nodes[second])))
                if key[0] != key[1] and key not in pairs:
                    pairs[key] = name
    if not pairs:
        raise ValueError("no device spans two distinct nodes")
    return pairs


def pair_peaks(time, voltages, pairs, start, stop):
    """The largest magnitude of the voltage across each pair over [start, stop].

    voltages maps node names to waveforms, and ground ("0") may be left out.
    """
    peaks = {}
    for low, high in pairs:
        missing = [node for node in (low, high) if node != "0" and node not in voltages]
        if missing:
            raise ValueError(f"no waveform for {missing}")
        difference = (voltages[high] if high != "0" else 0) - (voltages[low] if low != "0" else 0)
        peaks[(low, high)] = window_peak(time, np.broadcast_to(difference, np.shape(time)), start, stop)
    return peaks

from pathlib import Path

import numpy as np
import pytest

from bronc import linearity

CASES = Path(__file__).parent / "cases"
F1, F2 = 2.44e9, 2.46e9
A1 = 12.0
IIP3_DBM = -6.0


def cubic(a3_sign=-1):
    """Gains a1 and a3 of y = a1 x + a3 x^3 with its intercept at IIP3_DBM."""
    amplitude = linearity.source_amplitude(IIP3_DBM)
    return A1, a3_sign * 4 / 3 * A1 / amplitude ** 2


def uneven_times(t_end, mean_step=2e-12, seed=5):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(t_end / mean_step) + 10) * mean_step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]


def tones(t, amplitude, freqs, phases=(0.3, -1.1)):
    return sum(amplitude * np.cos(2 * np.pi * f * t + phase) for f, phase in zip(freqs, phases))


# Source

def test_available_power_of_a_50_ohm_source():
    # 0.2 V peak open-circuit: 0.2^2 / 400 = 0.1 mW
    assert linearity.available_dbm(0.2) == pytest.approx(-10.0, abs=1e-9)
    assert linearity.source_amplitude(-10.0) == pytest.approx(0.2, rel=1e-9)


# Compression

def cubic_gains(levels, a3_sign=-1):
    a1, a3 = cubic(a3_sign)
    t = uneven_times(6e-9)
    window = (1e-9, 1e-9 + 12 / F1)
    gains = []
    for level in levels:
        amplitude = linearity.source_amplitude(level)
        x = tones(t, amplitude, [F1])
        y = 1.2 + a1 * x + a3 * x ** 3
        output = linearity.tone_amplitudes(t, y, [F1], *window)[0]
        gains.append(linearity.gain_db(output, amplitude))
    return gains


@pytest.mark.parametrize("levels", [
    [-40, -32, -27, -22, -17, -12],
    [-40, -31, -26, -21, -16.5, -13],
    [-45, -30, -20, -15.5, -10],
])
def test_p1db_of_a_cubic(levels):
    # 1 dB point: A^2 = 4/3 |a1/a3| (1 - 10^(-1/20)), 9.64 dB under the intercept
    gains = cubic_gains(levels)
    expected = IIP3_DBM + 10 * np.log10(1 - 10 ** (-1 / 20))
    assert gains[0] == pytest.approx(20 * np.log10(A1), abs=0.01)
    assert linearity.p1db_dbm(levels, gains, gains[0]) == pytest.approx(expected, abs=0.1)


def test_an_expanding_cubic_has_no_p1db():
    levels = [-40, -32, -27, -22, -17, -12]
    gains = cubic_gains(levels, a3_sign=1)
    assert gains[-1] > gains[0] + 1
    with pytest.raises(ValueError, match="no level"):
        linearity.p1db_dbm(levels, gains, gains[0])


def test_p1db_needs_a_level_below_it():
    levels = [-14, -12, -10]
    gains = cubic_gains(levels)
    with pytest.raises(ValueError, match="lowest level"):
        linearity.p1db_dbm(levels, gains, 20 * np.log10(A1))


def test_p1db_needs_rising_levels():
    with pytest.raises(ValueError, match="rise"):
        linearity.p1db_dbm([-40, -20, -30], [21.6, 21.0, 20.0], 21.6)
    with pytest.raises(ValueError):
        linearity.p1db_dbm([-40, -20], [21.6, np.nan], 21.6)
    with pytest.raises(ValueError):
        linearity.p1db_dbm([-40, -20, -10], [21.6, 20.0], 21.6)


# Intercept

def cubic_two_tone(level, freqs=(F1, F2)):
    a1, a3 = cubic()
    t = uneven_times(60e-9)
    x = tones(t, linearity.source_amplitude(level), freqs)
    return t, 1.2 + a1 * x + a3 * x ** 3


@pytest.mark.parametrize("freqs", [(F1, F2), (F2, F1)])
def test_iip3_of_a_cubic_in_either_tone_order(freqs):
    # IIP3 amplitude sqrt(4/3 |a1/a3|), IM3 rising 3 dB a dB
    window = (5e-9, 55e-9)
    levels = [-35.0, -30.0]
    fundamentals, products = [], []
    for level in levels:
        t, y = cubic_two_tone(level, freqs)
        fundamental, product = linearity.two_tone(t, y, *freqs, *window)
        fundamentals.append(fundamental)
        products.append(product)
    assert linearity.iip3_dbm(levels, fundamentals, products) == pytest.approx(IIP3_DBM, abs=0.1)
    assert linearity.im3_slope(fundamentals, products) == pytest.approx(3.0, abs=0.05)


def test_swapped_tones_give_the_same_figures():
    t, y = cubic_two_tone(-30.0)
    window = (5e-9, 55e-9)
    assert linearity.two_tone(t, y, F1, F2, *window) == pytest.approx(linearity.two_tone(t, y, F2, F1, *window), rel=1e-9)


@pytest.mark.parametrize("low, high", [(1e-3, 3e-3), (3e-3, 1e-3)])
@pytest.mark.parametrize("freqs", [(F1, F2), (F2, F1)])
def test_two_tone_keeps_the_larger_im3_product(low, high, freqs):
    t = uneven_times(60e-9)
    v = 0.1 * np.cos(2 * np.pi * F1 * t) + 0.4 * np.cos(2 * np.pi * F2 * t)
    v += low * np.cos(2 * np.pi * (2 * F1 - F2) * t + 0.5) + high * np.cos(2 * np.pi * (2 * F2 - F1) * t - 0.5)
    fundamental, product = linearity.two_tone(t, v, *freqs, 5e-9, 55e-9)
    assert fundamental == pytest.approx(0.2, rel=1e-3)
    assert product == pytest.approx(3e-3, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_iip3_keeps_the_worse_level(order):
    # intercepts of -6 and -9 dBm, then the other way round
    intercepts = np.array([-6.0, -9.0])[::order]
    levels = np.array([-35.0, -30.0])
    fundamentals = np.array([0.5, 1.6])
    products = fundamentals / 10 ** ((intercepts - levels) / 10)
    assert linearity.iip3_dbm(levels, fundamentals, products) == pytest.approx(-9.0, abs=1e-9)


def test_im3_slope_and_its_inverse():
    fundamentals = [0.1, 0.1 * 10 ** (5 / 20)]
    products = [1e-4, 1e-4 * 10 ** (15 / 20)]
    assert linearity.im3_slope(fundamentals, products) == pytest.approx(3.0, rel=1e-9)
    assert linearity.im3_slope(products, fundamentals) == pytest.approx(1 / 3, rel=1e-9)
    with pytest.raises(ValueError):
        linearity.im3_slope([0.1, 0.1], products)


def test_tones_need_whole_periods_in_the_window():
    t, y = cubic_two_tone(-30.0)
    with pytest.raises(ValueError, match="periods"):
        linearity.two_tone(t, y, F1, F2, 5e-9, 54e-9)


# Rated input

@pytest.mark.parametrize("order", [1, -1])
def test_rated_input_follows_the_largest_device(order):
    # bias plus 8 times the source amplitude; the switch reaches 1.6 V at 50 mV, -22.04 dBm
    levels = [-32, -28, -24, -20]
    amplitudes = np.array([linearity.source_amplitude(level) for level in levels])
    tank = 1.18 + 8 * amplitudes
    switch = 1.2 + 8 * amplitudes
    peaks = np.column_stack([tank, switch][::order])
    assert linearity.rated_input_dbm(levels, peaks) == pytest.approx(10 * np.log10(0.05 ** 2 / 400 / 1e-3), abs=1e-9)
    assert linearity.rated_input_dbm(levels, peaks) == pytest.approx(-22.04, abs=0.01)


def test_rated_input_needs_levels_that_straddle_the_rating():
    levels = [-32, -28, -24]
    with pytest.raises(ValueError, match="no level"):
        linearity.rated_input_dbm(levels, [[1.3], [1.4], [1.5]])
    with pytest.raises(ValueError, match="lowest level"):
        linearity.rated_input_dbm(levels, [[1.61], [1.7], [1.8]])
    with pytest.raises(ValueError):
        linearity.rated_input_dbm(levels, [1.3, 1.5, 1.7])


# Device pairs

DEVICES = [
    ("x.m2", "sg13_lv_nmos", ("tank", "vg2", "d1", "0")),
    ("x.m1a", "sg13_lv_nmos", ("d1", "g", "s", "0")),
    ("x.m1b", "sg13_lv_nmos", ("s", "g", "d1", "0")),
    ("x.tie", "sg13_lv_nmos", ("0", "0", "0", "0")),
]


def test_pairs_are_counted_once_in_either_terminal_order():
    pairs = linearity.terminal_pairs(DEVICES)
    assert pairs[("0", "tank")] == "x.m2"
    assert pairs[("d1", "s")] == "x.m1a"
    assert len(pairs) == 6 + 5
    with pytest.raises(ValueError):
        linearity.terminal_pairs(DEVICES[3:])
    with pytest.raises(ValueError):
        linearity.terminal_pairs([("x.m", "sg13_lv_nmos", ("d", "g", "s"))])


@pytest.mark.parametrize("swap", [False, True])
def test_pair_peaks_take_the_larger_swing_of_either_sign(swap):
    t = np.linspace(0, 4 / F1, 801)
    tank = 1.2 + 0.3 * np.cos(2 * np.pi * F1 * t)
    d1 = 0.4 - 0.05 * np.cos(2 * np.pi * F1 * t)
    pairs = [("d1", "tank"), ("0", "d1")]
    voltages = {"d1": d1, "tank": tank} if not swap else {"tank": tank, "d1": d1}
    peaks = linearity.pair_peaks(t, voltages, pairs, 0, 4 / F1)
    assert peaks[("d1", "tank")] == pytest.approx(1.15, abs=1e-6)
    assert peaks[("0", "d1")] == pytest.approx(0.45, abs=1e-6)
    with pytest.raises(ValueError, match="no waveform"):
        linearity.pair_peaks(t, {"tank": tank}, pairs, 0, 4 / F1)


# Waveform files

def test_waveform_file_and_its_peaks():
    t, v = linearity.read_waveforms(CASES / "linearity_waveforms.txt", ["tank", "din"])
    window = (0.2e-9, 0.2e-9 + 4 / F1)
    assert linearity.tone_amplitudes(t, v["tank"], [F1], *window)[0] == pytest.approx(0.3, rel=1e-3)
    assert linearity.window_peak(t, v["tank"], *window) == pytest.approx(1.5, abs=1e-3)
    assert linearity.window_peak(t, 1.2 - v["din"], *window) == pytest.approx(1.49, abs=1e-3)


def test_waveform_file_that_ends_before_the_window():
    t, v = linearity.read_waveforms(CASES / "linearity_waveforms.txt", ["tank", "din"])
    window = (1.0e-9, 1.0e-9 + 4 / F1)
    with pytest.raises(ValueError, match="outside"):
        linearity.tone_amplitudes(t, v["tank"], [F1], *window)
    with pytest.raises(ValueError, match="outside"):
        linearity.window_peak(t, v["tank"], *window)


@pytest.mark.parametrize("name", ["linearity_cut_row.txt", "linearity_time_mismatch.txt", "no_such_file.txt"])
def test_broken_waveform_files_fail(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        linearity.read_waveforms(CASES / name, ["tank", "din"])


def test_waveform_file_with_fewer_vectors_than_asked():
    with pytest.raises(ValueError):
        linearity.read_waveforms(CASES / "linearity_waveforms.txt", ["tank", "din", "d0"])

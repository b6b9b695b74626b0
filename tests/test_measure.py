from pathlib import Path

import numpy as np
import pytest

from bronc import measure

CASES = Path(__file__).parent / "cases"


def two_port(s11, s12, s21, s22, n=1):
    s = np.empty((n, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return s


# Rollett K

def test_k_of_matched_attenuator():
    # 6 dB pad: K = (1 + a^4) / (2 a^2) = 2.125 with a = 0.5
    assert measure.rollett_k(two_port(0, 0.5, 0.5, 0))[0] == pytest.approx(2.125, rel=1e-12)


def test_k_of_unilateral_amplifier_is_infinite():
    assert np.isinf(measure.rollett_k(two_port(0.3, 0, 4.0, 0.5))[0])


def test_k_of_unstable_two_port():
    # S11 = S22 = 0.5, S12 = 0.2, S21 = 5: D = 0.25 - 1 = -0.75, K = (1 - 0.25 - 0.25 + 0.5625) / 2 = 0.53125
    assert measure.rollett_k(two_port(0.5, 0.2, 5.0, 0.5))[0] == pytest.approx(0.53125, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_k_min_picks_lowest_in_band(order):
    freqs = np.array([0.3e9, 0.5e9, 2.44e9, 10e9, 12e9])
    s = np.concatenate([
        two_port(0.5, 0.2, 5.0, 0.5),   # K 0.53, below the band
        two_port(0, 0.5, 0.5, 0),       # K 2.125
        two_port(0, 0.7, 0.7, 0),       # K (1 + 0.7^4) / (2 0.49) = 1.2654
        two_port(0, 0.5, 0.5, 0),
        two_port(0.5, 0.2, 5.0, 0.5),   # above the band
    ])
    if order < 0:
        freqs, s = freqs[::-1], s[::-1]
    assert measure.k_min(freqs, s, 0.5e9, 10e9) == pytest.approx((1 + 0.7**4) / (2 * 0.49), rel=1e-12)


def test_k_min_needs_the_whole_band():
    freqs = np.array([1e9, 5e9, 10e9])
    with pytest.raises(ValueError):
        measure.k_min(freqs, two_port(0, 0.5, 0.5, 0, n=3), 0.5e9, 10e9)


def test_k_rejects_nan_and_wrong_shape():
    with pytest.raises(ValueError):
        measure.rollett_k(two_port(np.nan, 0.5, 0.5, 0))
    with pytest.raises(ValueError):
        measure.rollett_k(np.zeros((3, 3, 3)))


# Touchstone

def test_touchstone_round_trip(tmp_path):
    freqs = np.array([0.5e9, 2.44e9, 10e9])
    s = np.stack([two_port(0.1 + 0.2j, 0.01j, -3 + 4j, 0.3 - 0.1j)[0] * (k + 1) for k in range(3)])
    path = tmp_path / "lna.s2p"
    measure.write_s2p(path, freqs, s)
    read_freqs, read_s = measure.read_touchstone(path)
    np.testing.assert_allclose(read_freqs, freqs, rtol=1e-9)
    np.testing.assert_allclose(read_s, s, rtol=1e-9)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_touchstone(tmp_path / "none.s2p")


# Noise figure

def test_noiseless_amplifier_has_0_db():
    assert measure.noise_figure_db(3e-18, 3e-18, 290.0) == pytest.approx(0.0, abs=1e-9)


def test_nf_of_doubled_noise_power():
    assert measure.noise_figure_db(6e-18, 3e-18, 290.0) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_nf_scales_a_hot_source_to_290_k():
    # a 580 K source puts out twice the reference noise, so the same excess counts twice
    assert measure.noise_figure_db(6e-18, 3e-18, 580.0) == pytest.approx(10 * np.log10(3), abs=1e-9)
    assert measure.noise_figure_db(6e-18, 3e-18, 145.0) == pytest.approx(10 * np.log10(1.5), abs=1e-9)


def test_noise_share():
    assert measure.noise_share_db(1.5e-18, 3e-18, 290.0) == pytest.approx(10 * np.log10(1.5), abs=1e-9)
    assert measure.noise_share_db(1.5e-18, 3e-18, 580.0) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert measure.noise_share_db(0.0, 3e-18, 290.0) == 0.0


def test_nf_rejects_swapped_or_bad_input():
    with pytest.raises(ValueError):
        measure.noise_figure_db(3e-18, 6e-18, 290.0)
    with pytest.raises(ValueError):
        measure.noise_figure_db(np.nan, 3e-18, 290.0)
    with pytest.raises(ValueError):
        measure.noise_figure_db(6e-18, 0.0, 290.0)
    with pytest.raises(ValueError):
        measure.noise_figure_db(6e-18, 3e-18, -10.0)
    with pytest.raises(ValueError):
        measure.noise_share_db(-1e-18, 3e-18, 290.0)
    with pytest.raises(ValueError):
        measure.noise_share_db(1e-18, 3e-18, np.inf)


# Match

@pytest.mark.parametrize("order", [1, -1])
def test_worst_s11_in_band(order):
    freqs = np.array([2.3e9, 2.40e9, 2.44e9, 2.48e9, 2.6e9])
    s11 = np.array([0.9, 0.1, 0.2j, -0.3, 0.8])    # -20, -14, -10.5 dB in band
    if order < 0:
        freqs, s11 = freqs[::-1], s11[::-1]
    assert measure.worst_s11_db(freqs, s11) == pytest.approx(20 * np.log10(0.3), abs=1e-9)


def test_worst_s11_needs_the_whole_band():
    with pytest.raises(ValueError):
        measure.worst_s11_db(np.array([2.40e9, 2.44e9, 2.47e9]), np.array([0.1, 0.1, 0.1]))


def test_worst_s11_rejects_nan_and_length_mismatch():
    freqs = np.array([2.40e9, 2.44e9, 2.48e9])
    with pytest.raises(ValueError):
        measure.worst_s11_db(freqs, np.array([0.1, np.nan, 0.1]))
    with pytest.raises(ValueError):
        measure.worst_s11_db(freqs, np.array([0.1, 0.1]))


def test_band_edge_difference():
    assert measure.band_edge_diff_db(21.3, 20.1) == pytest.approx(1.2)
    assert measure.band_edge_diff_db(20.1, 21.3) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        measure.band_edge_diff_db(np.nan, 20.0)


# wrdata

def test_wrdata_with_names():
    data = measure.read_wrdata(CASES / "wrdata_named.txt", 3)
    assert data.shape == (4, 3)
    assert data[2, 0] == 2e-9
    assert data[3, 2] == pytest.approx(0.914511631)


def test_wrdata_in_pairs():
    data = measure.read_wrdata(CASES / "wrdata_pairs.txt", 4)
    assert data.shape == (3, 4)
    assert data[1, 3] == pytest.approx(0.367701848)


@pytest.mark.parametrize("name, columns", [
    ("wrdata_truncated.txt", 3),
    ("wrdata_nan.txt", 3),
    ("wrdata_extra_column.txt", 3),
    ("wrdata_empty.txt", 3),
    ("wrdata_named.txt", 4),
    ("wrdata_pairs.txt", 3),
])
def test_garbled_wrdata_fails(name, columns):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / name, columns)


def test_missing_wrdata_fails():
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "none.txt", 3)


# Tone amplitude

def uneven_times(t_end, mean_step, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(t_end / mean_step) + 10) * mean_step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]


@pytest.mark.parametrize("wanted, other", [(2.44e9, 2.48e9), (2.48e9, 2.44e9)])
def test_tone_beside_dc_and_a_second_tone(wanted, other):
    t = uneven_times(150e-9, 8e-12)
    amplitude = {wanted: 0.020, other: 0.045}
    v = 0.6 + amplitude[wanted] * np.sin(2 * np.pi * wanted * t + 0.3) + amplitude[other] * np.cos(2 * np.pi * other * t)

    # 100 ns holds whole cycles of both tones
    assert measure.tone_amplitude(t, v, wanted, 25e-9, 125e-9) == pytest.approx(amplitude[wanted], rel=0.01)


def test_absent_tone_reads_near_zero():
    t = uneven_times(150e-9, 8e-12)
    v = 0.6 + 0.045 * np.cos(2 * np.pi * 2.48e9 * t)
    assert measure.tone_amplitude(t, v, 2.44e9, 25e-9, 125e-9) < 1e-4


def test_tone_rejects_bad_input():
    t = uneven_times(150e-9, 8e-12)
    v = 0.02 * np.sin(2 * np.pi * 2.44e9 * t)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 2.44e9, 25e-9, 200e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, np.where(t > 50e-9, np.nan, v), 2.44e9, 25e-9, 125e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t[::-1], v, 2.44e9, 25e-9, 125e-9)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 2.44e9, 25e-9, 25.1e-9)

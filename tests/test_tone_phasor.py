import numpy as np
import pytest

from bronc import measure

F = 2.44e9


def uneven_times(t_end, mean_step, seed=11):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(t_end / mean_step) + 10) * mean_step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]


def test_phasor_of_a_shifted_cosine():
    t = uneven_times(30e-9, 3e-12)
    v = 1.2 + 0.015 * np.cos(2 * np.pi * F * t + 0.7) + 0.2 * np.cos(2 * np.pi * 2 * F * t)
    phasor = measure.tone_phasor(t, v, F, 10e-9, 10e-9 + 24 / F)
    assert abs(phasor) == pytest.approx(0.015, rel=0.005)
    assert np.angle(phasor) == pytest.approx(0.7, abs=0.01)


def test_sine_lags_cosine_and_a_swapped_sign_turns_the_phasor():
    t = uneven_times(30e-9, 3e-12)
    window = (10e-9, 10e-9 + 24 / F)
    sine = measure.tone_phasor(t, 0.01 * np.sin(2 * np.pi * F * t), F, *window)
    negative = measure.tone_phasor(t, -0.01 * np.sin(2 * np.pi * F * t), F, *window)
    assert sine == pytest.approx(-0.01j, abs=1e-4)
    assert negative == pytest.approx(0.01j, abs=1e-4)


def test_difference_of_two_runs_removes_a_common_leak():
    # same leak in both runs, tone only in the second, on different time steps
    t_leak = uneven_times(30e-9, 3e-12, seed=1)
    leak = 0.05 * np.cos(2 * np.pi * F * t_leak + 2.0)
    t_tone = uneven_times(30e-9, 3e-12, seed=2)
    both = 0.05 * np.cos(2 * np.pi * F * t_tone + 2.0) + 0.02 * np.cos(2 * np.pi * F * t_tone - 1.0)
    window = (10e-9, 10e-9 + 24 / F)
    tone = measure.tone_phasor(t_tone, both, F, *window) - measure.tone_phasor(t_leak, leak, F, *window)
    assert abs(tone) == pytest.approx(0.02, rel=0.01)
    assert np.angle(tone) == pytest.approx(-1.0, abs=0.02)


def test_phasor_rejects_bad_input():
    t = uneven_times(30e-9, 3e-12)
    v = 0.01 * np.sin(2 * np.pi * F * t)
    with pytest.raises(ValueError):
        measure.tone_phasor(t, v, F, 10e-9, 40e-9)
    with pytest.raises(ValueError):
        measure.tone_phasor(t, np.where(t > 12e-9, np.inf, v), F, 10e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.tone_phasor(t[:-1], v, F, 10e-9, 20e-9)
    with pytest.raises(ValueError):
        measure.tone_phasor(t, v, F, 10e-9, 10.1e-9)


# Gains of a phase-sensitive load

@pytest.mark.parametrize("first, second", [(0.0, np.pi / 2), (np.pi / 2, 0.0), (0.3, 1.5)])
def test_phase_gains_recovers_both_terms(first, second):
    a, b = 12.0 * np.exp(0.4j), 0.9 * np.exp(-1.1j)
    sources = 0.002 * np.exp(1j * np.array([first, second]))
    responses = a * sources + b * np.conj(sources)
    found_a, found_b = measure.phase_gains(sources, responses)
    assert found_a == pytest.approx(a, rel=1e-9)
    assert found_b == pytest.approx(b, rel=1e-9)


def test_phase_gains_bound_every_phase():
    a, b = 12.0, 3.0j
    sources = 0.002 * np.exp(1j * np.array([0.0, 1.0]))
    found_a, found_b = measure.phase_gains(sources, a * sources + b * np.conj(sources))
    phases = np.linspace(0, 2 * np.pi, 73)
    gains = np.abs(a + b * np.exp(-2j * phases))
    assert gains.min() == pytest.approx(abs(found_a) - abs(found_b), rel=1e-6)
    assert gains.max() == pytest.approx(abs(found_a) + abs(found_b), rel=1e-6)


def test_phase_gains_rejects_bad_input():
    with pytest.raises(ValueError):
        measure.phase_gains([0.002, -0.002], [0.02, -0.02])
    with pytest.raises(ValueError):
        measure.phase_gains([0.002, 0.002j], [np.nan, 0.02])
    with pytest.raises(ValueError):
        measure.phase_gains([0.002], [0.02])

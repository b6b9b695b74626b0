import subprocess

import numpy as np
import pytest

from bronc import linearity, mode_change

F = 2.44e9
SOURCE = 0.02


def uneven_times(t_end, mean_step=5e-12, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(t_end / mean_step) + 10) * mean_step
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_end]


def stepped_tone(t, edge_time, before_db, after_db, tau):
    """A tone whose gain moves from before_db to after_db exponentially after edge_time."""
    before, after = 10 ** (before_db / 20), 10 ** (after_db / 20)
    gain = np.where(t < edge_time, before, after + (before - after) * np.exp(-(t - edge_time) / tau))
    return 1.1 + SOURCE * gain * np.sin(2 * np.pi * F * t)


# Edges and moves

def test_edge_is_interpolated_and_takes_its_direction():
    t = np.linspace(0, 10e-9, 1001)
    v = np.interp(t, [0, 2e-9, 2.1e-9, 6e-9, 6.1e-9, 10e-9], [0, 0, 1.2, 1.2, 0, 0])
    rise = mode_change.edge(t, v, 0.6, rising=True)
    assert rise == pytest.approx(2.05e-9, abs=1e-13)
    assert mode_change.edge(t, v, 0.6, rise, rising=False) == pytest.approx(6.05e-9, abs=1e-13)
    with pytest.raises(ValueError, match="rising"):
        mode_change.edge(t, v, 0.6, 3e-9, rising=True)


def test_largest_move_from_the_mean_before_the_edge():
    t = np.linspace(0, 100e-9, 10001)
    v = 1.2 + 1e-4 * np.sin(2 * np.pi * F * t) + np.where((t > 60e-9) & (t < 61e-9), -3e-3, 0)
    assert mode_change.largest_move(t, v, 20e-9, 50e-9) == pytest.approx(3e-3, abs=1.1e-4)
    with pytest.raises(ValueError):
        mode_change.largest_move(t, v, 200e-9, 300e-9)


def test_level_move_leaves_out_the_ripple():
    t = uneven_times(100e-9)
    ripple = 0.045 * np.sin(2 * np.pi * F * t + 0.3) + 0.01 * np.cos(4 * np.pi * F * t)
    step = 2e-3 * (t > 60e-9)
    v = ripple + step
    assert mode_change.largest_move(t, v, 20e-9, 50e-9) > 0.045
    assert mode_change.largest_move(t, v, 20e-9, 50e-9, F) == pytest.approx(2e-3, abs=1e-5)
    assert mode_change.largest_move(t, ripple, 20e-9, 50e-9, F) < 1e-5


def test_cycle_means_of_a_ramp():
    t = uneven_times(20e-9)
    ends, means = mode_change.cycle_means(t, 1e6 * t, F, 1e-9, 10e-9)
    assert np.allclose(means, 1e6 * (ends - 0.5 / F), atol=1e-6)
    with pytest.raises(ValueError):
        mode_change.cycle_means(t, t, F, 19e-9, 30e-9)


# Settling

@pytest.mark.parametrize("tau", [5e-9, 20e-9])
def test_settling_of_an_exponential_step(tau):
    t = uneven_times(400e-9)
    edge_time = 20e-9
    v = stepped_tone(t, edge_time, 23.0, -1.0, tau)
    ends, gains = mode_change.cycle_gains(t, v, F, edge_time, t[-1], SOURCE)
    assert np.allclose(np.diff(ends), 1 / F)
    settled, final = mode_change.settling_time(ends, gains, edge_time, 350e-9, 0.5)

    # the amplitude comes within 0.5 dB of 10^(-1/20) when its excess decays to 10^(-0.5/20) - 1 of it
    expected = tau * np.log((10 ** (24 / 20) - 1) / (10 ** (0.5 / 20) - 1))
    assert final == pytest.approx(-1.0, abs=0.01)
    assert settled == pytest.approx(expected, abs=1.5 / F)


def test_settling_refuses_a_gain_that_never_moved():
    t = uneven_times(100e-9)
    v = stepped_tone(t, 20e-9, 10.0, 10.0, 1e-9)
    ends, gains = mode_change.cycle_gains(t, v, F, 20e-9, 100e-9, SOURCE)
    with pytest.raises(ValueError, match="does not show"):
        mode_change.settling_time(ends, gains, 20e-9, 60e-9, 0.5)


def test_settling_refuses_a_gain_still_moving_in_the_final_window():
    t = uneven_times(100e-9)
    v = stepped_tone(t, 20e-9, 23.0, -1.0, 30e-9)
    ends, gains = mode_change.cycle_gains(t, v, F, 20e-9, 100e-9, SOURCE)
    with pytest.raises(ValueError, match="still outside"):
        mode_change.settling_time(ends, gains, 20e-9, 80e-9, 0.5)


def test_cycle_gain_of_a_steady_tone():
    t = uneven_times(20e-9)
    v = 1.1 + 0.1 * np.cos(2 * np.pi * F * t + 0.4) + 0.03 * np.cos(4 * np.pi * F * t)
    _, gains = mode_change.cycle_gains(t, v, F, 2e-9, 20e-9, 0.01)
    assert np.allclose(gains, 20.0, atol=0.01)


# Time over the rating

def test_time_over_spans_the_excursions():
    t = uneven_times(300e-9, 3e-12)
    envelope = np.interp(t, [0, 10e-9, 10.5e-9, 110e-9, 115e-9, 300e-9], [0, 0, 0.8, 0.8, 0.2, 0.2])
    v = 1.1 + envelope * np.sin(2 * np.pi * F * t)
    over = mode_change.time_over(t, v, linearity.RATING_V)

    # above 1.6 V while the amplitude exceeds 0.5 V, to within a cycle at each end
    start = 10e-9 + 0.5e-9 * 0.5 / 0.8
    end = 110e-9 + 5e-9 * 0.3 / 0.6
    assert over == pytest.approx(end - start, abs=1 / F)


def test_time_over_is_zero_below_the_level_and_refuses_an_open_end():
    t = uneven_times(50e-9)
    v = 1.1 + 0.3 * np.sin(2 * np.pi * F * t)
    assert mode_change.time_over(t, v, 1.6) == 0.0
    with pytest.raises(ValueError, match="end of the run"):
        mode_change.time_over(t, v + 1.0 * (t > 40e-9), 1.6)


# Device envelope in ngspice

def test_envelope_lines_take_the_largest_pair(tmp_path):
    pairs = [("0", "a"), ("a", "b"), ("b", "0")]
    lines, peaks = mode_change.envelope_expression(pairs)
    assert peaks == ["peak_0", "peak_1", "peak_2"]
    assert lines[0] == "let worst = abs(v(a))"
    assert "abs(v(b))" in lines[-1]

    deck = tmp_path / "envelope.sp"
    deck.write_text("\n".join([
        "envelope of three pairs",
        "VA a 0 SIN(0.2 1 1e9)",
        "VB b 0 SIN(0 0.7 1e9 0 0 90)",
        ".control",
        "tran 5p 3n",
        *lines,
        "print " + " ".join(peaks),
        "let check = vecmax(worst)",
        "print check",
        ".endc",
        ".end",
    ]) + "\n")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True).stdout
    values = {}
    for line in out.splitlines():
        name, _, value = line.partition(" = ")
        if name.strip() in peaks + ["check"]:
            values[name.strip()] = float(value)
    assert values["peak_0"] == pytest.approx(1.2, abs=1e-3)
    assert values["peak_1"] == pytest.approx(0.2 + np.hypot(1, 0.7), abs=1e-3)
    assert values["peak_2"] == pytest.approx(0.7, abs=1e-3)
    assert values["check"] == pytest.approx(max(values["peak_0"], values["peak_1"], values["peak_2"]), rel=1e-9)


def test_envelope_refuses_a_pair_on_one_node():
    with pytest.raises(ValueError):
        mode_change.envelope_expression([("a", "a")])
    with pytest.raises(ValueError):
        mode_change.envelope_expression([])


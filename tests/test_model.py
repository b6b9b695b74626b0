import numpy as np
import pytest

from bronc import model
from test_cosim import SEQUENCE_CYCLES, SYNC_EDGES

LD = 6.89e-9


def plain_tank(c0=0.6e-12, rd=0.0, g0=0.0, tau=0.0):
    return model.Tank(LD, rd, c0, np.array([12, 24, 48, 96]) * 1e-15, 6e-15, g0, tau)


def example_lna():
    match = model.InputMatch(45.0, 8.5e-9, 0.5e-12)
    tank = model.Tank(LD, 10.6, 0.52e-12, np.array([11.3, 24.3, 50.1, 101.7]) * 1e-15, 4.1e-15, 1.2e-3, -7e-12)
    return model.Lna(match, 19e-3, 0.85e-9, tank)


def example_step(tank_g=-0.2e-3, tank_c=-13e-15):
    return model.Step(7.4e-9, 7.56, model.Shunt(73.0, 0.2e-9), model.Shunt(15.0, 0.5e-9), tank_g, tank_c)


def low_gain_lna():
    lna = example_lna()
    lna.step = example_step()
    return lna


# Netlist values

def test_inductors_from_the_top_level():
    coils = model.inductors()
    assert coils["ld"] == pytest.approx(6.89e-9)
    assert coils["lg"] == pytest.approx(7.2e-9)
    assert coils["ls"] == pytest.approx(0.91e-9)
    assert coils["rd"] == pytest.approx(15.331e9 * 6.89e-9 / 10)
    assert coils["rlg"] == pytest.approx(15.331e9 * 7.2e-9 / 15)


def test_inductors_need_rlg(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".param lg=8n ls=1n ld=7n\nRLD a b {15.331e9*ld/10}\nRLG c d 7.5\n")
    with pytest.raises(ValueError, match="RLG"):
        model.inductors(top)


def test_inductors_need_every_param(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".param lg=8n ls=1n\nRLD a b {15.331e9*ld/10}\n")
    with pytest.raises(ValueError, match="ld"):
        model.inductors(top)


# Tank and input loop

def test_tank_resonates_at_one_over_root_lc():
    tank = plain_tank(g0=1e-3)
    freqs = np.linspace(2.0e9, 3.0e9, 20001)
    peak = freqs[np.argmax(np.abs(tank.impedance(freqs, 0, 0)))]
    assert peak == pytest.approx(1 / (2 * np.pi * np.sqrt(LD * 0.6e-12)), rel=1e-4)
    assert np.abs(tank.impedance(peak, 0, 0)) == pytest.approx(1000, rel=1e-3)


def test_bank_code_adds_its_bits():
    tank = plain_tank()
    assert tank.capacitance(5, 0) == pytest.approx(0.6e-12 + 60e-15)
    assert tank.capacitance(5, 1) == pytest.approx(0.6e-12 + 66e-15)
    with pytest.raises(ValueError):
        tank.capacitance(16, 0)


def test_gate_voltage_at_the_loop_resonance():
    match = model.InputMatch(50.0, 8e-9, 0.5e-12)
    f0 = 1 / (2 * np.pi * np.sqrt(8e-9 * 0.5e-12))
    expected = 1 / (2 * np.pi * f0 * 0.5e-12 * 100)
    assert np.abs(match.gate_voltage(f0)) == pytest.approx(expected)
    assert np.abs(match.gate_voltage(1e3)) == pytest.approx(1, rel=1e-6)


def test_fit_match_recovers_a_series_loop():
    match = model.InputMatch(47.0, 8.9e-9, 0.49e-12)
    freqs = np.linspace(2.1e9, 2.8e9, 8)
    fitted = model.fit_match(freqs, match.impedance(freqs))
    assert fitted.r == pytest.approx(47.0)
    assert fitted.l == pytest.approx(8.9e-9)
    assert fitted.c == pytest.approx(0.49e-12)


def test_fit_match_refuses_a_capacitor_alone():
    freqs = np.linspace(2.1e9, 2.8e9, 8)
    with pytest.raises(ValueError):
        model.fit_match(freqs, 1 / (1j * 2 * np.pi * freqs * 1e-12) - 1j * 500)


def test_fit_lna_recovers_its_own_gains():
    truth = example_lna()
    freqs = np.linspace(2.1e9, 2.8e9, 8)
    data = [(code, half, freqs, truth.gain(freqs, code, half))
            for code, half in [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (15, 0), (0, 1)]]
    coils = {"ld": LD, "rd": 10.6, "ls": 0.85e-9}
    fitted, residual, _ = model.fit_lna(truth.match, coils, data)
    assert residual < 1e-3
    for code in range(model.CODES):
        assert fitted.gain_db(model.F_CENTRE, code, 1) == pytest.approx(truth.gain_db(model.F_CENTRE, code, 1), abs=0.01)


# Noise

def test_noiseless_lna_has_zero_nf():
    lna = example_lna()
    lna.noise = model.Noise(300.0, 0.0, 0.0, 0.0, 0.0)
    assert lna.nf_db(model.F_CENTRE, 7, 1) == pytest.approx(0.0)


def test_series_resistor_equal_to_the_source_at_t0_gives_3_db():
    lna = example_lna()
    lna.noise = model.Noise(model.T0, model.RS, 0.0, 0.0, 0.0)
    assert lna.nf_db(2.3e9, 3, 0) == pytest.approx(10 * np.log10(2))


def test_fit_noise_gives_back_its_contributors():
    lna = example_lna()
    lna.noise = model.Noise(300.0, 1.5, 0.7, 2e-23, 5e-24)
    parts = lna.noise_parts(model.F_CENTRE, 7, 1)
    outputs = {"lg": parts["lg"], "bias": parts["bias"], "m1": parts["m1"],
               "source": parts["source"] * 300 / model.T0}
    outputs["total"] = sum(outputs.values()) + parts["rest"]
    refit = model.fit_noise(example_lna(), model.F_CENTRE, 7, 1, 300.0, outputs)
    assert refit.r_lg == pytest.approx(1.5)
    assert refit.i_m1 == pytest.approx(2e-23)
    assert refit.i_rest == pytest.approx(5e-24)


def test_fit_noise_refuses_parts_above_the_total():
    outputs = {"lg": 1e-17, "bias": 1e-17, "m1": 1e-16, "source": 1e-16, "total": 1e-16}
    with pytest.raises(ValueError):
        model.fit_noise(example_lna(), model.F_CENTRE, 7, 1, 300.0, outputs)


def test_drain_noise_halves_at_a_matched_loop():
    # loop at resonance, gm Ls / C equal to Rs and no other loss
    match = model.InputMatch(model.RS, 8e-9, 0.5e-12)
    lna = model.Lna(match, model.RS * 0.5e-12 / 0.85e-9, 0.85e-9, plain_tank())
    f0 = 1 / (2 * np.pi * np.sqrt(8e-9 * 0.5e-12))
    assert lna.drain_transfer(f0) == pytest.approx(0.5)


# Low-gain step

def test_high_gain_is_the_step_free_model():
    plain = example_lna()
    stepped = low_gain_lna()
    freqs = np.linspace(2.0e9, 2.9e9, 7)
    assert np.allclose(stepped.gain(freqs, 5, 1), plain.gain(freqs, 5, 1), rtol=1e-12)
    assert np.allclose(stepped.gain(freqs, 5, 1, low=False), plain.gain(freqs, 5, 1), rtol=1e-12)


def test_open_shunts_and_no_tank_change_give_high_gain():
    lna = example_lna()
    lna.step = model.Step(7.4e-9, 7.56, model.Shunt(1e15, 0.0), model.Shunt(1e15, 0.0))
    freqs = np.linspace(2.0e9, 2.9e9, 7)
    assert np.allclose(lna.gain(freqs, 9, 0, low=True), lna.gain(freqs, 9, 0), rtol=1e-9)
    assert np.allclose(lna.input_impedance(freqs, low=True), lna.input_impedance(freqs), rtol=1e-9)
    assert np.allclose(lna.drain_transfer(freqs, low=True), lna.drain_transfer(freqs), rtol=1e-9)


def test_low_gain_follows_the_divider_by_hand():
    lna = low_gain_lna()
    step = lna.step
    freq = model.F_CENTRE
    w = 2 * np.pi * freq
    pad = 73.0 + 1j * w * 0.2e-9
    at_in = 15.0 + 1j * w * 0.5e-9
    coil = 7.56 + 1j * w * 7.4e-9
    rest = lna.match.impedance(freq) - coil

    # source and pad shunt, then Lg, then the IN shunt beside the rest of the gate loop
    pad_node = pad / (50 + pad)
    series = 50 * pad / (50 + pad) + coil
    beside = at_in * rest / (at_in + rest)
    v_in = pad_node * beside / (series + beside)
    v_gs = v_in / rest / (1j * w * lna.match.c)
    tank = 1 / (lna.tank.admittance(freq, 6, 1) + step.tank_g + 1j * w * step.tank_c)
    assert lna.gain(freq, 6, 1, low=True) == pytest.approx(lna.gm * v_gs * tank, rel=1e-9)
    assert lna.input_impedance(freq, low=True) == pytest.approx(pad * (coil + beside) / (pad + coil + beside), rel=1e-9)


def test_low_gain_needs_its_fit():
    with pytest.raises(ValueError, match="low-gain"):
        example_lna().gain(model.F_CENTRE, 0, 0, low=True)


def test_fit_step_recovers_the_shunts():
    truth = low_gain_lna()
    freqs = np.linspace(2.1e9, 2.8e9, 8)
    settings = [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (15, 0), (0, 1)]
    data = [(code, half, freqs, truth.gain(freqs, code, half, low=True)) for code, half in settings]
    zin = [(freqs, truth.input_impedance(freqs, low=True)) for _ in settings]
    coils = {"lg": 7.4e-9, "rlg": 7.56}
    fitted = example_lna()
    step, residual, params = model.fit_step(fitted, coils, data, zin)
    assert fitted.step is step
    assert residual < 1e-3
    assert params["pad_r_ohm"] == pytest.approx(73.0, rel=1e-3)
    assert params["in_r_ohm"] == pytest.approx(15.0, rel=1e-3)
    assert params["tank_c_ff"] == pytest.approx(-13.0, abs=0.05)
    for code in range(model.CODES):
        assert fitted.gain_db(model.F_CENTRE, code, 1, low=True) == pytest.approx(
            truth.gain_db(model.F_CENTRE, code, 1, low=True), abs=0.01)


def test_low_gain_nf_of_a_resistive_network():
    # With the gate loop open and noiseless, IN sees the source through 100 Ohm at the pad,
    # Lg's 20 Ohm and 30 Ohm at IN, all at T0. The noise at IN is that of the resistance
    # looking back from it, and the source's share follows the divider.
    lna = example_lna()
    lna.match = model.InputMatch(1e12, 0.0, 1.0)
    lna.step = model.Step(0.0, 20.0, model.Shunt(100.0, 0.0), model.Shunt(30.0, 0.0))
    lna.noise = model.Noise(model.T0, 20.0, 0.0, 0.0, 0.0)

    back = 1 / (1 / (50 * 100 / 150 + 20) + 1 / 30)
    divider = 100 / 150 * 30 / (50 * 100 / 150 + 20 + 30)
    expected = 10 * np.log10(back / (50 * divider ** 2))
    assert lna.nf_db(model.F_CENTRE, 3, 1, low=True) == pytest.approx(expected, rel=1e-6)


def test_low_gain_noise_adds_both_shunts():
    lna = low_gain_lna()
    lna.noise = model.Noise(300.0, 7.6, 0.5, 2.9e-22, 1.1e-22)
    parts = lna.noise_parts(model.F_CENTRE, 7, 1, low=True)
    assert set(parts) == {"source", "pad_shunt", "lg", "in_shunt", "bias", "m1", "rest"}
    assert lna.nf_db(model.F_CENTRE, 7, 1, low=True) > lna.nf_db(model.F_CENTRE, 7, 1) + 15


# Calibration

class LinearEdges:
    """Band-edge difference of 0.4 dB a code, zero at code 6.5, and the 2.48 GHz gain falling
    0.2 dB a code."""

    def gain_db(self, freq, code, half):
        if freq == model.F_LOW:
            return 20 + 0.2 * (code - 6.5)
        return 20 - 0.2 * (code - 6.5)


@pytest.mark.parametrize("comparator_mv, detector_mv, code", [
    (0.0, 0.0, 6), (7.0, 0.0, 7), (-7.0, 0.0, 5), (0.0, 7.0, 5), (0.0, -7.0, 7), (500.0, 0.0, 15), (-500.0, 0.0, 0)])
def test_search_stops_where_the_offsets_put_the_balance(comparator_mv, detector_mv, code):
    loop = model.Loop(17.0, detector_mv, comparator_mv)
    assert model.calibrate(LinearEdges(), loop)[0] == code


def test_history_moves_each_trial_by_the_coupling():
    loop = model.Loop(17.0, coupling=0.1)
    code, trials = model.calibrate(LinearEdges(), loop)
    plain = model.calibrate(LinearEdges(), model.Loop(17.0))[1]
    assert [trial for trial, _, _ in trials] == [trial for trial, _, _ in plain]

    # B3 follows its own trial without a decision; B2 sees CB fall from code 8 to code 4's level
    assert trials[0][1] == pytest.approx(plain[0][1])
    assert trials[1][1] - plain[1][1] == pytest.approx(0.1 * 17.0 * 0.2 * (8 - 4))


def test_sequence_matches_the_controller():
    assert model.calibration_cycles() == SYNC_EDGES + SEQUENCE_CYCLES
    assert model.cal_time_us() == pytest.approx((SYNC_EDGES + SEQUENCE_CYCLES) * 0.05)


def test_shifted_bank_moves_the_balance():
    lna = example_lna()
    code = model.calibrate(lna, model.Loop(17.0))[0]
    assert 0 < code < 15
    assert model.calibrate(model.shifted(lna, 0.3e-12), model.Loop(17.0))[0] == 0
    assert model.calibrate(model.shifted(lna, -0.3e-12), model.Loop(17.0))[0] == 15


def test_sweep_covers_every_code_and_both_halves():
    lna = example_lna()
    freqs = np.linspace(2.0e9, 2.9e9, 5)
    rows = model.sweep(lna, freqs)
    assert rows.shape == (model.CODES * 2 * 5, 5)
    assert np.all(np.isnan(rows[:, 4]))
    assert model.band_edge_table(lna).shape == (model.CODES, 2, 2)


def test_sweep_in_low_gain():
    lna = low_gain_lna()
    freqs = np.linspace(2.0e9, 2.9e9, 5)
    rows = model.sweep(lna, freqs, low=True)
    assert rows.shape == (model.CODES * 2 * 5, 5)
    assert rows[7, 3] == pytest.approx(lna.gain_db(freqs[2], 0, 1, low=True))
    assert model.band_edge_diff_db(lna, 7, low=True) != pytest.approx(model.band_edge_diff_db(lna, 7))

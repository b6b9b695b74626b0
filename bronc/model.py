"""Gain, noise and calibration of Bronc against frequency and bank code."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares

T0 = 290.0
DB_PER_NEPER = 20 / np.log(10)
RS = 50.0
F_LOW = 2.40e9
F_CENTRE = 2.44e9
F_HIGH = 2.48e9
BITS = 4
CODES = 1 << BITS
CLOCK_PERIOD = 50e-9
SYNC_STAGES = 2

TOP_LEVEL = Path(__file__).resolve().parents[1] / "spice" / "bronc.spice"


def omega(freq):
    return 2 * np.pi * np.asarray(freq, dtype=float)


def bits_of(code):
    if not 0 <= code < CODES:
        raise ValueError(f"bank code {code} outside 0 to {CODES - 1}")
    return np.array([(code >> bit) & 1 for bit in range(BITS)], dtype=float)


# Inductors of the top level

def inductors(path=TOP_LEVEL):
    """Lg, Ls, Ld and the series resistances of Ld and Lg, from the top level's .param line, RLD
    and RLG."""
    text = Path(path).read_text()
    params = {}
    for match in re.finditer(r"^\.param\s+(.*?)(?:;.*)?$", text, re.MULTILINE | re.IGNORECASE):
        for name, value in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+n)", match.group(1)):
            params[name.lower()] = float(value[:-1]) * 1e-9
    for name in ("lg", "ls", "ld"):
        if name not in params:
            raise ValueError(f"{path}: no .param {name}")

    # RLD and RLG are written as {w0*ld/Q} and {w0*lg/Q}
    for resistor, coil, key in (("RLD", "ld", "rd"), ("RLG", "lg", "rlg")):
        series = re.search(rf"^{resistor}\s+\S+\s+\S+\s+\{{([0-9.eE+]+)\*{coil}/([0-9.]+)\}}", text,
                           re.MULTILINE | re.IGNORECASE)
        if not series:
            raise ValueError(f"{path}: {resistor} is not of the form {{w0*{coil}/Q}}")
        params[key] = float(series.group(1)) * params[coil] / float(series.group(2))
    return params


# Input match

@dataclass
class InputMatch:
    """The series loop seen at RFIN: Lg and Ls, the gate capacitance with Cex, and the real part
    that gm Ls / Ct and the losses give."""
    r: float
    l: float
    c: float

    def impedance(self, freq):
        w = omega(freq)
        return self.r + 1j * w * self.l + 1 / (1j * w * self.c)

    def gate_voltage(self, freq):
        """v_gs per volt of open-circuit source, across the loop's capacitance."""
        w = omega(freq)
        return 1 / (1 - w ** 2 * self.l * self.c + 1j * w * self.c * (RS + self.r))


def fit_match(freqs, zin):
    """R from the mean of Re Zin; L and 1/C from Im Zin = w L - 1/(w C), by least squares."""
    w = omega(freqs)
    w0 = omega(F_CENTRE)
    zin = np.asarray(zin, dtype=complex)
    columns = np.column_stack([w / w0, -w0 / w])
    (x_l, x_c), *_ = np.linalg.lstsq(columns, zin.imag, rcond=None)
    if x_l <= 0 or x_c <= 0:
        raise ValueError("the input impedance is not a series RLC loop")
    return InputMatch(float(np.mean(zin.real)), float(x_l / w0), float(1 / (x_c * w0)))


# Low-gain step

@dataclass
class Shunt:
    """A switched path to ground, a resistor with its on switch. Its reactance is fitted as an
    inductance, which comes out negative where the path's capacitance wins."""
    r: float
    l: float

    def impedance(self, freq):
        return self.r + 1j * omega(freq) * self.l


@dataclass
class Step:
    """The low-gain step: XRR with XSR shunting the pad, then Lg with its loss, then XRA with XSA
    shunting IN. The fitted input loop holds Lg, so the gate loop seen from IN is the rest of it.

    In high gain M1's gate-drain capacitance returns some of the tank's signal through the gate
    loop, and the fitted tank holds that as admittance. The shunt at IN stops it, so in low gain
    the tank takes the conductance tank_g and the capacitance tank_c on top.
    """
    lg: float
    r_lg: float
    pad: Shunt
    at_in: Shunt
    tank_g: float = 0.0
    tank_c: float = 0.0

    def tank_admittance(self, freq):
        return self.tank_g + 1j * omega(freq) * self.tank_c

    def coil(self, freq):
        return self.r_lg + 1j * omega(freq) * self.lg

    def pad_source(self, freq):
        """Open-circuit voltage per volt of source and impedance at the pad, with its shunt."""
        shunt = self.pad.impedance(freq)
        return shunt / (RS + shunt), RS * shunt / (RS + shunt)

    def in_source(self, freq):
        """Open-circuit voltage per volt of source and impedance at IN, which drive the gate loop."""
        voltage, impedance = self.pad_source(freq)
        series = impedance + self.coil(freq)
        shunt = self.at_in.impedance(freq)
        return voltage * shunt / (series + shunt), series * shunt / (series + shunt)


# Tank

@dataclass
class Tank:
    """Ld with its series resistance, the fixed and switched capacitance, and a shunt loss.

    Every bank unit has the same time constant, so the bank changes the loss by w^2 tau times the
    capacitance switched in. tau comes out negative, because an open unit loses more through its
    bias resistor than a closed one through its switch.
    """
    ld: float
    rd: float
    c0: float
    c_bits: np.ndarray
    c_half: float
    g0: float
    tau: float

    def switched(self, code, half):
        return float(bits_of(code) @ self.c_bits + half * self.c_half)

    def capacitance(self, code, half):
        return self.c0 + self.switched(code, half)

    def admittance(self, freq, code, half):
        w = omega(freq)
        switched = self.switched(code, half)
        inductor = 1 / (self.rd + 1j * w * self.ld)
        return inductor + 1j * w * (self.c0 + switched) + self.g0 + w ** 2 * self.tau * switched

    def impedance(self, freq, code, half):
        return 1 / self.admittance(freq, code, half)


# Noise

@dataclass
class Noise:
    """Output noise contributors, fitted at one frequency and code.

    Lg's loss and the bias resistor are series resistances in the source loop, so they reach the
    tank as the signal does. M1's drain noise current reaches it through the fraction that the
    degeneration does not return to the gate loop. The rest (tank loss, M2, bank switches,
    mixer) is a current into the tank.
    """
    temp: float
    r_lg: float
    r_bias: float
    i_m1: float
    i_rest: float


@dataclass
class Lna:
    match: InputMatch
    gm: float
    ls: float
    tank: Tank
    noise: Noise = None
    step: Step = None

    def _step(self):
        if self.step is None:
            raise ValueError("the model has no low-gain fit")
        return self.step

    def loop(self, freq, low=False):
        """The source's impedance and the gate loop's, in series around the loop."""
        if not low:
            return RS + self.match.impedance(freq)
        step = self._step()
        _, source = step.in_source(freq)
        return source + self.match.impedance(freq) - step.coil(freq)

    def gate_voltage(self, freq, low=False):
        """v_gs per volt of open-circuit source."""
        if not low:
            return self.match.gate_voltage(freq)
        drive, _ = self._step().in_source(freq)
        return drive / self.loop(freq, True) / (1j * omega(freq) * self.match.c)

    def tank_impedance(self, freq, code, half, low=False):
        if not low:
            return self.tank.impedance(freq, code, half)
        return 1 / (self.tank.admittance(freq, code, half) + self._step().tank_admittance(freq))

    def gain(self, freq, code, half, low=False):
        """Voltage gain from the source's open-circuit voltage to TANK."""
        return self.gm * self.gate_voltage(freq, low) * self.tank_impedance(freq, code, half, low)

    def gain_db(self, freq, code, half, low=False):
        return 20 * np.log10(np.abs(self.gain(freq, code, half, low)))

    def input_impedance(self, freq, low=False):
        if not low:
            return self.match.impedance(freq)
        step = self._step()
        pad = step.pad.impedance(freq)
        shunt = step.at_in.impedance(freq)
        rest = self.match.impedance(freq) - step.coil(freq)
        inner = step.coil(freq) + shunt * rest / (shunt + rest)
        return pad * inner / (pad + inner)

    def drain_transfer(self, freq, low=False):
        """Share of M1's drain noise current that leaves its drain."""
        loop = self.loop(freq, low)
        return (loop - self.gm * self.ls / self.match.c) / loop

    def noise_parts(self, freq, code, half, low=False):
        """Output noise densities in V^2/Hz of the source at T0 and of each contributor."""
        if self.noise is None:
            raise ValueError("the model has no noise fit")
        n = self.noise
        gain2 = np.abs(self.gain(freq, code, half, low)) ** 2
        tank2 = np.abs(self.tank_impedance(freq, code, half, low)) ** 2
        drain = n.i_m1 * tank2 * np.abs(self.drain_transfer(freq, low)) ** 2
        if not low:
            return {
                "source": 4 * BOLTZMANN * T0 * RS * gain2,
                "lg": 4 * BOLTZMANN * n.temp * n.r_lg * gain2,
                "bias": 4 * BOLTZMANN * n.temp * n.r_bias * gain2,
                "m1": drain,
                "rest": n.i_rest * tank2,
            }

        # Each noise voltage is held against the signal where both enter the network: Lg's loss
        # against the pad's voltage, each shunt's against the signal on its node and the bias
        # resistor's against the drive at IN.
        step = self._step()
        pad_voltage, pad_source = step.pad_source(freq)
        in_voltage, _ = step.in_source(freq)
        pad = step.pad.impedance(freq)
        to_in = (pad_source + step.coil(freq)) / (pad_voltage * step.at_in.impedance(freq))
        return {
            "source": 4 * BOLTZMANN * T0 * RS * gain2,
            "pad_shunt": 4 * BOLTZMANN * n.temp * step.pad.r * gain2 * np.abs(RS / pad) ** 2,
            "lg": 4 * BOLTZMANN * n.temp * n.r_lg * gain2 / np.abs(pad_voltage) ** 2,
            "in_shunt": 4 * BOLTZMANN * n.temp * step.at_in.r * gain2 * np.abs(to_in) ** 2,
            "bias": 4 * BOLTZMANN * n.temp * n.r_bias * gain2 / np.abs(in_voltage) ** 2,
            "m1": drain,
            "rest": n.i_rest * tank2,
        }

    def nf_db(self, freq, code, half, low=False):
        parts = self.noise_parts(freq, code, half, low)
        added = sum(value for key, value in parts.items() if key != "source")
        return 10 * np.log10(1 + added / parts["source"])


def fit_lna(match, coils, data):
    """Gm, the tank, and the input loop's L and R from |gain| at several codes.

    data is a list of (code, half, freqs, complex gain), and the residuals are in dB. The loop's
    C stays as Zin gave it. Its L and R come from the gain's shape, because M1's gate-drain
    capacitance feeds the tank back into Zin and moves them with the code.
    """
    names = ["gm_ms", "c0_pf", "c_b0_ff", "c_b1_ff", "c_b2_ff", "c_b3_ff", "c_half_ff", "g0_ms", "tau_ps",
             "l_in_nh", "r_in_ohm"]

    def build(p):
        tank = Tank(coils["ld"], coils["rd"], p[1] * 1e-12, np.array(p[2:6]) * 1e-15, p[6] * 1e-15,
                    p[7] * 1e-3, p[8] * 1e-12)
        return Lna(InputMatch(p[10], p[9] * 1e-9, match.c), p[0] * 1e-3, coils["ls"], tank)

    def residuals(p):
        lna = build(p)
        return np.concatenate([lna.gain_db(freqs, code, half) - 20 * np.log10(np.abs(gain))
                               for code, half, freqs, gain in data])

    # start from the resonance of the all-open bank and a binary bank of 12 fF units
    code0 = [entry for entry in data if entry[0] == 0 and entry[1] == 0]
    if not code0:
        raise ValueError("the fit needs code 0 with BH open")
    _, _, freqs0, gain0 = code0[0]
    peak = freqs0[np.argmax(np.abs(gain0))]
    c_start = 1 / (omega(peak) ** 2 * coils["ld"]) * 1e12
    start = [20.0, c_start, 12.0, 24.0, 48.0, 96.0, 6.0, 1.0, 0.0, match.l * 1e9, match.r]
    lower = [0.1, 0.1, 0, 0, 0, 0, 0, 0, -1000, 0.1, 0]
    upper = [1000, 10, 100, 200, 400, 800, 50, 100, 1000, 100, 1000]
    result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise RuntimeError(f"the tank fit did not converge: {result.message}")
    return build(result.x), float(np.max(np.abs(result.fun))), dict(zip(names, result.x))


def fit_noise(lna, freq, code, half, temp, outputs):
    """Contributors from one .noise point: outputs holds V^2/Hz for lg, bias, m1 and total,
    and the source's own share at the corner temperature."""
    gain2 = np.abs(lna.gain(freq, code, half)) ** 2
    tank2 = np.abs(lna.tank.impedance(freq, code, half)) ** 2
    drain2 = np.abs(lna.drain_transfer(freq)) ** 2
    named = outputs["lg"] + outputs["bias"] + outputs["m1"] + outputs["source"]
    rest = outputs["total"] - named
    if rest < 0:
        raise ValueError(f"the contributors add up to more than the total noise by {-rest:g} V^2/Hz")
    lna.noise = Noise(
        temp=temp,
        r_lg=outputs["lg"] / (4 * BOLTZMANN * temp * gain2),
        r_bias=outputs["bias"] / (4 * BOLTZMANN * temp * gain2),
        i_m1=outputs["m1"] / (tank2 * drain2),
        i_rest=rest / tank2,
    )
    return lna.noise


def fit_step(lna, coils, data, zin):
    """The low-gain step's two shunts and its change to the tank, from gains at several codes and
    the input impedance in low gain, with the rest of lna as high gain fitted it.

    data is as for fit_lna and zin a list of (freqs, impedance). The residuals are in dB, the
    impedance's as the complex logarithm of its ratio in dB, so a radian of phase weighs 8.7 dB.
    """
    names = ["pad_r_ohm", "pad_l_nh", "in_r_ohm", "in_l_nh", "tank_g_ms", "tank_c_ff"]

    def build(p):
        return Step(coils["lg"], coils["rlg"], Shunt(p[0], p[1] * 1e-9), Shunt(p[2], p[3] * 1e-9),
                    p[4] * 1e-3, p[5] * 1e-15)

    def gain_residuals(low):
        return np.concatenate([low.gain_db(freqs, code, half, True) - 20 * np.log10(np.abs(gain))
                               for code, half, freqs, gain in data])

    def residuals(p):
        low = replace(lna, step=build(p))
        impedance = np.concatenate([np.log(low.input_impedance(freqs, True) / z) for freqs, z in zin])
        return np.concatenate([gain_residuals(low), DB_PER_NEPER * impedance.real, DB_PER_NEPER * impedance.imag])

    # XRR with XSR and XRA with XSA as drawn, about 70 and 13 Ohm
    start = [70.0, 0.0, 13.0, 0.0, 0.0, 0.0]
    lower = [0, -20, 0, -20, -10, -200]
    upper = [1000, 20, 1000, 20, 10, 200]
    result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac")
    if not result.success:
        raise RuntimeError(f"the low-gain fit did not converge: {result.message}")
    lna.step = build(result.x)
    return lna.step, float(np.max(np.abs(gain_residuals(lna)))), dict(zip(names, result.x))


# Calibration

@dataclass
class Loop:
    """The analog side of calibration, in mV.

    The detector holds slope_mv_per_db per dB of tank gain, with detector_mv between CA and CB
    for equal tones. CA keeps coupling times CB's change between trials, because CB is sampled
    while CA holds. The comparator reads VA > VB when VA - VB exceeds comparator_mv.
    """
    slope_mv_per_db: float
    detector_mv: float = 0.0
    comparator_mv: float = 0.0
    coupling: float = 0.0


def sequence():
    """The controller's cycles after reset release and synchronisation, one action each."""
    actions = ["settle"] + ["prime"] * 6
    for bit in reversed(range(BITS)):
        actions += [f"trial{bit}"] * 6 + [f"decide{bit}"]
    actions.append("close_half")
    return actions


def calibration_cycles():
    return SYNC_STAGES + len(sequence())


def cal_time_us():
    """Reset release to cal_done at the latest, when release falls just after a clock edge."""
    return calibration_cycles() * CLOCK_PERIOD * 1e6


def calibrate(lna, loop):
    """Run the bank search on the model and return the final code and its decided trials."""
    def levels(code):
        return (loop.slope_mv_per_db * lna.gain_db(F_LOW, code, 0) + loop.detector_mv,
                loop.slope_mv_per_db * lna.gain_db(F_HIGH, code, 0))

    code = 0
    held_b = None
    trials = []
    for action in sequence():
        if action == "prime":
            held_b = levels(1 << (BITS - 1))[1]
        elif action.startswith("decide"):
            bit = int(action[-1])
            trial = code | (1 << bit)
            va, vb = levels(trial)
            va += loop.coupling * (vb - held_b)
            held_b = vb
            above = va - vb > loop.comparator_mv
            if not above:
                code = trial
            trials.append((trial, va - vb, above))
    return code, trials


def band_edge_diff_db(lna, code, half=1, low=False):
    return float(abs(lna.gain_db(F_LOW, code, half, low) - lna.gain_db(F_HIGH, code, half, low)))


def shifted(lna, extra_capacitance):
    """The same amplifier with extra_capacitance (F) added to the tank's fixed capacitance."""
    return replace(lna, tank=replace(lna.tank, c0=lna.tank.c0 + extra_capacitance))


def band_edge_table(lna):
    """Gains in dB at 2.40 and 2.48 GHz, shape (16, 2, 2): code, BH, band edge."""
    table = np.empty((CODES, 2, 2))
    for code in range(CODES):
        for half in (0, 1):
            table[code, half] = [lna.gain_db(F_LOW, code, half), lna.gain_db(F_HIGH, code, half)]
    return table


def sweep(lna, freqs, low=False):
    """Rows of code, BH, frequency, gain in dB and NF in dB, over every code with and without BH."""
    rows = []
    for code in range(CODES):
        for half in (0, 1):
            gains = lna.gain_db(freqs, code, half, low)
            nfs = lna.nf_db(freqs, code, half, low) if lna.noise else np.full(len(freqs), np.nan)
            rows += [(code, half, f, g, n) for f, g, n in zip(freqs, gains, nfs)]
    return np.array(rows)

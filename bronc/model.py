"""Gain, noise and calibration of Bronc against frequency and bank code."""

import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares

T0 = 290.0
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
    """Lg, Ls, Ld and the series resistance of Ld, from the top level's .param line and RLD."""
    text = Path(path).read_text()
    params = {}
    for match in re.finditer(r"^\.param\s+(.*?)(?:;.*)?$", text, re.MULTILINE | re.IGNORECASE):
        for name, value in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+n)", match.group(1)):
            params[name.lower()] = float(value[:-1]) * 1e-9
    for name in ("lg", "ls", "ld"):
        if name not in params:
            raise ValueError(f"{path}: no .param {name}")

    # RLD is written as {w0*ld/Q}
    rld = re.search(r"^RLD\s+\S+\s+\S+\s+\{([0-9.eE+]+)\*ld/([0-9.]+)\}", text, re.MULTILINE | re.IGNORECASE)
    if not rld:
        raise ValueError(f"{path}: RLD is not of the form {{w0*ld/Q}}")
    params["rd"] = float(rld.group(1)) * params["ld"] / float(rld.group(2))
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

    def gain(self, freq, code, half):
        """Voltage gain from the source's open-circuit voltage to TANK."""
        return self.gm * self.match.gate_voltage(freq) * self.tank.impedance(freq, code, half)

    def gain_db(self, freq, code, half):
        return 20 * np.log10(np.abs(self.gain(freq, code, half)))

    def drain_transfer(self, freq):
        """Share of M1's drain noise current that leaves its drain."""
        loop = RS + self.match.impedance(freq)
        return (loop - self.gm * self.ls / self.match.c) / loop

    def noise_parts(self, freq, code, half):
        """Output noise densities in V^2/Hz of the source at T0 and of each contributor."""
        if self.noise is None:
            raise ValueError("the model has no noise fit")
        n = self.noise
        gain2 = np.abs(self.gain(freq, code, half)) ** 2
        tank2 = np.abs(self.tank.impedance(freq, code, half)) ** 2
        return {
            "source": 4 * BOLTZMANN * T0 * RS * gain2,
            "lg": 4 * BOLTZMANN * n.temp * n.r_lg * gain2,
            "bias": 4 * BOLTZMANN * n.temp * n.r_bias * gain2,
            "m1": n.i_m1 * tank2 * np.abs(self.drain_transfer(freq)) ** 2,
            "rest": n.i_rest * tank2,
        }

    def nf_db(self, freq, code, half):
        parts = self.noise_parts(freq, code, half)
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


def band_edge_diff_db(lna, code, half=1):
    return float(abs(lna.gain_db(F_LOW, code, half) - lna.gain_db(F_HIGH, code, half)))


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


def sweep(lna, freqs):
    """Rows of code, BH, frequency, gain in dB and NF in dB, over every code with and without BH."""
    rows = []
    for code in range(CODES):
        for half in (0, 1):
            gains = lna.gain_db(freqs, code, half)
            nfs = lna.nf_db(freqs, code, half) if lna.noise else np.full(len(freqs), np.nan)
            rows += [(code, half, f, g, n) for f, g, n in zip(freqs, gains, nfs)]
    return np.array(rows)

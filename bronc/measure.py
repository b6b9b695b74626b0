"""Figures taken from simulation results: stability, noise figure, match and tone levels."""

from pathlib import Path

import numpy as np
import skrf

T0 = 290.0


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} is empty or holds NaN or inf")
    return values


def _two_port(s):
    s = _finite("s", np.asarray(s, dtype=complex))
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"s must have shape (n, 2, 2), not {s.shape}")
    return s


def _band(freqs, fmin, fmax):
    """Mask of the points in [fmin, fmax], after checking that the data spans the band."""
    freqs = _finite("freqs", np.asarray(freqs, dtype=float))
    if not fmin < fmax:
        raise ValueError(f"empty band {fmin} to {fmax} Hz")

    # slack for printed frequencies
    slack = 1e-9 * fmax
    if freqs.min() > fmin + slack or freqs.max() < fmax - slack:
        raise ValueError(f"data from {freqs.min():g} to {freqs.max():g} Hz does not cover {fmin:g} to {fmax:g} Hz")
    return (freqs >= fmin - slack) & (freqs <= fmax + slack)


def _network(freqs, s):
    frequency = skrf.Frequency.from_f(np.asarray(freqs, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=_two_port(s), z0=50)


# Stability

def rollett_k(s):
    """Rollett K at each point; a unilateral two-port (S12 S21 = 0) gives inf."""
    s = _two_port(s)
    return _network(np.arange(1, len(s) + 1), s).stability


def k_min(freqs, s, fmin=0.5e9, fmax=10e9):
    """The lowest Rollett K over [fmin, fmax]."""
    in_band = _band(freqs, fmin, fmax)
    return float(np.min(rollett_k(s)[in_band]))


# Touchstone files

def read_touchstone(path):
    """Frequencies in Hz and S-parameters of shape (n, 2, 2)."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no Touchstone file {path}")
    network = skrf.Network(str(path))
    return network.f, _two_port(network.s)


def write_s2p(path, freqs, s):
    network = _network(freqs, s)
    network.name = Path(path).stem
    Path(path).write_text(network.write_touchstone(return_string=True, skrf_comment=False))


# Noise and match

def _noise_powers(total, source, source_temp):
    total = float(_finite("total", float(total)))
    source = float(_finite("source", float(source)))
    source_temp = float(_finite("source_temp", float(source_temp)))
    if source <= 0:
        raise ValueError(f"the source's share must be positive, not {source:g}")
    if source_temp <= 0:
        raise ValueError(f"source temperature {source_temp:g} K is not above absolute zero")
    return total, source, source_temp


def noise_figure_db(total, source, source_temp):
    """NF from output noise power densities (V^2/Hz): the total, and the source resistor's own share
    at its temperature source_temp in kelvin.

    The source's share is scaled to T0, so the figure follows the standard definition whatever
    temperature the simulator gave the source.
    """
    total, source, source_temp = _noise_powers(total, source, source_temp)

    # swapped or mismatched runs
    if total < source * (1 - 1e-9):
        raise ValueError(f"total noise {total:g} is below the source's share {source:g}")
    return float(10 * np.log10(1 + (total - source) / (source * T0 / source_temp)))


def noise_share_db(part, source, source_temp):
    """NF that one contributor's output noise power part alone would give, beside a noiseless rest."""
    part, source, source_temp = _noise_powers(part, source, source_temp)
    if part < 0:
        raise ValueError(f"negative noise power {part:g}")
    return float(10 * np.log10(1 + part / (source * T0 / source_temp)))


def worst_s11_db(freqs, s11, fmin=2.40e9, fmax=2.48e9):
    """The highest |S11| in dB over [fmin, fmax]."""
    in_band = _band(freqs, fmin, fmax)
    s11 = _finite("s11", np.asarray(s11, dtype=complex))
    if s11.shape != in_band.shape:
        raise ValueError(f"{s11.shape[0]} S11 points for {in_band.shape[0]} frequencies")
    return float(np.max(20 * np.log10(np.abs(s11[in_band]))))


def band_edge_diff_db(g_low_db, g_high_db):
    return float(abs(_finite("g_low_db", float(g_low_db)) - _finite("g_high_db", float(g_high_db))))


# Simulation output

def read_wrdata(path, columns):
    """The columns of an ngspice wrdata file as an (n, columns) array.

    A first line of vector names (wr_vecnames) is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")

    rows = []
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if number == 1 and len(fields) == columns:
                continue
            raise ValueError(f"{path}:{number}: not a row of numbers: {line!r}") from None
        if len(row) != columns:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {columns}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the data")
    return data


def tone_amplitude(t, v, freq, t0, t1):
    """Peak amplitude of the tone at freq in v(t), over the whole cycles that fit in [t0, t1].

    Other tones drop out exactly when the window also holds whole cycles of them.
    """
    return float(np.abs(tone_phasor(t, v, freq, t0, t1)))


def tone_phasor(t, v, freq, t0, t1):
    """Complex peak phasor A exp(j phi) of the tone A cos(2 pi freq t + phi) in v(t).

    The window is as in tone_amplitude, and the phase is referred to t = 0, so phasors of
    two runs on one time axis can be subtracted.
    """
    t = _finite("t", np.asarray(t, dtype=float))
    v = _finite("v", np.asarray(v, dtype=float))
    if t.shape != v.shape or np.any(np.diff(t) <= 0):
        raise ValueError("t must rise strictly and match v in length")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} s lies outside the data")

    cycles = int(np.floor((t1 - t0) * freq * (1 + 1e-9)))
    if cycles < 1:
        raise ValueError("the window holds less than one cycle")

    # resample onto a uniform grid
    period = cycles / freq
    native = np.count_nonzero((t >= t0) & (t < t0 + period))
    points = max(native, 16 * cycles)
    grid = t0 + period * np.arange(points) / points
    samples = np.interp(grid, t, v)

    return complex(2 / points * np.sum(samples * np.exp(-2j * np.pi * freq * grid)))


def phase_gains(sources, responses):
    """Gains a and b of y = a x + b conj(x) at one frequency, from two tones of different phase.

    A switching mixer clocked at the tone's frequency makes the response depend on the tone's
    phase: a is the gain seen by a tone off the clock's frequency, and a tone on it sees
    between |a| - |b| and |a| + |b|. sources and responses hold two complex phasors each.
    """
    x = _finite("sources", np.asarray(sources, dtype=complex))
    y = _finite("responses", np.asarray(responses, dtype=complex))
    if x.shape != (2,) or y.shape != (2,):
        raise ValueError("phase_gains needs two sources and two responses")
    system = np.array([[x[0], np.conj(x[0])], [x[1], np.conj(x[1])]])

    # degenerate phase pair
    if abs(np.linalg.det(system)) < 1e-6 * abs(x[0]) * abs(x[1]):
        raise ValueError("the two sources must differ in phase by other than 0 or 180 degrees")
    a, b = np.linalg.solve(system, y)
    return complex(a), complex(b)

"""Input P1dB, two-tone IIP3 and the rated input at the trim code, in either gain mode."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rf  # noqa: E402
from bronc import linearity, netlist as netlists  # noqa: E402

F1 = 2.44e9
F2 = 2.46e9
MODELS = ["sg13_lv_nmos", "sg13_lv_pmos"]

# Single-tone levels. Compression bends sharply near 1 dB, so the P1dB is run again at its
# estimate until the bracket is narrow. A line across 3 dB read it 0.06 dB low at tt.
REFERENCE_DBM = -40
FIRST_STEP_DBM = {False: -31, True: -13}
STEP_DB = 3
HIGHEST_DBM = {False: 5, True: 17}
BLOCKER_DBM = -10
BAND_EDGES = (2.40e9, 2.48e9)
FOLLOWER = "xdet.xmf"
P1DB_REFINEMENTS = 2
RATED_REFINEMENTS = 1

# The two-tone levels sit this far under the P1dB, where the IM3 slope is still close to 3.
# At tt it was 3.08 there, and 3.27 from -40 to -35 dBm a tone, where fifth-order terms
# already lower the intercept by half a dB.
# In low gain the fifth-order terms reach further down: at ss_cold the slope read 3.33 at 25 and
# 20 dB under the P1dB and 3.05 at 30 and 25 dB, and at tt 3.13 against 3.02.
TWO_TONE_BACKOFF_DB = {False: (25, 20), True: (30, 25)}
SLOPE_TOLERANCE = 0.3

# At tt the gain at -19 dBm read 0.02 dB lower from 10 ns than from 190 ns.
SETTLE = 10e-9
TWO_TONE_WINDOW = 1 / (F2 - F1)

# The gate side settles at the tones' 20 MHz beat over about 100 ns. In a 300 ns run at tt,
# a window from 10 ns read the IIP3 0.08 dB high, and any window from 20 ns on stayed within
# 0.06 dB of the last.
TWO_TONE_SETTLE = 20e-9

# At tt a 5 ps step gave the -40 dBm two-tone IIP3 within 0.02 dB of a 2.5 ps step.
STEP = 5e-12


def rated_pairs(header, netlist, instance=None):
    """Node pairs that some sg13_lv device of the IP spans, with a device for each, under the
    bench's instance line of the IP (by default rf.lna_at_code's).

    The mixer quad is the bench's load and stays out.
    """
    files = netlists.included_files(header) + [Path(netlist), rf.TOP]
    if instance is None:
        lines = rf.lna_at_code(header, netlist, 0, 0, "")
        instance = next(line for line in lines if line.upper().startswith("XLNA "))
    return linearity.terminal_pairs(netlists.flat_devices(files, instance, MODELS))


def level_name(dbm):
    return f"m{-dbm:g}dbm" if dbm < 0 else f"{dbm:g}dbm"


def run_tones(run_dir, header, netlist, code, name, dbm, freqs, settle, window, nodes, gain_low):
    """Time and the named node waveforms over the window, for equal tones of dbm each."""
    amplitude = linearity.source_amplitude(dbm)
    lines = rf.lna_at_code(header, netlist, code, 1, "XMIX tank vdd 0 ifp ifn 0 mixer_quad",
                           gain_low=gain_low)

    # one source a tone, in series
    for index, freq in enumerate(freqs):
        high = "src" if index == 0 else f"src{index}"
        low = f"src{index + 1}" if index + 1 < len(freqs) else "0"
        lines.append(f"VS{index + 1} {high} {low} SIN(0 {amplitude} {freq})")
    lines += ["RS src rfin 50", ".options method=gear"]

    # Only the window is written, with a few steps before it for the interpolation.
    vectors = " ".join(f"v({node})" for node in nodes)
    control = "\n".join([
        f"save {vectors}",
        f"tran {STEP} {settle + window + 4 * STEP} {settle - 4 * STEP} {STEP}",
        f"wrdata {name}.txt {vectors}",
    ])
    rf.run_deck(run_dir, name, f"linearity, code {code}, {name}", "\n".join(lines), control)
    return linearity.read_waveforms(run_dir / f"{name}.txt", nodes)


class SingleTone:
    """Gain, TANK's peak and every rated pair's peak at each single-tone level run so far."""

    def __init__(self, run_dir, header, netlist, code, gain_low):
        self.run_dir, self.header, self.netlist, self.code = run_dir, header, netlist, code
        self.gain_low = gain_low
        self.pairs = rated_pairs(header, netlist)
        self.nodes = sorted({node for pair in self.pairs for node in pair if node != "0"} | {"tank"})
        self.results = {}

    def run(self, dbm):
        dbm = float(dbm)
        self.results[dbm] = self.tone(dbm, F1)

    def tone(self, dbm, freq):
        """Gain, TANK's peak and the pairs' peaks for one tone."""
        name = f"tone_{level_name(dbm).replace('.', 'p')}" + ("" if freq == F1 else f"_{freq / 1e6:.0f}mhz")
        window = 12 / freq
        time, v = run_tones(self.run_dir, self.header, self.netlist, self.code, name, dbm, [freq],
                            SETTLE, window, self.nodes, self.gain_low)
        stop = SETTLE + window
        output = linearity.tone_amplitudes(time, v["tank"], [freq], SETTLE, stop)[0]
        return {
            "gain": linearity.gain_db(output, linearity.source_amplitude(dbm)),
            "tank": linearity.window_peak(time, v["tank"], SETTLE, stop),
            "pairs": linearity.pair_peaks(time, v, self.pairs, SETTLE, stop),
        }

    def step_up(self, done, what):
        """Runs the grid of the mode from its first level in STEP_DB steps until done(grid) holds,
        and returns the grid."""
        grid = []
        level = FIRST_STEP_DBM[self.gain_low]
        while True:
            if level > HIGHEST_DBM[self.gain_low]:
                raise RuntimeError(f"no {what} up to {HIGHEST_DBM[self.gain_low]} dBm")
            self.run(level)
            grid.append(level)
            if done(grid):
                return grid
            level += STEP_DB

    def levels(self):
        return sorted(self.results)

    def gains(self):
        return [self.results[level]["gain"] for level in self.levels()]

    def peaks(self):
        return np.array([list(self.results[level]["pairs"].values()) for level in self.levels()])

    def largest(self, level):
        pairs = self.results[level]["pairs"]
        pair = max(pairs, key=pairs.get)
        return pair, pairs[pair]

    def p1db(self):
        return linearity.p1db_dbm(self.levels(), self.gains(), self.results[REFERENCE_DBM]["gain"])

    def rated_input(self):
        return linearity.rated_input_dbm(self.levels(), self.peaks())

    def compressed(self, level):
        return self.results[REFERENCE_DBM]["gain"] - self.results[level]["gain"] >= 1.0

    def rated(self, level):
        return self.largest(level)[1] >= linearity.RATING_V


def refine(tones, estimate, count):
    """Runs the tone once more at each new estimate, so the crossing lies between close levels."""
    for _ in range(count):
        level = round(estimate(), 2)
        if level in tones.results:
            break
        tones.run(level)


def follower_peak(tones, pairs):
    """The largest peak across a terminal pair of the detector's follower."""
    peaks = [peak for pair, peak in pairs.items() if FOLLOWER in tones.pairs[pair].lower()]
    if not peaks:
        raise RuntimeError(f"no rated pair belongs to {FOLLOWER}")
    return max(peaks)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gain-low", action="store_true", help="run with GAIN_LOW high")
    gain_low = parser.parse_args().gain_low
    run_dir, header, netlist = rf.bench_inputs()
    code = rf.trim_code(run_dir, header, netlist)

    # single tone, stepped until it compresses by 1 dB and some device reaches the rating
    tones = SingleTone(run_dir, header, netlist, code, gain_low)
    tones.run(REFERENCE_DBM)
    grid = tones.step_up(lambda grid: any(map(tones.compressed, grid)) and any(map(tones.rated, grid)),
                         f"1 dB compression or no device at {linearity.RATING_V} V")
    refine(tones, tones.p1db, P1DB_REFINEMENTS)
    refine(tones, tones.rated_input, RATED_REFINEMENTS)
    p1db = tones.p1db()
    rated_input = tones.rated_input()

    # the blocker level across the band, in low gain
    blocker = []
    if gain_low:
        if BLOCKER_DBM not in tones.results:
            tones.run(BLOCKER_DBM)
        blocker = [tones.results[BLOCKER_DBM]] + [tones.tone(BLOCKER_DBM, freq) for freq in BAND_EDGES]

    # two tones
    two_tone_levels = [p1db - backoff for backoff in TWO_TONE_BACKOFF_DB[gain_low]]
    fundamentals, products, two_tone_peaks = [], [], []
    for label, dbm in zip(["low", "high"], two_tone_levels):
        name = f"two_tone_{label}"
        time, v = run_tones(run_dir, header, netlist, code, name, dbm, [F1, F2],
                            TWO_TONE_SETTLE, TWO_TONE_WINDOW, ["tank"], gain_low)
        stop = TWO_TONE_SETTLE + TWO_TONE_WINDOW
        fundamental, product = linearity.two_tone(time, v["tank"], F1, F2, TWO_TONE_SETTLE, stop)
        fundamentals.append(fundamental)
        products.append(product)
        two_tone_peaks.append(linearity.window_peak(time, v["tank"], TWO_TONE_SETTLE, stop))
    slope = linearity.im3_slope(fundamentals, products)

    # levels table
    rows = []
    for level in tones.levels():
        result = tones.results[level]
        (low, high), peak = tones.largest(level)
        rows.append(f"{level:g} {result['gain']:.4f} {result['tank']:.4f} {peak:.4f} "
                    f"{tones.pairs[(low, high)]} {low} {high}")
    (run_dir / "levels.txt").write_text("input_dbm gain_db tank_peak_v device_peak_v device node node\n"
                                        + "\n".join(rows) + "\n")

    print(f"code = {code}")
    print(f"gain_db = {tones.results[REFERENCE_DBM]['gain']:.3f}")
    for level in [REFERENCE_DBM] + grid:
        print(f"tank_peak_v_{level_name(level)} = {tones.results[level]['tank']:.4f}")
        print(f"device_peak_v_{level_name(level)} = {tones.largest(level)[1]:.4f}")
    for label, dbm, peak in zip(["low", "high"], two_tone_levels, two_tone_peaks):
        print(f"two_tone_{label}_dbm = {dbm:.2f}")
        print(f"tank_peak_v_two_tone_{label} = {peak:.4f}")
    print(f"ip1db_dbm = {p1db:.2f}")
    print(f"im3_slope = {slope:.3f}")
    if abs(slope - 3) <= SLOPE_TOLERANCE:
        print(f"iip3_dbm = {linearity.iip3_dbm(two_tone_levels, fundamentals, products):.2f}")
    else:
        print(f"No IIP3: the IM3 product rose {slope:.2f} dB a dB of the fundamental, "
              f"not 3 within {SLOPE_TOLERANCE}.")
    print(f"rated_input_dbm = {rated_input:.2f}")
    for freq, result in zip((F1,) + BAND_EDGES, blocker):
        tag = f"{freq / 1e6:.0f}mhz"
        print(f"blocker_tank_peak_v_{tag} = {result['tank']:.4f}")
        print(f"blocker_device_peak_v_{tag} = {max(result['pairs'].values()):.4f}")
        print(f"blocker_follower_peak_v_{tag} = {follower_peak(tones, result['pairs']):.4f}")
    if blocker:
        highest = max(max(result["tank"], max(result["pairs"].values())) for result in blocker)
        print(f"blocker_peak_v = {highest:.4f}")
    (low, high), _ = tones.largest(min(level for level in tones.levels() if tones.rated(level)))
    print(f"Rated input set by {tones.pairs[(low, high)]}, across {low} and {high}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Gain settling and device voltages when GAIN_LOW changes, at the trim code under a tone."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import linearity as linearity_bench  # noqa: E402
import rf  # noqa: E402
from bronc import linearity, mode_change  # noqa: E402

F_TONE = 2.44e9
MIXER = "XMIX tank vdd 0 ifp ifn 0 mixer_quad"
BANK = ["xlna.b0i", "xlna.b1i", "xlna.b2i", "xlna.b3i", "xlna.bhi"]
MODE_PORT = 15
EDGE = 100e-12
TOLERANCE_DB = 0.5

# step high and back, at the high-gain rated input
FIRST_EDGE = 30e-9
HOLD = 150e-9
# The change to low gain settled in 35 to 66 ns and the way back in 19 to 25 ns over the corners.
HOLD_HIGH = 100e-9
FINAL_WINDOW = 50e-9
REFERENCE_WINDOW = 20e-9

# The step run keeps the linearity bench's 5 ps, because its device peak is read against the
# rated input that the same step found. At 10 ps the peak read 3.7 mV low at tt. The blocker's
# time over 1.6 V moved by 0.4 ns at 10 ps, so its run takes the longer step.
BLOCKER_STEP = 10e-12

# blocker arriving in high gain
BLOCKER_DBM = -10
BLOCKER_START = 10e-9
BLOCKER_TO_EDGE = 100e-9
BLOCKER_AFTER = 60e-9


def instance_line(lines):
    """The IP's instance line with GAIN_LOW on the node gain_low, and its index in lines."""
    index = next(i for i, line in enumerate(lines) if line.upper().startswith("XLNA "))
    fields = lines[index].split()
    if len(fields) != 20 or fields[MODE_PORT] != "off":
        raise RuntimeError(f"GAIN_LOW is not the 15th node of {lines[index]!r}")
    fields[MODE_PORT] = "gain_low"
    return index, " ".join(fields)


def gain_low_source(edges, vdd):
    """PWL of GAIN_LOW, starting low and toggling at each edge."""
    points = ["0 0"]
    level = 0
    for time in edges:
        points.append(f"{time:.6g} {level * vdd:g}")
        level = 1 - level
        points.append(f"{time + EDGE:.6g} {level * vdd:g}")
    return f"VGL gain_low 0 PWL({' '.join(points)})"


def transient(run_dir, header, netlist, code, name, dbm, tone_start, edges, stop, vdd, pairs, step):
    """Waveforms of GAIN_LOW, TANK, the largest device voltage and the bank lines, with each
    pair's peak over the run."""
    lines = rf.lna_at_code(header, netlist, code, 1, MIXER)
    index, lines[index] = instance_line(lines)
    lines += [
        f"VS src 0 SIN(0 {linearity.source_amplitude(dbm)} {F_TONE} {tone_start})",
        "RS src rfin 50",
        gain_low_source(edges, vdd),
        # Against the configuration's reltol of 1e-4 at ss_cold, the settling and over-rating times
        # were equal and the gains and peaks within 1 mV and 0.01 dB, but for the blocker's peak
        # (5 mV), in three quarters of the time.
        ".options method=gear reltol=1e-3",
    ]

    # The device peaks and their envelope are taken inside ngspice, so that eight waveforms
    # leave it in place of the hundred-odd nodes of the device pairs.
    nodes = sorted({node for pair in pairs for node in pair if node != "0"} | {"tank", "gain_low"} | set(BANK))
    envelope, peaks = mode_change.envelope_expression(list(pairs))
    names = ["gain_low", "tank", "worst"] + BANK
    vectors = " ".join(name if name == "worst" else f"v({name})" for name in names)
    control = [
        "save " + " ".join(f"v({node})" for node in nodes),
        f"tran {step} {stop} 0 {step}",
        *envelope,
        *("print " + " ".join(peaks[start:start + 20]) for start in range(0, len(peaks), 20)),
        f"wrdata {name}.txt {vectors}",
    ]
    out = rf.run_deck(run_dir, name, f"mode change, code {code}, {name}", "\n".join(lines), "\n".join(control))
    printed = rf.printed(out, peaks)
    time, v = linearity.read_waveforms(run_dir / f"{name}.txt", names)
    return time, v, dict(zip(pairs, (printed[peak] for peak in peaks)))


def rated_input_high(run_dir, header, netlist, code):
    """The linearity bench's rated input in high gain, stepped until a device reaches the rating
    and refined once."""
    tones = linearity_bench.SingleTone(run_dir, header, netlist, code, False)
    tones.step_up(lambda grid: tones.rated(grid[-1]), f"device at {linearity.RATING_V} V")
    linearity_bench.refine(tones, tones.rated_input, linearity_bench.RATED_REFINEMENTS)
    return tones.rated_input()


def settle(time, v, source, edge_time, next_edge):
    ends, gains = mode_change.cycle_gains(time, v["tank"], F_TONE, edge_time, next_edge, source)
    return mode_change.settling_time(ends, gains, edge_time, next_edge - FINAL_WINDOW, TOLERANCE_DB)


def main():
    run_dir, header, netlist = rf.bench_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = rf.trim_code(run_dir, header, netlist)

    lines = rf.lna_at_code(header, netlist, code, 1, MIXER)
    pairs = linearity_bench.rated_pairs(header, netlist, instance_line(lines)[1])
    rated_dbm = rated_input_high(run_dir, header, netlist, code)

    # GAIN_LOW high and back at the rated input
    edges = [FIRST_EDGE, FIRST_EDGE + HOLD]
    stop = FIRST_EDGE + HOLD + HOLD_HIGH
    time, v, peaks = transient(run_dir, header, netlist, code, "step", rated_dbm, 0, edges, stop, vdd, pairs,
                               linearity_bench.STEP)
    source = linearity.source_amplitude(rated_dbm)
    rise = mode_change.edge(time, v["gain_low"], vdd / 2, 0, rising=True)
    fall = mode_change.edge(time, v["gain_low"], vdd / 2, rise, rising=False)
    to_low, gain_low = settle(time, v, source, rise, fall)
    to_high, gain_high = settle(time, v, source, fall, time[-1])
    reference = (rise - REFERENCE_WINDOW, rise)
    bank = max(mode_change.largest_move(time, v[line], *reference, F_TONE) for line in BANK)
    bank_peak = max(mode_change.largest_move(time, v[line], *reference) for line in BANK)
    low, high = max(peaks, key=peaks.get)

    # blocker in high gain, GAIN_LOW after it
    blocker_edge = BLOCKER_START + BLOCKER_TO_EDGE
    time_b, v_b, peaks_b = transient(run_dir, header, netlist, code, "blocker", BLOCKER_DBM, BLOCKER_START,
                                     [blocker_edge], blocker_edge + BLOCKER_AFTER, vdd, pairs, BLOCKER_STEP)
    tank_over = mode_change.time_over(time_b, v_b["tank"], linearity.RATING_V)
    device_over = mode_change.time_over(time_b, v_b["worst"], linearity.RATING_V)
    low_b, high_b = max(peaks_b, key=peaks_b.get)

    print(f"code = {code}")
    print(f"rated_input_high_dbm = {rated_dbm:.2f}")
    print(f"gain_high_db = {gain_high:.3f}")
    print(f"gain_low_db = {gain_low:.3f}")
    print(f"settle_high_to_low_ns = {to_low * 1e9:.2f}")
    print(f"settle_low_to_high_ns = {to_high * 1e9:.2f}")
    print(f"settle_ns = {max(to_low, to_high) * 1e9:.2f}")
    print(f"peak_device_v = {peaks[(low, high)]:.4f}")
    print(f"Largest device voltage across {low} and {high}, {pairs[(low, high)]}.")
    print(f"tank_peak_v = {np.max(v['tank']):.4f}")
    print(f"bank_moved_mv = {bank * 1e3:.3f}")
    print(f"bank_peak_mv = {bank_peak * 1e3:.3f}")
    print(f"blocker_dbm = {BLOCKER_DBM}")
    print(f"tank_over_rating_ns = {tank_over * 1e9:.2f}")
    print(f"device_over_rating_ns = {device_over * 1e9:.2f}")
    print(f"blocker_peak_device_v = {peaks_b[(low_b, high_b)]:.4f}")
    print(f"Largest device voltage under the blocker across {low_b} and {high_b}, {pairs[(low_b, high_b)]}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())

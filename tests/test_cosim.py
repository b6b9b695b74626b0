import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bronc.measure import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
VVP = ROOT / "build" / "rtl" / "cal_ctrl_cosim.vvp"
VDD = 1.2
RELEASE = 100e-9
OUTPUTS = ["b3", "b2", "b1", "b0", "bh", "det_en", "det_rst", "smp_a", "smp_b",
           "comp_clk", "tone_req", "tone_hi", "cal_done", "gain_low"]
SYNC_EDGES = 2
SEQUENCE_CYCLES = 36
PERIOD = 50e-9
GAIN_LOW_FALL = 2.20e-6
GAIN_LOW_RISE = 2.35e-6

DECK = """cal_ctrl d_cosim check
.param vdd={vdd}
.include cal_ctrl_cosim.inc

* 20 MHz clock, rising edges at 10 ns + k 50 ns
vclk clk 0 pulse(0 {{vdd}} 10n 1n 1n 24n 50n)
vrst rst_n 0 pwl(0 0 {release} 0 {release_end} {{vdd}})

* the radio asks for low gain from the start, then drops the request for 150 ns
vgain radio_gain_low 0 pwl(0 {{vdd}} {gain_fall} {{vdd}} {gain_fall_end} 0 {gain_rise} 0 {gain_rise_end} {{vdd}})

* ideal comparator: VA > VB while the bank code is above the balance
bcomp comp_out 0 v = {{vdd}} * u(8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0) - {threshold}*{{vdd}})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 2.5u
wrdata waves.txt {vectors}
.endc
.end
"""


def build_image():
    """Build the Icarus image through make, as the flow does; a missing iverilog fails here."""
    result = subprocess.run(["make", "-s", "-C", str(ROOT), str(VVP.relative_to(ROOT))],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert VVP.is_file()


def rising_edges(t, v, threshold=VDD / 2):
    above = v >= threshold
    index = np.flatnonzero(~above[:-1] & above[1:]) + 1
    return t[index - 1] + (threshold - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1])


def falling_edges(t, v, threshold=VDD / 2):
    return rising_edges(t, -v, -threshold)


def run_cosim(folder, balance):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    build_image()

    # ngspice lowercases the netlist, the image's path too, so the deck reaches the project
    # through a lowercase link in its own folder, as the bench runner does
    (folder / "root").symlink_to(ROOT)
    include = (ROOT / "benches" / "cal_ctrl_cosim.inc").read_text().replace("$ROOT", "root")
    (folder / "cal_ctrl_cosim.inc").write_text(include)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    vectors = " ".join(f"v({name})" for name in ["clk", "rst_n"] + OUTPUTS)
    deck = DECK.format(vdd=VDD, release=RELEASE, release_end=RELEASE + 1e-9,
                       gain_fall=GAIN_LOW_FALL, gain_fall_end=GAIN_LOW_FALL + 1e-9,
                       gain_rise=GAIN_LOW_RISE, gain_rise_end=GAIN_LOW_RISE + 1e-9,
                       threshold=balance + 0.5, vectors=vectors)
    (folder / "deck.sp").write_text(deck)

    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]

    data = read_wrdata(folder / "waves.txt", 3 + len(OUTPUTS))
    return data[:, 0], dict(zip(["clk", "rst_n"] + OUTPUTS, data[:, 1:].T))


@pytest.mark.parametrize("balance", [9, 6, 0, 15])
def test_cosim_calibration(tmp_path, balance):
    t, v = run_cosim(tmp_path, balance)

    # all outputs low in reset
    before = t < RELEASE
    for name in OUTPUTS:
        assert np.max(v[name][before]) < 0.05 * VDD, name

    # cycle count to cal_done
    done = rising_edges(t, v["cal_done"])
    assert len(done) == 1
    t_done = done[0]
    clocks = rising_edges(t, v["clk"])
    assert np.count_nonzero((clocks > RELEASE) & (clocks < t_done)) == SYNC_EDGES + SEQUENCE_CYCLES

    # comparator clock timing
    decisions = rising_edges(t, v["comp_clk"])
    assert len(decisions) == 4
    smp_b_open = falling_edges(t, v["smp_b"])
    comp_clk_low = falling_edges(t, v["comp_clk"])
    for rise, fall in zip(decisions, comp_clk_low):
        assert rise - smp_b_open[smp_b_open < rise].max() == pytest.approx(25e-9, abs=1e-9)
        assert np.min(np.abs(clocks - fall)) < 1e-9

    # final state
    high = {name: values[-1] > 0.5 * VDD for name, values in v.items()}
    code = 8 * high["b3"] + 4 * high["b2"] + 2 * high["b1"] + high["b0"]
    assert code == balance
    assert high["bh"] and high["cal_done"]
    assert not (high["det_en"] or high["tone_req"] or high["comp_clk"] or high["smp_a"] or high["smp_b"])

    # quiet after cal_done, but for the gain step
    after = t > t_done + 2e-9
    assert t[-1] - t_done > 10 * 50e-9
    for name in OUTPUTS:
        if name != "gain_low":
            assert np.ptp(v[name][after]) < 0.01 * VDD, name

    # gain step: high gain until cal_done although the radio asks for low gain, then one clock
    # later low gain, and each change of the request within two clocks
    assert np.max(v["gain_low"][t < t_done + 2e-9]) < 0.05 * VDD
    gain_rises = rising_edges(t, v["gain_low"])
    gain_falls = falling_edges(t, v["gain_low"])
    assert len(gain_rises) == 2 and len(gain_falls) == 1
    assert gain_rises[0] - t_done == pytest.approx(PERIOD, abs=1e-9)
    assert 0 < gain_falls[0] - GAIN_LOW_FALL < 2 * PERIOD + 2e-9
    assert 0 < gain_rises[1] - GAIN_LOW_RISE < 2 * PERIOD + 2e-9


def test_icarus_bench(tmp_path):
    image = tmp_path / "cal_ctrl_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image),
         str(ROOT / "rtl" / "cal_ctrl.sv"), str(ROOT / "tests" / "cal_ctrl_tb.sv")],
        capture_output=True, text=True, timeout=120)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout, run.stdout
    assert "PASS" in run.stdout, run.stdout

"""NF of a matched resistive pad from .noise: at 290 K it equals the pad's loss."""
import shutil
import subprocess

import numpy as np
import pytest

from bronc import measure

RS = 50.0
SHUNT = 150.48
SERIES = 37.35

# The pad sits at 290 K (.temp 16.85), and dtemp lifts the source alone. The load is
# noiseless because it stands for the next stage.
DECK = """6 dB pi pad with its source at {source_k:.2f} K
.temp 16.85
vs src 0 dc 0 ac 1
rs src in {rs} dtemp={dtemp}
r1 in 0 {shunt}
r2 in out {series}
r3 out 0 {shunt}
rl out 0 {rs} noisy=0

.control
noise v(out) vs lin 1 1e9 1e9 1
setplot noise1
print onoise_spectrum onoise_rs
.endc
.end
"""


def pad_loss_db():
    """Loss from the source's available power to the pad's available output power."""
    thevenin = SHUNT / (RS + SHUNT)
    z_in = RS * SHUNT / (RS + SHUNT)
    open_circuit = thevenin * SHUNT / (z_in + SERIES + SHUNT)
    z_out = SHUNT * (z_in + SERIES) / (SHUNT + z_in + SERIES)
    return -10 * np.log10(open_circuit**2 * RS / z_out)


def simulate(folder, dtemp):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = DECK.format(source_k=290.0 + dtemp, rs=RS, dtemp=dtemp, shunt=SHUNT, series=SERIES)
    (folder / "pad.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    values = {}
    for line in result.stdout.splitlines():
        name, sign, value = line.partition("=")
        if sign and name.strip() in ("onoise_spectrum", "onoise_rs"):
            values[name.strip()] = float(value)
    assert set(values) == {"onoise_spectrum", "onoise_rs"}, result.stdout
    return values["onoise_spectrum"] ** 2, values["onoise_rs"] ** 2


def test_pad_loss_is_near_6_db():
    assert pad_loss_db() == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("dtemp", [0.0, 27.0])
def test_pad_nf_equals_its_loss(tmp_path, dtemp):
    total, source = simulate(tmp_path, dtemp)
    assert measure.noise_figure_db(total, source, 290.0 + dtemp) == pytest.approx(pad_loss_db(), abs=0.01)


def test_source_temperature_matters(tmp_path):
    # the hot source's share read as if at 290 K gives a figure low by about 0.3 dB
    total, source = simulate(tmp_path, 27.0)
    assert measure.noise_figure_db(total, source, 290.0) < pad_loss_db() - 0.2

"""Small-tone gains after calibration, from the tank waveform of the calibration deck."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bronc import measure  # noqa: E402

TONE_V = 0.002          # -50 dBm available, peak open-circuit
WINDOW = (2.05e-6, 2.10e-6)   # two periods of the 40 MHz tone spacing
IMAGE = ROOT / "build" / "rtl" / "cal_ctrl_cosim.vvp"


def stale_image():
    """The deck loads whatever image make left, so one older than the RTL voids the run."""
    if not IMAGE.is_file():
        return f"{IMAGE} is missing"
    newest = max(source.stat().st_mtime for source in (ROOT / "rtl").glob("*.sv"))
    if IMAGE.stat().st_mtime < newest:
        return f"{IMAGE} is older than rtl/, run make"
    return None


def main():
    problem = stale_image()
    if problem:
        print(problem, file=sys.stderr)
        return 1
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "tank.txt", 2)
    time, tank = data[:, 0], data[:, 1]
    gains = {}
    for freq in (2.40e9, 2.44e9, 2.48e9):
        amplitude = measure.tone_amplitude(time, tank, freq, *WINDOW)
        gains[freq] = 20 * np.log10(amplitude / TONE_V)
    print(f"gain_db = {gains[2.44e9]:.3f}")
    print(f"gain_240_db = {gains[2.40e9]:.3f}")
    print(f"gain_248_db = {gains[2.48e9]:.3f}")
    print(f"band_edge_diff_db = {measure.band_edge_diff_db(gains[2.40e9], gains[2.48e9]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Types out the made-up wrdata files of the linearity tests: TANK and the detector input under one tone."""
from pathlib import Path

import numpy as np

F1 = 2.44e9
STEP = 5e-12
STOP = 2e-9


def row(values):
    return "".join(f"{value: .8e} " for value in values)


def main():
    here = Path(__file__).parent
    time = np.arange(round(STOP / STEP) + 1) * STEP
    tank = 1.2 + 0.3 * np.cos(2 * np.pi * F1 * time)
    din = -0.29 * np.cos(2 * np.pi * F1 * time)
    rows = [row([t, v, t, d]) for t, v, d in zip(time, tank, din)]
    (here / "linearity_waveforms.txt").write_text("\n".join(rows) + "\n")

    # the second time column slips by half a step from the 101st row on
    slipped = [row([t, v, t + (STEP / 2 if index >= 100 else 0), d])
               for index, (t, v, d) in enumerate(zip(time, tank, din))]
    (here / "linearity_time_mismatch.txt").write_text("\n".join(slipped) + "\n")

    # a file cut off in the middle of its last row
    (here / "linearity_cut_row.txt").write_text("\n".join(rows[:200]) + "\n" + rows[200][:40] + "\n")


if __name__ == "__main__":
    main()

"""Gain at 2.44 GHz at the trim code, with the mixer quad's LO running."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rf  # noqa: E402
from bronc import measure  # noqa: E402

F_LO = 2.44e9
TONE_V = 0.002          # -50 dBm available, peak open-circuit
LO_EDGE = 40e-12
SETTLE = 12e-9
WINDOW = 24 / F_LO      # whole cycles of the LO and the tone
STEP = 2e-12


def circuit(header, netlist, code, tone_v, tone_phase_deg):
    period = 1 / F_LO
    width = period / 2 - LO_EDGE
    lines = rf.lna_at_code(header, netlist, code, 1, "XMIX tank lop lon ifp ifn 0 mixer_quad")
    lines += [
        f"VLOP lop_src 0 PULSE(0 {{vdd}} 0 {LO_EDGE} {LO_EDGE} {width} {period})",
        f"VLON lon_src 0 PULSE({{vdd}} 0 0 {LO_EDGE} {LO_EDGE} {width} {period})",
        "RLOP lop_src lop 50",
        "RLON lon_src lon 50",
        f"VS src 0 SIN(0 {tone_v} {F_LO} 0 0 {tone_phase_deg})",
        "RS src rfin 50",
        ".options method=gear",
    ]
    return "\n".join(lines)


def tank_phasor(run_dir, header, netlist, code, tone_v, tone_phase_deg, name):
    body = circuit(header, netlist, code, tone_v, tone_phase_deg)
    stop = SETTLE + WINDOW
    control = "\n".join([
        "save v(tank)",
        f"tran {STEP} {stop} 0 {STEP}",
        f"wrdata {name}.txt v(tank)",
    ])
    rf.run_deck(run_dir, name, f"gain_lo transient, code {code}, {name}", body, control)
    data = measure.read_wrdata(run_dir / f"{name}.txt", 2)
    return measure.tone_phasor(data[:, 0], data[:, 1], F_LO, SETTLE, SETTLE + WINDOW)


def main():
    run_dir, header, netlist = rf.bench_inputs()
    code = rf.trim_code(run_dir, header, netlist)

    # The LO leaks onto TANK at the tone's frequency, so each tone's share is the difference
    # from a run on the same LO without the tone.
    leak = tank_phasor(run_dir, header, netlist, code, 0, 0, "leak")

    # A tone on the LO's frequency sees a load that depends on its phase to the LO, so two
    # phases 90 degrees apart give the gain for every phase.
    sources, responses = [], []
    for phase in (0, 90):
        tone = tank_phasor(run_dir, header, netlist, code, TONE_V, phase, f"tone{phase}")
        sources.append(TONE_V * np.exp(1j * np.radians(phase - 90)))
        responses.append(tone - leak)
    common, conjugate = measure.phase_gains(sources, responses)

    print(f"code = {code}")
    print(f"gain_db = {20 * np.log10(abs(common) - abs(conjugate)):.3f}")
    print(f"gain_best_db = {20 * np.log10(abs(common) + abs(conjugate)):.3f}")
    print(f"gain_off_lo_db = {20 * np.log10(abs(common)):.3f}")
    print(f"lo_leak_uv = {1e6 * abs(leak):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

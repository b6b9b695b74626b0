"""Model bench: fit the model to one corner or mismatch sample, calibrate it, compare its gain."""
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import rf  # noqa: E402
from bronc import measure, model  # noqa: E402

FIT_SETTINGS = [(0, 0), (1, 0), (2, 0), (4, 0), (8, 0), (15, 0), (0, 1)]
FIT_SWEEP = "lin 8 2.1e9 2.8e9"
NOISE_SETTING = (7, 1)
# The model needs the offsets to about 0.1 mV, or 0.006 dB. Trapezoidal steps of 50 ps stayed within
# 0.005 mV of the deck's own 10 ps gear steps at tt, at ss_cold and in a mismatch sample, in a
# quarter of the CPU time. Gear at 50 ps moved that sample by 0.03 mV, and at 100 ps with a looser
# reltol by 0.64 mV.
DETECTOR_STEP = {".csparam tmax=10p": ".csparam tmax=50p", ".options method=gear": ".options method=trap"}
SWEEP_FREQS = np.linspace(2.0e9, 2.9e9, 91)


def deck_from_bench(bench, header, netlist, replacements):
    """A bench deck of ours with the run's models and cells, and some of its lines rewritten."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include benches/", f".include {ROOT / 'benches'}/")
    for old, new in replacements.items():
        if body.count(old) != 1:
            raise RuntimeError(f"benches/{bench} does not hold the line {old!r} once")
        body = body.replace(old, new)
    return lines[0], f".include {header}\n.include {netlist}\n{body.split('.control')[0]}", \
        body.split(".control", 1)[1].rsplit(".endc", 1)[0]


def detector(run_dir, header, netlist):
    title, body, control = deck_from_bench("detector_offset.spice", header, netlist, DETECTOR_STEP)
    out = rf.run_deck(run_dir, "detector", title, body, control)
    return rf.printed(out, ["offset_before_clock_mv", "slope_b_mv_per_db", "coupling", "va_v", "vb_v"])


def comparator(run_dir, header, netlist, common_mode):
    title, body, control = deck_from_bench("comparator_offset.spice", header, netlist, {
        ".csparam low_cm=0.20": f".csparam low_cm={common_mode:.4f}",
        ".csparam sides=2": ".csparam sides=1",
        ".csparam steps=12": ".csparam steps=10",
    })
    out = rf.run_deck(run_dir, "comparator", title, body, control)
    figures = rf.printed(out, ["offset_low_mv", "undecided"])
    if figures["undecided"]:
        raise RuntimeError("the comparator's trip-point search did not decide")
    return figures["offset_low_mv"]


def lna_runs(run_dir, header, netlist, vdd, low=False):
    """AC at the fit's codes, every code with BH closed at the band edges, and one noise point,
    in one gain mode."""
    code, half = NOISE_SETTING
    mode, prefix = ("low", "low_") if low else ("high", "")
    lines = rf.lna_at_code(header, netlist, code, half, "XMIX tank vdd 0 ifp ifn 0 mixer_quad", gain_low=low)
    lines += ["VS src 0 dc 0 ac 1", "RS src rfin 50"]
    sources = rf.contributors(netlist)
    names = ["onoise_spectrum", "onoise_rs"] + [vector for vectors in sources.values() for vector in vectors]

    def setting(code, half):
        bits = list(model.bits_of(code)) + [half]
        return [f"alter V{name} dc = {vdd * bit}" for name, bit in zip(["B0", "B1", "B2", "B3", "BH"], bits)]

    control = [f"noise v(tank) VS lin 1 {model.F_CENTRE} {model.F_CENTRE} 1", "setplot noise1",
               "print " + " ".join(names), "destroy all"]
    for code, half in FIT_SETTINGS:
        control += setting(code, half) + [
            f"ac {FIT_SWEEP}", "let zin = v(rfin)/(-i(VS))",
            f"wrdata fit_{prefix}{code}_{half}.txt v(tank) zin", "destroy all"]
    for code in range(model.CODES):
        control += setting(code, 1) + [
            f"ac lin 3 {model.F_LOW} {model.F_HIGH}", f"wrdata check_{prefix}{code}.txt v(tank)", "destroy all"]
    out = rf.run_deck(run_dir, f"lna_{mode}" if low else "lna",
                      f"model fit in {mode} gain: AC at the fit's codes, every code with BH, one noise point",
                      "\n".join(lines), "\n".join(control))

    noise = rf.printed(out, names)
    outputs = {key: sum(noise[vector] ** 2 for vector in vectors) for key, vectors in sources.items()}
    outputs = {"lg": outputs["lg"], "bias": outputs["rb"], "m1": outputs["m1"],
               "source": noise["onoise_rs"] ** 2, "total": noise["onoise_spectrum"] ** 2}

    fits = []
    zin = []
    for code, half in FIT_SETTINGS:
        data = measure.read_wrdata(run_dir / f"fit_{prefix}{code}_{half}.txt", 6)
        fits.append((code, half, data[:, 0], data[:, 1] + 1j * data[:, 2]))
        zin.append((data[:, 0], data[:, 4] + 1j * data[:, 5]))
    checks = np.array([measure.read_wrdata(run_dir / f"check_{prefix}{code}.txt", 3) for code in range(model.CODES)])
    check_db = 20 * np.log10(np.abs(checks[:, :, 1] + 1j * checks[:, :, 2]))
    return fits, zin, outputs, check_db


def fitted_lna(run_dir, header, netlist, vdd, temp):
    """The model of this corner or sample, with its fit residual and parameters, and the
    transistors' gains at every code with BH closed."""
    fits, zin, outputs, check_db = lna_runs(run_dir, header, netlist, vdd)
    freqs = np.concatenate([f for f, _ in zin])
    match = model.fit_match(freqs, np.concatenate([z for _, z in zin]))
    lna, fit_residual_db, params = model.fit_lna(match, model.inductors(), fits)
    model.fit_noise(lna, model.F_CENTRE, *NOISE_SETTING, temp, outputs)
    params["match_c_ff"] = match.c * 1e15
    params["residual_db"] = fit_residual_db
    return lna, params, check_db


def fitted_step(run_dir, header, netlist, vdd, temp, lna):
    """The low-gain step fitted onto lna, with its residual and parameters, the transistors' gains
    in low gain at every code with BH closed and their NF at the noise point."""
    fits, zin, outputs, check_db = lna_runs(run_dir, header, netlist, vdd, low=True)
    _, residual_db, params = model.fit_step(lna, model.inductors(), fits, zin)
    params["residual_db"] = residual_db
    nf_db = measure.noise_figure_db(outputs["total"], outputs["source"], temp)
    return params, check_db, nf_db


def environment():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    rf.spice_init(run_dir)
    return (run_dir, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]) + 273.15)


def main():
    run_dir, header, netlist, vdd, temp = environment()

    # offsets on this sample's transistors
    held = detector(run_dir, header, netlist)
    common_mode = (held["va_v"] + held["vb_v"]) / 2
    comparator_mv = comparator(run_dir, header, netlist, common_mode)
    loop = model.Loop(held["slope_b_mv_per_db"], held["offset_before_clock_mv"], comparator_mv, held["coupling"])

    lna, params, check_db = fitted_lna(run_dir, header, netlist, vdd, temp)

    # Mismatch samples feed only the band-edge row of high gain, so they skip the low-gain runs.
    nominal = not os.environ.get("SIGNOFF_SEED")
    if nominal:
        low_params, check_low_db, transistor_nf_low_db = fitted_step(run_dir, header, netlist, vdd, temp, lna)

    # calibration, and the transistors at its code and at every code
    code, trials = model.calibrate(lna, loop)
    model_db = lna.gain_db(model.F_CENTRE, code, 1)
    transistor_db = check_db[code, 1]
    model_all = np.array([lna.gain_db(model.F_CENTRE, c, 1) for c in range(model.CODES)])

    # model sweeps, and both views with BH closed
    np.savetxt(run_dir / "sweep.txt", model.sweep(lna, SWEEP_FREQS), fmt="%.6g",
               header="code bh freq_hz gain_db nf_db", comments="")
    np.savetxt(run_dir / "edges.txt",
               np.column_stack([np.arange(model.CODES), model.band_edge_table(lna)[:, 1, :], check_db[:, [0, 2]]]),
               fmt="%.6g", header="code model_240_db model_248_db transistor_240_db transistor_248_db", comments="")

    for name, value in params.items():
        print(f"fit_{name} = {value:.5g}")
    for trial, difference, above in trials:
        print(f"trial_{trial}_va_minus_vb_mv = {difference:.3f}")
    print(f"comparator_offset_mv = {comparator_mv:.4f}")
    print(f"detector_offset_mv = {loop.detector_mv:.4f}")
    print(f"detector_slope_mv_per_db = {loop.slope_mv_per_db:.3f}")
    print(f"coupling = {loop.coupling:.4f}")
    print(f"code = {code}")
    print(f"model_gain_db = {model_db:.3f}")
    print(f"transistor_gain_db = {transistor_db:.3f}")
    print(f"gain_error_calibrated_db = {abs(model_db - transistor_db):.3f}")
    print(f"gain_error_db = {np.max(np.abs(model_all - check_db[:, 1])):.3f}")
    print(f"nf_db = {lna.nf_db(model.F_CENTRE, code, 1):.3f}")
    print(f"band_edge_diff_db = {model.band_edge_diff_db(lna, code):.3f}")
    print(f"transistor_band_edge_diff_db = {abs(check_db[code, 0] - check_db[code, 2]):.3f}")
    print(f"cal_time_us = {model.cal_time_us():.3f}")

    if not nominal:
        return 0

    # low gain at the code that high gain calibrated to
    model_low = np.array([lna.gain_db(model.F_CENTRE, c, 1, low=True) for c in range(model.CODES)])
    np.savetxt(run_dir / "sweep_low.txt", model.sweep(lna, SWEEP_FREQS, low=True), fmt="%.6g",
               header="code bh freq_hz gain_db nf_db", comments="")
    for name, value in low_params.items():
        print(f"fit_low_{name} = {value:.5g}")
    print(f"low_gain_db = {model_low[code]:.3f}")
    print(f"transistor_low_gain_db = {check_low_db[code, 1]:.3f}")
    print(f"model_gain_low_db = {np.max(np.abs(model_low - check_low_db[:, 1])):.3f}")
    print(f"band_edge_diff_low_db = {model.band_edge_diff_db(lna, code, low=True):.3f}")
    print(f"transistor_band_edge_diff_low_db = {abs(check_low_db[code, 0] - check_low_db[code, 2]):.3f}")
    print(f"nf_low_db = {lna.nf_db(model.F_CENTRE, *NOISE_SETTING, low=True):.3f}")
    print(f"transistor_nf_low_db = {transistor_nf_low_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

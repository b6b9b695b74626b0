import shutil
from pathlib import Path

import numpy as np
import pytest

from bronc import measure, plots

CASES = Path(__file__).parent / "cases"


def search_files(folder, codes=range(16)):
    folder.mkdir(parents=True, exist_ok=True)
    for code in codes:
        rows = [(2.40e9, 20 + 0.1 * code), (2.44e9, 30.0), (2.48e9, 21 - 0.1 * code)]
        (folder / f"search{code}.txt").write_text("".join(f" {f:.8e}  {g:.8e} \n" for f, g in rows))


def rf_corner(folder):
    search_files(folder)
    shutil.copy(CASES / "plots_curves.txt", folder / "curves.txt")
    shutil.copy(CASES / "plots_command.log", folder / "command.log")
    shutil.copy(CASES / "plots_cells_extracted.spice", folder / "cells.spice")
    freqs = np.array([0.5e9, 2.44e9, 10e9])
    s = np.tile(np.array([[0.1, 0.5], [0.5, 0.1]], dtype=complex), (3, 1, 1))
    measure.write_s2p(folder / "bronc.s2p", freqs, s)


def calibration_corner(folder):
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_waveform.txt", folder / "waveform.txt")
    shutil.copy(CASES / "plots_cells_extracted.spice", folder / "cells.spice")


def model_corner(run, corner, samples=2):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    codes = np.arange(16)
    edges = np.column_stack([codes, 21 + 0.1 * codes, 22 - 0.1 * codes, 21.05 + 0.1 * codes, 21.95 - 0.1 * codes])
    np.savetxt(folder / "edges.txt", edges, header="code model_240_db model_248_db transistor_240_db transistor_248_db",
               comments="")
    shutil.copy(CASES / "plots_model_command.log", folder / "command.log")
    shutil.copy(CASES / "plots_cells_extracted.spice", folder / "cells.spice")
    for sample in range(1, samples + 1):
        folder = run / "spec" / "model" / f"{corner}_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "plots_model_command.log", folder / "command.log")


# Readers

def test_curves_known_values():
    freqs, gain, nf = plots.read_curves(CASES / "plots_curves.txt")
    assert freqs == pytest.approx([2.0e9, 2.45e9, 2.9e9])
    assert gain[1] == pytest.approx(21.9154)
    assert nf[1] == pytest.approx(1.8769)


def test_curves_must_rise(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_text("frequency_hz gain_db nf_db\n2.9e9 15 2\n2.0e9 16 2\n")
    with pytest.raises(ValueError):
        plots.read_curves(path)


def test_missing_curves_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_curves(tmp_path / "curves.txt")


def test_search_reads_both_band_edges_by_code(tmp_path):
    search_files(tmp_path)
    gains = plots.read_search(tmp_path)
    assert gains.shape == (16, 2)
    assert gains[6] == pytest.approx([20.6, 20.4])
    assert gains[15] == pytest.approx([21.5, 19.5])


def test_search_missing_code_fails(tmp_path):
    search_files(tmp_path, range(15))
    with pytest.raises(FileNotFoundError, match="search15"):
        plots.read_search(tmp_path)


def test_search_without_upper_edge_fails(tmp_path):
    search_files(tmp_path)
    (tmp_path / "search3.txt").write_text(" 2.40e9 20.0\n 2.44e9 21.0\n")
    with pytest.raises(ValueError, match="2.48"):
        plots.read_search(tmp_path)


def test_two_port_s11_and_k(tmp_path):
    # S11 = S22 = 0.1, S12 = S21 = 0.5: D = -0.24, K = (1 - 0.01 - 0.01 + 0.0576) / 0.5 = 2.0752
    rf_corner(tmp_path)
    freqs, s11_db, k = plots.read_two_port(tmp_path / "bronc.s2p")
    assert freqs == pytest.approx([0.5e9, 2.44e9, 10e9])
    assert s11_db == pytest.approx([-20.0] * 3)
    assert k == pytest.approx([2.0752] * 3)


def test_printed_figures():
    values = plots.read_printed(CASES / "plots_command.log")
    assert values["code"] == 6
    assert values["nf_db"] == pytest.approx(1.879)
    assert values["search_6_diff_db"] == pytest.approx(-0.2204)


def test_printed_without_figures_fails(tmp_path):
    (tmp_path / "command.log").write_text("Note: nothing here\n")
    with pytest.raises(ValueError):
        plots.read_printed(tmp_path / "command.log")


def test_waveform_columns_by_name():
    wave = plots.read_waveform(CASES / "plots_waveform.txt")
    assert wave["time"][-1] == pytest.approx(10e-9)
    assert wave["va"][0] == pytest.approx(0.200)
    assert wave["vb"][0] == pytest.approx(0.210)


def test_waveform_with_other_columns_fails(tmp_path):
    path = tmp_path / "waveform.txt"
    lines = (CASES / "plots_waveform.txt").read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("va", "vx")] + lines[1:]) + "\n")
    with pytest.raises(ValueError, match="columns"):
        plots.read_waveform(path)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.read_waveform(tmp_path / "waveform.txt")


# Logic levels

def test_bank_code_weights_and_half_unit():
    wave = plots.read_waveform(CASES / "plots_waveform.txt")
    assert plots.bank_code(wave, 0.6) == pytest.approx([0, 8, 0, 6, 6.5, 6.5])


def test_rising_edges_only():
    wave = plots.read_waveform(CASES / "plots_waveform.txt")
    edges = plots.rising_edges(wave["time"], wave["comp_clk"], 0.6)
    assert edges == pytest.approx([2e-9 + 2e-9 / 3, 7e-9])


def test_logic_threshold_from_supply():
    wave = plots.read_waveform(CASES / "plots_waveform.txt")
    assert plots.logic_threshold(wave) == pytest.approx(0.6)
    for name in plots.LOGIC_COLUMNS:
        wave[name] = np.zeros_like(wave[name])
    with pytest.raises(ValueError):
        plots.logic_threshold(wave)


# Run folders and captions

def test_core_view(tmp_path):
    shutil.copy(CASES / "plots_cells_extracted.spice", tmp_path / "cells.spice")
    assert plots.core_view(tmp_path) == "extracted core"
    shutil.copy(CASES / "plots_cells_schematic.spice", tmp_path / "cells.spice")
    assert plots.core_view(tmp_path) == "schematic"
    (tmp_path / "cells.spice").write_text("* bias\n")
    with pytest.raises(ValueError):
        plots.core_view(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(FileNotFoundError):
        plots.core_view(tmp_path)


def test_corner_order(tmp_path):
    for name in ["ff_cold", "crossing", "tt"]:
        (tmp_path / "spec" / "rf" / name).mkdir(parents=True)
    assert list(plots.corner_folders(tmp_path, "rf")) == ["tt", "ff_cold", "crossing"]


def test_source_names_run_kind(tmp_path):
    rf_corner(tmp_path / "spec" / "rf" / "tt")
    folders = plots.corner_folders(tmp_path, "rf")
    assert plots.source_line(tmp_path, "rf", folders).startswith("rf bench at tt, signoff sim ")
    (tmp_path / "report.json").write_text("{}\n")
    line = plots.source_line(tmp_path, "rf", folders)
    assert "signoff run" in line and line.endswith("extracted core")


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no run folder"):
        plots.load_rf(tmp_path / "nothing")
    (tmp_path / "spec").mkdir()
    with pytest.raises(FileNotFoundError, match="no rf bench"):
        plots.load_rf(tmp_path)


def test_rf_needs_the_trim_code(tmp_path):
    folder = tmp_path / "spec" / "rf" / "tt"
    rf_corner(folder)
    (folder / "command.log").write_text("nf_db = 1.879\n")
    with pytest.raises(ValueError, match="trim code"):
        plots.load_rf(tmp_path)


def test_calibration_needs_tt(tmp_path):
    calibration_corner(tmp_path / "spec" / "calibration" / "ss_hot")
    with pytest.raises(FileNotFoundError, match="tt"):
        plots.load_calibration(tmp_path)


# Whole set

def test_plots_written_small(tmp_path):
    run = tmp_path / "run"
    for corner in ["tt", "ss_hot"]:
        rf_corner(run / "spec" / "rf" / corner)
        rf_corner(run / "spec" / "rf_low" / corner)
    calibration_corner(run / "spec" / "calibration" / "tt")
    for corner in ["tt", "ss_hot"]:
        model_corner(run, corner)
    out = tmp_path / "plots"
    assert plots.main([str(run), "--out", str(out)]) == 0
    names = sorted(path.name for path in out.iterdir())
    assert names == ["calibration.png", "gain_code.png", "gain_nf.png", "gain_nf_low.png", "model_edges.png",
                     "model_statistics.png", "offsets.png", "s11_k.png", "s11_k_low.png"]
    for path in out.iterdir():
        assert 0 < path.stat().st_size < 80_000

    from PIL import Image
    benches = {"calibration.png": "calibration bench at tt", "model_edges.png": "model bench at tt, ss_hot",
               "model_statistics.png": "model bench at tt, ss_hot", "offsets.png": "model bench at tt, ss_hot",
               "gain_nf_low.png": "rf_low bench at tt, ss_hot", "s11_k_low.png": "rf_low bench at tt, ss_hot"}
    for path in out.iterdir():
        bench = benches.get(path.name, "rf bench at tt, ss_hot")
        image = Image.open(path)
        assert image.size == (600, 400)
        assert image.text["Source"].startswith(bench)


def test_nothing_written_when_an_input_is_missing(tmp_path):
    run = tmp_path / "run"
    rf_corner(run / "spec" / "rf" / "tt")
    calibration_corner(run / "spec" / "calibration" / "tt")
    (run / "spec" / "rf" / "tt" / "bronc.s2p").unlink()
    out = tmp_path / "plots"
    assert plots.main([str(run), "--out", str(out)]) == 1
    assert not out.exists()


def test_model_samples_read_per_corner(tmp_path):
    run = tmp_path / "run"
    model_corner(run, "tt", samples=3)
    model_run = plots.load_model(run)
    samples = model_run["corners"]["tt"]["samples"]
    assert list(samples["code"]) == [6, 6, 6]
    assert samples["comparator_offset_mv"][0] == pytest.approx(-0.7324)
    assert model_run["corners"]["tt"]["edges"][3, 2] == pytest.approx(21.7)


def test_model_without_samples_fails(tmp_path):
    run = tmp_path / "run"
    model_corner(run, "tt", samples=0)
    with pytest.raises(FileNotFoundError):
        plots.load_model(run)


def test_model_sample_missing_a_figure_fails(tmp_path):
    run = tmp_path / "run"
    model_corner(run, "tt", samples=1)
    log = run / "spec" / "model" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("band_edge_diff_db", "band_edge"))
    with pytest.raises(ValueError, match="band_edge_diff_db"):
        plots.load_model(run)


def test_run_name_given_on_the_command_line(tmp_path):
    run = tmp_path / "run"
    for corner in ["tt"]:
        rf_corner(run / "spec" / "rf" / corner)
        rf_corner(run / "spec" / "rf_low" / corner)
    calibration_corner(run / "spec" / "calibration" / "tt")
    model_corner(run, "tt")
    out = tmp_path / "plots"
    assert plots.main([str(run), "--out", str(out), "--name", "CI on a clean clone"]) == 0
    from PIL import Image
    assert "signoff sim, CI on a clean clone" in Image.open(out / "gain_nf.png").text["Source"]

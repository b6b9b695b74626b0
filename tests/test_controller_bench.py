import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import controller  # noqa: E402
from bronc import sar  # noqa: E402

CASES = ROOT / "tests" / "cases"
FINISH = "/work/benches/controller_tb.sv:360: $finish called at 951325000 (1ps)"


def numbered_table(offset=0.0):
    # every entry distinct, so a swapped code, half or edge shows
    code, half, edge = np.meshgrid(np.arange(16), np.arange(2), np.arange(2), indexing="ij")
    return 20.0 + offset + 0.1 * code + 0.01 * half + 0.001 * edge


# figure parsing

def test_figure_known_answer():
    text = "near, offset 0.0 mV: code 10 in 1871.0 ns\nFAIL x\nfailures = 3\n" + FINISH + "\n"
    assert controller.parse_figure(text, "failures") == 3
    assert controller.parse_figure("unknown_outputs = 12", "unknown_outputs") == 12


@pytest.mark.parametrize("text", [
    "failures = three\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures =\n",
    "failures = 0\nfailures = 0\n",
])
def test_figure_garbled_fails(text):
    with pytest.raises(controller.BenchError):
        controller.parse_figure(text, "failures")


def test_figure_missing_fails():
    with pytest.raises(controller.BenchError):
        controller.parse_figure("FAIL the bench ran past its cycle limit\n" + FINISH, "failures")
    with pytest.raises(controller.BenchError):
        controller.parse_figure("", "unknown_outputs")
    with pytest.raises(controller.BenchError):
        controller.parse_figure("unknown_outputs = 0\n", "failures")


def test_figure_not_last_fails():
    with pytest.raises(controller.BenchError):
        controller.parse_figure("failures = 0\nnear, offset 0.0 mV: code 10 in 1871.0 ns\n", "failures")


# gain tables

def test_tables_round_trip(tmp_path):
    tables = {"low": numbered_table(), "high": numbered_table(1.0)}
    controller.write_tables(tmp_path / "tables.txt", tables)
    back = controller.read_tables(tmp_path / "tables.txt")
    assert list(back) == ["low", "high"]
    assert back["low"][3, 1, 0] == pytest.approx(20.310)
    assert back["low"][3, 1, 1] == pytest.approx(20.311)
    assert back["high"][15, 0, 1] == pytest.approx(22.501)
    for name in tables:
        np.testing.assert_allclose(back[name], tables[name], atol=1e-6)


def test_tables_case_file():
    tables = controller.read_tables(CASES / "band_edges.txt")
    assert len(tables) == 8
    assert tables["below"][0, 0, 0] == pytest.approx(22.281)
    assert tables["below"][0, 0, 1] == pytest.approx(21.773)


@pytest.mark.parametrize("body", [
    "low 0 0 21.9\n",
    "low 0 0 21.9 twenty\n",
    "low zero 0 21.9 20.1\n",
    "low 0 0 21.9 20.1 0.5\n",
    "low-side 0 0 21.9 20.1\n",
    "low 16 0 21.9 20.1\n",
    "low 0 2 21.9 20.1\n",
    "low 0 0 21.9 nan\n",
])
def test_tables_garbled_fail(tmp_path, body):
    text = "".join(f"low {code} {half} 21.0 20.0\n" for code in range(16) for half in range(2)
                   if (code, half) != (0, 0))
    (tmp_path / "tables.txt").write_text(body + text)
    with pytest.raises(ValueError):
        controller.read_tables(tmp_path / "tables.txt")


def test_tables_missing_or_repeated_entry_fails(tmp_path):
    lines = [f"low {code} {half} 21.0 20.0" for code in range(16) for half in range(2)]
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        controller.read_tables(tmp_path / "short.txt")
    (tmp_path / "twice.txt").write_text("\n".join(lines + lines[:1]) + "\n")
    with pytest.raises(ValueError):
        controller.read_tables(tmp_path / "twice.txt")
    (tmp_path / "empty.txt").write_text("# scenario code half gain_240_db gain_248_db\n")
    with pytest.raises(ValueError):
        controller.read_tables(tmp_path / "empty.txt")
    with pytest.raises(OSError):
        controller.read_tables(tmp_path / "absent.txt")


def test_write_tables_rejects_bad_input(tmp_path):
    with pytest.raises(ValueError):
        controller.write_tables(tmp_path / "t.txt", {"low": numbered_table()[:15]})
    with pytest.raises(ValueError):
        controller.write_tables(tmp_path / "t.txt", {"low": numbered_table().transpose(1, 0, 2)})
    bad = numbered_table()
    bad[4, 1, 0] = np.nan
    with pytest.raises(ValueError):
        controller.write_tables(tmp_path / "t.txt", {"low": bad})
    with pytest.raises(ValueError):
        controller.write_tables(tmp_path / "t.txt", {"two words": numbered_table()})
    with pytest.raises(ValueError):
        controller.write_tables(tmp_path / "t.txt", {})


# whole bench

def run_main(monkeypatch, tmp_path, capsys, *args):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not on PATH"
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = controller.main(list(args))
    return status, capsys.readouterr()


def test_double_crossing_table_counts_failures(monkeypatch, tmp_path, capsys):
    # five offsets and the reset runs, each refused because the difference crosses twice
    status, out = run_main(monkeypatch, tmp_path, capsys, "--tables", str(CASES / "band_edges_double.txt"))
    assert status == 0
    assert "failures = 6" in out.out.splitlines()


def test_resonant_tank_code(monkeypatch, tmp_path, capsys):
    # A resonant tank's difference is not monotonic over the bank but crosses zero once, and
    # at zero offset the loop must end where the Python search does.
    status, out = run_main(monkeypatch, tmp_path, capsys, "--tables", str(CASES / "band_edges_tank.txt"))
    assert status == 0
    assert "failures = 0" in out.out.splitlines()
    table = controller.read_tables(CASES / "band_edges_tank.txt")["tank"]
    expected = sar.trim_code_from_tables(table[:, 0, 0], table[:, 0, 1])
    assert expected == 2
    log = (tmp_path / "controller_tb.log").read_text()
    codes = re.findall(r"tank, offset 0\.0 mV: code (\d+)", log)
    assert codes and all(int(code) == expected for code in codes)


def planted(tmp_path, old, new):
    """A copy of the controller with one change, for the bench to catch."""
    text = (ROOT / "rtl" / "cal_ctrl.sv").read_text()
    assert text.count(old) == 1
    path = tmp_path / "cal_ctrl_planted.sv"
    path.write_text(text.replace(old, new))
    return path


def figures(out):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", out, re.MULTILINE)}


def test_gain_step_without_cal_done_fails(monkeypatch, tmp_path, capsys):
    # low gain during calibration, and the unknown request at power-up reaches the core
    rtl = planted(tmp_path, "core_gain_low <= gain_sync && cal_done;", "core_gain_low <= gain_sync;")
    monkeypatch.setattr(controller, "RTL", rtl)
    status, out = run_main(monkeypatch, tmp_path, capsys, "--tables", str(CASES / "band_edges.txt"))
    assert status == 0
    found = figures(out.out)
    assert found["failures"] > 0 and found["unknown_outputs"] > 0
    assert "core_gain_low 1 before cal_done" in out.out


def test_gain_step_cleared_by_clock_fails(monkeypatch, tmp_path, capsys):
    # a reset that waits for the next clock edge leaves low gain on for up to a cycle
    rtl = planted(tmp_path, """    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            gain_sync     <= 1'b0;""", """    always_ff @(posedge clk)
        if (!ready) begin
            gain_sync     <= 1'b0;""")
    monkeypatch.setattr(controller, "RTL", rtl)
    status, out = run_main(monkeypatch, tmp_path, capsys, "--tables", str(CASES / "band_edges.txt"))
    assert status == 0
    assert figures(out.out)["failures"] > 0
    assert "0.1 ns after rst_n fell" in out.out


def test_gain_step_three_stages_fails(monkeypatch, tmp_path, capsys):
    # a third stage takes up to three cycles to follow gain_low
    rtl = planted(tmp_path, "core_gain_low <= gain_sync && cal_done;",
                  "gain_late <= gain_sync;\n            core_gain_low <= gain_late && cal_done;")
    rtl.write_text(rtl.read_text().replace("logic gain_sync;", "logic gain_sync, gain_late;"))
    monkeypatch.setattr(controller, "RTL", rtl)
    status, out = run_main(monkeypatch, tmp_path, capsys, "--tables", str(CASES / "band_edges.txt"))
    assert status == 0
    assert figures(out.out)["failures"] > 0
    assert "edges after cal_done" in out.out


def test_missing_tables_fail(monkeypatch, tmp_path, capsys):
    status, out = run_main(monkeypatch, tmp_path, capsys, "--tables", str(tmp_path / "absent.txt"))
    assert status != 0
    assert "failures =" not in out.out


def test_compile_error_fails(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "cal_ctrl.sv"
    broken.write_text((ROOT / "rtl" / "cal_ctrl.sv").read_text().replace("endmodule", ""))
    monkeypatch.setattr(controller, "RTL", broken)
    status, out = run_main(monkeypatch, tmp_path, capsys, "--tables", str(CASES / "band_edges.txt"))
    assert status != 0
    assert "failures =" not in out.out and "unknown_outputs =" not in out.out


def test_missing_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert controller.main([]) != 0

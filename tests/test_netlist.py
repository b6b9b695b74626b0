from pathlib import Path

import pytest

from bronc import netlist

CASES = """* two views of one core
.subckt other G S
X9 d G S 0 sg13_lv_nmos w=1u l=0.13u
.ends
.subckt lna_core G S TANK VSS
X0 d1 G S VSS sg13_lv_nmos w=5u l=0.13u
X1 S G d1 VSS
+ sg13_lv_nmos w=5u l=0.13u
X2 TANK VG2 d1 VSS sg13_lv_nmos w=5u l=0.13u
X3 TANK d1 cap_cmim w=7u l=7u
.ends lna_core
"""


def test_fingers_on_the_gate(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CASES)
    assert netlist.devices_on_gate(path, "lna_core", "sg13_lv_nmos", "G") == ["X0", "X1"]


def test_other_gate_and_case(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CASES)
    assert netlist.devices_on_gate(path, "LNA_CORE", "SG13_LV_NMOS", "vg2") == ["X2"]


def test_missing_subcircuit_device_or_file_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CASES)
    with pytest.raises(ValueError):
        netlist.devices_on_gate(path, "bias", "sg13_lv_nmos", "G")
    with pytest.raises(ValueError):
        netlist.devices_on_gate(path, "lna_core", "sg13_lv_nmos", "B0")
    with pytest.raises(FileNotFoundError):
        netlist.devices_on_gate(tmp_path / "none.spice", "lna_core", "sg13_lv_nmos", "G")


def test_garbled_continuation_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("+ X0 d G S VSS sg13_lv_nmos\n")
    with pytest.raises(ValueError):
        netlist.devices_on_gate(path, "lna_core", "sg13_lv_nmos", "G")


# Flattened devices

CASES_DIR = Path(__file__).parent / "cases"
HIERARCHY = CASES_DIR / "netlist_hierarchy.spice"
TOP_LINE = "XLNA rfin tank vdd 0 top"
MOS = ["sg13_lv_nmos", "sg13_lv_pmos"]


def test_devices_with_ngspice_names():
    devices = netlist.flat_devices([HIERARCHY], TOP_LINE, MOS)
    assert devices == [
        ("xlna.xcore.x0", "sg13_lv_nmos", ("xlna.xcore.d1", "xlna.g", "xlna.s", "0")),
        ("xlna.xcore.x1", "sg13_lv_nmos", ("xlna.s", "xlna.g", "xlna.xcore.d1", "0")),
        ("xlna.xcore.x2", "sg13_lv_nmos", ("tank", "xlna.xcore.vdd", "xlna.xcore.d1", "0")),
        ("xlna.xbuf.xn0", "sg13_lv_nmos", ("xlna.xbuf.net1", "xlna.b", "0", "0")),
        ("xlna.xbuf.xp0", "sg13_lv_pmos", ("xlna.xbuf.net1", "xlna.b", "vdd", "vdd")),
    ]


def test_one_model_alone_with_the_other_passed_over():
    passives = netlist.PASSIVES + ("sg13_lv_nmos",)
    devices = netlist.flat_devices([HIERARCHY], TOP_LINE, ["SG13_LV_PMOS"], passives)
    assert [name for name, _, _ in devices] == ["xlna.xbuf.xp0"]


def test_header_includes_and_not_libraries():
    assert netlist.included_files(CASES_DIR / "netlist_header.spice") == [Path("netlist_hierarchy.spice")]
    with pytest.raises(FileNotFoundError):
        netlist.included_files(CASES_DIR / "no_such_header.spice")


def test_unknown_cell_fails(tmp_path):
    # without the passives the resistor's cell is unknown
    with pytest.raises(ValueError, match="rppd"):
        netlist.flat_devices([HIERARCHY], TOP_LINE, MOS, passives=["cap_cmim", "cparasitic"])
    with pytest.raises(ValueError, match="missing"):
        netlist.flat_devices([HIERARCHY], "XLNA rfin tank vdd 0 missing", MOS)


def test_wrong_port_count_or_instance_fails():
    with pytest.raises(ValueError, match="ports"):
        netlist.flat_devices([HIERARCHY], "XLNA rfin tank 0 top", MOS)
    with pytest.raises(ValueError):
        netlist.flat_devices([HIERARCHY], "RLNA rfin tank 1k", MOS)
    with pytest.raises(ValueError, match="no"):
        netlist.flat_devices([HIERARCHY], TOP_LINE, ["sg13_hv_nmos"])
    with pytest.raises(FileNotFoundError):
        netlist.flat_devices([CASES_DIR / "no_such.spice"], TOP_LINE, MOS)


def test_twice_defined_subcircuit_fails():
    with pytest.raises(ValueError, match="twice"):
        netlist.flat_devices([HIERARCHY, HIERARCHY], TOP_LINE, MOS)

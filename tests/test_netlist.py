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

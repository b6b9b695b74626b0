import shutil

import pytest

from bronc import sensitivity

CASES = sensitivity.ROOT / "tests" / "cases"
CORE = (CASES / "sensitivity_core.spice").read_text()
TOP = (CASES / "sensitivity_top.spice").read_text()


def instances(text, prefix):
    """{name: (nets, model, params)} of the instances whose name starts with prefix."""
    found = {}
    for line in text.splitlines():
        fields = line.split(";", 1)[0].split()
        if fields and fields[0].upper().startswith(prefix.upper()):
            params = dict(field.split("=", 1) for field in fields[6:])
            found[fields[0]] = (fields[1:5], fields[5], params)
    return found


@pytest.mark.parametrize("count, width, fingers", [(1, 240e-6, 48), (8, 30e-6, 6), (48, 5e-6, 1)])
def test_m1_splits_into_rf_mode_instances(count, width, fingers):
    text = sensitivity.split_m1(CORE, count)
    m1 = instances(text, "XM1")
    assert len(m1) == count
    for nets, model, params in m1.values():
        assert nets == ["D1", "G", "S", "VSS"] and model == "sg13_lv_nmos"
        assert sensitivity.spice_number(params["w"]) == pytest.approx(width)
        assert int(params["ng"]) == fingers
        assert params["rfmode"] == "1" and params["l"] == "0.13u"
    assert sum(sensitivity.spice_number(params["w"]) for _, _, params in m1.values()) == pytest.approx(240e-6)

    # the rest of the core as it was
    assert "rfmode" not in instances(text, "XM2")["XM2"][2]
    assert "XCEX G S cap_cmim w=7.3u l=7.3u" in text


def test_m1_split_that_leaves_part_fingers_fails():
    with pytest.raises(ValueError):
        sensitivity.split_m1(CORE, 5)


@pytest.mark.parametrize("name, label, count, keep_rgate", sensitivity.VARIANTS)
def test_each_variant_keeps_or_shorts_the_gate_resistor(name, label, count, keep_rgate):
    core, top = sensitivity.variant_netlists(CORE, TOP, count, keep_rgate)
    assert len(instances(core, "XM1")) == (count or 1)
    if count == 0:
        assert core == CORE
    lines = [line.split() for line in top.splitlines()]
    has_rgate = any(fields and fields[0] == "XRGATE" for fields in lines)
    has_short = ["VRGATE", "GF", "G", "0"] in lines
    assert (has_rgate, has_short) == (keep_rgate, not keep_rgate)
    assert ["XBIAS", "IREF", "IN", "GF", "VG2", "VDD", "VSS", "bias"] in lines


def test_rf_variants_drop_the_gate_resistor():
    assert [keep for _, _, count, keep in sensitivity.VARIANTS if count] == [False, False, False]
    assert sorted(count for _, _, count, _ in sensitivity.VARIANTS) == [0, 0, 1, 8, 48]


def test_netlists_without_m1_or_the_gate_resistor_fail():
    with pytest.raises(ValueError, match="XM1"):
        sensitivity.split_m1((CASES / "sensitivity_core_no_m1.spice").read_text(), 8)
    for case in ("sensitivity_top_no_rgate.spice", "sensitivity_top_bias_on_g.spice"):
        top = (CASES / case).read_text()
        with pytest.raises(ValueError):
            sensitivity.check_rgate(top)
        with pytest.raises(ValueError):
            sensitivity.variant_netlists(CORE, top, 0, True)
        with pytest.raises(ValueError):
            sensitivity.short_rgate(top)


def test_write_variant_puts_the_core_ahead_of_the_blocks(tmp_path):
    core, top = sensitivity.variant_netlists(CORE, TOP, 8, False)
    netlist, top_path = sensitivity.write_variant(tmp_path / "rf_eight", core, top, [CASES / "sensitivity_top.spice"])
    assert (tmp_path / "rf_eight" / "lna_core.spice").read_text() == core
    assert top_path.read_text() == top
    text = netlist.read_text()
    assert text.index(".subckt lna_core") < text.index(".subckt bronc")


def test_rows_read_from_values_and_printout():
    rows = sensitivity.read_rows(CASES / "sensitivity_rows")
    assert rows == {"nf": pytest.approx(1.879), "s11": pytest.approx(-16.772), "code": 6, "gain": pytest.approx(21.907)}


def test_missing_or_garbled_rows_fail(tmp_path):
    run = tmp_path / "rows"
    shutil.copytree(CASES / "sensitivity_rows", run)
    values = run / "spec" / "values.csv"

    values.unlink()
    with pytest.raises(FileNotFoundError):
        sensitivity.read_rows(run)

    shutil.copy(CASES / "sensitivity_values_garbled.csv", values)
    with pytest.raises(ValueError):
        sensitivity.read_rows(run)

    values.write_text("row,where,value,unit,netlist\ns11,tt,-16.772,dB,schematic\n")
    with pytest.raises(ValueError, match="nf"):
        sensitivity.read_rows(run)

    shutil.copy(CASES / "sensitivity_rows" / "spec" / "values.csv", values)
    (run / "spec" / "rf" / "tt" / "command.log").write_text("nf_db = 1.879\n")
    with pytest.raises(RuntimeError):
        sensitivity.read_rows(run)
    (run / "spec" / "rf" / "tt" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        sensitivity.read_rows(run)


def test_spice_numbers():
    assert sensitivity.spice_number("240u") == pytest.approx(240e-6)
    assert sensitivity.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert sensitivity.spice_number("48") == 48
    with pytest.raises(ValueError):
        sensitivity.spice_number("5 um")

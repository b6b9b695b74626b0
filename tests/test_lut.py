import json
from pathlib import Path

import numpy as np
import pytest

from bronc import lut

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def square_law_table():
    """The hand-made device of lut_square_law.json as a DeviceTable."""
    spec = json.loads((CASES / "lut_square_law.json").read_text())
    vgs = np.round(np.arange(spec["vgs"][0], spec["vgs"][1] + 1e-9, spec["vgs"][2]), 6)
    vds = np.round(np.arange(spec["vds"][0], spec["vds"][1] + 1e-9, spec["vds"][2]), 6)
    g, d = np.meshgrid(vgs, vds, indexing="ij")
    k, vt, lam = spec["k"], spec["vt"], spec["lambda"]
    vov = np.maximum(g - vt, 0.0)
    saturated = d >= vov
    stretch = 1 + lam * d
    fields = {
        "id": np.where(saturated, k / 2 * vov ** 2, k * (vov * d - d * d / 2)) * stretch,
        "gm": np.where(saturated, k * vov, k * d) * stretch,
        "gds": np.where(saturated, k / 2 * vov ** 2 * lam,
                        k * (vov - d) * stretch + lam * k * (vov * d - d * d / 2)),
    }
    fields["gmbs"] = spec["gmbs_ratio"] * fields["gm"]
    fields["sid"] = 4 * BOLTZMANN * (spec["temp"] + 273.15) * spec["gamma"] * k * vov
    for name, femto in spec["caps_ff"].items():
        fields[name] = np.full(g.shape, femto * 1e-15)
    meta = {key: spec[key] for key in ("corner", "mos", "temp", "w", "l")}
    return lut.DeviceTable(vgs, vds, fields, meta)


def test_case_covers_every_field():
    assert set(square_law_table().fields) == set(lut.FIELDS)


def test_width_scaling_known_answer():
    table = square_law_table()
    double = table.at_width(2 * table.width)
    # k/2 (0.5 V)^2 (1 + 0.3 * 0.9) at the reference width, twice that at double
    assert table.at("id", 0.9, 0.9) == pytest.approx(0.02 * 0.25 * 1.27, rel=1e-9)
    assert double.at("id", 0.9, 0.9) == pytest.approx(2 * 0.02 * 0.25 * 1.27, rel=1e-9)
    for name in lut.FIELDS:
        assert np.allclose(double[name], 2 * table[name], rtol=1e-12, atol=0), name
    assert double.at("cgg", 0.6, 0.6) == pytest.approx(80e-15)
    half = table.at_width(table.width / 2)
    assert half.at("gm", 0.9, 0.9) == pytest.approx(table.at("gm", 0.9, 0.9) / 2)


def test_width_scaling_keeps_ratios():
    table = square_law_table()
    wide = table.at_width(3.7 * table.width)
    for table_ in (table, wide):
        assert table_.at("gm", 0.8, 0.6) / table_.at("id", 0.8, 0.6) == pytest.approx(2 / 0.4)
    assert wide.at("cgs", 0.8, 0.6) / wide.at("cgg", 0.8, 0.6) == pytest.approx(30 / 40)


def test_round_trip(tmp_path):
    table = square_law_table()
    table.save(tmp_path / "tt.npz")
    loaded = lut.load(tmp_path / "tt.npz")
    assert loaded.meta == table.meta
    for name in lut.FIELDS:
        assert np.array_equal(loaded[name], table[name])


def test_interpolation_between_grid_points():
    table = square_law_table()
    middle = table.interpolate("cjd", 0.625, 0.4)
    assert middle == pytest.approx(16e-15)
    between = table.interpolate("id", 0.925, 1.0)
    assert table.at("id", 0.9, 1.0) < between < table.at("id", 0.95, 1.0)


def test_off_grid_lookup_fails():
    with pytest.raises(lut.TableError, match="not on the table grid"):
        square_law_table().at("id", 0.62, 0.6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.TableError, match="missing"):
        lut.load(tmp_path / "nokit.npz")


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "tt.npz"
    square_law_table().save(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(lut.TableError, match="tt.npz"):
        lut.load(path)


def test_garbled_table_fails():
    with pytest.raises(lut.TableError, match="lut_garbled.npz: not a readable table"):
        lut.load(CASES / "lut_garbled.npz")


def write_raw(path, table, drop=(), replace=None):
    arrays = {"vgs": table.vgs, "vds": table.vds, **table.fields, "meta": np.array(json.dumps(table.meta))}
    arrays.update(replace or {})
    for name in drop:
        arrays.pop(name)
    np.savez(path, **arrays)


def test_table_without_a_field_fails(tmp_path):
    path = tmp_path / "tt.npz"
    write_raw(path, square_law_table(), drop=("sid",))
    with pytest.raises(lut.TableError, match="fields missing: sid"):
        lut.load(path)


def test_table_with_short_grid_fails(tmp_path):
    table = square_law_table()
    path = tmp_path / "tt.npz"
    write_raw(path, table, replace={"vgs": table.vgs[:-1]})
    with pytest.raises(lut.TableError, match="shape"):
        lut.load(path)


def test_table_with_uneven_grid_fails(tmp_path):
    table = square_law_table()
    uneven = table.vds.copy()
    uneven[3] += 0.01
    path = tmp_path / "tt.npz"
    write_raw(path, table, replace={"vds": uneven})
    with pytest.raises(lut.TableError, match="evenly spaced"):
        lut.load(path)


def test_table_with_nan_fails(tmp_path):
    table = square_law_table()
    broken = table["gm"].copy()
    broken[5, 5] = np.nan
    path = tmp_path / "tt.npz"
    write_raw(path, table, replace={"gm": broken})
    with pytest.raises(lut.TableError, match="'gm' holds non-finite"):
        lut.load(path)


def test_table_without_metadata_fails(tmp_path):
    path = tmp_path / "tt.npz"
    write_raw(path, square_law_table(), drop=("meta",))
    with pytest.raises(lut.TableError, match="no metadata"):
        lut.load(path)


def test_sweep_with_missing_rows_fails(tmp_path):
    text = tmp_path / "table.txt"
    names = ["v-sweep", "v(g)", "v(d)"] + [f"@n.x1.nsg13_lv_nmos[{lut.spice_name(n)}]" for n in lut.FIELDS]
    text.write_text(" ".join(names) + "\n" + " ".join(["0"] * len(names)) + "\n")
    with pytest.raises(lut.TableError, match="1 rows, expected 784"):
        lut.parse_sweep(text, 0.05)


def test_corners_name_their_passive_sections():
    for corner in lut.CORNERS.values():
        assert corner["res"].startswith("res_") and corner["cap"].startswith("cap_")
    assert lut.CORNERS["tt"]["cap"] == "cap_typ"
    assert lut.CORNERS["ss_cold"]["res"] == "res_wcs"
    assert lut.CORNERS["ff_cold"]["cap"] == "cap_bcs"

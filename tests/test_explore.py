import math
from pathlib import Path

import numpy as np
import pytest

from bronc import explore
from test_lut import square_law_table

CASES = Path(__file__).parent / "cases"

SMALL = dict(w1=(20.0, 200.0, 20.0), vgs1=(0.55, 0.75, 0.05), vds1=(0.3, 0.5, 0.1), qs=(1.0, 4.0, 0.5))


# Cubic for Ls

def poly(roots):
    return np.poly(roots)


@pytest.mark.parametrize("roots, expected", [
    ((1.0, 2.0, 3.0), 1.0),
    ((3.0, 2.0, 1.0), 1.0),
    ((-1.0, -2.0, 0.5), 0.5),
    ((0.5, -2.0, -1.0), 0.5),
    ((0.0, -1.0, -3.0), 0.0),
])
def test_cubic_real_roots(roots, expected):
    assert explore.cubic_smallest_root(*poly(roots)) == pytest.approx(expected, abs=1e-9)


def test_cubic_double_root():
    # Two roots meeting leave about half the digits
    assert explore.cubic_smallest_root(*poly((2.0, 0.7, 0.7))) == pytest.approx(0.7, abs=1e-6)


def test_cubic_with_complex_pair():
    # (x - 2)(x^2 + 1)
    assert explore.cubic_smallest_root(1.0, -2.0, 1.0, -2.0) == pytest.approx(2.0)


def test_cubic_without_positive_root_is_infeasible():
    assert np.isnan(explore.cubic_smallest_root(*poly((-1.0, -2.0, -3.0))))
    # x^3 + x + 1 has one real root near -0.68 and a complex pair
    assert np.isnan(explore.cubic_smallest_root(1.0, 0.0, 1.0, 1.0))


def test_cubic_on_arrays_and_quadratic_limit():
    k = np.array([poly((1.0, 2.0, 3.0)), poly((-1.0, -2.0, -3.0)), [0.0, 1.0, -5.0, 6.0]]).T
    result = explore.cubic_smallest_root(*k)
    assert result[0] == pytest.approx(1.0)
    assert np.isnan(result[1])
    assert result[2] == pytest.approx(2.0)


def test_cubic_in_henry_scale():
    # Roots at 0.4 nH and -1 nH, -2 nH, as Eq. (4) would give them in SI units
    k3, k2, k1, k0 = poly((0.4, -1.0, -2.0)) * np.array([1.0, 1e-9, 1e-18, 1e-27]) * 1e30
    nano = 1e-9
    ls = explore.cubic_smallest_root(k3 * nano ** 3, k2 * nano ** 2, k1 * nano, k0) * nano
    assert ls == pytest.approx(0.4e-9, rel=1e-9)


# Non-dominated set

def test_non_dominated_hand_made():
    # nf, gain (higher is better), current
    points = np.array([
        [1.0, 20.0, 2.0],   # kept
        [2.0, 20.0, 2.0],   # beaten by the first in NF only
        [2.0, 25.0, 3.0],   # kept: more gain for more current
        [0.5, 10.0, 4.0],   # kept: lowest NF
        [1.0, 19.0, 2.0],   # beaten by the first in gain only
        [1.5, 20.0, 1.5],   # kept: least current
        [1.0, 20.0, 2.5],   # beaten by the first in current only
    ])
    expected = np.array([True, False, True, True, False, True, False])
    assert np.array_equal(explore.non_dominated(*points.T), expected)
    reverse = points[::-1]
    assert np.array_equal(explore.non_dominated(*reverse.T), expected[::-1])
    assert np.array_equal(explore.non_dominated(*points.T, block=2), expected)


def test_non_dominated_keeps_one_duplicate():
    points = np.array([[1.0, 20.0, 2.0], [1.0, 20.0, 2.0], [3.0, 30.0, 1.0]])
    assert explore.non_dominated(*points.T).sum() == 2


def test_non_dominated_random_against_brute_force():
    rng = np.random.default_rng(7)
    points = rng.integers(0, 6, size=(300, 3)).astype(float)
    nf, gain, current = points.T
    mask = explore.non_dominated(nf, gain, current, block=16)
    better = ((nf[:, None] <= nf[None, :]) & (gain[:, None] >= gain[None, :])
              & (current[:, None] <= current[None, :]))
    strict = ((nf[:, None] < nf[None, :]) | (gain[:, None] > gain[None, :])
              | (current[:, None] < current[None, :]))
    dominated = (better & strict).any(axis=0)
    unique = {tuple(p) for p in points[~dominated]}
    assert not np.any(mask & dominated)
    assert {tuple(p) for p in points[mask]} == unique
    assert mask.sum() == len(unique)


# Sweep

def test_grid_holds_the_reference_count():
    assert explore.grid_size(explore.Settings()) >= 14.2e6


def test_grid_count_by_hand():
    settings = explore.Settings(vdd=1.2, vds1=(0.8, 0.9, 0.1), vg2_step=0.1, **{
        k: v for k, v in SMALL.items() if k != "vds1"})
    # VDS1 0.8: VG2 1.1, 1.2; VDS1 0.9: VG2 1.2
    assert len(explore.bias_pairs(settings)) == 3
    assert explore.grid_size(settings) == 10 * 5 * 3 * 7


def test_no_feasible_point_fails():
    settings = explore.Settings(nf_max_db=0.0, **SMALL)
    with pytest.raises(explore.NoFeasiblePoint, match="none of the"):
        explore.sweep(square_law_table(), settings)


def test_ls_root_meets_eq3():
    table = square_law_table()
    m1 = explore.small_signal(table, 0.6, 0.4)
    m2 = explore.small_signal(table, 0.8, 0.8)
    w1, w2 = 100.0, 40.0
    scaled1 = {"gm": m1["gm"] * w1, "gds": m1["gds"] * w1, "caps": {k: v * w1 for k, v in m1["caps"].items()}}
    scaled2 = {"gm": m2["gm"] * w2, "gds": m2["gds"] * w2, "gmbs": m2["gmbs"] * w2,
               "caps": {k: v * w2 for k, v in m2["caps"].items()}}
    a = explore.appendix_coefficients(scaled1, scaled2, 100e-15, 700.0)
    ls = explore.solve_ls(a, 40.0)
    assert np.isfinite(ls) and ls > 0
    assert explore.eq3_impedance(a, ls).real == pytest.approx(40.0, rel=1e-6)


def ideal_device(gm, cgs=0.0):
    caps = {key: 0.0 for key in ("gg", "gd", "gs", "dg", "dd", "ds", "sg", "sd", "ss")}
    caps.update(gg=cgs, ss=cgs, gs=-cgs, sg=-cgs)
    return {"gm": gm, "gds": 0.0, "gmbs": 0.0, "caps": caps}


def test_eq3_reduces_to_the_textbook_input():
    # Only Cgs and gm1 and an ideal cascode.  Eq. (3) is then the textbook
    # 1/(sC) + s Ls + gm Ls / C times (1 + gm Ls s) over itself, cut at s^2.
    gm, cgs, ls = 1e-4, 1e-12, 10e-9
    a = explore.appendix_coefficients(ideal_device(gm, cgs), ideal_device(20e-3), 0.0, 0.0)
    z = explore.eq3_impedance(a, ls)
    s = 1j * explore.W0
    x = gm * ls * s
    assert z == pytest.approx(((1 + x) ** 2 + cgs * ls * s * s) / (cgs * s * (1 + x)), rel=1e-9)
    textbook = 1 / (cgs * s) + ls * s + gm * ls / cgs
    assert z.imag == pytest.approx(textbook.imag, rel=0.03)


def test_eq3_counts_cex_with_cgs():
    gm, ls = 1e-4, 10e-9
    split = explore.appendix_coefficients(ideal_device(gm, 0.4e-12), ideal_device(20e-3), 0.6e-12, 0.0)
    whole = explore.appendix_coefficients(ideal_device(gm, 1.0e-12), ideal_device(20e-3), 0.0, 0.0)
    assert explore.eq3_impedance(split, ls) == pytest.approx(explore.eq3_impedance(whole, ls), rel=1e-9)


def test_closed_forms_agree_with_nodal_solution():
    table = square_law_table()
    settings = explore.Settings(**SMALL)
    front, stats = explore.sweep(table, settings)
    assert stats["points"] == explore.grid_size(settings)
    solved = explore.exact(table, settings, front)
    # Eq. (3) matches the input at w0, so the exact S11 stays deep
    assert np.median(solved["s11_db"]) < -20
    assert np.median(np.abs(solved["gain_db"] - front["gain_db"])) < 1.0
    assert np.median(np.abs(solved["nf_db"] - front["nf_db"])) < 0.5


def test_closed_form_lg_takes_the_dc_block():
    table = square_law_table()
    m1 = explore.small_signal(table, 0.6, 0.4)
    m2 = explore.small_signal(table, 0.8, 0.8)
    w1, w2, qs = np.array([100.0]), np.array([40.0]), np.array([2.0])
    # Lg's loss would move Ls with Lg, so it is taken out here
    lossless = explore.Settings(q_lg=1e12)
    blocked = explore.closed_forms(lossless, m1, m2, w1, w2, qs, 300.0)
    open_block = explore.closed_forms(explore.Settings(q_lg=1e12, c_block=1.0), m1, m2, w1, w2, qs, 300.0)
    step = 1 / (explore.W0 ** 2 * lossless.c_block)
    assert blocked["ls"] == pytest.approx(open_block["ls"], rel=1e-9)
    assert blocked["lg"] - open_block["lg"] == pytest.approx(step, rel=1e-6)
    # 3.04 pF of cap_cmim 45 x 45 um
    assert step == pytest.approx(1.397e-9, rel=1e-3)


def test_nodal_lg_takes_the_dc_block():
    table = square_law_table()
    settings = explore.Settings(q_lg=1e12, **SMALL)
    front, _ = explore.sweep(table, settings)
    index = np.argsort(front["id1"])[len(front["id1"]) // 2]
    point = {key: value[index:index + 1] for key, value in front.items()}
    # the pad-side load sits outside the block, so it is left out of both
    lg, ls = explore.match_nodal(explore.prepare(table, settings, point, ("pad",)), settings, point["ls"])
    lg_open, ls_open = explore.match_nodal(explore.prepare(table, settings, point, ("pad", "block")),
                                           settings, point["ls"])
    assert ls[0] == pytest.approx(ls_open[0], rel=1e-3)
    assert lg[0] - lg_open[0] == pytest.approx(1 / (explore.W0 ** 2 * settings.c_block), rel=0.01)


def test_nodal_match_meets_rs():
    table = square_law_table()
    settings = explore.Settings(**SMALL)
    front, _ = explore.sweep(table, settings)
    model = explore.prepare(table, settings, front)
    lg, ls = explore.match_nodal(model, settings, front["ls"])
    matched = np.isfinite(ls)
    assert matched.mean() > 0.5
    zin = explore.solve(model, settings, lg, ls)["zin"][matched]
    assert np.max(np.abs(zin - settings.rs)) < 2e-3


def bare_model(intrinsic, parallel, rg):
    """M1 as rg behind an intrinsic gate capacitance to ground, Cex beside it, with no gm, no
    drawn gate, DC block, feed or wiring; M2 only closes node X."""
    def device(gg=0.0, gds=0.0):
        caps = {key: 0.0 for key in ("gg", "gd", "gs", "dg", "dd", "ds", "sg", "sd", "ss")}
        caps["gg"] = gg
        return {"id": 0.0, "gm": 0.0, "gds": gds, "gmbs": 0.0, "sid": 0.0, "cgg": gg, "cgsol": 0.0,
                "cgdol": 0.0, "intrinsic": caps, "caps": caps}
    one = np.array([1.0])
    return {"m1": device(gg=intrinsic), "m2": device(gds=1e-3), "w1": one, "w2": one,
            "cex": np.array([parallel]), "ld": np.array([5e-9]), "rg": np.array([rg]),
            "r_drawn": one, "temperature": 300.0,
            "without": frozenset(("drawn", "block", "feed", "pad", "wiring"))}


def test_rg_reaches_the_port_through_the_capacitive_divider():
    intrinsic, parallel, rg = 66e-15, 280e-15, 10.0
    model = bare_model(intrinsic, parallel, rg)
    z_node = explore.solve(model, explore.Settings(), 0.0, 1e-15)["z_node"][0]
    share = intrinsic / (intrinsic + parallel)
    assert z_node.real == pytest.approx(rg * share ** 2, rel=0.02)
    # neither the whole of rg, nor its first power of the share, nor twice the answer
    assert not z_node.real == pytest.approx(rg * share, rel=0.2)
    assert not z_node.real == pytest.approx(2 * rg * share ** 2, rel=0.2)
    assert z_node.imag == pytest.approx(-1 / (explore.W0 * (intrinsic + parallel)), rel=0.01)


def test_drawn_gate_of_zero_ohm_is_a_short():
    model = dict(bare_model(66e-15, 280e-15, 10.0), without=frozenset(("block", "feed", "pad", "wiring")))
    shorted = dict(model, r_drawn=np.array([0.0]))
    switched = dict(model, without=model["without"] | {"drawn"})
    settings = explore.Settings(r_cex=0.0)
    assert (explore.solve(shorted, settings, 0.0, 1e-15)["z_node"][0]
            == pytest.approx(explore.solve(switched, settings, 0.0, 1e-15)["z_node"][0], rel=1e-9))


def test_cex_connection_reaches_the_port_by_its_share():
    intrinsic, parallel, r_cex = 266e-15, 80e-15, 20.0
    model = dict(bare_model(intrinsic, parallel, 1e-6), without=frozenset(("block", "feed", "pad", "wiring")),
                 r_drawn=np.array([0.0]))
    z_node = explore.solve(model, explore.Settings(r_cex=r_cex), 0.0, 1e-15)["z_node"][0]
    share = parallel / (intrinsic + parallel)
    assert z_node.real == pytest.approx(r_cex * share ** 2, rel=0.02)
    assert not z_node.real == pytest.approx(r_cex * (1 - share) ** 2, rel=0.2)


def test_gate_resistances_at_the_port():
    settings = explore.Settings()
    m1 = {"cgg": 0.3e-15, "cgsol": 0.4e-15, "cgdol": 0.3e-15, "gd0": 1e-3}
    gate = explore.gate_resistances(settings, m1, 200.0, 100e-15)
    node = 200e-15 + 100e-15 + explore.gate_wire_total(settings)
    assert gate["rg"] == pytest.approx(1.0)
    assert gate["rg_port"] == pytest.approx((60e-15 / node) ** 2)
    assert gate["drawn_port"] == pytest.approx(gate["r_drawn"] * (200e-15 / node) ** 2
                                               + settings.r_cex * (100e-15 / node) ** 2)


@pytest.mark.parametrize("w1, fingers, expected", [
    (240.0, 48, 113.0 / 48 + 0.165 * 48 / 3 + 4.0),   # 8.99 Ohm
    (12.0, 3, 113.0 / 3 + 0.165 + 4.0),               # 41.8 Ohm
    (241.0, 49, 113.0 / 49 + 0.165 * 49 / 3 + 4.0),
])
def test_drawn_gate_resistance(w1, fingers, expected):
    settings = explore.Settings(r_finger=113.0, r_strap=0.165, r_feed=4.0)
    assert explore.finger_count(w1, settings) == fingers
    assert explore.drawn_gate_resistance(w1, settings) == pytest.approx(expected, rel=1e-12)


def test_drawn_gate_resistance_follows_settings():
    settings = explore.Settings(r_finger=226.0, r_strap=0.0, r_feed=0.0)
    assert explore.drawn_gate_resistance(240.0, settings) == pytest.approx(226.0 / 48)


def test_drawn_point_holds_the_drawn_sizes():
    table = square_law_table()
    settings = explore.Settings(**SMALL)
    rule = explore.Rule(drawn_w1=120.0, drawn_w2=40.0, drawn_cex=90e-15, drawn_vgs1=0.65)
    point = explore.drawn_point(table, settings, rule)
    assert point["w1"][0] == 120.0 and point["w2"][0] == 40.0 and point["vgs1"][0] == 0.65
    assert point["cex"][0] == pytest.approx(90e-15, rel=1e-9)
    unit = table.at_width(1e-6)
    assert point["id1"][0] == pytest.approx(unit.interpolate("id", 0.65, point["vds1"][0]) * 120.0, rel=1e-9)
    # M2 carries M1's current at that VDS1
    m2_current = unit.interpolate("id", settings.vdd - point["vds1"][0], settings.vdd - point["vds1"][0]) * 40.0
    assert m2_current == pytest.approx(point["id1"][0], rel=1e-3)


# Choice

def make_front(rows):
    """Rows of ID1, Lg, S11, gain, NF and, where given, W1 (200 um otherwise)."""
    keys = ("id1", "lg", "s11_db", "gain_db", "nf_db", "w1")
    rows = [list(row) + [200.0] * (len(keys) - len(row)) for row in rows]
    data = dict(zip(keys, np.array(rows, dtype=float).T))
    front = {"id1": data["id1"], "w1": data["w1"]}
    solved = {key: data[key] for key in ("lg", "s11_db", "gain_db", "nf_db")}
    return front, solved


def chosen_rows(rows, **options):
    """The rule's choice as an index into rows, with the rows given forwards and reversed."""
    forward = explore.choose(*make_front(rows), **options)
    backward = explore.choose(*make_front(rows[::-1]), **options)
    return forward, len(rows) - 1 - backward


def test_choice_rule():
    rows = [
        [3e-3, 8e-9, -20.0, 22.0, 2.0],   # in the window
        [2e-3, 8e-9, -20.0, 22.5, 1.8],   # in the window, lowest NF
        [2e-3, 8e-9, -20.0, 23.5, 1.0],   # gain above the window
        [4.6e-3, 8e-9, -20.0, 22.0, 1.5],  # too much current
        [2e-3, 13e-9, -20.0, 22.0, 1.5],  # Lg too large
        [2e-3, 8e-9, -12.0, 22.0, 1.5],   # S11 too high
        [2e-3, 8e-9, -20.0, 21.0, 1.5],   # gain below the window
    ]
    assert chosen_rows(rows) == (1, 1)


def test_choice_tie_goes_to_lower_current():
    rows = [[3e-3, 8e-9, -20.0, 22.0, 2.0], [2e-3, 8e-9, -20.0, 22.0, 2.0]]
    assert chosen_rows(rows) == (1, 1)


def test_choice_without_candidate_fails():
    front, solved = make_front([[2e-3, 8e-9, -20.0, 25.0, 1.0]])
    with pytest.raises(explore.NoFeasiblePoint, match="choice rule"):
        explore.choose(front, solved)


def test_choice_skips_noisy_low_current_point():
    rows = [[1e-3, 8e-9, -20.0, 22.0, 2.5], [2e-3, 8e-9, -20.0, 22.0, 2.1]]
    assert chosen_rows(rows) == (1, 1)


def test_choice_keeps_its_nf_margin():
    # 2.25 dB is under the rule's 2.3 dB but inside its 0.1 dB margin
    rows = [[1e-3, 8e-9, -20.0, 22.0, 2.25], [2e-3, 8e-9, -20.0, 22.0, 2.15]]
    assert chosen_rows(rows) == (1, 1)


def test_drawn_core_kept_under_the_redraw_saving():
    rule = explore.Rule(redraw_power=1e-3)
    # 0.6 mW saved at 1.2 V keeps the drawn core, 1.2 mW does not
    assert explore.keeps_drawn(1.0e-3, 1.5e-3, True, rule, 1.2)
    assert not explore.keeps_drawn(1.0e-3, 2.0e-3, True, rule, 1.2)
    # a drawn core that takes less current than the best point stays
    assert explore.keeps_drawn(2.0e-3, 1.0e-3, True, rule, 1.2)


def test_drawn_core_outside_the_rule_is_not_kept():
    assert not explore.keeps_drawn(1.0e-3, 1.0e-3, False, explore.Rule(), 1.2)


# Compare with ngspice

def test_operating_point_parser():
    op = explore.parse_operating_point((CASES / "explore_operating_point.log").read_text())
    assert op == pytest.approx({"id1": 1.71257e-3, "vgs1": 0.503699, "vds1": 0.403853, "vg2": 1.2,
                                "w1": 240e-6, "w2": 20e-6})


def test_operating_point_parser_fails_on_missing_line():
    text = (CASES / "explore_operating_point.log").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("op_vg2"))
    with pytest.raises(explore.ExploreError, match="printed no op_vg2"):
        explore.parse_operating_point(cut)
    with pytest.raises(explore.ExploreError, match="printed no"):
        explore.parse_operating_point("")


@pytest.mark.parametrize("line, message", [
    ("op_id1 = 1.7e-3x", "reads"),
    ("op_id1 = nan", "is nan"),
    ("op_id1 = ", "reads"),
    ("op_id1 = -1.7e-3", "no working bias"),
    ("op_id1 = 1.7", "no working bias"),
])
def test_operating_point_parser_fails_on_garbled_line(line, message):
    text = (CASES / "explore_operating_point.log").read_text()
    garbled = "\n".join(line if row.startswith("op_id1") else row for row in text.splitlines())
    with pytest.raises(explore.ExploreError, match=message):
        explore.parse_operating_point(garbled)


def test_kit_channel_resistance_subtracts_offsets():
    omega, capacitance, channel = explore.W0, 150e-15, 1.0
    reactance = -1 / (omega * capacitance)
    gate = {"rg_standard": 0.7, "rg_rf": 41.2, "z_standard_re": 0.7, "z_standard_im": reactance,
            "z_rf_re": 41.2 + channel, "z_rf_im": reactance}
    outer = 150e-15
    result = explore.kit_channel_resistance(gate, outer)
    assert result["kit_terminal"] == pytest.approx(channel)
    assert result["kit_port"] == pytest.approx(channel * (capacitance / (capacitance + outer)) ** 2, rel=0.01)
    swapped = dict(gate, z_standard_re=0.7 + channel, z_rf_re=41.2)
    assert explore.kit_channel_resistance(swapped, outer)["kit_terminal"] == pytest.approx(-channel)


def test_table_bias_inversions():
    table = square_law_table()
    settings = explore.Settings()
    # k/2 (0.2 V)^2 (1 + 0.3 * 0.5) at 80 um, per um
    per_um = 0.04 / 2 * 0.04 * 1.15 / 80
    assert explore.table_vgs1(table, per_um, 0.5) == pytest.approx(0.6, abs=1e-6)
    # M2 carries that current at 40 um only where VGS2 = 0.6 V, so VDS1 = VG2 - 0.6 V
    current = per_um * 40.0
    vds1 = explore.cascode_vds1(table, settings, current, 40.0, 1.1)
    stretch = 1 + 0.3 * (settings.vdd - vds1)
    assert 0.04 / 2 * (1.1 - vds1 - 0.4) ** 2 * stretch / 80 * 40 == pytest.approx(current, rel=0.02)
    assert vds1 == pytest.approx(0.5, abs=0.01)


def test_rule_holds_the_drawn_core_of_the_netlist():
    lines = (explore.lut.ROOT / "spice" / "lna_core.spice").read_text().splitlines()

    def params(name):
        fields = next(line for line in lines if line.split() and line.split()[0] == name).split(";")[0].split()
        return dict(field.split("=", 1) for field in fields if "=" in field)

    rule = explore.Rule()
    m1, m2, cex = params("XM1"), params("XM2"), params("XCEX")
    assert float(m1["w"].rstrip("u")) == rule.drawn_w1
    assert float(m2["w"].rstrip("u")) == rule.drawn_w2
    assert explore.cmim_capacitance(float(cex["w"].rstrip("u")), float(cex["l"].rstrip("u"))) == \
        pytest.approx(rule.drawn_cex, rel=1e-9)

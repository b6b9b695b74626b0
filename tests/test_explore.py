import numpy as np
import pytest

from bronc import explore
from test_lut import square_law_table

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


# Choice

def make_front(rows):
    keys = ("id1", "lg", "s11_db", "gain_db", "nf_db")
    columns = np.array(rows, dtype=float).T
    data = dict(zip(keys, columns))
    front = {"id1": data["id1"], "lg": data["lg"]}
    solved = {"s11_db": data["s11_db"], "gain_db": data["gain_db"], "nf_db": data["nf_db"]}
    return front, solved


def chosen_rows(rows):
    """The rule's choice as an index into rows, with the rows given forwards and reversed."""
    forward = explore.choose(*make_front(rows))
    backward = explore.choose(*make_front(rows[::-1]))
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
    rows = [[1e-3, 8e-9, -20.0, 22.0, 2.5], [2e-3, 8e-9, -20.0, 22.0, 2.2]]
    assert chosen_rows(rows) == (1, 1)

import numpy as np
import pytest

from bronc.sar import trim_code, trim_code_from_tables

CODES = np.arange(16)


def edges_balanced_at(balance, slope_db=0.4):
    """Band-edge gains whose difference (2.40 minus 2.48 GHz) rises with code and is zero at balance."""
    difference = slope_db * (CODES - balance)
    return 21.0 + difference / 2, 21.0 - difference / 2


@pytest.mark.parametrize("code", range(16))
def test_stops_on_low_side_of_balance(code):
    assert trim_code_from_tables(*edges_balanced_at(code + 0.5)) == code


@pytest.mark.parametrize("code", range(16))
def test_balance_on_a_code_keeps_it(code):
    assert trim_code_from_tables(*edges_balanced_at(code)) == code


@pytest.mark.parametrize("code", [1, 7, 8, 15])
def test_balance_just_below_a_code(code):
    assert trim_code_from_tables(*edges_balanced_at(code - 0.01)) == code - 1


def test_balance_outside_the_bank():
    assert trim_code_from_tables(*edges_balanced_at(-3.0)) == 0
    assert trim_code_from_tables(*edges_balanced_at(20.0)) == 15


def test_swapped_edges_change_the_result():
    low, high = edges_balanced_at(9.5)
    assert trim_code_from_tables(low, high) == 9
    assert trim_code_from_tables(high, low) == 0


def test_trial_sequence_with_bh_open():
    low, high = edges_balanced_at(9.5)
    calls = []

    def gain_edges(code, half):
        calls.append((code, half))
        return low[code], high[code]

    assert trim_code(gain_edges) == 9
    assert calls == [(8, False), (12, False), (10, False), (9, False)]


@pytest.mark.parametrize("length", [15, 17])
def test_wrong_table_length_fails(length):
    low, high = edges_balanced_at(9.5)
    with pytest.raises(ValueError):
        trim_code_from_tables(np.resize(low, length), np.resize(high, length))


def test_nan_in_table_fails():
    low, high = edges_balanced_at(9.5)
    high[3] = np.nan
    with pytest.raises(ValueError):
        trim_code_from_tables(low, high)


def test_nan_from_function_fails():
    with pytest.raises(ValueError):
        trim_code(lambda code, half: (21.0, float("nan")))

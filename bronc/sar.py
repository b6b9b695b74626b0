"""The calibration controller's bank search, with an ideal comparator."""

import numpy as np

BITS = 4
CODES = 1 << BITS


def trim_code(gain_edges):
    """The bank code that the controller settles on; the part then runs with BH closed.

    gain_edges(code, half) returns the gains in dB at 2.40 and 2.48 GHz. The search runs
    with BH open, and clears a trial bit when the 2.40 GHz gain is the higher (VA > VB),
    so it stops at the largest code whose difference is not positive.
    """
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        gain_low, gain_high = gain_edges(trial, False)
        if not (np.isfinite(gain_low) and np.isfinite(gain_high)):
            raise ValueError(f"gain at code {trial} is not a number: {gain_low}, {gain_high}")
        if not gain_low > gain_high:
            code = trial
    return code


def trim_code_from_tables(gain_240_db, gain_248_db):
    """trim_code over tables of band-edge gains for codes 0 to 15 with BH open."""
    tables = [np.asarray(table, dtype=float) for table in (gain_240_db, gain_248_db)]
    for table in tables:
        if table.shape != (CODES,):
            raise ValueError(f"a gain table needs {CODES} codes, not shape {table.shape}")
        if not np.all(np.isfinite(table)):
            raise ValueError("a gain table holds NaN or inf")

    def gain_edges(code, half):
        if half:
            raise ValueError("the tables hold gains with BH open only")
        return tables[0][code], tables[1][code]

    return trim_code(gain_edges)

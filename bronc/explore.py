"""Design-space exploration of the cascode core, after Laxmikandan, Design space
exploration of inductive degenerated common-source LNAs, Section 2 and Appendix."""

import argparse
import json
import math
import os
import subprocess
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from bronc import lut, measure

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
F0 = 2.44e9
W0 = 2 * math.pi * F0
BAND_EDGES = (2.40e9, 2.48e9)


class ExploreError(Exception):
    pass


class NoFeasiblePoint(ExploreError):
    pass


@dataclass
class Settings:
    vdd: float = 1.2
    rs: float = 50.0
    cl: float = 0.60e-12
    # Rest of the tank's loss at code 7 (mixer quad, bank switches, detector tap, off dividers).
    # The whole circuit's tank reads 1.82 mS at 2.44 GHz, and Ld's Q of 10 gives 0.95 mS of it.
    r_mix: float = 1.15e3
    r_bias: float = 20e3
    q_lg: float = 15.0
    q_ls: float = 10.0
    q_ld: float = 10.0
    w1: tuple = (1.0, 400.0, 1.0)
    vgs1: tuple = (0.30, 1.20, 0.05)
    vds1: tuple = (0.10, 0.90, 0.05)
    vg2_margin: float = 0.30
    vg2_step: float = 0.05
    qs: tuple = (0.25, 10.0, 0.25)
    s11_max_db: float = -10.0
    nf_max_db: float = 6.0
    id_max: float = 5e-3
    w2_max: float = 200.0
    gain_target_db: float = 22.25
    # The cascode gate is VDD itself, and M1 keeps 0.45 V to stay saturated at ss_cold
    # and 1.08 V, where both thresholds rise.
    vds1_min: float = 0.45
    vg2_min: float = 1.2


def span(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 9)


def bias_pairs(settings):
    """(VDS1, VG2) pairs with VG2 from VDS1 + margin up to VDD."""
    pairs = []
    for vds1 in span(*settings.vds1):
        low = vds1 + settings.vg2_margin
        if low > settings.vdd + 1e-9:
            continue
        for vg2 in span(low, settings.vdd, settings.vg2_step):
            if vg2 <= settings.vdd + 1e-9:
                pairs.append((vds1, vg2))
    return pairs


def grid_size(settings):
    return (len(span(*settings.w1)) * len(span(*settings.vgs1)) * len(bias_pairs(settings))
            * len(span(*settings.qs)))


# Signed small-signal capacitances

def signed_caps(table, vgs, vds):
    """Capacitances C_xy = dQx/dVy per um of width over gate, drain and source,
    with the overlaps and junctions added; the bulk is at ground."""
    unit = table.at_width(1e-6)

    def value(name):
        return unit.interpolate(name, vgs, vds)

    cgsol, cgdol = value("cgsol"), value("cgdol")
    return {
        "gg": value("cgg") + cgsol + cgdol,
        "gd": -(value("cgd") + cgdol),
        "gs": -(value("cgs") + cgsol),
        "dg": -(value("cdg") + cgdol),
        "dd": value("cdd") + cgdol + value("cjd"),
        "ds": -value("cds"),
        "sg": -(value("csg") + cgsol),
        "sd": -value("csd"),
        "ss": value("css") + cgsol + value("cjs"),
    }


def small_signal(table, vgs, vds):
    """Per-um conductances, noise and capacitances of one device at a bias."""
    unit = table.at_width(1e-6)
    result = {name: unit.interpolate(name, vgs, vds) for name in ("id", "gm", "gds", "gmbs", "sid")}
    result["gd0"] = unit.interpolate("gds", vgs, 0.0 * np.asarray(vgs))
    result["caps"] = signed_caps(table, vgs, vds)
    return result


# Cubic for Ls

def cubic_smallest_root(k3, k2, k1, k0):
    """Smallest real, non-negative root of k3 x^3 + k2 x^2 + k1 x + k0, NaN where none.

    Works elementwise on arrays.  Cardano's form gives the roots and two Newton
    steps polish them, because the trigonometric branch loses digits when two
    roots nearly coincide."""
    k3, k2, k1, k0 = np.broadcast_arrays(*(np.asarray(k, dtype=float) for k in (k3, k2, k1, k0)))
    scale = np.maximum.reduce([np.abs(k3), np.abs(k2), np.abs(k1), np.abs(k0)])
    scale = np.where(scale > 0, scale, 1.0)
    a3, a2, a1, a0 = k3 / scale, k2 / scale, k1 / scale, k0 / scale
    cubic = np.abs(a3) > 1e-12

    with np.errstate(all="ignore"):
        b = np.where(cubic, a2 / a3, 0.0)
        c = np.where(cubic, a1 / a3, 0.0)
        d = np.where(cubic, a0 / a3, 0.0)
        p = c - b * b / 3
        q = 2 * b ** 3 / 27 - b * c / 3 + d
        discriminant = (q / 2) ** 2 + (p / 3) ** 3

        root_disc = np.sqrt(np.maximum(discriminant, 0.0))
        single = np.cbrt(-q / 2 + root_disc) + np.cbrt(-q / 2 - root_disc) - b / 3

        radius = 2 * np.sqrt(np.maximum(-p / 3, 0.0))
        argument = np.clip(3 * q / (p * radius + (radius == 0)), -1.0, 1.0)
        angle = np.arccos(argument) / 3
        triple = [radius * np.cos(angle - 2 * np.pi * k / 3) - b / 3 for k in range(3)]

        three_real = discriminant < 0
        roots = [np.where(three_real, triple[0], single),
                 np.where(three_real, triple[1], np.nan),
                 np.where(three_real, triple[2], np.nan)]

        # quadratic or linear fallback
        root_quad = np.sqrt(np.maximum(a1 * a1 - 4 * a2 * a0, 0.0))
        quad_real = (a1 * a1 - 4 * a2 * a0) >= 0
        has_quad = np.abs(a2) > 1e-12
        quad = [np.where(has_quad & quad_real, (-a1 + sign * root_quad) / (2 * a2),
                         np.where(has_quad, np.nan, -a0 / a1)) for sign in (1, -1)]
        roots = [np.where(cubic, roots[0], quad[0]), np.where(cubic, roots[1], quad[1]),
                 np.where(cubic, roots[2], np.nan)]

        polished = []
        for x in roots:
            for _ in range(2):
                value = ((a3 * x + a2) * x + a1) * x + a0
                slope = (3 * a3 * x + 2 * a2) * x + a1
                step = np.where(slope != 0, value / slope, 0.0)
                x = np.where(np.isfinite(step), x - step, x)
            polished.append(x)

        candidates = np.stack(polished)
        residual = np.abs(((a3 * candidates + a2) * candidates + a1) * candidates + a0)
        bound = 1e-6 * (np.abs(a3 * candidates ** 3) + np.abs(a2 * candidates ** 2)
                        + np.abs(a1 * candidates) + np.abs(a0)) + 1e-14
        valid = np.isfinite(candidates) & (candidates >= 0) & (residual <= bound)
        best = np.where(valid, candidates, np.inf).min(axis=0)
    return np.where(np.isfinite(best), best, np.nan)


# Closed forms of Section 2

def appendix_coefficients(m1, m2, cex, rout):
    """a0..a8 of Eq. (3), the input impedance behind rg.

    Capacitances are signed (C_xy = dQx/dVy).  Each device's bulk is at ground,
    so the Appendix's merged source-bulk node is the source alone, and M2's
    bulk transconductance joins gm2 (gm2 only enters through Gm2).  M1's gmbs is
    left out of the closed forms.  M2's drain self-capacitance is tuned out by
    Ld, which leaves Rout at the drain.  The printed a4 has the factor 2 on its
    first term and a minus on its last; expanding the network gives the form below
    (checked symbolically against the full nodal equations)."""
    c1, c2 = m1["caps"], m2["caps"]
    gm1, gds1 = m1["gm"], m1["gds"]
    gm2, gds2 = m2["gm"] + m2["gmbs"], m2["gds"]
    big_gm1 = gm1 + gds1
    big_gm2 = gm2 + gds2

    cgg1 = c1["gg"] + cex
    cgd1, cdg1 = c1["gd"], c1["dg"]
    cbb1 = c1["ss"] + cex
    cgb1 = c1["gs"] - cex
    cbd1, cdb1 = c1["sd"], c1["ds"]
    cx = c2["ss"] + c1["dd"]
    cbd2, cdb2 = c2["sd"], c2["ds"]

    a0zd = 1 + gds2 * rout
    b0zd = big_gm2
    b1zd = cx * a0zd + big_gm2 * rout * cbd2 + gds2 * rout * cdb2
    b2zd = -rout * cdb2 * cbd2

    a0 = b0zd + gds1 * a0zd
    return {
        "a0": a0,
        "a1": big_gm1 * (b0zd + a0),
        "a2": b1zd,
        "a3": big_gm1 ** 2 * b0zd,
        "a4": cbb1 * (b0zd + gds1 * a0zd) + 2 * big_gm1 * b1zd + a0zd * (big_gm1 * cbd1 + gds1 * cdb1),
        "a5": b2zd,
        "a6": cgg1 * (b0zd + gds1 * a0zd) - cgd1 * gm1 * a0zd,
        "a7": cgg1 * big_gm1 * (2 * b0zd + gds1 * a0zd) - cgd1 * big_gm1 * gm1 * a0zd + cgb1 * gm1 * b0zd,
        "a8": cgg1 * b1zd - cgd1 * cdg1 * a0zd,
    }


def cubic_coefficients(a, resistance, omega=W0):
    """K3..K0 of Eq. (4): the real part of Eq. (3) at omega equals `resistance`."""
    w2 = omega * omega
    k3 = w2 * a["a3"] * a["a7"]
    k2 = w2 * (a["a3"] * a["a8"] + a["a4"] * a["a7"] - a["a7"] ** 2 * resistance)
    k1 = (a["a1"] * a["a6"] - a["a0"] * a["a7"]
          + w2 * (a["a4"] * a["a8"] + a["a5"] * a["a7"] - 2 * a["a7"] * a["a8"] * resistance))
    k0 = (a["a2"] * a["a6"] - a["a0"] * a["a8"] - resistance * a["a6"] ** 2
          + w2 * (a["a5"] * a["a8"] - resistance * a["a8"] ** 2))
    return k3, k2, k1, k0


def eq3_impedance(a, ls, omega=W0):
    """Z'in of Eq. (3) without rg."""
    s = 1j * omega
    numerator = a["a0"] + (a["a1"] * ls + a["a2"]) * s + (a["a3"] * ls ** 2 + a["a4"] * ls + a["a5"]) * s ** 2
    denominator = a["a6"] * s + (a["a7"] * ls + a["a8"]) * s ** 2
    return numerator / denominator


def solve_ls(a, resistance):
    """Ls (in H) from Eq. (4), solved in nH to keep the coefficients near one."""
    k3, k2, k1, k0 = cubic_coefficients(a, resistance)
    nano = 1e-9
    return cubic_smallest_root(k3 * nano ** 3, k2 * nano ** 2, k1 * nano, k0) * nano


def tank(settings, m2, w2):
    """Ld, its series resistance and the tank's parallel resistance Rout."""
    cout = settings.cl + m2["caps"]["dd"] * w2
    q = settings.q_ld
    # Series R-L seen as parallel: Lp = Ld (1 + 1/Q^2), so Ld is trimmed to make Lp resonate
    ld = 1 / (W0 ** 2 * cout * (1 + 1 / q ** 2))
    r_ld = W0 * ld / q
    r_parallel = r_ld * (1 + q * q)
    rout = 1 / (1 / r_parallel + 1 / settings.r_mix)
    return ld, r_ld, rout


def closed_forms(settings, m1, m2, w1, w2, qs, temperature):
    """S11, gain and NF of every point from the closed forms.

    Simplifications: Eq. (3) with the lossless Ls; the input is taken as
    matched, and the gate current divides between Ctot and Cgd with its Miller
    factor (1 + gm1 / Y_X), Y_X being the admittance at M1's drain; M2 passes
    the part of M1's current that does not flow into node X's capacitance and
    gds1; the tank is Rout at resonance.  Drain noise reaches the output halved by
    the Ls feedback at match (less the share of rg and Lg's loss), gate noise is
    rg's thermal noise as in the reference, and the bias resistor adds
    |Rs + Z_Lg|^2 / (Rs R_bias)."""
    rs = settings.rs
    thermal = 4 * BOLTZMANN * temperature
    reference = 4 * BOLTZMANN * T_REFERENCE * rs

    scaled1 = {"gm": m1["gm"] * w1, "gds": m1["gds"] * w1,
               "caps": {k: v * w1 for k, v in m1["caps"].items()}}
    scaled2 = {"gm": m2["gm"] * w2, "gds": m2["gds"] * w2, "gmbs": m2["gmbs"] * w2,
               "caps": {k: v * w2 for k, v in m2["caps"].items()}}
    cgs1 = -scaled1["caps"]["gs"]
    ctot = 1 / (2 * W0 * rs * qs)
    cex = ctot - cgs1
    rg = 1 / (5 * m1["gd0"] * w1)
    ld, r_ld, rout = tank(settings, m2, w2)

    a = appendix_coefficients(scaled1, scaled2, np.maximum(cex, 0.0), rout)

    # second pass takes Lg's loss off the target
    r_lg = 0.0
    for _ in range(2):
        ls = solve_ls(a, rs - rg - r_lg)
        z_inner = eq3_impedance(a, np.nan_to_num(ls))
        lg = -z_inner.imag / W0
        r_lg = np.maximum(W0 * lg / settings.q_lg, 0.0)
    r_ls = W0 * ls / settings.q_ls

    zin = rg + r_lg + z_inner + 1j * W0 * lg
    s11 = np.abs((zin - rs) / (zin + rs))

    gm1, gds1 = scaled1["gm"], scaled1["gds"]
    gm2 = scaled2["gm"] + scaled2["gmbs"] + scaled2["gds"]
    y_cascode = gm2 / (1 + scaled2["gds"] * rout)
    cx = scaled2["caps"]["ss"] + scaled1["caps"]["dd"]
    y_x = y_cascode + gds1 + 1j * W0 * cx
    passed = np.abs(y_cascode / y_x)

    # Miller share of Cgd
    cgd = -scaled1["caps"]["gd"]
    cgb = scaled1["caps"]["gg"] + scaled1["caps"]["gd"] + scaled1["caps"]["gs"]
    c_in = ctot + cgb + cgd * (1 + gm1 / y_x)
    qs_effective = 1 / (2 * rs * W0 * np.abs(c_in))
    transconductance = np.abs(gm1 - 1j * W0 * cgd) * qs_effective * passed
    gain = transconductance * rout

    share = (rs + rg + r_lg) / (2 * rs)
    f_passive = (temperature / T_REFERENCE) * (r_lg + rg + r_ls) / rs
    f_bias = (temperature / T_REFERENCE) * np.abs(rs + r_lg + 1j * W0 * lg) ** 2 / (rs * settings.r_bias)
    f_m1 = m1["sid"] * w1 * share ** 2 * passed ** 2 / (reference * transconductance ** 2)
    leak = np.abs((gds1 + 1j * W0 * cx) / (gm2 + gds1 + 1j * W0 * cx))
    f_m2 = m2["sid"] * w2 * leak ** 2 / (reference * transconductance ** 2)
    f_tank = thermal * rout / (reference * gain ** 2)
    noise_factor = 1 + f_passive + f_bias + f_m1 + f_m2 + f_tank

    with np.errstate(divide="ignore"):
        return {
            "cex": cex, "rg": rg, "ls": ls, "lg": lg, "ld": ld, "rout": rout,
            "s11_db": 20 * np.log10(s11), "gain_db": 20 * np.log10(gain),
            "nf_db": 10 * np.log10(noise_factor),
        }


# Non-dominated set

def non_dominated(nf, gain, current, block=256):
    """Mask of the points that no other point beats or equals in NF (lower),
    gain (higher) and current (lower); of exact duplicates the first is kept."""
    nf, gain, current = (np.asarray(x, dtype=float) for x in (nf, gain, current))
    n = nf.size
    keep = np.zeros(n, dtype=bool)
    if n == 0:
        return keep
    # After sorting by NF, a point is dominated exactly when an earlier one has
    # at least its gain and at most its current.
    order = np.lexsort((current, -gain, nf))
    stair_current = np.empty(0)
    stair_gain = np.empty(0)
    for start in range(0, n, block):
        index = order[start:start + block]
        g, c = gain[index], current[index]

        beaten = np.zeros(index.size, dtype=bool)
        if stair_current.size:
            position = np.searchsorted(stair_current, c, side="right") - 1
            beaten = (position >= 0) & (stair_gain[np.maximum(position, 0)] >= g)

        earlier = np.tri(index.size, k=-1, dtype=bool).T
        within = (g[:, None] >= g[None, :]) & (c[:, None] <= c[None, :]) & earlier
        beaten |= within.any(axis=0)
        keep[index[~beaten]] = True

        # best-gain staircase by current
        merged_current = np.concatenate([stair_current, c[~beaten]])
        merged_gain = np.concatenate([stair_gain, g[~beaten]])
        by_current = np.lexsort((-merged_gain, merged_current))
        merged_current, merged_gain = merged_current[by_current], merged_gain[by_current]
        running = np.maximum.accumulate(merged_gain)
        rising = np.concatenate([[True], running[1:] > running[:-1]])
        stair_current, stair_gain = merged_current[rising], running[rising]
    return keep


# Sweep

def gain_distance(gain_db, settings):
    """Gain is held in a window over the corners, not maximised, so the front
    ranks it by its distance from the window's centre."""
    return np.abs(gain_db - settings.gain_target_db)


FEASIBLE_KEYS = ("w1", "vgs1", "vds1", "vg2", "qs", "id1", "w2", "cex", "rg", "ls", "lg", "ld",
                 "s11_db", "gain_db", "nf_db")


def sweep(table, settings=None):
    """Run the closed forms over the whole grid; return the non-dominated feasible points."""
    settings = settings or Settings()
    temperature = float(table.meta["temp"]) + 273.15
    w1 = span(*settings.w1)
    qs = span(*settings.qs)
    vgs1_values = span(*settings.vgs1)
    pairs = bias_pairs(settings)
    by_vds1 = {}
    for vds1, vg2 in pairs:
        by_vds1.setdefault(vds1, []).append(vg2)

    evaluated = 0
    feasible_count = 0
    fronts = []
    for vgs1 in vgs1_values:
        for vds1, vg2_list in by_vds1.items():
            vg2 = np.array(vg2_list)
            m1 = small_signal(table, vgs1, vds1)
            m2 = small_signal(table, vg2 - vds1, settings.vdd - vds1)

            shape = (vg2.size, w1.size, qs.size)
            w1_grid = np.broadcast_to(w1[None, :, None], shape).ravel()
            qs_grid = np.broadcast_to(qs[None, None, :], shape).ravel()
            column = np.broadcast_to(np.arange(vg2.size)[:, None, None], shape).ravel()
            evaluated += w1_grid.size

            id1 = m1["id"] * w1_grid
            with np.errstate(divide="ignore", invalid="ignore"):
                w2 = np.where(m2["id"][column] > 0, id1 / m2["id"][column], np.inf)
            cex = 1 / (2 * W0 * settings.rs * qs_grid) + m1["caps"]["gs"] * w1_grid

            # cheap bounds before the cubic
            bounded = np.flatnonzero((id1 <= settings.id_max) & (w2 <= settings.w2_max) & (cex >= 0))
            column, w1_grid, qs_grid, id1, w2 = (x[bounded] for x in (column, w1_grid, qs_grid, id1, w2))
            m2_points = {
                "gm": m2["gm"][column], "gds": m2["gds"][column], "gmbs": m2["gmbs"][column],
                "sid": m2["sid"][column], "caps": {k: v[column] for k, v in m2["caps"].items()},
            }
            with np.errstate(all="ignore"):
                result = closed_forms(settings, m1, m2_points, w1_grid, w2, qs_grid, temperature)

            headroom = (vds1 >= settings.vds1_min - 1e-9) & (vg2[column] >= settings.vg2_min - 1e-9)
            ok = (headroom & np.isfinite(result["ls"]) & (result["ls"] >= 0) & (result["lg"] >= 0)
                  & (result["s11_db"] < settings.s11_max_db) & (result["nf_db"] < settings.nf_max_db)
                  & np.isfinite(result["gain_db"]))
            count = int(ok.sum())
            if count == 0:
                continue
            feasible_count += count
            points = {
                "w1": w1_grid[ok], "vgs1": np.full(count, vgs1), "vds1": np.full(count, vds1),
                "vg2": vg2[column[ok]], "qs": qs_grid[ok], "id1": id1[ok], "w2": w2[ok],
                **{key: result[key][ok] for key in ("cex", "rg", "ls", "lg", "ld", "s11_db", "gain_db", "nf_db")},
            }
            keep = non_dominated(points["nf_db"], -gain_distance(points["gain_db"], settings), points["id1"])
            fronts.append({key: value[keep] for key, value in points.items()})

    if not fronts:
        raise NoFeasiblePoint(
            f"none of the {evaluated} grid points is feasible (S11 < {settings.s11_max_db} dB, "
            f"NF < {settings.nf_max_db} dB, ID1 <= {settings.id_max * 1e3:g} mA, Cex, Ls and Lg >= 0)")
    merged = {key: np.concatenate([front[key] for front in fronts]) for key in FEASIBLE_KEYS}
    keep = non_dominated(merged["nf_db"], -gain_distance(merged["gain_db"], settings), merged["id1"])
    front = {key: value[keep] for key, value in merged.items()}
    return front, {"points": evaluated, "feasible": feasible_count, "non_dominated": int(keep.sum())}


# Exact nodal solution

NODES = {"g": 0, "gi": 1, "s": 2, "x": 3, "d": 4}


def exact(table, settings, front, frequency=F0):
    """S11, gain and NF of each point from a nodal solution of the small-signal
    network with the inductor losses, the bias resistor and rg's gate noise."""
    temperature = float(table.meta["temp"]) + 273.15
    thermal = 4 * BOLTZMANN * temperature
    omega = 2 * math.pi * frequency
    n = front["w1"].size
    m1 = small_signal(table, front["vgs1"], front["vds1"])
    m2 = small_signal(table, front["vg2"] - front["vds1"], settings.vdd - front["vds1"])
    w1, w2 = front["w1"], front["w2"]
    ld, r_ld, _ = tank(settings, m2, w2)
    lg, ls = front["lg"], front["ls"]
    r_lg = W0 * lg / settings.q_lg
    r_ls = W0 * ls / settings.q_ls
    rg = front["rg"]

    y = np.zeros((n, 5, 5), dtype=complex)

    def stamp(a, b, admittance):
        y[:, a, a] += admittance
        if b is not None:
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

    def device(model, width, d, g, s):
        caps = model["caps"]
        terminals = {"d": d, "g": g, "s": s}
        gm, gds, gmb = model["gm"] * width, model["gds"] * width, model["gmbs"] * width
        conductance = {("d", "g"): gm, ("d", "d"): gds, ("d", "s"): -(gm + gds + gmb),
                       ("s", "g"): -gm, ("s", "d"): -gds, ("s", "s"): gm + gds + gmb}
        for row in "gds":
            for col in "gds":
                if terminals[row] is None or terminals[col] is None:
                    continue
                value = 1j * omega * caps[row + col] * width + conductance.get((row, col), 0.0)
                y[:, terminals[row], terminals[col]] += value

    g, gi, s, x, d = (NODES[k] for k in ("g", "gi", "s", "x", "d"))
    y_source = 1 / (settings.rs + r_lg + 1j * omega * lg)
    z_ls = r_ls + 1j * omega * ls
    z_ld = r_ld + 1j * omega * ld
    stamp(g, None, y_source)
    stamp(g, None, 1 / settings.r_bias)
    stamp(g, gi, 1 / rg)
    stamp(gi, s, 1j * omega * front["cex"])
    device(m1, w1, x, gi, s)
    stamp(s, None, 1 / z_ls)
    device(m2, w2, d, None, x)
    stamp(d, None, 1 / z_ld + 1j * omega * settings.cl + 1 / settings.r_mix)

    z = np.linalg.inv(y)
    z_gate = 1 / (1 / z[:, g, g] - y_source)
    zin = r_lg + 1j * omega * lg + z_gate
    s11 = np.abs((zin - settings.rs) / (zin + settings.rs))
    to_output = z[:, d, :]
    transfer = to_output[:, g] * y_source

    def output(a, b, psd):
        gain_ab = to_output[:, a] - (to_output[:, b] if b is not None else 0.0)
        return np.abs(gain_ab) ** 2 * psd

    source = output(g, None, 4 * BOLTZMANN * T_REFERENCE * settings.rs * np.abs(y_source) ** 2)
    others = (
        output(g, None, thermal * r_lg * np.abs(y_source) ** 2)
        + output(g, None, thermal / settings.r_bias)
        + output(g, gi, thermal / rg)
        + output(x, s, m1["sid"] * w1)
        + output(s, None, thermal * r_ls / np.abs(z_ls) ** 2)
        + output(d, x, m2["sid"] * w2)
        + output(d, None, thermal * r_ld / np.abs(z_ld) ** 2 + thermal / settings.r_mix)
    )
    return {
        "zin": zin,
        "s11_db": 20 * np.log10(s11),
        "gain_db": 20 * np.log10(np.abs(transfer)),
        "nf_db": 10 * np.log10(1 + others / source),
    }


# Choice

@dataclass
class Rule:
    id_max: float = 4.5e-3
    s11_max_db: float = -14.0
    lg_max: float = 12e-9
    gain_low_db: float = 21.5
    gain_high_db: float = 23.0
    # 0.7 dB under the stretch NF at tt, to leave room for ss_hot
    nf_max_db: float = 2.3


def choose(front, solved, rule=None):
    """Lowest ID1 inside the rule's window of match, gain, Lg and NF; ties go to the lower NF."""
    rule = rule or Rule()
    allowed = ((front["id1"] <= rule.id_max) & (solved["s11_db"] <= rule.s11_max_db)
               & (front["lg"] <= rule.lg_max) & (solved["gain_db"] >= rule.gain_low_db)
               & (solved["gain_db"] <= rule.gain_high_db) & (solved["nf_db"] <= rule.nf_max_db))
    if not np.any(allowed):
        raise NoFeasiblePoint(f"no non-dominated point meets the choice rule {asdict(rule)}")
    candidates = np.flatnonzero(allowed)
    order = np.lexsort((solved["nf_db"][candidates], front["id1"][candidates]))
    return int(candidates[order[0]])


def describe(front, solved, index, settings, band=None):
    choice = {
        "w1_um": float(front["w1"][index]),
        "vgs1_v": float(front["vgs1"][index]),
        "vds1_v": float(front["vds1"][index]),
        "vg2_v": float(front["vg2"][index]),
        "qs": float(front["qs"][index]),
        "id1_ma": float(front["id1"][index] * 1e3),
        "w2_um": float(front["w2"][index]),
        "cex_ff": float(front["cex"][index] * 1e15),
        "ls_nh": float(front["ls"][index] * 1e9),
        "lg_nh": float(front["lg"][index] * 1e9),
        "ld_nh": float(front["ld"][index] * 1e9),
        "cl_pf": settings.cl * 1e12,
        "rg_ohm": float(front["rg"][index]),
        "s11_db": float(solved["s11_db"][index]),
        "gain_db": float(solved["gain_db"][index]),
        "nf_db": float(solved["nf_db"][index]),
        "closed_form": {
            "s11_db": float(front["s11_db"][index]),
            "gain_db": float(front["gain_db"][index]),
            "nf_db": float(front["nf_db"][index]),
        },
    }
    if band is not None:
        choice["s11_band_db"] = float(band[index])
    return choice


def run(table, settings=None, rule=None):
    settings = settings or Settings()
    front, stats = sweep(table, settings)
    solved = exact(table, settings, front)
    band = np.max([exact(table, settings, front, f)["s11_db"] for f in BAND_EDGES], axis=0)
    index = choose(front, solved, rule)
    return describe(front, solved, index, settings, band), stats, front, solved


def write_summary(path, choice, stats, seconds):
    lines = [
        f"grid points        {stats['points']}",
        f"feasible           {stats['feasible']}",
        f"non-dominated      {stats['non_dominated']}",
        f"seconds            {seconds:.1f}",
        "",
        "chosen point",
    ]
    for key, value in choice.items():
        if key != "closed_form":
            lines.append(f"  {key:<17}{value:.4g}")
    for key, value in choice["closed_form"].items():
        lines.append(f"  closed {key:<10}{value:.4g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return lines



# Check against ngspice

COMPARE_TEMP_C = 27.0


def cmim_side(capacitance, area=1.5e-15, perimeter=40e-18):
    """Side in um of a square cap_cmim of the given capacitance (typical corner)."""
    b = 4 * perimeter / area
    return (-b + math.sqrt(b * b + 4 * capacitance / area)) / 2


def fingers(width_um, finger_max=5.0):
    return max(1, math.ceil(width_um / finger_max - 1e-9))


def compare_deck(choice, settings):
    side = cmim_side(choice["cex_ff"] * 1e-15)
    lg, ls, ld = (choice[key] * 1e-9 for key in ("lg_nh", "ls_nh", "ld_nh"))
    return f"""bronc exploration check
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp {COMPARE_TEMP_C}

* source at the deck's temperature; NF scales its share to 290 K
vsrc src 0 dc 0 ac 1
rsrc src rfin {settings.rs}

* Lg with its loss, DC block and bias resistor
llg rfin lg1 {lg:.6e}
rlg lg1 in {W0 * lg / settings.q_lg:.6e}
cblock in g 100p
rbias g vg1 {settings.r_bias}
vg1 vg1 0 {choice['vgs1_v']}

* cascode pair, fingers of at most 5 um
xm1 x g s 0 sg13_lv_nmos w={choice['w1_um']:.4f}u l=0.13u ng={fingers(choice['w1_um'])}
xm2 d g2 x 0 sg13_lv_nmos w={choice['w2_um']:.4f}u l=0.13u ng={fingers(choice['w2_um'])}
xcex g s cap_cmim w={side:.4f}u l={side:.4f}u
vg2 vg2 0 {choice['vg2_v']}
rg2 vg2 g2 10k
cg2 g2 0 100p

* Ls and the tank
lls s ls1 {ls:.6e}
rls ls1 0 {W0 * ls / settings.q_ls:.6e}
vdd vdd 0 {settings.vdd}
lld vdd ld1 {ld:.6e}
rld ld1 d {W0 * ld / settings.q_ld:.6e}
ccl d 0 {settings.cl:.6e}
cmix d mix 100p
rmix mix 0 {settings.r_mix}

.control
op
echo "vds1 = $&v(x)"
let id1 = @n.xm1.nsg13_lv_nmos[ids]
echo "id1 = $&id1"
ac lin 3 2.40e9 2.48e9
let s11 = db(2 * v(rfin) - 1)
let gain = db(v(d))
let s11_low = s11[0]
let s11_mid = s11[1]
let s11_high = s11[2]
let gain_mid = gain[1]
echo "s11_low = $&s11_low"
echo "s11_db = $&s11_mid"
echo "s11_high = $&s11_high"
echo "gain_db = $&gain_mid"
noise v(d) vsrc lin 1 2.44e9 2.44e9 1
setplot noise1
let total = onoise_spectrum^2
let source = onoise_rsrc^2
echo "noise_total = $&total"
echo "noise_source = $&source"
.endc
.end
"""


def compare(choice_path, folder, settings=None):
    settings = settings or Settings()
    choice_path = Path(choice_path)
    if not choice_path.is_file():
        raise ExploreError(f"{choice_path}: no chosen point (run `make explore` first)")
    choice = json.loads(choice_path.read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = f"{pdk}/ihp-sg13g2/libs.tech/ngspice"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath {models}/models )\n"
        f"osdi '{models}/osdi/psp103.osdi'\nosdi '{models}/osdi/psp103_nqs.osdi'\n"
        f"osdi '{models}/osdi/r3_cmc.osdi'\n")
    (folder / "compare.sp").write_text(compare_deck(choice, settings))
    result = subprocess.run(["ngspice", "-b", "compare.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    simulated = {}
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("vds1", "id1", "s11_low", "s11_db", "s11_high",
                                                   "gain_db", "noise_total", "noise_source"):
            try:
                simulated[parts[0].strip()] = float(parts[1])
            except ValueError:
                continue
    needed = {"vds1", "id1", "s11_db", "gain_db", "noise_total", "noise_source", "s11_low", "s11_high"}
    if result.returncode != 0 or not needed <= simulated.keys():
        raise ExploreError(f"ngspice run in {folder} failed or printed no figures, see ngspice.log")
    simulated["nf_db"] = measure.noise_figure_db(simulated.pop("noise_total"), simulated.pop("noise_source"),
                                                 COMPARE_TEMP_C + 273.15)
    return choice, simulated


def print_comparison(choice, simulated):
    rows = [
        ("S11 at 2.44 GHz (dB)", choice["s11_db"], simulated["s11_db"]),
        ("S11 worst at the band edges (dB)", choice.get("s11_band_db", float("nan")),
         max(simulated["s11_low"], simulated["s11_high"])),
        ("gain at 2.44 GHz (dB)", choice["gain_db"], simulated["gain_db"]),
        ("NF at 2.44 GHz (dB)", choice["nf_db"], simulated["nf_db"]),
        ("ID1 (mA)", choice["id1_ma"], simulated["id1"] * 1e3),
        ("VDS1 (V)", choice["vds1_v"], simulated["vds1"]),
    ]
    print(f"{'':34}{'predicted':>11}{'ngspice':>11}{'difference':>12}")
    for name, predicted, spice in rows:
        print(f"{name:34}{predicted:11.2f}{spice:11.2f}{spice - predicted:12.2f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Explore the cascode core's design space.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", type=Path)
    parser.add_argument("--output", type=Path, default=lut.ROOT / "build" / "explore")
    parser.add_argument("--cl", type=float, default=Settings.cl, help="rest of the tank in F")
    parser.add_argument("--r-mix", type=float, default=Settings.r_mix, help="mixer load in Ohm")
    parser.add_argument("--bench", action="store_true", help="print points and seconds only")
    parser.add_argument("--compare", action="store_true",
                        help="simulate the chosen point in ngspice and print both")
    args = parser.parse_args(argv)

    try:
        settings = Settings(vdd=lut.CORNERS[args.corner]["vdd"], cl=args.cl, r_mix=args.r_mix)
        if args.compare:
            choice, simulated = compare(args.output / "choice.json", args.output / "compare", settings)
            print_comparison(choice, simulated)
            return 0
        table = lut.load(args.table or lut.table_path(args.corner))
        start, wall = time.process_time(), time.perf_counter()
        choice, stats, _, _ = run(table, settings)
        seconds, wall = time.process_time() - start, time.perf_counter() - wall
    except (lut.TableError, ExploreError) as error:
        print(f"explore: {error}", file=sys.stderr)
        return 1

    if args.bench:
        print(f"points {stats['points']}  seconds {seconds:.1f} CPU on one core ({wall:.1f} wall)")
        return 0
    args.output.mkdir(parents=True, exist_ok=True)
    (args.output / "choice.json").write_text(json.dumps(choice, indent=2) + "\n")
    for line in write_summary(args.output / "summary.txt", choice, stats, seconds):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Design-space exploration of the cascode core, after Laxmikandan, Design space
exploration of inductive degenerated common-source LNAs, Section 2 and Appendix."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, replace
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


CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 40e-18


def cmim_capacitance(width_um, length_um):
    """cap_cmim at the typical corner, area and perimeter terms."""
    return CMIM_AREA * width_um * length_um + CMIM_PERIMETER * 2 * (width_um + length_um)


def cmim_side(capacitance):
    """Side in um of a square cap_cmim of the given capacitance (typical corner)."""
    b = 4 * CMIM_PERIMETER / CMIM_AREA
    return (-b + math.sqrt(b * b + 4 * capacitance / CMIM_AREA)) / 2


@dataclass
class Settings:
    vdd: float = 1.2
    rs: float = 50.0
    cl: float = 0.60e-12
    # Rest of the tank's loss at code 7 (mixer quad, bank switches, detector tap, off dividers).
    # The whole circuit's tank reads 1.82 mS at 2.44 GHz, and Ld's Q of 10 gives 0.95 mS of it.
    r_mix: float = 1.15e3
    # Gate feed XRB (rppd 0.5 x 48 um, 24.5 kOhm at typical) from the replica gate, which XCR
    # (cap_cmim 36 x 36 um) holds at AC ground
    r_bias: float = 24.5e3
    c_replica: float = cmim_capacitance(36.0, 36.0)
    # The feed's own capacitance to the substrate at its G end (rppd's area and perimeter terms)
    c_feed: float = 2.3e-15
    # DC block XCB, cap_cmim 45 x 45 um, whose reactance Lg takes
    c_block: float = cmim_capacitance(45.0, 45.0)
    # Wire load XWI on the pad side of the DC block
    c_pad: float = 10e-15
    # Wiring on G in the extracted core (to VSS, S and D1), held for every W1
    c_wire_gate: float = 13.9e-15
    c_wire_gate_source: float = 9.5e-15
    c_wire_gate_drain: float = 3.2e-15
    # Drawn gate of M1 in fingers of finger_width (um): one finger's poly and contacts, the strap
    # per finger pitch fed from one end, and the feed from the G pin to the strap. The three
    # values are estimates from the layout, kept in step with doc/gate_resistance.rst.
    finger_width: float = 5.0
    r_finger: float = 117.7
    r_strap: float = 0.030
    r_feed: float = 0.40
    # Cex's via arrays to G and to the S bus
    r_cex: float = 4.8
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


def finger_count(w1, settings):
    return np.maximum(np.ceil(np.asarray(w1, dtype=float) / settings.finger_width - 1e-9), 1.0)


def drawn_gate_resistance(w1, settings):
    """Series resistance of M1's drawn gate from the G pin, for W1 in um."""
    count = finger_count(w1, settings)
    return settings.r_finger / count + settings.r_strap * count / 3 + settings.r_feed


def gate_wire_total(settings):
    """What the G wiring and the gate feed add to the gate node."""
    return settings.c_wire_gate + settings.c_wire_gate_source + settings.c_wire_gate_drain + settings.c_feed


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

def intrinsic_caps(value):
    """Capacitances C_xy = dQx/dVy per um of width over gate, drain and source, with the
    junctions but without the overlaps; the bulk is at ground.  value(name) gives PSP103's
    operating-point value per um."""
    return {
        "gg": value("cgg"), "gd": -value("cgd"), "gs": -value("cgs"),
        "dg": -value("cdg"), "dd": value("cdd") + value("cjd"), "ds": -value("cds"),
        "sg": -value("csg"), "sd": -value("csd"), "ss": value("css") + value("cjs"),
    }


def add_overlaps(caps, cgsol, cgdol):
    caps = dict(caps)
    caps["gg"] = caps["gg"] + cgsol + cgdol
    caps["gs"] = caps["gs"] - cgsol
    caps["sg"] = caps["sg"] - cgsol
    caps["ss"] = caps["ss"] + cgsol
    caps["gd"] = caps["gd"] - cgdol
    caps["dg"] = caps["dg"] - cgdol
    caps["dd"] = caps["dd"] + cgdol
    return caps


def with_gate_wiring(caps, settings):
    """M1's scaled capacitances with the G wiring of the drawn core and the feed's own
    capacitance added."""
    caps = add_overlaps(caps, settings.c_wire_gate_source, settings.c_wire_gate_drain)
    caps["gg"] = caps["gg"] + settings.c_wire_gate + settings.c_feed
    return caps


def small_signal(table, vgs, vds):
    """Per-um conductances, noise and capacitances of one device at a bias."""
    unit = table.at_width(1e-6)
    result = {name: unit.interpolate(name, vgs, vds)
              for name in ("id", "gm", "gds", "gmbs", "sid", "cgg", "cgsol", "cgdol")}
    result["gd0"] = unit.interpolate("gds", vgs, 0.0 * np.asarray(vgs))
    result["intrinsic"] = intrinsic_caps(lambda name: unit.interpolate(name, vgs, vds))
    result["caps"] = add_overlaps(result["intrinsic"], result["cgsol"], result["cgdol"])
    return result


def gate_resistances(settings, m1, w1, cex):
    """rg = 1/(5 gd0) and the drawn gate resistance, each also as the port sees it.

    rg sits behind M1's intrinsic gate capacitance and the drawn resistance behind the whole
    of M1, while Cex and the wiring load the outer gate node, so each reaches the port
    scaled by the square of its capacitance's share of the gate node.  drawn_port also holds
    Cex's own connections, scaled by Cex's share."""
    intrinsic = m1["cgg"] * w1
    device = intrinsic + (m1["cgsol"] + m1["cgdol"]) * w1
    node = device + cex + gate_wire_total(settings)
    rg = 1 / (5 * m1["gd0"] * w1)
    drawn = drawn_gate_resistance(w1, settings)
    return {"rg": rg, "rg_terminal": rg * (intrinsic / device) ** 2, "rg_port": rg * (intrinsic / node) ** 2,
            "r_drawn": drawn, "drawn_port": (drawn * (device / node) ** 2
                                             + settings.r_cex * (np.asarray(cex) / node) ** 2)}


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

    Simplifications: Eq. (3) with the lossless Ls, M1's G wiring merged into its
    capacitances, and rg and the drawn gate resistance taken at the port (gate_resistances);
    the cubic is handed what is left of Rs.  The input is taken as matched, and the gate
    current divides between Ctot and Cgd with its Miller factor (1 + gm1 / Y_X), Y_X being
    the admittance at M1's drain; M2 passes the part of M1's current that does not flow into
    node X's capacitance and gds1; the tank is Rout at resonance.  Drain noise reaches the
    output halved by the Ls feedback at match (less the share of the gate resistances and
    Lg's loss), the gate resistances and the inductors add their thermal noise, and the gate
    feed adds |Rs + Z_Lg + Z_block|^2 / (Rs R_bias).  The DC block and the pad-side load are
    left to the nodal solution, apart from the block's reactance, which Lg takes."""
    rs = settings.rs
    thermal = 4 * BOLTZMANN * temperature
    reference = 4 * BOLTZMANN * T_REFERENCE * rs

    caps1 = with_gate_wiring({k: v * w1 for k, v in m1["caps"].items()}, settings)
    scaled1 = {"gm": m1["gm"] * w1, "gds": m1["gds"] * w1, "caps": caps1}
    scaled2 = {"gm": m2["gm"] * w2, "gds": m2["gds"] * w2, "gmbs": m2["gmbs"] * w2,
               "caps": {k: v * w2 for k, v in m2["caps"].items()}}
    cgs1 = -caps1["gs"]
    ctot = 1 / (2 * W0 * rs * qs)
    cex = ctot - cgs1
    gate = gate_resistances(settings, m1, w1, np.maximum(cex, 0.0))
    r_gate = gate["rg_port"] + gate["drawn_port"]
    ld, r_ld, rout = tank(settings, m2, w2)
    block = 1 / (W0 * W0 * settings.c_block)

    a = appendix_coefficients(scaled1, scaled2, np.maximum(cex, 0.0), rout)

    # second pass takes Lg's loss off the target
    r_lg = 0.0
    for _ in range(2):
        ls = solve_ls(a, rs - r_gate - r_lg)
        z_inner = eq3_impedance(a, np.nan_to_num(ls))
        lg = -z_inner.imag / W0 + block
        r_lg = np.maximum(W0 * lg / settings.q_lg, 0.0)
    r_ls = W0 * ls / settings.q_ls

    zin = r_gate + r_lg + z_inner + 1j * W0 * (lg - block)
    s11 = np.abs((zin - rs) / (zin + rs))

    gm1, gds1 = scaled1["gm"], scaled1["gds"]
    gm2 = scaled2["gm"] + scaled2["gmbs"] + scaled2["gds"]
    y_cascode = gm2 / (1 + scaled2["gds"] * rout)
    cx = scaled2["caps"]["ss"] + caps1["dd"]
    y_x = y_cascode + gds1 + 1j * W0 * cx
    passed = np.abs(y_cascode / y_x)

    # Miller share of Cgd
    cgd = -caps1["gd"]
    cgb = caps1["gg"] + caps1["gd"] + caps1["gs"]
    c_in = ctot + cgb + cgd * (1 + gm1 / y_x)
    qs_effective = 1 / (2 * rs * W0 * np.abs(c_in))
    transconductance = np.abs(gm1 - 1j * W0 * cgd) * qs_effective * passed
    gain = transconductance * rout

    share = (rs + r_gate + r_lg) / (2 * rs)
    f_passive = (temperature / T_REFERENCE) * (r_lg + r_gate + r_ls) / rs
    f_bias = ((temperature / T_REFERENCE) * np.abs(rs + r_lg + 1j * W0 * (lg - block)) ** 2
              / (rs * settings.r_bias))
    f_m1 = m1["sid"] * w1 * share ** 2 * passed ** 2 / (reference * transconductance ** 2)
    leak = np.abs((gds1 + 1j * W0 * cx) / (gm2 + gds1 + 1j * W0 * cx))
    f_m2 = m2["sid"] * w2 * leak ** 2 / (reference * transconductance ** 2)
    f_tank = thermal * rout / (reference * gain ** 2)
    noise_factor = 1 + f_passive + f_bias + f_m1 + f_m2 + f_tank

    with np.errstate(divide="ignore"):
        return {
            "cex": cex, "rg": gate["rg"], "rg_port": gate["rg_port"], "ls": ls, "lg": lg, "ld": ld,
            "rout": rout, "s11_db": 20 * np.log10(s11), "gain_db": 20 * np.log10(gain),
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


RESULT_KEYS = ("cex", "rg", "rg_port", "ls", "lg", "ld", "s11_db", "gain_db", "nf_db")
FEASIBLE_KEYS = ("w1", "vgs1", "vds1", "vg2", "qs", "id1", "w2") + RESULT_KEYS


def front_mask(points, settings):
    return non_dominated(points["nf_db"], -gain_distance(points["gain_db"], settings), points["id1"])


def pick(model, index):
    """A device's small-signal values at the given indices."""
    return {key: pick(value, index) if isinstance(value, dict) else np.asarray(value)[index]
            for key, value in model.items()}


def evaluate(table, settings, vgs1, vds1, vg2, w1, qs, temperature):
    """Closed forms over (VGS1, W1) pairs, VG2 and Qs at one VDS1, giving the feasible points
    and the number evaluated."""
    levels, level = np.unique(vgs1, return_inverse=True)
    m1 = small_signal(table, levels, vds1)
    m2 = small_signal(table, vg2 - vds1, settings.vdd - vds1)

    shape = (vg2.size, w1.size, qs.size)
    w1_grid = np.broadcast_to(w1[None, :, None], shape).ravel()
    qs_grid = np.broadcast_to(qs[None, None, :], shape).ravel()
    row = np.broadcast_to(np.arange(w1.size)[None, :, None], shape).ravel()
    column = np.broadcast_to(np.arange(vg2.size)[:, None, None], shape).ravel()

    # one VGS1 level keeps M1's values scalar
    m1_index = level[row] if levels.size > 1 else 0

    id1 = m1["id"][m1_index] * w1_grid
    with np.errstate(divide="ignore", invalid="ignore"):
        w2 = np.where(m2["id"][column] > 0, id1 / m2["id"][column], np.inf)
    cex = (1 / (2 * W0 * settings.rs * qs_grid) + m1["caps"]["gs"][m1_index] * w1_grid
           - settings.c_wire_gate_source)

    # cheap bounds before the cubic
    bounded = np.flatnonzero((id1 <= settings.id_max) & (w2 <= settings.w2_max) & (cex >= 0))
    row, column, w1_grid, qs_grid, id1, w2 = (x[bounded] for x in (row, column, w1_grid, qs_grid, id1, w2))
    m1_index = level[row] if levels.size > 1 else 0
    with np.errstate(all="ignore"):
        result = closed_forms(settings, pick(m1, m1_index), pick(m2, column), w1_grid, w2, qs_grid,
                              temperature)

    headroom = (vds1 >= settings.vds1_min - 1e-9) & (vg2[column] >= settings.vg2_min - 1e-9)
    ok = (headroom & np.isfinite(result["ls"]) & (result["ls"] >= 0) & (result["lg"] >= 0)
          & (result["s11_db"] < settings.s11_max_db) & (result["nf_db"] < settings.nf_max_db)
          & np.isfinite(result["gain_db"]))
    count = int(ok.sum())
    points = {
        "w1": w1_grid[ok], "vgs1": vgs1[row[ok]], "vds1": np.full(count, vds1),
        "vg2": vg2[column[ok]], "qs": qs_grid[ok], "id1": id1[ok], "w2": w2[ok],
        **{key: result[key][ok] for key in RESULT_KEYS},
    }
    return points, int(np.prod(shape))


def sweep(table, settings=None):
    """Run the closed forms over the whole grid; return the non-dominated feasible points."""
    settings = settings or Settings()
    temperature = float(table.meta["temp"]) + 273.15
    w1 = span(*settings.w1)
    qs = span(*settings.qs)
    by_vds1 = {}
    for vds1, vg2 in bias_pairs(settings):
        by_vds1.setdefault(vds1, []).append(vg2)

    evaluated = 0
    feasible_count = 0
    fronts = []
    for vgs1 in span(*settings.vgs1):
        for vds1, vg2_list in by_vds1.items():
            points, count = evaluate(table, settings, np.full(w1.size, vgs1), vds1, np.array(vg2_list), w1,
                                     qs, temperature)
            evaluated += count
            if points["w1"].size == 0:
                continue
            feasible_count += points["w1"].size
            keep = front_mask(points, settings)
            fronts.append({key: value[keep] for key, value in points.items()})

    if not fronts:
        raise NoFeasiblePoint(
            f"none of the {evaluated} grid points is feasible (S11 < {settings.s11_max_db} dB, "
            f"NF < {settings.nf_max_db} dB, ID1 <= {settings.id_max * 1e3:g} mA, Cex, Ls and Lg >= 0)")
    merged = {key: np.concatenate([front[key] for front in fronts]) for key in FEASIBLE_KEYS}
    keep = front_mask(merged, settings)
    front = {key: value[keep] for key, value in merged.items()}
    return front, {"points": evaluated, "feasible": feasible_count, "non_dominated": int(keep.sum())}


# Exact nodal solution

NODES = {"in": 0, "g": 1, "ge": 2, "gi": 3, "s": 4, "x": 5, "d": 6}

# Terms of the input network that a comparison may switch off, in both models
TERMS = ("rg", "drawn", "block", "feed", "pad", "wiring")

# Stands in for a resistor that is switched off, so that its nodes stay apart
R_SHORT = 1e-6


def prepare(table, settings, points, without=()):
    """Devices and passives of the nodal network for each point.  points holds w1, w2, vgs1,
    vds1, vg2 and cex, and ld where the tank is not tuned at this table's corner."""
    unknown = set(without) - set(TERMS)
    if unknown:
        raise ExploreError(f"unknown terms {sorted(unknown)}, known: {', '.join(TERMS)}")
    m1 = small_signal(table, points["vgs1"], points["vds1"])
    m2 = small_signal(table, points["vg2"] - points["vds1"], settings.vdd - points["vds1"])
    w1, w2 = np.asarray(points["w1"], dtype=float), np.asarray(points["w2"], dtype=float)
    ld = points["ld"] if "ld" in points else tank(settings, m2, w2)[0]
    gate = gate_resistances(settings, m1, w1, points["cex"])
    return {
        "m1": m1, "m2": m2, "w1": w1, "w2": w2, "cex": np.asarray(points["cex"], dtype=float),
        "ld": np.asarray(ld, dtype=float), "rg": gate["rg"], "r_drawn": gate["r_drawn"],
        "temperature": float(table.meta["temp"]) + 273.15, "without": frozenset(without),
    }


def solve(model, settings, lg, ls, frequency=F0):
    """Input impedance, S11, gain and NF of the small-signal network at one frequency.

    M1 has three gate nodes.  The outer node g carries Cex, the G wiring, the gate feed and
    the DC block.  Behind the drawn gate resistance, ge carries M1's overlaps, and behind rg,
    gi carries the intrinsic capacitances, with gm acting on v(gi) - v(s).  The source and Lg
    drive node in, the pad side of the DC block."""
    without = model["without"]
    thermal = 4 * BOLTZMANN * model["temperature"]
    omega = 2 * math.pi * frequency
    m1, m2, w1, w2 = model["m1"], model["m2"], model["w1"], model["w2"]
    n = w1.size
    lg, ls, ld = (np.broadcast_to(np.asarray(v, dtype=float), (n,)) for v in (lg, ls, model["ld"]))
    # points without a match are solved at a stand-in and then blanked
    unmatched = ~(np.isfinite(lg) & np.isfinite(ls))
    lg, ls = np.where(unmatched, 1e-9, lg), np.where(unmatched, 1e-9, ls)
    r_lg = W0 * lg / settings.q_lg
    r_ls = W0 * ls / settings.q_ls
    r_ld = W0 * ld / settings.q_ld
    rg = np.full(n, R_SHORT) if "rg" in without else model["rg"]
    r_drawn = np.full(n, R_SHORT) if "drawn" in without else np.maximum(model["r_drawn"], R_SHORT)

    y = np.zeros((n, len(NODES), len(NODES)), dtype=complex)

    def stamp(a, b, admittance):
        y[:, a, a] += admittance
        if b is not None:
            y[:, b, b] += admittance
            y[:, a, b] -= admittance
            y[:, b, a] -= admittance

    def device(model_, width, caps, d, g, s):
        terminals = {"d": d, "g": g, "s": s}
        gm, gds, gmb = model_["gm"] * width, model_["gds"] * width, model_["gmbs"] * width
        conductance = {("d", "g"): gm, ("d", "d"): gds, ("d", "s"): -(gm + gds + gmb),
                       ("s", "g"): -gm, ("s", "d"): -gds, ("s", "s"): gm + gds + gmb}
        for row in "gds":
            for col in "gds":
                if terminals[row] is None or terminals[col] is None:
                    continue
                value = 1j * omega * caps[row + col] * width + conductance.get((row, col), 0.0)
                y[:, terminals[row], terminals[col]] += value

    node_in, g, ge, gi, s, x, d = NODES.values()
    y_source = 1 / (settings.rs + r_lg + 1j * omega * lg)
    y_block = 1e3 if "block" in without else 1j * omega * settings.c_block
    y_feed = 0.0 if "feed" in without else 1 / (settings.r_bias + 1 / (1j * omega * settings.c_replica))
    c_feed = 0.0 if "feed" in without else settings.c_feed
    wiring = "wiring" not in without
    z_ls = r_ls + 1j * omega * ls
    z_ld = r_ld + 1j * omega * ld

    # input network
    stamp(node_in, None, y_source)
    if "pad" not in without:
        stamp(node_in, None, 1j * omega * settings.c_pad)
    stamp(node_in, g, y_block)
    stamp(g, None, y_feed + 1j * omega * c_feed)
    if wiring:
        stamp(g, None, 1j * omega * settings.c_wire_gate)
        stamp(g, s, 1j * omega * settings.c_wire_gate_source)
        stamp(g, x, 1j * omega * settings.c_wire_gate_drain)
    r_cex = 0.0 if "drawn" in without else settings.r_cex
    y_cex = 1 / (r_cex + 1 / (1j * omega * model["cex"]))
    stamp(g, s, y_cex)

    # M1 behind its drawn gate and its channel
    stamp(g, ge, 1 / r_drawn)
    stamp(ge, s, 1j * omega * m1["cgsol"] * w1)
    stamp(ge, x, 1j * omega * m1["cgdol"] * w1)
    stamp(ge, gi, 1 / rg)
    device(m1, w1, m1["intrinsic"], x, gi, s)

    # Ls, M2 and the tank
    stamp(s, None, 1 / z_ls)
    device(m2, w2, m2["caps"], d, None, x)
    stamp(d, None, 1 / z_ld + 1j * omega * settings.cl + 1 / settings.r_mix)

    z = np.linalg.inv(y)
    z_node = 1 / (1 / z[:, node_in, node_in] - y_source)
    zin = r_lg + 1j * omega * lg + z_node
    s11 = np.abs((zin - settings.rs) / (zin + settings.rs))
    to_output = z[:, d, :]
    transfer = to_output[:, node_in] * y_source

    def output(a, b, psd):
        gain_ab = to_output[:, a] - (to_output[:, b] if b is not None else 0.0)
        return np.abs(gain_ab) ** 2 * psd

    source = output(node_in, None, 4 * BOLTZMANN * T_REFERENCE * settings.rs * np.abs(y_source) ** 2)
    others = (
        output(node_in, None, thermal * r_lg * np.abs(y_source) ** 2)
        + output(g, None, thermal * np.real(y_feed))
        + output(g, ge, thermal / r_drawn)
        + output(g, s, thermal * r_cex * np.abs(y_cex) ** 2)
        + output(ge, gi, thermal / rg)
        + output(x, s, m1["sid"] * w1)
        + output(s, None, thermal * r_ls / np.abs(z_ls) ** 2)
        + output(d, x, m2["sid"] * w2)
        + output(d, None, thermal * r_ld / np.abs(z_ld) ** 2 + thermal / settings.r_mix)
    )
    with np.errstate(divide="ignore"):
        result = {
            "zin": zin, "z_node": z_node,
            "s11_db": 20 * np.log10(s11),
            "gain_db": 20 * np.log10(np.abs(transfer)),
            "nf_db": 10 * np.log10(1 + others / source),
        }
    return {key: np.where(unmatched, np.nan, value) for key, value in result.items()}


def exact(table, settings, front, frequency=F0):
    """S11, gain and NF of each point from the nodal solution, at the point's own Lg and Ls."""
    return solve(prepare(table, settings, front), settings, front["lg"], front["ls"], frequency)


def match_nodal(model, settings, ls_start, steps=8, tolerance=1e-3):
    """Lg and Ls that match the nodal network to Rs at 2.44 GHz, NaN where Newton fails.

    Lg and its loss are in series with the rest of the input, so Im(Zin) = 0 gives Lg from
    the impedance behind it, which leaves Re(Zin) = Rs as one equation in Ls."""

    def excess(ls):
        z_node = solve(model, settings, 0.0, ls)["z_node"]
        return z_node.real - z_node.imag / settings.q_lg - settings.rs, z_node

    ls_start = np.asarray(ls_start, dtype=float)
    ls = np.where(np.isfinite(ls_start) & (ls_start > 0), ls_start, 0.3e-9)
    for _ in range(steps):
        value, _ = excess(ls)
        delta = 1e-3 * ls
        slope = (excess(ls + delta)[0] - value) / delta
        with np.errstate(all="ignore"):
            ls = np.clip(ls - value / slope, 0.5 * ls, 2.0 * ls)
    value, z_node = excess(ls)
    lg = -z_node.imag / W0
    converged = np.isfinite(value) & (np.abs(value) < tolerance) & (lg > 0)
    return np.where(converged, lg, np.nan), np.where(converged, ls, np.nan)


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
    # The least current sits on the NF limit, so the choice keeps this much under it for a
    # loss term that the model still lacks.
    nf_margin_db: float = 0.1
    # The core as drawn: M1 in 48 fingers of 5 um, M2 in 8, Cex a 7.3 um cap_cmim, at the
    # VGS1 that the replica sets at tt and with the cascode gate at VDD
    drawn_w1: float = 240.0
    drawn_w2: float = 40.0
    drawn_cex: float = cmim_capacitance(7.3, 7.3)
    drawn_vgs1: float = 0.50
    # A redraw means a new core layout and replica, the bank re-centred on the extraction and
    # every row run again. It pays for a point that saves this much receive power at tt, an
    # eighth of the specification's 8 mW.
    redraw_power: float = 1.0e-3


def allowed_points(front, solved, rule):
    nf_limit = rule.nf_max_db - rule.nf_margin_db
    return ((front["id1"] <= rule.id_max) & (solved["s11_db"] <= rule.s11_max_db)
            & (solved["lg"] <= rule.lg_max) & (solved["gain_db"] >= rule.gain_low_db)
            & (solved["gain_db"] <= rule.gain_high_db) & (solved["nf_db"] <= nf_limit))


def least_current(front, solved, mask):
    candidates = np.flatnonzero(mask)
    order = np.lexsort((solved["nf_db"][candidates], front["id1"][candidates]))
    return int(candidates[order[0]])


def choose(front, solved, rule=None):
    """Lowest ID1 inside the rule's window of match, gain, Lg and NF; ties go to the lower NF."""
    rule = rule or Rule()
    allowed = allowed_points(front, solved, rule)
    if not np.any(allowed):
        raise NoFeasiblePoint(f"no non-dominated point meets the choice rule {asdict(rule)}")
    return least_current(front, solved, allowed)


def keeps_drawn(best_id1, drawn_id1, drawn_allowed, rule, vdd):
    """The drawn core stays while it meets the rule and the best point saves less than the
    rule's redraw_power."""
    return bool(drawn_allowed) and (drawn_id1 - best_id1) * vdd < rule.redraw_power


def drawn_point(table, settings, rule):
    """The drawn core as one point with the front's keys.  VDS1 is where M2 carries M1's
    current, and Qs is the one that gives the drawn Cex."""
    temperature = float(table.meta["temp"]) + 273.15
    unit = table.at_width(1e-6)
    w1, w2, vgs1, vg2 = rule.drawn_w1, rule.drawn_w2, rule.drawn_vgs1, settings.vdd
    vds1 = settings.vds1_min
    for _ in range(8):
        id1 = float(unit.interpolate("id", vgs1, vds1)) * w1
        vds1 = cascode_vds1(table, settings, id1, w2, vg2)
    m1 = small_signal(table, np.array([vgs1]), np.array([vds1]))
    m2 = small_signal(table, np.array([vg2 - vds1]), np.array([settings.vdd - vds1]))
    caps1 = with_gate_wiring({key: value * w1 for key, value in m1["caps"].items()}, settings)
    qs = 1 / (2 * W0 * settings.rs * (rule.drawn_cex - caps1["gs"]))
    result = closed_forms(settings, m1, m2, np.array([w1]), np.array([w2]), qs, temperature)
    point = {"w1": [w1], "vgs1": [vgs1], "vds1": [vds1], "vg2": [vg2], "qs": qs,
             "id1": [float(m1["id"][0]) * w1], "w2": [w2]}
    point.update({key: result[key] for key in RESULT_KEYS})
    return {key: np.asarray(value, dtype=float) for key, value in point.items()}


def solve_points(table, settings, points):
    """Nodal Lg and Ls of each point, its figures at 2.44 GHz and its worst band-edge S11."""
    model = prepare(table, settings, points)
    lg, ls = match_nodal(model, settings, points["ls"])
    solved = dict(solve(model, settings, lg, ls), lg=lg, ls=ls)
    band = np.max([solve(model, settings, lg, ls, f)["s11_db"] for f in BAND_EDGES], axis=0)
    return solved, band


def describe(front, solved, index, settings, band=None):
    w1 = float(front["w1"][index])
    cex = float(front["cex"][index])
    choice = {
        "w1_um": w1,
        "fingers": int(finger_count(w1, settings)),
        "vgs1_v": float(front["vgs1"][index]),
        "vds1_v": float(front["vds1"][index]),
        "vg2_v": float(front["vg2"][index]),
        "qs": float(front["qs"][index]),
        "id1_ma": float(front["id1"][index] * 1e3),
        "w2_um": float(front["w2"][index]),
        "cex_ff": cex * 1e15,
        "ls_nh": float(solved["ls"][index] * 1e9),
        "lg_nh": float(solved["lg"][index] * 1e9),
        "ld_nh": float(front["ld"][index] * 1e9),
        "cl_pf": settings.cl * 1e12,
        "rg_ohm": float(front["rg"][index]),
        "rg_port_ohm": float(front["rg_port"][index]),
        "r_drawn_ohm": float(drawn_gate_resistance(w1, settings)),
        "s11_db": float(solved["s11_db"][index]),
        "gain_db": float(solved["gain_db"][index]),
        "nf_db": float(solved["nf_db"][index]),
        "closed_form": {
            "ls_nh": float(front["ls"][index] * 1e9),
            "lg_nh": float(front["lg"][index] * 1e9),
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
    rule = rule or Rule()
    front, stats = sweep(table, settings)
    solved, band = solve_points(table, settings, front)
    best = describe(front, solved, choose(front, solved, rule), settings, band)

    drawn_front = drawn_point(table, settings, rule)
    drawn_solved, drawn_band = solve_points(table, settings, drawn_front)
    drawn = describe(drawn_front, drawn_solved, 0, settings, drawn_band)
    drawn["allowed"] = bool(allowed_points(drawn_front, drawn_solved, rule)[0])

    kept = keeps_drawn(best["id1_ma"] * 1e-3, drawn["id1_ma"] * 1e-3, drawn["allowed"], rule, settings.vdd)
    choice = dict(drawn if kept else best)
    choice["without_tie_break"] = best
    choice["drawn"] = drawn
    choice["kept_drawn"] = kept
    stats["nodal_matched"] = int(np.isfinite(solved["ls"]).sum())
    return choice, stats, front, solved


def write_summary(path, choice, stats, seconds, rule=None, vdd=1.2):
    rule = rule or Rule()
    lines = [
        f"grid points        {stats['points']}",
        f"feasible           {stats['feasible']}",
        f"non-dominated      {stats['non_dominated']}",
        f"matched nodally    {stats['nodal_matched']}",
        f"seconds            {seconds:.1f}",
    ]

    def point(title, values):
        lines.extend(["", title])
        for key, value in values.items():
            if not isinstance(value, (dict, bool)):
                lines.append(f"  {key:<17}{value:.4g}")
        for key, value in values["closed_form"].items():
            lines.append(f"  closed {key:<10}{value:.4g}")

    best, drawn = choice["without_tie_break"], choice["drawn"]
    point("chosen point" + (", the drawn core" if choice["kept_drawn"] else ""), choice)
    point("best point of the sweep", best)
    if not choice["kept_drawn"]:
        point("drawn core", drawn)

    saving = (drawn["id1_ma"] - best["id1_ma"]) * vdd
    lines.append("")
    if not drawn["allowed"]:
        lines.append("a redraw would pay: the drawn core misses the rule")
    elif not choice["kept_drawn"]:
        lines.append(f"a redraw would pay: the best point saves {saving:.2f} mW at tt, "
                     f"at least the {rule.redraw_power * 1e3:g} mW that keeps the drawn core")
    else:
        lines.append(f"kept the drawn core: the best point (W1 = {best['w1_um']:g} um) saves {saving:.2f} mW "
                     f"at tt, under the {rule.redraw_power * 1e3:g} mW that a redraw must pay")
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


# Check against ngspice

COMPARE_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# bank code of the circuit's operating point, mid-range with the half unit open
OP_CODE = 7
BAND_POINTS = 17
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
STANDARD_CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SCHEMATICS = ("lna_core", "bias", "bank_bias", "detector", "comparator")
# RF mode puts this offset in series with the gate of every instance
RF_GATE_OFFSET = 40.0


def spice_init(folder):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = MODELS / "osdi"
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\n"
        f"setcs sourcepath = ( $sourcepath {MODELS / 'models'} )\n"
        + "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")))


def run_ngspice(folder, name, deck):
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise ExploreError(f"ngspice timed out on {folder / name}.sp") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ExploreError(f"ngspice failed on {folder / name}.sp (exit {result.returncode}), see {name}.log")
    # a failed operating point carries on as a transient one
    failure = re.search(r"transient op|timestep too small", log, re.IGNORECASE)
    if failure:
        raise ExploreError(f"ngspice on {folder / name}.sp: '{failure.group(0)}', see {name}.log")
    return result.stdout


def printed(text, names, source):
    """Figures that ngspice echoed as `name = value`.  A missing or unreadable one raises."""
    found = {}
    for line in text.splitlines():
        key, equals, rest = line.partition("=")
        if equals and key.strip() in names:
            found[key.strip()] = rest.strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise ExploreError(f"{source}: ngspice printed no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ExploreError(f"{source}: {name} reads '{found[name]}'") from None
        if not math.isfinite(values[name]):
            raise ExploreError(f"{source}: {name} is {values[name]}")
    return values


def model_lines(corner, res, cap):
    setting = lut.CORNERS[corner]
    return [
        f".lib cornerMOSlv.lib {setting['mos']}",
        f".lib cornerRES.lib {res}",
        f".lib cornerCAP.lib {cap}",
        f".temp {setting['temp']}",
    ]


# Operating point of the whole circuit

OP_NAMES = ("op_id1", "op_vgs1", "op_vds1", "op_vg2", "op_w1", "op_w2")


def circuit_op_deck(corner, code=OP_CODE):
    """The whole circuit as drawn at a corner, its passives too, held at a bank code with the
    detector and comparator off, loaded by the mixer quad."""
    setting = lut.CORNERS[corner]
    bits = [(code >> k) & 1 for k in range(4)] + [0]
    lines = [f"bronc operating point at {corner}", *model_lines(corner, setting["res"], setting["cap"]),
             ".option reltol=1e-4", f".param vdd={setting['vdd']}", f".include {STANDARD_CELLS}"]
    lines += [f".include {lut.ROOT / 'spice' / (cell + '.spice')}" for cell in SCHEMATICS]
    lines += [
        f".include {lut.ROOT / 'spice' / 'bronc.spice'}",
        f".include {lut.ROOT / 'benches' / 'mixer_quad.spice'}",
        "VDD vdd 0 {vdd}",
        "VDDD vddd 0 {vdd}",
        "IREF iref 0 20u",
        "XLNA rfin tank iref b0 b1 b2 b3 bh off off off off off comp_out off vdd vddd 0 bronc",
        "XMIX tank vdd 0 ifp ifn 0 mixer_quad",
        "VOFF off 0 0",
        "RS rfin 0 50",
    ]
    lines += [f"V{name.upper()} {name} 0 {{vdd*{bit}}}"
              for name, bit in zip(("b0", "b1", "b2", "b3", "bh"), bits)]
    lines += [
        ".control",
        "op",
        "let op_id1 = @n.xlna.xcore.xm1.nsg13_lv_nmos[ids]",
        "let op_vgs1 = v(xlna.g) - v(xlna.s)",
        "let op_vds1 = v(xlna.xcore.d1) - v(xlna.s)",
        "let op_vg2 = v(xlna.vg2)",
        "let op_w1 = @n.xlna.xcore.xm1.nsg13_lv_nmos[w]",
        "let op_w2 = @n.xlna.xcore.xm2.nsg13_lv_nmos[w]",
        *(f'echo "{name} = $&{name}"' for name in OP_NAMES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_operating_point(text, source="operating point"):
    values = printed(text, OP_NAMES, source)
    op = {name[3:]: value for name, value in values.items()}
    if not 1e-6 < op["id1"] < 20e-3:
        raise ExploreError(f"{source}: ID1 of {op['id1']:.4g} A is no working bias")
    for name in ("vgs1", "vds1", "vg2"):
        if not 0.0 < op[name] < 2.0:
            raise ExploreError(f"{source}: {name.upper()} of {op[name]:.4g} V is out of range")
    for name in ("w1", "w2"):
        if not 0.0 < op[name] < 1e-3:
            raise ExploreError(f"{source}: {name.upper()} of {op[name]:.4g} m is no device width")
    return op


def circuit_op(folder, corner):
    return parse_operating_point(run_ngspice(folder, "operating_point", circuit_op_deck(corner)),
                                 f"{folder / 'operating_point.log'}")


# Explorer at a corner

def held_current(choice, op):
    """ID1 of the point at the circuit's bias.  The replica holds M1's current density, so a
    point whose W1 differs from the drawn M1 runs at the drawn M1's density."""
    return op["id1"] * choice["w1_um"] * 1e-6 / op["w1"]


def cascode_vds1(table, settings, id1, w2_um, vg2):
    """VDS1 at which M2, its gate at vg2 and its drain at VDD, carries id1 (bisection)."""
    unit = table.at_width(1e-6)
    low, high = 0.0, vg2
    for _ in range(40):
        middle = (low + high) / 2
        if unit.interpolate("id", vg2 - middle, settings.vdd - middle) * w2_um > id1:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def table_vgs1(table, id1_per_um, vds1):
    """VGS at which the table's device carries id1_per_um (A/um) at vds1 (bisection)."""
    unit = table.at_width(1e-6)
    low, high = float(table.vgs[0]), float(table.vgs[-1])
    for _ in range(40):
        middle = (low + high) / 2
        if unit.interpolate("id", middle, vds1) < id1_per_um:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def explorer_at(table, settings, choice, op, without=(), devices=None):
    """The point's figures from a corner's table, with the point's sizes, Cex, Lg, Ls and Ld,
    biased as the circuit biases it: M1 carries the held current, M2's gate is at the
    circuit's VG2, and VDS1 and VGS1 follow from the table.  devices may replace the table's
    M1 or M2 (as small_signal gives them) to tell the table's share of a difference."""
    w1, cex = choice["w1_um"], choice["cex_ff"] * 1e-15
    id1 = held_current(choice, op)
    vds1 = cascode_vds1(table, settings, id1, choice["w2_um"], op["vg2"])
    vgs1 = table_vgs1(table, id1 / w1, vds1)
    point = {"w1": [w1], "w2": [choice["w2_um"]], "vgs1": [vgs1], "vds1": [vds1],
             "vg2": [op["vg2"]], "cex": [cex], "ld": [choice["ld_nh"] * 1e-9]}
    point = {key: np.asarray(value, dtype=float) for key, value in point.items()}
    model = prepare(table, settings, point, without)
    for name, device in (devices or {}).items():
        model[name] = {**model[name], **device}
    lg, ls = choice["lg_nh"] * 1e-9, choice["ls_nh"] * 1e-9
    middle = solve(model, settings, lg, ls)
    band = [solve(model, settings, lg, ls, f)["s11_db"][0]
            for f in np.linspace(*BAND_EDGES, BAND_POINTS)]
    gate = gate_resistances(settings, model["m1"], point["w1"], point["cex"])
    return {
        "s11_db": float(middle["s11_db"][0]),
        "s11_band_db": float(max(band)),
        "gain_db": float(middle["gain_db"][0]),
        "nf_db": float(middle["nf_db"][0]),
        "id1": float(model["m1"]["id"][0] * w1),
        "vgs1": vgs1,
        "vds1": vds1,
        "zin_re": float(middle["zin"][0].real),
        "zin_im": float(middle["zin"][0].imag),
        **{key: float(value[0]) for key, value in gate.items()},
    }


# Compare deck

COMPARE_NAMES = ("id1", "vgs1", "vds1", "s11_db", "s11_band_db", "gain_db", "zin_re", "zin_im",
                 "noise_total", "noise_source")
# operating-point values of the deck's M1 and M2
DEVICE_NAMES = ("ids", "gm", "gds", "gmb", "sid", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "css", "csg",
                "csd", "cjs", "cjd", "cgsol", "cgdol")
DEVICE_VALUES = tuple(f"{device}_{name}" for device in ("m1", "m2") for name in DEVICE_NAMES)


def device_from_op(values, device, width_um):
    """A compare-deck device's operating point in small_signal's per-um form."""
    def value(name):
        return np.array([values[f"{device}_{name}"] / width_um])

    result = {"id": value("ids"), "gm": value("gm"), "gds": value("gds"), "gmbs": value("gmb"),
              "sid": value("sid"), "cgg": value("cgg"), "cgsol": value("cgsol"), "cgdol": value("cgdol"),
              "intrinsic": intrinsic_caps(value)}
    result["caps"] = add_overlaps(result["intrinsic"], result["cgsol"], result["cgdol"])
    return result


def compare_deck(choice, settings, corner, op, without=()):
    """A point with the input network as drawn, at a corner's MOS models and temperature with
    typical passives.  M1 is biased to the circuit's current by its gate feed."""
    setting = lut.CORNERS[corner]
    lg, ls, ld = (choice[key] * 1e-9 for key in ("lg_nh", "ls_nh", "ld_nh"))
    cex_side = cmim_side(choice["cex_ff"] * 1e-15)
    block_side = cmim_side(settings.c_block)
    replica_side = cmim_side(settings.c_replica)
    r_drawn = float(drawn_gate_resistance(choice["w1_um"], settings))
    m1_gate = "g" if "drawn" in without else "gate"
    middle = BAND_POINTS // 2

    lines = [f"bronc exploration check at {corner}", *model_lines(corner, "res_typ", "cap_typ"), ""]
    lines += [
        "* source at the deck's temperature; NF scales its share to 290 K",
        "vsrc src 0 dc 0 ac 1",
        f"rsrc src rfin {settings.rs}",
        "",
        "* Lg with its loss, pad-side wire load and DC block",
        f"llg rfin lg1 {lg:.6e}",
        f"rlg lg1 in {W0 * lg / settings.q_lg:.6e}",
    ]
    if "pad" not in without:
        lines.append(f"xwi in 0 cparasitic c={settings.c_pad:.4e}")
    if "block" in without:
        lines.append("cblock in g 1u")
    else:
        lines.append(f"xcb in g cap_cmim w={block_side:.3f}u l={block_side:.3f}u")

    # The 1 kOhm stands for the replica's own impedance, and the 2 pF filters its noise.
    lines += ["", "* gate feed from the replica gate", f"vbias bias 0 dc {op['vgs1']:.4f}",
              "rrep bias rep 1k noisy=0", f"xcr rep 0 cap_cmim w={replica_side:.3f}u l={replica_side:.3f}u"]
    if "feed" in without:
        lines.append("rfeed rep g 10meg noisy=0")
    else:
        lines.append("xrb rep g 0 rppd w=0.5u l=48u")

    if "wiring" not in without:
        lines += ["", "* G wiring of the drawn core",
                  f"xwg g 0 cparasitic c={settings.c_wire_gate:.4e}",
                  f"xws g s cparasitic c={settings.c_wire_gate_source:.4e}",
                  f"xwd g x cparasitic c={settings.c_wire_gate_drain:.4e}"]

    # The drawn gate is held at its 27 C value, as the explorer holds it.
    cex_plate = "g" if "drawn" in without else "cexg"
    lines += ["", "* Cex on G, M1 behind its drawn gate, cascode pair in fingers of at most 5 um",
              f"xcex {cex_plate} s cap_cmim w={cex_side:.4f}u l={cex_side:.4f}u"]
    if "drawn" not in without:
        lines.append(f"xrd g gate Rparasitic r={r_drawn:.4f} tc1=0")
        lines.append(f"xrc g cexg Rparasitic r={settings.r_cex:.4f} tc1=0")
    lines += [
        f"xm1 x {m1_gate} s 0 sg13_lv_nmos w={choice['w1_um']:.4f}u l=0.13u "
        f"ng={int(finger_count(choice['w1_um'], settings))}",
        f"xm2 d g2 x 0 sg13_lv_nmos w={choice['w2_um']:.4f}u l=0.13u "
        f"ng={int(finger_count(choice['w2_um'], settings))}",
        f"vg2 vg2 0 {op['vg2']:.4f}",
        "rg2 vg2 g2 10k",
        "cg2 g2 0 100p",
        "",
        "* Ls with the current probe, and the tank",
        f"lls s ls1 {ls:.6e}",
        f"rls ls1 ls2 {W0 * ls / settings.q_ls:.6e}",
        "vprobe ls2 0 0",
        f"vdd vdd 0 {setting['vdd']}",
        f"lld vdd ld1 {ld:.6e}",
        f"rld ld1 d {W0 * ld / settings.q_ld:.6e}",
        f"ccl d 0 {settings.cl:.6e}",
        "cmix d mix 100p",
        f"rmix mix 0 {settings.r_mix}",
        "",
        ".control",
        f"dc vbias 0.2 {setting['vdd']} 0.002",
        f"meas dc vbias_id1 when i(vprobe)={held_current(choice, op):.6e}",
        "alter vbias dc = vbias_id1",
        "op",
        *(f"let {device}_{name} = @n.x{device}.nsg13_lv_nmos[{name}]"
          for device in ("m1", "m2") for name in DEVICE_NAMES),
        *(f'echo "{name} = $&{name}"' for name in DEVICE_VALUES),
        "let id1 = i(vprobe)",
        f"let vgs1 = v({m1_gate}) - v(s)",
        "let vds1 = v(x) - v(s)",
        'echo "id1 = $&id1"',
        'echo "vgs1 = $&vgs1"',
        'echo "vds1 = $&vds1"',
        f"ac lin {BAND_POINTS} {BAND_EDGES[0]:.4e} {BAND_EDGES[1]:.4e}",
        f"let zin = v(rfin) * {settings.rs} / (v(src) - v(rfin))",
        f"let s11 = db((zin - {settings.rs}) / (zin + {settings.rs}))",
        "let s11_band_db = vecmax(s11)",
        f"let s11_db = s11[{middle}]",
        f"let gain_db = db(v(d)[{middle}])",
        f"let zin_re = real(zin[{middle}])",
        f"let zin_im = imag(zin[{middle}])",
        *(f'echo "{name} = $&{name}"' for name in ("s11_db", "s11_band_db", "gain_db", "zin_re", "zin_im")),
        f"noise v(d) vsrc lin 1 {F0:.4e} {F0:.4e} 1",
        "setplot noise1",
        "let noise_total = onoise_spectrum^2",
        "let noise_source = onoise_rsrc^2",
        'echo "noise_total = $&noise_total"',
        'echo "noise_source = $&noise_source"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate_compare(folder, choice, settings, corner, op, without=()):
    """The compare deck's figures, and its devices' operating points."""
    source = folder / "compare.log"
    values = printed(run_ngspice(folder, "compare", compare_deck(choice, settings, corner, op, without)),
                     COMPARE_NAMES + DEVICE_VALUES, source)
    devices = {name: values.pop(name) for name in DEVICE_VALUES}
    target = held_current(choice, op)
    if abs(values["id1"] / target - 1) > 0.01:
        raise ExploreError(f"{source}: the gate bias gives ID1 {values['id1']:.4g} A, not {target:.4g} A")
    temperature = lut.CORNERS[corner]["temp"] + 273.15
    values["nf_db"] = measure.noise_figure_db(values.pop("noise_total"), values.pop("noise_source"),
                                              temperature)
    return values, devices


# Channel term in the kit's RF mode

GATE_NAMES = ("rg_standard", "rg_rf", "z_standard_re", "z_standard_im", "z_rf_re", "z_rf_im")


def gate_impedance_deck(corner, op, choice, settings):
    """M1 alone at the circuit's bias, drain and source at AC ground, in the standard card
    and in RF mode."""
    setting = lut.CORNERS[corner]
    size = f"w={choice['w1_um']:.4f}u l=0.13u ng={int(finger_count(choice['w1_um'], settings))}"
    lines = [
        f"bronc gate impedance of M1 at {corner}",
        f".lib cornerMOSlv.lib {setting['mos']}",
        f".temp {setting['temp']}",
        f"vd d 0 dc {op['vds1']:.4f}",
        f"vgs gs 0 dc {op['vgs1']:.4f} ac 1",
        f"xs d gs 0 0 sg13_lv_nmos {size}",
        f"vgr gr 0 dc {op['vgs1']:.4f} ac 1",
        f"xr d gr 0 0 sg13_lv_nmos {size} rfmode=1",
        ".control",
        "op",
        "let rg_standard = @n.xs.nsg13_lv_nmos[rg]",
        "let rg_rf = @n.xr.nsg13_lv_nmos[rg]",
        'echo "rg_standard = $&rg_standard"',
        'echo "rg_rf = $&rg_rf"',
        f"ac lin 1 {F0:.4e} {F0:.4e}",
        "let z_standard = v(gs) / (-i(vgs))",
        "let z_rf = v(gr) / (-i(vgr))",
        "let z_standard_re = real(z_standard)",
        "let z_standard_im = imag(z_standard)",
        "let z_rf_re = real(z_rf)",
        "let z_rf_im = imag(z_rf)",
        *(f'echo "{name} = $&{name}"' for name in GATE_NAMES[2:]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kit_channel_resistance(gate, c_outer, omega=W0):
    """The channel's resistance in the kit's non-quasi-static RF mode, at M1's gate terminal
    and as the port sees it.

    Each card's own gate electrode resistance (its `rg` operating-point value: the interface
    term in both, and in RF mode the 40 Ohm offset and the 3 Ohm/sq sheet term too) is in series
    with the terminal, so it is taken off each run's impedance.  What RF mode has left beyond
    the quasi-static card is the channel's share.  At the port, Cex and the G wiring (c_outer)
    sit beside M1, and both runs are referred there before they are subtracted."""
    inner_rf = complex(gate["z_rf_re"], gate["z_rf_im"]) - gate["rg_rf"]
    inner_standard = complex(gate["z_standard_re"], gate["z_standard_im"]) - gate["rg_standard"]

    def at_port(z):
        return 1 / (1j * omega * c_outer + 1 / z)

    return {"kit_terminal": inner_rf.real - inner_standard.real,
            "kit_port": at_port(inner_rf).real - at_port(inner_standard).real}


def kit_gate(folder, corner, op, choice, settings):
    values = printed(run_ngspice(folder, "gate", gate_impedance_deck(corner, op, choice, settings)),
                     GATE_NAMES,
                     folder / "gate.log")
    if values["rg_rf"] < RF_GATE_OFFSET:
        raise ExploreError(f"{folder / 'gate.log'}: RF mode's gate resistance {values['rg_rf']:.4g} Ohm "
                           f"lacks its {RF_GATE_OFFSET:g} Ohm offset, so rfmode=1 did not take")
    c_outer = choice["cex_ff"] * 1e-15 + gate_wire_total(settings)
    return {**values, **kit_channel_resistance(values, c_outer)}


POINTS = {"chosen": None, "best": "without_tie_break", "drawn": "drawn"}


def compare(choice_path, folder, settings=None, corners=COMPARE_CORNERS, without=(), point="chosen"):
    settings = settings or Settings()
    choice_path = Path(choice_path)
    if not choice_path.is_file():
        raise ExploreError(f"{choice_path}: no chosen point (run `make explore` first)")
    choice = json.loads(choice_path.read_text())
    if POINTS[point] is not None:
        if POINTS[point] not in choice:
            raise ExploreError(f"{choice_path} holds no {point} point")
        choice = choice[POINTS[point]]
    folder = Path(folder)
    results = {}
    for corner in corners:
        if corner not in lut.CORNERS:
            raise ExploreError(f"unknown corner '{corner}', known: {', '.join(lut.CORNERS)}")
        corner_settings = replace(settings, vdd=lut.CORNERS[corner]["vdd"])
        table = lut.load(lut.table_path(corner))
        run_folder = folder / corner
        spice_init(run_folder)
        op = circuit_op(run_folder, corner)
        spice, devices = simulate_compare(run_folder, choice, corner_settings, corner, op, without)
        m1 = {"m1": device_from_op(devices, "m1", choice["w1_um"])}
        m2 = {"m2": device_from_op(devices, "m2", choice["w2_um"])}
        results[corner] = {
            "op": op,
            "explorer": explorer_at(table, corner_settings, choice, op, without),
            "ngspice": spice,
            "kit": kit_gate(run_folder, corner, op, choice, corner_settings),
            "explorer_with_ngspice_m2": explorer_at(table, corner_settings, choice, op, without, m2),
            "explorer_with_ngspice_m1_m2": explorer_at(table, corner_settings, choice, op, without,
                                                       {**m1, **m2}),
            "ngspice_devices": devices,
        }
    (folder / "compare.json").write_text(json.dumps({"point": point, "without": sorted(without),
                                                     "corners": results}, indent=2) + "\n")
    return choice, results


COMPARE_ROWS = (
    ("S11 at 2.44 GHz (dB)", "s11_db", 1.0),
    ("S11 worst, 2.40 to 2.48 GHz (dB)", "s11_band_db", 1.0),
    ("gain at 2.44 GHz (dB)", "gain_db", 1.0),
    ("NF at 2.44 GHz (dB)", "nf_db", 1.0),
    ("ID1 (mA)", "id1", 1e3),
    ("VGS1 (V)", "vgs1", 1.0),
    ("VDS1 (V)", "vds1", 1.0),
    ("Re Zin at 2.44 GHz (Ohm)", "zin_re", 1.0),
    ("Im Zin at 2.44 GHz (Ohm)", "zin_im", 1.0),
)


def print_comparison(choice, results, without=()):
    lines = [f"point: W1 {choice['w1_um']:g} um, W2 {choice['w2_um']:.2f} um, Cex {choice['cex_ff']:.1f} fF, "
             f"Lg {choice['lg_nh']:.3f} nH, Ls {choice['ls_nh']:.3f} nH, Ld {choice['ld_nh']:.3f} nH",
             "MOS models and temperature of each corner with typical passives in both models "
             "(the circuit's operating point has the corner's passives too)"]
    if without:
        lines.append(f"switched off in both: {', '.join(sorted(without))}")
    for corner, result in results.items():
        op, explorer, kit = result["op"], result["explorer"], result["kit"]
        setting = lut.CORNERS[corner]
        lines += [
            "",
            f"{corner} ({setting['vdd']:g} V, {setting['temp']:g} C): circuit ID1 {op['id1'] * 1e3:.3f} mA "
            f"at W1 {op['w1'] * 1e6:g} um, VGS1 {op['vgs1']:.3f} V, VDS1 {op['vds1']:.3f} V, "
            f"VG2 {op['vg2']:.3f} V",
            f"{'':36}{'explorer':>10}{'ngspice':>10}{'difference':>12}",
        ]
        for title, key, scale in COMPARE_ROWS:
            ours, theirs = explorer[key] * scale, result["ngspice"][key] * scale
            lines.append(f"{title:36}{ours:10.2f}{theirs:10.2f}{theirs - ours:12.2f}")
        lines += [
            f"{'':36}{'explorer':>10}{'kit RF':>10}{'difference':>12}",
            f"{'rg at M1 gate (Ohm)':36}{explorer['rg_terminal']:10.2f}{kit['kit_terminal']:10.2f}"
            f"{kit['kit_terminal'] - explorer['rg_terminal']:12.2f}",
            f"{'rg at the port (Ohm)':36}{explorer['rg_port']:10.2f}{kit['kit_port']:10.2f}"
            f"{kit['kit_port'] - explorer['rg_port']:12.2f}",
            f"rg = 1/(5 gd0) is {explorer['rg']:.2f} Ohm, and the drawn gate's {explorer['r_drawn']:.2f} "
            f"Ohm reaches the port as {explorer['drawn_port']:.2f} Ohm",
            f"{'explorer with ngspice devices':36}{'gain':>10}{'NF':>10}{'Re Zin':>10}{'Im Zin':>10}",
        ]
        for title, key in (("M2", "explorer_with_ngspice_m2"), ("M1 and M2", "explorer_with_ngspice_m1_m2")):
            row = result[key]
            lines.append(f"{'  ' + title:36}{row['gain_db']:10.2f}{row['nf_db']:10.2f}"
                         f"{row['zin_re']:10.2f}{row['zin_im']:10.2f}")
    print("\n".join(lines))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Explore the cascode core's design space.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", type=Path)
    parser.add_argument("--output", type=Path, default=lut.ROOT / "build" / "explore")
    parser.add_argument("--cl", type=float, default=Settings.cl, help="rest of the tank in F")
    parser.add_argument("--r-mix", type=float, default=Settings.r_mix, help="mixer load in Ohm")
    parser.add_argument("--bench", action="store_true", help="print points and seconds only")
    parser.add_argument("--compare", action="store_true",
                        help="simulate the chosen point in ngspice at each corner and print both")
    parser.add_argument("--corners", default=",".join(COMPARE_CORNERS), help="corners of --compare")
    parser.add_argument("--without", default="", help=f"terms switched off in --compare: {', '.join(TERMS)}")
    parser.add_argument("--point", choices=sorted(POINTS), default="chosen", help="point of --compare")
    args = parser.parse_args(argv)

    try:
        settings = Settings(vdd=lut.CORNERS[args.corner]["vdd"], cl=args.cl, r_mix=args.r_mix)
        if args.compare:
            without = tuple(term for term in args.without.split(",") if term)
            name = "_".join(["compare"] + ([args.point] if args.point != "chosen" else [])
                            + (["without"] + list(without) if without else []))
            choice, results = compare(args.output / "choice.json", args.output / name, settings,
                                      tuple(args.corners.split(",")), without, args.point)
            print_comparison(choice, results, without)
            return 0
        table = lut.load(args.table or lut.table_path(args.corner))
        start, wall = time.process_time(), time.perf_counter()
        choice, stats, _, _ = run(table, settings)
        seconds, wall = time.process_time() - start, time.perf_counter() - wall
    except (lut.TableError, ExploreError, ValueError) as error:
        print(f"explore: {error}", file=sys.stderr)
        return 1

    if args.bench:
        print(f"points {stats['points']}  seconds {seconds:.1f} CPU on one core ({wall:.1f} wall)")
        return 0
    args.output.mkdir(parents=True, exist_ok=True)
    (args.output / "choice.json").write_text(json.dumps(choice, indent=2) + "\n")
    for line in write_summary(args.output / "summary.txt", choice, stats, seconds, vdd=settings.vdd):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

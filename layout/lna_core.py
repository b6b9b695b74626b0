# Bronc core layout: kit PCells placed and wired with gdstk
import argparse
import json
import os
import pathlib
import subprocess

import gdstk

# device sizes as in spice/lna_core.spice
XCF_SIDE = 14.3  # um, re-centres the bank on the extracted netlist (spice/lna_core.spice XCF)
DEVICES = {
    "m1": ("nmos", {"w": "240u", "l": "0.13u", "ng": "48"}),
    "m2": ("nmos", {"w": "40u", "l": "0.13u", "ng": "8"}),
    "cex": ("cmim", {"w": "7.3u", "l": "7.3u"}),
    "cf": ("cmim", {"w": f"{XCF_SIDE:g}u", "l": f"{XCF_SIDE:g}u"}),
    "unit_cap": ("cmim", {"w": "3.35u", "l": "3.35u"}),
    "unit_switch": ("nmos", {"w": "5u", "l": "0.13u", "ng": "1"}),
    "unit_isolator": ("rppd", {"w": "0.5u", "l": "40u", "b": "0"}),
    "half_cap": ("cmim", {"w": "2.37u", "l": "2.37u"}),
    "half_switch": ("nmos", {"w": "2.5u", "l": "0.13u", "ng": "1"}),
    "half_isolator": ("rppd", {"w": "0.5u", "l": "26.67u", "b": "2"}),
    "amp_tie": ("ptap1", {"w": "25.5u", "l": "0.78u"}),
    "m2_tie": ("ptap1", {"w": "0.78u", "l": "5u"}),
    "bank_tie": ("ptap1", {"w": "0.78u", "l": "6.4u"}),
    "shunt_switch": ("nmos", {"w": "80u", "l": "0.13u", "ng": "16"}),
    "shunt_resistor": ("rppd", {"w": "20u", "l": "0.5u", "b": "0"}),
    "shunt_tie": ("ptap1", {"w": "8.46u", "l": "0.78u"}),
    "pad_switch": ("nmos", {"w": "40u", "l": "0.13u", "ng": "8"}),
    "pad_resistor": ("rppd", {"w": "10u", "l": "1u", "b": "0"}),
    "pad_tie": ("ptap1", {"w": "4.38u", "l": "0.78u"}),
    "step_gate": ("rppd", {"w": "0.5u", "l": "15u", "b": "0"}),
}

# bank positions from left to right, a binary bit or the half unit
BANK = ["dummy", "3", "2", "3", "1", "3", "2", "3", "0",
        "H", "3", "2", "3", "1", "3", "2", "3", "dummy"]
BUSES = ["B0", "B1", "B2", "B3", "BH", "MID0", "MID1", "MID2", "MID3", "MIDH"]

# layers
ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# pitches and heights, um
FINGER = 0.51
BANK_PITCH = 5.0
TANK_BAR = (10.6, 12.6)
VSS_RAIL = (-1.5, -1.0)
BUS_TOP, BUS_PITCH, BUS_WIDTH = -37.5, 0.9, 0.4
AMP_TIE = (11.0, -8.8)
STEP_X = 2.0  # left end of the step's resistors and switches
STEP_TOP = -11.0
STEP_RISER = (22.6, 24.6)
STEP_GATE_X = 26.0

ROOT = pathlib.Path(__file__).resolve().parent.parent
top = gdstk.Cell("lna_core")


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def vias(level, x0, y0, x1, y1):
    """Array of vias from metal `level` up (5 is TopVia1), centred in a box whose metals the caller
    draws.

    The 0.29 um space is the kit's rule for large arrays, and the 0.15 um margin keeps arrays in
    abutting boxes that far apart too.
    """
    size, space, margin = (0.42, 0.42, 0.42) if level == 5 else (0.19, 0.29, 0.15)
    pitch = size + space
    columns = int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1
    rows = int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1

    # centre on the 5 nm grid, or a box with an odd middle gives 0.195 um vias
    x_mid = round((x0 + x1) / 2 / 0.005) * 0.005
    y_mid = round((y0 + y1) / 2 / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            square(VIA[level], x_mid + (i - (columns - 1) / 2) * pitch,
                   y_mid + (j - (rows - 1) / 2) * pitch, size)


def plate(x0, y0, x1, y1, bottom, upper):
    """Metals `bottom` to `upper` on one box, joined by via arrays."""
    for level in range(bottom, upper + 1):
        rect(METAL[level], x0, y0, x1, y1)
    for level in range(bottom, upper):
        vias(level, x0, y0, x1, y1)


def label(net, level, x0, y0, x1, y1):
    layer, _ = METAL[level]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=2))
    top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))


# kit PCells, generated one at a time
def pcells(folder):
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout"))
    folder.mkdir(parents=True, exist_ok=True)
    cells = {}
    for name, (device, params) in DEVICES.items():
        gds = folder / f"{name}.gds"
        stamp = folder / f"{name}.json"
        wanted = json.dumps([device, params], sort_keys=True)
        if not gds.exists() or not stamp.exists() or stamp.read_text() != wanted:
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/pcell.py"),
                            "-rd", f"device={device}", "-rd", f"name=pcell_{name}",
                            "-rd", f"out={gds}", "-rd", f"params_json={json.dumps(params)}"],
                           check=True, env=env)
            stamp.write_text(wanted)
        cell = gdstk.read_gds(str(gds)).top_level()[0]
        # pin shapes and labels of a PCell would become ports of the core
        cell.filter([(layer, 2) for layer in (1, 5, 8, 10, 30, 50, 67, 126)])
        cell.remove(*cell.labels)
        cells[name] = cell
    return cells


def place(cell, x, y, mirror=False):
    if mirror:
        top.add(gdstk.Reference(cell, (x, y), rotation=3.141592653589793, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y)))


def boxes(cell, layer):
    found = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted(found, key=lambda box: (box[0][1], box[0][0]))


# MOS wiring
def gate_bar(xo, yo, ng):
    """Poly bar under the fingers with a contact on every gate, strapped on Metal1."""
    left, right = xo + 0.255, xo + 0.555 + FINGER * (ng - 1)
    rect(POLY, left, yo - 0.50, right, yo - 0.16)
    for k in range(ng):
        centre = xo + 0.405 + FINGER * k
        rect(CONT, centre - 0.08, yo - 0.42, centre + 0.08, yo - 0.26)
    rect(METAL[1], left, yo - 0.55, right, yo - 0.21)


def strip_x(xo, k):
    return xo + 0.15 + FINGER * k


def strip(xo, yo, k, height, upper, low, dense=False):
    """Vias from source/drain strip k up to metal `upper` on the lower or upper two fifths of
    the finger, where its Metal1 is widened. `dense` packs the vias at the array pitch instead
    of one a micron.

    Sources and drains take their vias at opposite ends, so the straps above Metal1 never run
    side by side and add little drain-source capacitance.
    """
    x = strip_x(xo, k)
    y0, y1 = (yo, yo + 0.4 * height) if low else (yo + 0.6 * height, yo + height)
    rect(METAL[1], x - 0.125, y0, x + 0.125, y1)
    for level in range(2, upper + 1):
        rect(METAL[level], x - 0.145, y0, x + 0.145, y1)
    for level in range(1, upper):
        if dense:
            vias(level, x - 0.145, y0, x + 0.145, y1)
            continue
        for i in range(int(0.4 * height)):
            square(VIA[level], x, y0 + 0.5 + i, 0.19)


def shunt(cells, kind, pin, top_edge):
    """One shunt of the low-gain step, from the top down: the pin plate, the resistor, the node
    plate, the switch and its VSS plate with a tie. Returns the plate's bottom and the gate row."""
    resistor, switch = cells[f"{kind}_resistor"], cells[f"{kind}_switch"]
    width = float(DEVICES[f"{kind}_resistor"][1]["w"].rstrip("u"))
    ng = int(DEVICES[f"{kind}_switch"][1]["ng"])
    (_, low_y0), (_, low_y1) = boxes(resistor, METAL[1])[0]
    (_, high_y0), (_, high_y1) = boxes(resistor, METAL[1])[-1]

    # pin plate over the resistor's upper head
    resistor_y = top_edge - 2.0 - high_y1
    place(resistor, STEP_X, resistor_y)
    plate(0.5, resistor_y + high_y0, STEP_X + width, top_edge, 1, 4)
    label(pin, 1, 0.5, top_edge - 1.0, 1.5, top_edge)

    # switch, drains up into the node plate under the lower head
    # Sources take a via column along the whole strip and fall on Metal2, drains rise on Metal1
    # alone into the plate. Metal2 on both would add about 17 fF at NA, and fewer vias would add
    # tenths of an Ohm to the IN path, which move the step.
    switch_y = resistor_y - 6.8
    place(switch, STEP_X, switch_y)
    plate(STEP_X, switch_y + 5.3, STEP_X + width, resistor_y + low_y1, 1, 3)
    for k in range(ng + 1):
        x = strip_x(STEP_X, k)
        if k % 2:
            rect(METAL[1], x - 0.125, switch_y, x + 0.125, switch_y + 5.3)
        else:
            rect(METAL[1], x - 0.125, switch_y, x + 0.125, switch_y + 5.0)
            vias(1, x - 0.145, switch_y, x + 0.145, switch_y + 5.0)
            rect(METAL[2], x - 0.145, switch_y - 0.3, x + 0.145, switch_y + 5.0)

    # gate strap out to the gate resistor
    gate_bar(STEP_X, switch_y, ng)
    rect(METAL[1], STEP_X + 0.255, switch_y - 0.55, STEP_GATE_X - 0.13, switch_y - 0.21)

    # VSS plate and tie
    bottom = switch_y - 2.9
    plate(0.5, bottom, STEP_RISER[0], switch_y - 0.3, 2, 4)
    tie = cells[f"{kind}_tie"]
    tie_y = switch_y - 2.2
    place(tie, STEP_X, tie_y)
    (tie_x0, tie_y0), (tie_x1, tie_y1) = boxes(tie, METAL[1])[0]
    vias(1, STEP_X + tie_x0, tie_y + tie_y0, STEP_X + tie_x1, tie_y + tie_y1)
    label("VSS", 2, 0.5, bottom, 1.5, switch_y - 0.3)
    return bottom, switch_y - 0.38


def step(cells):
    """Low-gain step at the input corner: the IN shunt (XRA, XSA) under Cex, the pad shunt (XRR,
    XSR) under it, and their gate resistors side by side to the right on one GL bus."""
    in_bottom, in_gate = shunt(cells, "shunt", "IN", STEP_TOP)
    pad_bottom, pad_gate = shunt(cells, "pad", "RFIN", in_bottom - 0.8)

    # VSS riser up to M1's tie
    (_, tie_y0), (_, tie_y1) = boxes(cells["amp_tie"], METAL[1])[0]
    tie_y0, tie_y1 = AMP_TIE[1] + tie_y0, AMP_TIE[1] + tie_y1
    plate(STEP_RISER[0], pad_bottom, STEP_RISER[1], tie_y1, 2, 4)
    vias(1, STEP_RISER[0], tie_y0, STEP_RISER[1], tie_y1)

    # gate resistors, turned to run along the gate rows
    # Each switch has a resistor of its own, so RFIN and IN do not couple through one gate node.
    gate = cells["step_gate"]
    (_, head_y0), (_, head_y1) = boxes(gate, METAL[1])[-1]
    far = (head_y0 + head_y1) / 2
    gl_x = STEP_GATE_X + far
    for row in (in_gate, pad_gate):
        top.add(gdstk.Reference(gate, (STEP_GATE_X, row + 0.25), rotation=-3.141592653589793 / 2))
        square(VIA[1], gl_x, row, 0.19)

    # GL bus down to the lower edge
    edge = BUS_TOP - BUS_PITCH * (len(BUSES) - 1) - BUS_WIDTH
    rect(METAL[2], gl_x - 0.25, edge, gl_x + 0.25, in_gate + 0.2)
    label("GL", 2, gl_x - 0.25, edge, gl_x + 0.25, edge + 1.0)


def build(out):
    cells = pcells(ROOT / "build/gds/pcells")

    # M1, sources on the even strips
    m1_x, m1_y = 12.0, -5.0
    m1_ng = int(DEVICES["m1"][1]["ng"])
    place(cells["m1"], m1_x, m1_y)
    gate_bar(m1_x, m1_y, m1_ng)
    m1_right = m1_x + FINGER * m1_ng + 0.3
    for k in range(m1_ng + 1):
        x = strip_x(m1_x, k)
        if k % 2 == 0:
            strip(m1_x, m1_y, k, 5.0, 2, low=True)
            rect(METAL[2], x - 0.145, -6.0, x + 0.145, m1_y)
        else:
            strip(m1_x, m1_y, k, 5.0, 3, low=False)
            rect(METAL[3], x - 0.145, m1_y + 3.0, x + 0.145, 1.6)

    # S bus and D1 bus
    rect(METAL[2], 9.65, -7.3, m1_right, -6.0)
    rect(METAL[3], m1_x, 0.6, m1_right, 1.6)
    label("S", 2, 9.65, -7.3, 11.0, -6.0)

    # M2, D1 on the even strips
    m2_ng = int(DEVICES["m2"][1]["ng"])
    m2_x = m1_x + (FINGER * m1_ng + 0.3) / 2 - (FINGER * m2_ng + 0.3) / 2
    m2_y = 5.0
    place(cells["m2"], m2_x, m2_y)
    gate_bar(m2_x, m2_y, m2_ng)
    for k in range(m2_ng + 1):
        x = strip_x(m2_x, k)
        if k % 2 == 0:
            strip(m2_x, m2_y, k, 5.0, 3, low=True)
            rect(METAL[3], x - 0.145, 0.6, x + 0.145, m2_y)
        else:
            strip(m2_x, m2_y, k, 5.0, 2, low=False, dense=True)
            rect(METAL[2], x - 0.145, m2_y + 3.0, x + 0.145, TANK_BAR[0])

    # drain risers up into the TANK bar
    plate(m2_x - 0.5, TANK_BAR[0], m2_x + FINGER * m2_ng + 0.5, TANK_BAR[1], 2, 6)

    # VG2 from the left edge
    rect(METAL[1], 0.5, m2_y - 0.55, m2_x + 0.3, m2_y - 0.21)
    label("VG2", 1, 0.5, m2_y - 0.55, 1.5, m2_y - 0.21)

    # Cex, top plate on G
    cex = cells["cex"]
    (cex_x0, cex_y0), (cex_x1, cex_y1) = boxes(cex, METAL[5])[0]
    cex_x, cex_y = 1.0 - cex_x0, -1.4 - cex_y1
    place(cex, cex_x, cex_y)

    # Cex bottom plate onto the S bus
    rect(METAL[5], cex_x + cex_x1 - 0.1, -7.3, 11.9, -6.0)
    plate(9.65, -7.3, 11.9, -6.0, 2, 5)

    # Cex top plate down to G
    (pad_x0, pad_y0), (pad_x1, pad_y1) = boxes(cex, METAL[6])[0]
    rect(METAL[6], 3.4, cex_y + pad_y1 - 0.5, 6.4, 1.9)
    plate(3.4, -1.1, 6.4, 1.9, 1, 6)
    label("G", 1, 6.0, 0.25, 7.0, 0.75)

    # G feed on Metal1 and Metal2 down to M1's strap
    # Metal2 stops 0.24 um above the S bus, and the feed keeps 0.7 um from the D1 bus.
    feed_x0, feed_x1 = 9.6, 11.3
    for level in (1, 2):
        rect(METAL[level], 6.4, -1.1, feed_x0, 1.9)
        rect(METAL[level], feed_x0, -5.76, feed_x1, 1.9)
    vias(1, 6.4, -1.1, feed_x0, 1.9)
    vias(1, feed_x0, -5.76, feed_x1, 1.9)
    rect(METAL[1], feed_x0, m1_y - 1.0, m1_x + 0.3, -5.76)
    rect(METAL[1], feed_x1, m1_y - 1.0, m1_x + 0.3, m1_y - 0.21)

    # strap widened down under the S bus
    rect(METAL[1], m1_x + 0.255, m1_y - 2.1, m1_x + 0.555 + FINGER * (m1_ng - 1), m1_y - 0.21)

    # substrate ties and VSS strap
    place(cells["amp_tie"], *AMP_TIE)
    place(cells["m2_tie"], m2_x + FINGER * m2_ng + 1.3, m2_y)
    strap = m1_right + 0.7
    rect(METAL[1], strap - 1.5, -8.71, strap + 0.5, -8.11)
    rect(METAL[1], strap, -8.71, strap + 0.5, 7.5)
    rect(METAL[1], m2_x + FINGER * m2_ng + 1.3, 7.0, strap + 0.5, 7.5)

    # XCF, top plate on TANK
    cf = cells["cf"]
    (cf_x0, cf_y0), (cf_x1, cf_y1) = boxes(cf, METAL[5])[0]
    cf_left = strap + 1.5
    tank_centre = sum(TANK_BAR) / 2
    cf_x = cf_left - cf_x0
    cf_y = tank_centre - (cf_y0 + cf_y1) / 2
    place(cf, cf_x, cf_y)
    cf_right = cf_x + cf_x1

    # XCF bottom plate onto VSS
    # Its plate carries the whole fixed part of the tank current, so it takes a full-width
    # Metal5 tab and arrays on every level down to the rail and the strap.
    plate(strap, VSS_RAIL[0], cf_right, cf_y + cf_y0 + 0.1, 1, 5)

    # bank columns
    bank_x = cf_right + 3.3
    bank_right = bank_x + BANK_PITCH * len(BANK)
    rect(METAL[1], strap, VSS_RAIL[0], bank_right, VSS_RAIL[1])
    label("VSS", 1, bank_right - 1.0, VSS_RAIL[0], bank_right, VSS_RAIL[1])
    for index, net in enumerate(BUSES):
        y1 = BUS_TOP - BUS_PITCH * index
        rect(METAL[3], bank_x - 0.5, y1 - BUS_WIDTH, bank_right + 1.0, y1)
        label(net, 3, bank_right, y1 - BUS_WIDTH, bank_right + 1.0, y1)

    def bus_drop(x, y_from, net):
        y1 = BUS_TOP - BUS_PITCH * BUSES.index(net)
        rect(METAL[2], x - 0.15, y1 - BUS_WIDTH, x + 0.15, y_from)
        square(VIA[2], x, y1 - BUS_WIDTH / 2, 0.19)

    unit_cap = cells["unit_cap"]
    (cap_x0, cap_y0), (cap_x1, cap_y1) = boxes(unit_cap, METAL[5])[0]
    (tm_x0, tm_y0), (tm_x1, tm_y1) = boxes(unit_cap, METAL[6])[0]
    cap_cx = 2.5
    cap_cy = 5.2 + (cap_y1 - cap_y0) / 2
    finger_left = cap_cx - (tm_x1 - tm_x0) / 2
    finger_right = cap_cx + (tm_x1 - tm_x0) / 2
    pad_bottom = cap_cy - (tm_y1 - tm_y0) / 2
    pad_top = cap_cy + (tm_y1 - tm_y0) / 2
    last_unit = max(i for i, kind in enumerate(BANK) if kind != "dummy")
    units_drawn = {}

    for index, kind in enumerate(BANK):
        x0 = bank_x + BANK_PITCH * index
        half = kind == "H"
        cap = cells["half_cap" if half else "unit_cap"]
        switch = cells["half_switch" if half else "unit_switch"]
        (c_x0, c_y0), (c_x1, c_y1) = boxes(cap, (36, 0))[0]
        place(cap, x0 + cap_cx - (c_x0 + c_x1) / 2, cap_cy - (c_y0 + c_y1) / 2)

        # switch and tie
        switch_y = 5.0 - (2.5 if half else 5.0)
        sx = x0 + 1.45
        place(switch, sx, switch_y)
        gate_bar(sx, switch_y, 1)
        place(cells["bank_tie"], x0 + 0.3, -1.6)
        rect(METAL[1], x0 + 0.44, 3.0, sx + 0.23, 3.4)

        # drain up to the bottom plate through arrays under its lower edge
        # Every column gets the same plate, the half unit's Metal5 included, so each drain sees
        # the same wiring whatever its capacitor.
        rect(METAL[1], x0 + 1.9, 4.9, x0 + 2.4, 5.3)
        plate(x0 + 1.3, 5.2, x0 + 3.8, 6.8, 1, 5)

        if kind == "dummy":
            # dummy unit, all on VSS
            rect(METAL[1], sx + 0.07, 4.9, x0 + 2.4, 5.7)
            rect(METAL[1], sx + 0.255, -1.0, sx + 0.555, switch_y - 0.5)
            side = -1 if index == 0 else 1
            edge = x0 + cap_cx + side * (cap_x1 - cap_x0) / 2
            rect(METAL[5], edge, 5.2, edge + side * 2.0, 5.2 + cap_y1 - cap_y0)
            via_x = edge + side * 1.125
            square(VIA[5], via_x, cap_cy, 0.42)
            rect(METAL[6], x0 + cap_cx - side * (tm_x1 - tm_x0) / 2, pad_bottom,
                 via_x + side * 0.63, pad_top)
            continue

        bit = "BH" if half else f"B{kind}"
        mid = "MIDH" if half else f"MID{kind}"

        # drain named as in the schematic (D1A, D1B, ...), so benches can probe it
        count = units_drawn.get(kind, 0)
        units_drawn[kind] = count + 1
        drain = "DH" if half else f"D{kind}" + ("ABCDEFGH"[count] if kind != "0" else "")
        top.add(gdstk.Label(drain, (x0 + 2.15, 5.45), layer=METAL[2][0], texttype=25))

        # gate to its bit bus
        square(VIA[1], sx + 0.405, switch_y - 0.38, 0.19)
        rect(METAL[2], x0, switch_y - 0.53, sx + 0.555, switch_y - 0.23)
        bus_drop(x0 + 0.15, switch_y - 0.23, bit)

        # isolator to the MID bus
        if half:
            isolator = cells["half_isolator"]
            heads = boxes(isolator, METAL[1])
            (h_x0, h_y0), (h_x1, h_y1) = heads[-1]
            ix, iy = x0 + 2.9 + h_x1, 4.3 - h_y1
            place(isolator, ix, iy, mirror=True)
            (b_x0, b_y0), (b_x1, b_y1) = heads[0]
            foot_x, foot_y = ix - (b_x0 + b_x1) / 2, iy + (b_y0 + b_y1) / 2
            rect(METAL[1], x0 + 2.03, 4.0, x0 + 2.9 + (h_x1 - h_x0), 4.3)
        else:
            isolator = cells["unit_isolator"]
            heads = boxes(isolator, METAL[1])
            (h_x0, h_y0), (h_x1, h_y1) = heads[-1]
            ix, iy = x0 + 3.0, 4.3 - h_y1
            place(isolator, ix, iy)
            (b_x0, b_y0), (b_x1, b_y1) = heads[0]
            foot_x, foot_y = ix + (b_x0 + b_x1) / 2, iy + (b_y0 + b_y1) / 2
            rect(METAL[1], x0 + 2.03, 4.0, ix + h_x1, 4.3)
        square(VIA[1], foot_x, foot_y, 0.19)
        bus_drop(foot_x, foot_y + 0.15, mid)

        # TANK finger
        rect(METAL[6], x0 + finger_left, pad_bottom, x0 + finger_right, TANK_BAR[1])

    # TANK bar
    rect(METAL[6], m2_x - 0.5, TANK_BAR[0], bank_x + BANK_PITCH * last_unit + finger_right,
         TANK_BAR[1])
    label("TANK", 6, m2_x - 0.5, TANK_BAR[0], m2_x + 1.5, TANK_BAR[1])

    step(cells)

    library = gdstk.Library("lna_core", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/gds/lna_core.gds"))
    build(pathlib.Path(parser.parse_args().out))

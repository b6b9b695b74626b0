Core layout
===========

The drawn core holds the devices whose sizes and ratios set the tank and the input match: M1, M2,
Cex, the fixed tank capacitor XCF and the bank with its switches and isolators. The bank's
dividers (spice/bank_bias.spice) have no matching need and stay outside, so the core has no PMOS,
no NWell and no VDD. Every device is a kit PCell generated one at a time in KLayout
(build/gds/pcells/), and layout/lna_core.py places and wires them with gdstk. ``make`` writes
build/gds/lna_core.gds, and ``make layout-png`` redraws doc/lna_core.png from it.

.. image:: lna_core.png

Floorplan
---------

The core is 149 um wide and 65 um tall. The amplifier sits at the top left, XCF to its right, and
the bank fills the rest as one row of 18 positions. A TopMetal1 bar 2 um wide carries TANK along
the top, from M2's drain over XCF's top plate to the last bank unit.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Device
     - Placement and wiring
   * - M1
     - One sg13_lv_nmos PCell, 48 fingers of 5 um at 0.13 um. The 25 source strips include both
       outer ones, so every drain strip is shared by two fingers. The gates are joined by a poly
       bar under the fingers, contacted on every finger, with a Metal1 strap 1.89 um wide that
       runs on under the S bus. Sources take their vias on the lower two
       fifths of the finger and drop on Metal2 to the S bus below, drains take theirs on the upper
       two fifths and rise on Metal3 to the D1 bus, so the two straps never run side by side.
   * - M2
     - 8 fingers of 5 um above the middle of M1. Its five even strips are D1 and go down on
       Metal3 to the D1 bus, its four odd strips are TANK and rise on Metal2 into a plate of via
       arrays under the TANK bar. VG2 runs on Metal1 to the left edge.
   * - Cex
     - cap_cmim 7.3 um left of M1. The top plate (G) comes down from its TopMetal1 pad through a
       3 x 3 um plate of via arrays beside the G pin, and the G feed runs from there on Metal1 and
       Metal2 to the left end of M1's gate strap. The bottom plate (S) has a Metal5 tab onto the
       S bus through via arrays.
   * - XCF
     - cap_cmim right of the amplifier. The TANK bar crosses its top plate. Its bottom plate runs
       down on Metal5 over its full width to a plate of via arrays on the VSS rail and the strap.
       Its side is ``XCF_SIDE`` in layout/lna_core.py and equals the XCF line of
       spice/lna_core.spice.
   * - Bank
     - 18 columns on a 5 um pitch (below). Each unit column holds the cap_cmim on top, the switch
       below it with a 2.5 x 1.6 um plate of via arrays from its drain up to the bottom plate, a
       ptap beside the switch, and the 40 um rppd isolator hanging from the drain down to the
       buses.
   * - Buses
     - B0 to B3, BH, MID0 to MID3 and MIDH run on Metal3 under the bank and leave at the right
       edge. Each gate and each isolator end drops to its bus on Metal2.
   * - VSS
     - A Metal1 rail through the bank joins the column ties and a strap down to the long ptap
       under M1, which also takes a tie beside M2. XCF's via plate lies over the rail and the
       strap where they meet.

The bank row from left to right is::

    dummy 3 2 3 1 3 2 3 0 H 3 2 3 1 3 2 3 dummy

where a digit is a unit of that bit and H is the half unit. B3, B2 and B1 are symmetric about
the middle of the row, and B0 and H sit on either side of it. The unit column is identical for
every bit, and the TANK bar reaches each top plate through a TopMetal1 finger of the pad's width.

The dummies hold a unit cap, a switch and the unit's via plate, with every terminal on VSS. The
switch's drain is shorted to its source, so the bottom plate is on VSS, and the top plate leaves
sideways through a TopVia1 onto a Metal5 extension of the bottom plate. Their TopMetal1 is 1.87 um
from the TANK bar and 2.48 um from the next finger. LVS drops them as shorted devices (52 devices
match with them in the layout).

The half unit (BH) has the 2.37 um cap centred in a unit column, a 2.5 um switch with the same top
end and the same via plate, whose Metal5 joins the smaller bottom plate. Its isolator is drawn by
the PCell as three stripes of 26.67 um (b=2), with one head at the drain and the other low in the
column. The TANK finger covers its 1.26 um TopMetal1 pad completely, so the pad meets the
1.64 um minimum width of TopMetal1.

Every switch has its tie in its own column, and the long ptap runs the full width of M1 8 um
below its fingers. The farthest point of any N+ area from a tie is 8.0 um (M1's upper right
corner), against the 20 um of LU.b.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Port
     - Layer
     - Place
   * - G, VG2
     - Metal1
     - left edge
   * - S
     - Metal2
     - S bus, left end
   * - TANK
     - TopMetal1
     - TANK bar, left end
   * - B0 to B3, BH, MID0 to MID3, MIDH
     - Metal3
     - right ends of the buses
   * - VSS
     - Metal1
     - bank rail, right end

Every unit's drain also carries a Metal2 text label with its schematic name (D0, D1A to D1B,
D2A to D2D, D3A to D3H and DH), so the extracted netlist keeps these names and benches can probe
the drains as on the schematic.

Matching and wiring
-------------------

The binary ratio rests on identical unit columns in identical surroundings. Every unit has the
same orientation and wiring, and the dummies give the outer units the same neighbours as the
inner ones. Each unit's drain sees the same TANK finger, via plate and isolator head, so the
wiring adds the same off capacitance to every unit.

G and D1 never cross, because any overlap adds to M1's gate-drain capacitance, which lowers K and
the gain. The S bus is wide and short, because its resistance adds to the loss of Ls.

The extraction (``signoff extract signoff/core.toml lna_core``) gives about 29 fF of wiring on
TANK, 27 fF on G and 43 fF on S, of which 30 fF is to D1 between M1's strips. The G side is drawn
wide because its resistance is in series with the input. Its estimate, and the resistor that
carries it into the rows, are in doc/gate_resistance.rst. The tank's connections use via arrays
on every level because their resistance loads the tank, XCF's most of all. Their estimates are in
doc/tank_connections.rst. On the first drawn core the balance moved down by about three codes at
every corner, so XCF was made smaller (14.55 um instead of 15 um) to bring it back (design review
R13). The 40 um M2 and the tank feed moved it again, and XCF is now 14.2 um, with the loop's codes
from 3 to 12 over the corners and crossings.

Note that Magic extracts M1 as 48 transistors of one finger each. The kit's model gives these
more capacitance than one transistor of 48 fingers, and at ss_hot that costs about 0.7 dB of the
core's gain, beside about 0.4 dB for the wiring.

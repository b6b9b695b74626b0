Core layout
===========

The drawn core holds the devices whose sizes and ratios set the tank and the input match: M1, M2,
Cex, the fixed tank capacitor XCF and the bank with its switches and isolators. The bank's
dividers (spice/bank_bias.spice) have no matching need and stay outside, so the core has no PMOS,
no NWell and no VDD. Every device is a kit PCell generated one at a time in KLayout, and
layout/lna_core.py places and wires them with gdstk. ``make`` writes build/gds/lna_core.gds.

Floorplan
---------

The core is about 110 um wide and 80 um tall, in three zones from left to right: the amplifier
(M1, M2 and Cex), the fixed capacitor, and the bank.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Device
     - Placement and wiring
   * - M1
     - One sg13_lv_nmos PCell, 48 fingers of 5 um at 0.13 um. The source strips sit at both outer
       ends and alternate with the drains, so every drain strip is shared by two fingers and the
       source lies on the outer side of both. Sources are strapped on Metal1 and joined by a wide
       S bus on Metal2 along the bottom edge. Gates are contacted at the bottom end and joined on
       Metal1 to the G bus on the left. Drains leave upwards on Metal3 to M2.
   * - M2
     - 4 fingers of 5 um directly above M1, so D1 is a short Metal3 strap. Its gate VG2 comes in
       from the left edge, its drain rises on a via stack to the TANK bus.
   * - Cex
     - cap_cmim 7.3 um square left of M1, top plate (TopMetal1) to G, bottom plate (Metal5) to S.
   * - XCF
     - cap_cmim between M2 and the bank, top plate to TANK, bottom plate to VSS.
   * - Bank
     - Two rows of ten positions on one pitch. Row A: dummy, B3, B2, B3, B1, B3, B2, B3, B0,
       dummy. Row B: dummy, B3, B2, B3, B1, B3, B2, B3, BH, dummy. Each position holds the unit
       cap_cmim (3.35 um square) with its top plate on the TANK bus, its switch below it with the
       drain on a via stack up to the bottom plate, and its isolating rppd (0.5 x 40 um) from the
       drain to the bit's MID bus. BH sits in a unit position with its 2.37 um cap centred, so its
       neighbours see the same surroundings.
   * - TANK bus
     - TopMetal1, along the top over M2, XCF and both bank rows.
   * - Bit buses
     - B0 to B3 and BH (switch gates) and MID0 to MID3 and MIDH (isolator ends) run across the bank
       on Metal2 and Metal3 and leave at the right edge.
   * - Substrate
     - A ptap ring on Metal1 around the core, and ptap strips between M1 and XCF and between the
       two bank rows, so that every N+ area lies within 20 um of a tie (LU.b).

Ports are labelled on metal in the top cell: G, S and VG2 on the left edge, TANK on the top,
B0 to B3, BH, MID0 to MID3 and MIDH on the right, and VSS on the ring.

Matching
--------

The bank's binary ratio rests on identical unit cells in identical surroundings. Every unit has
the same orientation and wiring, and the dummies at the row ends give the outer units the same
neighbours as the inner ones. B3 and B2 are spread across both rows and both halves, so a linear
gradient moves their centroids by less than a quarter of a pitch. M1 is one array, so its fingers
share one gate line and one source bus.

The G and D1 wires never cross, because any overlap adds to M1's gate-drain capacitance, which
lowers K and the gain. The S bus is wide and short, because its resistance adds to Ls's loss.

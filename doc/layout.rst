Core layout
===========

The drawn core holds the devices whose sizes and ratios set the tank and the input match: M1, M2,
Cex, the fixed tank capacitor XCF, the bank with its switches and isolators, and the six devices
of the low-gain step, which shunt IN and the pad RFIN to VSS while GL is high. The bank's
dividers (spice/bank_bias.spice) have no matching need and stay outside, so the core has no PMOS,
no NWell and no VDD. Every device is a kit PCell generated one at a time in KLayout
(build/gds/pcells/), and layout/lna_core.py places and wires them with gdstk. ``make`` writes
build/gds/lna_core.gds, and ``make layout-png`` redraws doc/lna_core.png from it.

.. image:: lna_core.png

Floorplan
---------

The core is 149 um wide and 65 um tall. The amplifier sits at the top left, XCF to its right, and
the bank fills the rest as one row of 18 positions. A TopMetal1 bar 2 um wide carries TANK along
the top, from M2's drain over XCF's top plate to the last bank unit. The low-gain step fills the
space under the amplifier at the input corner, below Cex: the IN shunt first, the pad shunt under
it, and the two gate resistors to their right. It adds nothing to the core's outline.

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
   * - XRA, XSA
     - The IN shunt. XRA (rppd, 20 um wide and 0.5 um long) lies with its heads across, 1.1 um
       under Cex. Its upper head is part of the IN plate, Metal1 to Metal4 over 21.5 x 2.3 um with
       176 vias on each level, which runs to the left edge. XSA (16 fingers of 5 um) sits under
       the left end of XRA, and a Metal1 to Metal3 plate 1.37 um tall joins XRA's lower head to
       XSA's drains (NA). The drains rise on Metal1 alone, widened to 0.25 um, into that plate.
       The sources take a column of ten Via1 each and fall on Metal2 into the VSS plate under the
       switch, Metal2 to Metal4 and 2.6 um tall, which also lies over the switch's own ptap.
   * - XRR, XSR
     - The pad shunt, drawn as the IN shunt 0.8 um under its VSS plate: XRR (10 um wide, 1 um
       long) under the RFIN plate, XSR (8 fingers of 5 um) under XRR on the NR plate, and a VSS
       plate and ptap of its own.
   * - XRGA, XRGR
     - The two 15 um rppd stripes are turned to lie along the gate rows, about 1 um right of the
       VSS riser. Each switch's gate strap runs on Metal1 from its poly bar to the near head, and a
       Metal2 bus joins both far heads (GL) and runs down to the lower edge.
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
       strap where they meet. A riser of Metal2 to Metal4, 2 um wide, joins both shunts' VSS
       plates to the long ptap under M1.

The bank row from left to right is::

    dummy 3 2 3 1 3 2 3 0 H 3 2 3 1 3 2 3 dummy

where a digit is a unit of that bit and H is the half unit. B3, B2 and B1 are symmetric about
the middle of the row, and B0 and H sit on either side of it. The unit column is identical for
every bit, and the TANK bar reaches each top plate through a TopMetal1 finger of the pad's width.

The dummies hold a unit cap, a switch and the unit's via plate, with every terminal on VSS. The
switch's drain is shorted to its source, so the bottom plate is on VSS, and the top plate leaves
sideways through a TopVia1 onto a Metal5 extension of the bottom plate. Their TopMetal1 is 1.87 um
from the TANK bar and 2.48 um from the next finger. LVS drops them as shorted devices (58 devices
match with them in the layout).

The half unit (BH) has the 2.37 um cap centred in a unit column, a 2.5 um switch with the same top
end and the same via plate, whose Metal5 joins the smaller bottom plate. Its isolator is drawn by
the PCell as three stripes of 26.67 um (b=2), with one head at the drain and the other low in the
column. The TANK finger covers its 1.26 um TopMetal1 pad completely, so the pad meets the
1.64 um minimum width of TopMetal1.

Every switch has its tie in its own column, and the long ptap runs the full width of M1 8 um
below its fingers. XSA and XSR each have a ptap of their own width 1.42 um below their fingers,
so their farthest N+ is 6.4 um from a tie. The farthest point of any N+ area from a tie is 8.0 um
(M1's upper right corner), against the 20 um of LU.b.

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
   * - IN, RFIN
     - Metal1
     - left edge, upper end of each pin plate
   * - S
     - Metal2
     - S bus, left end
   * - TANK
     - TopMetal1
     - TANK bar, left end
   * - B0 to B3, BH, MID0 to MID3, MIDH
     - Metal3
     - right ends of the buses
   * - GL
     - Metal2
     - lower edge, end of the GL bus
   * - VSS
     - Metal1, Metal2
     - bank rail, right end, and the left end of each shunt's VSS plate

VSS carries three labels on one connected net. The top level must bring its ground to the shunts'
plates as well as to the bank rail, because the shunts' current returns there (see below).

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
TANK, 27 fF on G and 44 fF on S, of which 30 fF is to D1 between M1's strips. The G side is drawn
wide because its resistance is in series with the input. Its estimate, and the resistor that
carries it into the rows, are in doc/gate_resistance.rst. The tank's connections use via arrays
on every level because their resistance loads the tank, XCF's most of all. Their estimates are in
doc/tank_connections.rst. On the first drawn core the balance moved down by about three codes at
every corner, so XCF was made smaller (14.55 um instead of 15 um) to bring it back (design review
R13). The 40 um M2 and the tank feed moved it again, and XCF went to 14.2 um, with the loop's codes
from 3 to 12 over the corners and crossings.

Drawing the low-gain step left the rf bench's code at tt at 7 on the extracted core, but its
balance, where the band-edge difference crosses zero, moved from 7.70 to 7.93 codes with Lg at
7.4 nH (rf bench at tt on the extracted core before and after the step). The move comes from the
new input network, since the wiring on TANK is unchanged at 28.6 fF. ff_cold then trimmed to 13,
two codes from the top. XCF is now 14.3 um, and with Lg at 7.2 nH the balance at tt sits at 7.5
codes and the corners trim to 7, 4, 4 and 12 at tt, ss_hot, ss_cold and ff_cold (signoff sim of
the rf bench at each corner on the extracted core).

Note that Magic extracts M1 as 48 transistors of one finger each. The kit's model gives these
more capacitance than one transistor of 48 fingers, and at ss_hot that costs about 0.7 dB of the
core's gain, beside about 0.4 dB for the wiring.

Low-gain step
-------------

The step holds no ratio, so its devices need no dummies and no common centroid. What matters is
where its current flows and what it couples to. The IN shunt lies at the IN port and the corner
where the top level brings IN from the DC block, so the IN wire stays short. It is 21 um below the
TANK bar and 32 um left of the bank's buses, and nothing of TANK, D1 or the bank runs near it. The
extraction finds no coupling from IN or RFIN to TANK, and 0.02 fF from IN to D1. The pad shunt lies
under the IN shunt, so that the IN shunt's VSS plate sits between the two pin plates, and the
extraction finds no coupling between IN and RFIN. Each switch has a gate resistor and a gate node
of its own, so that IN and RFIN do not couple through one gate in high gain either.

XRA and XSA are about 17.8 Ohm together at tt (10.0 and 7.8 Ohm, from an operating point of the
two devices with 1.2 V on the gate), and the low gain follows that figure closely. So the IN path
is short and wide. The extraction holds capacitance only, so we estimated the wiring's resistance
by hand, with the kit's typical values listed in doc/gate_resistance.rst and 17 Ohm for each
diffusion contact (the kit's Magic rules). The rppd model already holds its heads' contact
resistance. Each plate term comes from a ladder of the plate's metals along its length, joined by
its vias, from the labelled end of the pin to the resistor's head. Each strip term comes from a
ladder along one strip, with the current entering it evenly. Neither script is kept.

.. list-table:: IN to VSS (Ohm)
   :header-rows: 1
   :widths: 76 24

   * - Term
     - Ohm
   * - IN plate, from the Metal1 pin along XRA's upper head (176 vias on each level)
     - 0.04
   * - NA plate, from XRA's lower head to XSA's drains (82 vias on each level)
     - 0.08
   * - XSA's 8 drain strips, Metal1 0.25 um wide into the plate
     - 0.11
   * - XSA's diffusion contacts, 14 on each strip, drains and sources
     - 0.29
   * - XSA's 9 source strips, ten Via1 each and Metal2 down to the VSS plate
     - 0.17
   * - VSS plate to the VSS pin at its left end
     - 0.09
   * - Total
     - 0.78

.. list-table:: RFIN to VSS (Ohm)
   :header-rows: 1
   :widths: 76 24

   * - Term
     - Ohm
   * - RFIN plate, from the Metal1 pin along XRR's upper head (60 vias on each level)
     - 0.04
   * - NR plate, from XRR's lower head to XSR's drains (24 vias on each level)
     - 0.02
   * - XSR's 4 drain strips
     - 0.22
   * - XSR's diffusion contacts
     - 0.56
   * - XSR's 5 source strips
     - 0.32
   * - VSS plate to the VSS pin
     - 0.05
   * - Total
     - 1.21

The IN path adds 0.78 Ohm to the 17.8 Ohm of the shunt (4.4%), and nearly three quarters of it is
in XSA's contacts and strips, whose number and pitch the PCell sets. The RFIN table was worked out
for a first pad shunt of 6 um and 6 fingers (1.55 Ohm). XSR now has 8 fingers, so its strip and
contact terms are scaled by the strip count, and the RFIN path adds about 1.2 Ohm to about 49 Ohm
(2.5%). A top-level wire that lands on the IN plate's Metal3 at the pin instead of on its Metal1
adds about 0.18 Ohm, because the current then has to go down through the few vias near the pin.
The wire should therefore reach the plate along its length, or on Metal1.

We put both estimates in series with XRA and XRR on a scratch copy of the extracted core with
the first pad shunt, and ran the rf bench's circuit in low gain at the trim code with BH closed,
in an ngspice deck of its own, which is not kept. The wiring raised the low gain by 0.40 dB at
tt and 0.46 dB at ff_cold, nine tenths of it from the IN path, and moved S11 by under 0.2 dB
and the high gain by at most 0.001 dB. The extraction holds capacitance only, so spice/bronc.spice
carries both estimates as the kit's Rparasitic between the top level's IN and RFIN and the core's
pins (XRWIN, 0.78 Ohm, and XRWRF, 1.2 Ohm), as XRGATE carries the gate's. Every row sees them.

The wiring adds 12.1 fF on IN (7.1 fF to VSS, 3.5 fF to NA across XRA, 0.7 fF to S), 22.6 fF
on NA (17.2 fF to VSS, mostly between XSA's strips), 4.6 fF on RFIN and 7.7 fF on NR. In high
gain NA lies behind XRA's 10 Ohm, so IN carries about 25 fF of wiring beside XSA's own 80 fF,
which Lg takes in. XSA's drains stay on Metal1 because Metal2 drains beside the source strips
would add 17 fF at NA and save nothing, since the drains' Metal1 joins the plate directly.

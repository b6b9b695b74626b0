Gate resistance of M1
=====================

M1's drawn gate is 48 salicided poly fingers of 5 um at 0.13 um. Each finger is contacted once on
a poly bar below the active area, and a Metal1 strap over the bar joins the contacts. The strap is
fed from its left end by the G feed from the G pin, and Cex's two plates reach G and S through
their own via stacks. None of this is in the simulation. The kit's sg13_lv card gives about
0.43 Ohm for the whole device, and the core is extracted for capacitance only. We therefore
estimate the resistance by hand from the geometry in layout/lna_core.py, and a resistor XRGATE in
spice/bronc.spice carries it into every row.

Kit values
----------

The sheet and contact values are the kit's typical ones. The poly figure is the rsil card of the
kit's ngspice resistor models, and the metal and via figures are from the typical section of its
Magic extraction rules.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Layer
     - Typical
     - Corners
   * - Salicided gate poly
     - 7 Ohm/sq
     - 6.02 to 7.98 Ohm/sq
   * - Metal1
     - 0.110 Ohm/sq
     - 0.085 to 0.135 Ohm/sq
   * - Metal2 to Metal5
     - 0.088 Ohm/sq
     - 0.073 to 0.103 Ohm/sq
   * - TopMetal1
     - 0.018 Ohm/sq
     - 0.015 to 0.021 Ohm/sq
   * - Gate contact
     - 15 Ohm
     - 8 to 20 Ohm
   * - Via1 to Via4
     - 9 Ohm
     - 5 to 20 Ohm
   * - TopVia1
     - 2.2 Ohm
     - 1 to 4 Ohm

How the port sees it
--------------------

The gate node is a set of parallel branches, each a resistance r in series with a capacitance C.
For small r the node looks like the sum of all the C in series with the sum of r (C/C_G)^2, where
C_G is the node's whole capacitance. At tt M1 takes 266 fF (102 fF gate-source and 98 fF
gate-drain overlap, 66 fF intrinsic) and Cex 79 fF. The extracted wiring on G is lumped at the pin.
It is 18.4 fF on the earlier drawing and 26.7 fF now, so M1's branch is weighted by 0.536 and 0.512
and Cex's by 0.047 and 0.045.

This closed form reads low on the present drawing. We checked it with the rf bench at tt on the
schematic core (``signoff sim signoff/bronc.toml rf --corner tt --schematic``), on a scratch copy
of spice/lna_core.spice that holds the branch resistances in series with M1's gate and with Cex
and the extracted G wiring on the pin as capacitors. NF and gain then move as they do with about
2.3 Ohm at the pin, not the 1.9 Ohm of the closed form. On the earlier drawing the same check gives
7.8 Ohm on gain and 8.3 Ohm on NF, against 7.8 Ohm from the closed form. The rows take the
simulated figure.

Per finger
----------

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - Part
     - Geometry
     - Ohm
   * - Poly over active, fed from one end (a third of end to end)
     - 5 / 0.13 um
     - 89.7
   * - Neck from the bar to the active area
     - 0.16 / 0.13 um
     - 8.6
   * - Bar poly from the contact to the neck
     - 0.10 / 0.16 um
     - 4.4
   * - Gate contact
     - one
     - 15.0
   * - Finger total
     -
     - 117.7

The 48 fingers in parallel give 2.45 Ohm. This term is set by the device and its one contact a
finger, and it is now the largest one.

Strap, feed and Cex
-------------------

The earlier drawing fed the strap through a 0.3 um Metal1 line about 6 um long, and reached each of
Cex's plates through one via per level. The present drawing changes only the G side:

* The feed from the G pin runs on Metal1 and Metal2 in parallel, 3 um wide along the top and 1.7 um
  wide down to the strap, joined by Via1 arrays along its whole length. Its Metal2 stops 0.24 um
  above the S bus, and the last 1 um into the strap is Metal1 alone.
* M1's strap is widened downward from 0.34 to 1.89 um. It runs under the source drops and the S
  bus, which are Metal2.
* Cex's top plate comes down from its TopMetal1 pad through a 3 x 3 um plate with 36 vias on each
  of Via1 to Via4 and 9 TopVia1. The bottom plate's Metal5 tab lands on the S bus through 8 vias on
  each of Via2 to Via4.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Term (Ohm)
     - Earlier drawing
     - Present drawing
   * - Fingers, 48 in parallel
     - 2.45
     - 2.45
   * - Strap per finger pitch (0.51 um)
     - 0.165
     - 0.030
   * - Strap as the 48 fingers see it, a third of its length
     - 2.64
     - 0.48
   * - Feed from the G pin to the strap
     - 3.70
     - 0.40
   * - M1's branch
     - 8.79
     - 3.33
   * - Cex's top plate to the G pin
     - 38.6
     - 1.3
   * - Cex's bottom plate to the S bus
     - 27.1
     - 3.5
   * - Cex's branch
     - 65.7
     - 4.8
   * - At the pin, closed form
     - 7.8
     - 1.9
   * - At the pin, from the schematic check
     - 7.8 to 8.3
     - 2.3

For the explorer the present drawing is written as three numbers and Cex's series resistance:

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Name
     - Value
     - Meaning
   * - r_finger
     - 117.7 Ohm
     - one finger's poly and contact, so nf fingers give r_finger / nf
   * - r_strap
     - 0.030 Ohm
     - strap per finger pitch, fed from one end, so nf fingers see r_strap nf / 3
   * - r_feed
     - 0.40 Ohm
     - fixed, from the G pin to the strap
   * - r_cex
     - 4.8 Ohm
     - in series with Cex

The G wiring grew by 8.3 fF with the wider metal (G-S from 5.3 to 9.5 fF, G-VSS from 10.0 to
13.9 fF). G and D1 still do not cross, and G-D1 moves only from 3.1 to 3.2 fF.

In the rows
-----------

spice/bronc.spice places ``XRGATE GF G Rparasitic r={rgate}`` between the bias block's G pin (GF)
and the core, with rgate = 2.3 Ohm. It is the tt figure. The kit's Rparasitic carries the
temperature coefficient of aluminium (3.53e-3 per K), so it reads about 27% higher at 105 C and
24% lower at -40 C, where the poly's own spread over the resistor corners is about 14%.

The rf bench at tt on the extracted core (``signoff sim signoff/bronc.toml rf --corner tt``):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Drawing and resistor
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
   * - Present drawing, no XRGATE
     - 21.852
     - 1.874
     - -15.94
   * - Present drawing, rgate = 2.3 Ohm
     - 21.655
     - 2.034
     - -16.46
   * - Earlier drawing, no XRGATE
     - 21.907
     - 1.879
     - -16.77
   * - Earlier drawing, rgate = 8.0 Ohm
     - 21.344
     - 2.410
     - -17.14

The drawn gate still adds 0.16 dB of NF and takes 0.20 dB of gain at tt, so XRGATE stays in. On
the earlier drawing it would have cost 0.53 dB of NF and 0.56 dB of gain.

What is left is mostly M1's fingers, 1.25 Ohm of the 1.9 Ohm closed form. Feeding each finger
from both ends would cut its poly term by four, but the upper bar would have to run under the D1
bus. A second contact row on the bar would save only about 0.1 Ohm at the pin.

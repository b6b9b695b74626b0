Tank connections
================

The tank current leaves TANK through three kinds of drawn connection: XCF's bottom plate to VSS,
M2's drain to the TANK bar, and each bank unit's drain to the bottom plate of its capacitor. The
first drawn core made each of them with one via a level. The core is extracted for capacitance
only, so no row sees these resistances. We estimate them from the geometry in
layout/lna_core.py with the kit's typical sheet and via values, as listed in
doc/gate_resistance.rst (Via1 to Via4 9 Ohm, TopVia1 2.2 Ohm, Metal1 0.110 Ohm/sq, Metal2 to
Metal5 0.088 Ohm/sq).

How the tank sees it
--------------------

A resistance R in series with a capacitance C looks to the tank like a parallel resistance of
about X^2/R, where X is the capacitor's reactance. The tank's loaded parallel resistance is about
550 Ohm (1.82 mS at 2.44 GHz), so the gain falls by about 20 log(1 + 550 Ohm / (X^2/R)).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Connection
     - C
     - X at 2.44 GHz
     - What R does
   * - XCF to VSS
     - 0.32 pF
     - 205 Ohm
     - 39 Ohm gives 1.1 kOhm across the tank, 3.6 dB of gain
   * - Bank unit to its switch
     - 16.8 fF
     - 3.9 kOhm
     - adds to the switch's 124 Ohm, so it lowers the unit's Q

M2's drain resistance puts M2's own drain capacitance behind a resistor, and its cost is taken
from the schematic below. XCF is the one that matters. It holds most of the tank's fixed
capacitance, so its series resistance has to stay well under 1 Ohm.

Present drawing
---------------

* XCF's bottom plate runs down on Metal5 over its full width (15.75 um) to the VSS rail. Below it a
  plate of Metal1 to Metal5, 17.25 by 5.3 um from the strap to XCF's right edge, carries 385 vias
  on each of Via1 to Via4. Its Metal1 covers the rail and the strap.
* M2's two TANK strips take four Via1 each instead of two. Their Metal2 risers end in a 3 by 2 um
  plate under the TANK bar with 24 vias on each of Via2 to Via4 and 3 TopVia1.
* Every bank column has a 2.5 by 1.6 um plate under the lower edge of its bottom plate, with 15
  vias on each of Via1 to Via4, fed from the top of the drain strip by a short Metal1 neck. The
  half unit and the dummies have the same plate, and on the half unit its Metal5 joins the smaller
  bottom plate. The binary ratio and the matching between columns are therefore unchanged.

Resistance term by term
-----------------------

The via terms follow from the via count. The metal terms are small, and we took them from a
resistor grid of the drawn shapes (0.01 to 0.05 um cells, one resistor a via), with the current
spread over the capacitor's plate or along the drain strips as it enters. The grid script is not
kept in the repository.

.. list-table:: XCF's bottom plate to the VSS rail (Ohm)
   :header-rows: 1
   :widths: 52 24 24

   * - Term
     - Single vias
     - Arrays
   * - Via1 to Via4
     - 36.0
     - 0.094
   * - Metal1 to the strap and down it to the rail
     - 2.9
     -
   * - Metal5 plate and tab
     - 0.2
     - 0.04
   * - Total
     - 39.1
     - 0.14

.. list-table:: M2's TANK strips to the TANK bar (Ohm)
   :header-rows: 1
   :widths: 52 24 24

   * - Term
     - Single vias
     - Arrays
   * - Via1 on the two strips
     - 2.25
     - 1.13
   * - Metal1 strips and Metal2 risers
     - 0.6
     - 0.4
   * - Via2 to Via4
     - 27.0
     - 1.13
   * - TopVia1
     - 2.2
     - 0.73
   * - Total
     - 32.0
     - 3.4

.. list-table:: A bank unit's drain to its bottom plate (Ohm)
   :header-rows: 1
   :widths: 52 24 24

   * - Term
     - Single vias
     - Arrays
   * - Via1 to Via4
     - 36.0
     - 2.40
   * - Metal1 pad and Metal5 plate
     - 0.3
     - 0.16
   * - Total
     - 36.3
     - 2.56

The switch's own drain strip, 0.16 um of Metal1 along its finger, adds about 1.1 Ohm (0.5 Ohm on
the half unit) as the spread current sees it. It is the same in both drawings and left out.

The figures stop at the VSS rail. The rail is 0.5 um of Metal1 and runs 92 um from XCF to the
VSS port at the right end of the bank, about 20 Ohm. If the top level brought VSS in at that port
alone, XCF would see the rail in series again, a 2.1 kOhm load on the tank. VSS must therefore
reach the core near XCF and the strap as well.

On the schematic
----------------

We put each estimate in series on a scratch copy of spice/lna_core.spice, as a plain resistor
between the device and its net, and ran the rf bench at tt on the schematic
(``signoff sim signoff/bronc.toml rf --corner tt --schematic``).

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Resistors
     - Code
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
   * - None
     - 9
     - 22.729
     - 1.937
     - -22.53
   * - XCF, 39.1 Ohm
     - 8
     - 19.152
     - 2.017
     - -19.87
   * - M2, 32.0 Ohm
     - 9
     - 22.593
     - 1.940
     - -23.69
   * - Every unit, 36.3 Ohm
     - 9
     - 22.613
     - 1.939
     - -22.46
   * - All three, single vias
     - 8
     - 18.971
     - 2.023
     - -20.63
   * - All three, arrays (0.14, 3.4 and 2.56 Ohm)
     - 9
     - 22.692
     - 1.938
     - -22.63

With single vias the gain row would have failed on silicon. With the arrays the three connections
cost 0.04 dB of gain and nothing measurable in NF.

On the extracted core
---------------------

The arrays add capacitance. In the netlist extracted by ``signoff run signoff/core.toml`` the
wiring on TANK grows from 23.7 to 25.2 fF, 0.8 fF of it from M2's plate and the rest from the
bank's plates, and each unit's drain grows from 3.1 to 4.0 fF (D3B). The balance point of the
trim search, where the band-edge difference crosses zero, moves down by 0.3 to 0.4 of a code, and
no corner changes its code. The same run gives core_gain of 21.78, 20.96, 22.38 and 22.05 dB at
tt, ss_hot, ss_cold and ff_cold, against 21.75, 20.91, 22.34 and 22.06 dB before.

The rf bench on the extracted core (``signoff sim signoff/bronc.toml rf --corner CORNER``) gives
the following, where the resistances are still not in the netlist, so only the added capacitance
shows.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Code
     - Balance
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - K
   * - tt, before
     - 6
     - 6.90
     - 21.655
     - 2.034
     - -16.46
     - 9.43
   * - tt, after
     - 6
     - 6.54
     - 21.721
     - 2.033
     - -16.44
     - 9.39
   * - ss_hot, before
     - 3
     - 3.58
     - 20.891
     - 2.577
     - -14.87
     - 10.77
   * - ss_hot, after
     - 3
     - 3.19
     - 20.959
     - 2.575
     - -14.87
     - 10.71
   * - ss_cold, before
     - 3
     - 3.67
     - 22.301
     - 1.504
     - -13.61
     - 11.26
   * - ss_cold, after
     - 3
     - 3.27
     - 22.377
     - 1.503
     - -13.59
     - 11.18
   * - ff_cold, before
     - 11
     - 11.76
     - 21.970
     - 1.648
     - -17.52
     - 9.25
   * - ff_cold, after
     - 11
     - 11.47
     - 22.002
     - 1.648
     - -17.53
     - 9.23

Every corner keeps at least three codes of room at each end. Note that ss_hot's balance now sits
0.19 of a code above its code, so a further 0.2 of a code down would take it to code 2.

M2 is now 40 um in 8 fingers, so four TANK strips instead of two rise into a wider via plate,
each drawn as above. Its drain connection is therefore about half the resistance estimated here.
The estimate was not worked again, and the figures above are from the 20 um M2 and the previous
bias.

Design failures
===============

Each entry is a design failure met while building Bronc, with its cause and the fix that is now in
the sources, or a plain statement where no fix is in yet.

Bank steps uneven between bits
------------------------------
The first bank biased each bit's off drains through one rppd divider tied straight to the switch
drains. The divider's own capacitance (about 18 fF at its middle node) sat on the drains of one bit
only, so the 7 to 8 step measured 29 fF against 11 fF for the others, and the SAR could not land
within one LSB. The fix gives every unit cell its own isolating rppd (about 26 kOhm) between its
drain and the bit's divider node. Every unit now sees the same off load, and the weights measured
at tt are 12.2, 24.1, 47.9 and 96.1 fF.

Comparator decisions toggled with the latch state
-------------------------------------------------
The first comparator drove its SR latch straight from the StrongARM's X1 and X2. The latch gates
load X1 and X2 by a different amount in each of its two states, and the difference outweighed a
1 mV input at 0.2 V common mode, so each decision flipped the previous one whatever the input sign.
The comparator bench found it once the SR latch started in the other state. The fix puts a small
inverter on each of X1 and X2, which both sit high while CLK is low, and a NAND SR latch behind
them. The bench now starts the latch in a set state and checks both signs at both ends of the
detector window.

Explorer reference device
-------------------------
The first look-up tables came from a reference device whose finger width differed from the core's.
The kit's PSP card changes the current per um and the overlap capacitances with finger width, so
the tables did not scale to the fingered core devices. The reference is now 80 um in 16 fingers
of 5 um, which is the finger used by M1 and M2.

Misprinted cubic coefficient
----------------------------
The appendix of the sizing reference (Design space exploration of inductive degenerated
common-source LNAs) prints a4 with a factor 2 on its first term and a minus on its last. Ls taken
from it did not match the nodal solution. bronc/explore.py uses the coefficient expanded again from
the network, and tests check its root against Eq. (3) and the closed forms against the nodal solution.

Gate current without the Miller term
------------------------------------
The closed forms first passed all of the gate current into Ctot. With Cgd across the gain of M1 to
node X this overstated the gain of wide devices. The closed forms now divide the gate current with
the Miller factor (1 + gm1 / Y_X).

Choice rule that favoured gain
------------------------------
The first rule took the front's highest gain, which always picked the widest, most power-hungry
points. It now takes the lowest drain current inside a window of match, gain, Lg and NF.

Explorer point without headroom
-------------------------------
With the rule fixed, the explorer chose 226 um at VDS1 = 0.2 V, which leaves M1 in triode at
ss_cold with 1.08 V. The sweep now requires VDS1 of at least 0.45 V with the cascode gate at VDD.

Explorer tank without the bank's loss
-------------------------------------
At the first adopted point (Qs 1.75) ngspice gave 21.0 dB against the 22.7 dB predicted, while
the explorer's own comparison deck, whose tank is an ideal capacitor and 2 kOhm, agreed within
0.4 dB. The difference was the real tank. Driving the tank of the whole circuit with a current at
2.44 GHz gives 1.82 mS, of which Ld's Q of 10 is 0.95 mS, so the mixer quad, bank switches, tap
and dividers load it with about 1.15 kOhm, not 2 kOhm. The explorer now uses 1.15 kOhm, and its
choice moved to Qs 2.75 (Cex 80 fF), which gives 22.9 dB at tt on the schematic.

Calibration deck printed nothing
--------------------------------
In an ngspice control block, ">" is an output redirect, so a line such as
``let done = t_done > 1`` wrote a file and left the vector undefined. The decks use ``gt``, ``lt``
and ``ge``. The same deck also averaged i(VDD) while v(vdd) was not saved, and ngspice's ``min``
takes one vector, not two numbers.

TANK above 1.6 V at ff_cold
---------------------------
The calibration bench at ff_cold shows TANK peaking at 1.61 V under the -30 dBm loopback tone
(1.32 V supply, 23.7 dB gain at code 12), 11 mV above the kit's 1.6 V rating. The cause is the
constant-current bias: at -40 C the same 1.6 mA gives about 2 dB more gain than at ss_hot. The
off bank switches, held near VDD/2 by their dividers, stay at 0.87 V. Not fixed yet: it stands in
signoff/pending with its figure.

Controller image not found from a clone with capitals in its path
-----------------------------------------------------------------
The controller's d_cosim test passed in the work tree but failed in a fresh clone under
/tmp/tmp.XXXXXXXXXX: ngspice lowercases every netlist line, the image's path included, so Icarus
could not open it, and ngspice then ran on with the controller's outputs stuck. The test now
reaches the project through a lowercase link in its own run folder, as the bench runner does, and
was run again from a path with capitals.

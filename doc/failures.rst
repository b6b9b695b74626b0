Design failures
===============

Each entry is a design failure met while building Bronc, with its cause and the fix that is now in
the sources, or a plain statement where no fix is in yet.

Bank steps uneven between bits
------------------------------
The first bank biased each bit's off drains through one rppd divider tied straight to the switch
drains. The divider's own capacitance (about 18 fF at its middle node) sat on the drains of one bit
only, so the 7 to 8 step measured 29 fF against 11 fF for the others, and the SAR could not land
within one LSB. The fix gives every unit cell its own isolating rppd (about 20 kOhm at tt) between its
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

Tie-break on W1 alone
---------------------
With the channel term in place, the first new choice rule kept the best point at the drawn
W1 = 240 um whenever its current was within 10% of the sweep's best. That point had W2 = 193 um and
Cex = 105 fF, so keeping W1 would still have meant a new core, and at 22.6% more current than the
best point (W1 = 139 um) the rule asked for a redraw anyway. The rule now keeps the drawn core as a
whole (M1, M2 and Cex at the replica's bias) unless the best point saves at least 1 mW of receive
power at tt. The best point saves 0.70 mW, so the drawn core stays.

Lg and Ls moved by hand
-----------------------
The explorer chose Lg = 7.05 nH and Ls = 0.565 nH, but with those values ngspice put the input at
36 - j18 Ohm, and ``make compare-explore`` showed the same S11 offset. The netlist therefore held
8.15 and 0.85 nH, moved by hand to centre the match. Two parts of the explorer were wrong. It put
the channel term rg = 1/(5 gd0), about 9 Ohm, in series with the whole gate node, while in the
device it sits behind M1's intrinsic gate capacitance alone, about a fifth of the node's
capacitance, so the port sees under 1 Ohm of it (R24). The 3 pF DC block, -j22 Ohm at 2.44 GHz,
was in neither the explorer nor its compare deck (R25). The hand moves hid both and left the
explorer's NF half a dB high, because the standard card already holds the channel's noise.

The explorer now puts the channel term behind the intrinsic capacitance and models the input
network as drawn, with the DC block, the gate feed and the drawn gate's resistance per finger. The
netlist takes the explorer's own Lg and Ls, 8.03 and 0.91 nH for the drawn core, and
``make compare-explore`` then agreed with ngspice within 0.18 dB on gain and 0.09 dB on NF at the four
corners (README, Sizing).

Calibration deck printed nothing
--------------------------------
In an ngspice control block, ">" is an output redirect, so a line such as
``let done = t_done > 1`` wrote a file and left the vector undefined. The decks use ``gt``, ``lt``
and ``ge``. The same deck also averaged i(VDD) while v(vdd) was not saved, and ngspice's ``min``
takes one vector, not two numbers.

TANK above 1.6 V at ff_cold
---------------------------
With a constant-current bias the gain was 23.7 dB at ff_cold and 21.7 dB at ss_hot, and the
-30 dBm loopback tone took TANK to 1.61 V at ff_cold (1.32 V supply). A 10% current step moves
the gain by only 0.3 dB, so current alone cannot close a 2 dB spread. Because TANK swings about
VDD, we made the gain fall as the supply rises: the PMOS mirror gives 160 uA, and an NMOS mirror
fed from VDD through 12 kOhm of rppd takes back 44 uA at 1.08 V and 105 C and 79 uA at 1.32 V
and -40 C. Three resistor lengths were tried with AC gains at codes 4 and 12 (schematic): 22 um
gave 22.93 dB at ff_cold, 23 um 23.05 dB and 24 um 23.16 dB, with 22.09, 22.13 and 22.16 dB at
ss_hot. We kept 23 um. The calibration bench then gave 1.591 V at ff_cold (code 12, 23.01 dB) on
the schematic. The cost is the gain with the LO running at ff_cold, which fell from 21.74 to
21.05 dB.

Controller image not found from a clone with capitals in its path
-----------------------------------------------------------------
The controller's d_cosim test passed in the work tree but failed in a fresh clone under
/tmp/tmp.XXXXXXXXXX: ngspice lowercases every netlist line, the image's path included, so Icarus
could not open it, and ngspice then ran on with the controller's outputs stuck. The test now
reaches the project through a lowercase link in its own run folder, as the bench runner does, and
was run again from a path with capitals.

Comparator offset of the first StrongARM
----------------------------------------
The StrongARM with 8/0.4 um PMOS inputs and 0.13 um latch devices had 9.6 mV sigma of offset
over 16 seeds at tt, because at the decision the input pair's gain of 2 to 3 divides the
latch's offset. A two-stage preamplifier with a gain of 12 to 42 now sits ahead of it, and the
offset is 0.70 to 0.87 mV sigma at the four corners (comparator_offset, schematic).

Comparator clocked as SMP_B opened
----------------------------------
comp_clk rose on the edge on which SMP_B fell, so CB took its switch's charge step during the
decision and the latch moved VA - VB by 3 to 3.5 mV. comp_clk now rises half a period later,
and the largest move is 0.018 mV (calibration bench, schematic).

NF source at 317 K
------------------
ngspice reads an instance ``temp=`` on a resistor as degrees above 27 C, so the 50 Ohm source
was a 317 K noise source at every corner and NF read about 0.3 dB high. NF is now taken from the
source's share of the output noise scaled to 290 K, and a pad test checks it.

Preamplifier charge on the held sample
--------------------------------------
The preamplifier's 20 um2 input devices draw gate charge from CA as VB moves, because their
common tail follows the lower input. In the first trial VB rose from 0 V while VA was held, and
VA moved by 5 to 24 mV before the first decision. A 2.48 GHz sample on CB before the first bit
took that to about -1 mV in detector_offset (-1.08, -0.71, -0.86 and -1.41 mV, one nominal run a
corner). Two causes were left. VA's rise from 0 V pulled the primed CB up by 11 mV, and CA's
switch took a 0.4 mV larger charge step than CB's, because the drivers of the reset and SMP_B
switches moved H on the same edge. Sampling CA and CB together in the priming cycles gave
+0.51 mV at tt, since the follower fills 2 pF too slowly in two cycles. A whole trial of B3
without a decision gave -0.33 mV, and 1 um pull-downs in the drivers' input inverters then gave
-0.006 mV. Over 16 seeds the means are -0.14 to +0.05 mV at the four corners. The trial costs
two cycles, since the detector now settles for one cycle instead of two (1.88 us).

Detector bias not settled at the first trial
--------------------------------------------
The follower's gate bias charged the 200 fF tap through 100 kOhm, so at ss_hot it was still up
to 4 mV short when the first trial started, and the detector offset read -1.56 mV at ss_hot and
-1.39 mV at ss_cold. A switch from VG to DIN closed during DET_RST failed at ss_cold (-1.09 mV),
where it barely turns on. Halving the feed to 50 kOhm gave +0.07 to +0.67 mV, and both together
were no better, so the 50 kOhm feed was kept.

rf bench on the extracted core
------------------------------
Magic extracts M1 as 48 one-finger devices, so the rf bench's noise vector for M1 by its
schematic name did not exist and the bench exited 1. It now finds every device on M1's gate in
the netlist it is given and sums their noise.

Bank balance on the first drawn core
------------------------------------
The first drawn core added 24 fF on TANK and moved the trim codes from 7, 4, 4 and 12 to 5, 1, 1
and 9 (tt, ss_hot, ss_cold, ff_cold). XCF went from 15 to 14.55 um, which gives 6, 3, 3 and 11.
Source and drain straps running side by side first put 89 fF between S and D1. Vias at opposite
finger ends brought it to 30 fF.

Calibration probes on the extracted core
----------------------------------------
netgen could not name symmetric nets, so the unit drains probed by the calibration bench were
missing. The layout now labels each unit drain with its schematic name.

Thin gate feed and single vias on Cex
-------------------------------------
The first drawn core fed M1's gate strap through a 0.3 um Metal1 line about 6 um long, drew the
strap 0.34 um wide, and reached each of Cex's plates through one via a level. From the layout that
was 8.8 Ohm in series with M1's gate and 66 Ohm in series with Cex, about 8 Ohm at the port. On
the extracted core at tt that resistor took 0.53 dB of NF and 0.56 dB of gain (rf bench). The feed
now runs on Metal1 and Metal2 with via arrays, the strap is 1.89 um wide, and Cex's plates have
via arrays, which leaves 2.3 Ohm at the port. That remainder is mostly the poly fingers, and
XRGATE carries it in every row (doc/gate_resistance.rst).

Via arrays off the manufacturing grid
-------------------------------------
The first via arrays on the tank side were centred on their boxes, and a box with an odd middle
put the vias half a grid step off, so they were drawn 0.195 um wide and the kit's DRC failed.
layout/lna_core.py now rounds every array's centre to the 5 nm grid.

Single vias on the tank's connections
-------------------------------------
The first drawn core reached XCF's bottom plate, M2's drain and every bank unit's drain through
one via a level. The core is extracted for capacitance only, so no row saw it. From the layout,
XCF's path to the VSS rail was 39 Ohm, mostly its four vias. In series with 0.32 pF that loads
the tank with about 1.1 kOhm beside its own 550 Ohm. On the schematic at tt the rf bench's gain
fell from 22.73 to 19.15 dB with that resistor alone, and to 18.97 dB with M2's 32 Ohm and the
units' 36 Ohm added, so the gain row would have failed on silicon. Every level of the three
connections now has a via array, which brings them to 0.14, 3.4 and 2.6 Ohm, and the same check
gives 22.69 dB (doc/tank_connections.rst).

Gain with the LO running at ff_hot_low
--------------------------------------
At the ff_hot_low crossing (ff, 1.08 V, 105 C) gain_lo gave 19.93 dB at the worst tone phase on
the extracted core, 0.07 dB under 20 dB, while the held-LO gain there is 21.34 dB. The running
LO costs 1.4 dB at that corner, and the hot corners have the least gain. Adding the missing gain
everywhere would have taken TANK at ff_cold_wcs to about 1.60 V. With the drawn gate's
resistance in the rows (XRGATE), gain_lo fell by another 0.25 to 0.38 dB, to 19.56 dB at
ff_hot_low and 19.93 dB at ff_cold.

We then made three attempts at 21 dB, R16's margin, judged at twelve points: the four corners,
the six crossings, ff at 1.32 V and 105 C with bcs passives, and tt at 1.32 V and -40 C. Each
was run with signoff sim on the extracted core.

1. A replica current flat over temperature and supply. An ideal source in place of the mirror,
   swept over 90, 110, 130 and 150 uA, showed that the LO's cost (held gain less worst phase)
   hardly moves with current, 0.6 dB at ss_cold to 2.4 dB at ff, 1.32 V and 105 C. With the old 20
   um M2 the gain collapsed above about 2.4 mA at 1.08 V, because M2's VGS left M1 only 0.13 to 0.2
   V. With M2 at 40 um it did not, but TANK's rating at 1.32 V then capped the cold ff points at
   about 106 uA (TANK's peak taken as its DC level plus the loopback tone's swing at the held gain,
   which gives the 1.55 V of the earlier CI run at ff_cold) while the hot ff points needed 139 uA,
   so no flat current could hold 21 dB. Interpolated between the swept runs, the best flat current
   (105 uA) gave about 20.2 dB at its worst point.
2. A beta multiplier in strong inversion (1 um by 1 um NMOS) as the rising share. Its current
   goes as 1/R^2, so the wcs passives took 17% from it, and ff_cold_wcs fell to 78 uA of
   replica current where it needed 95 uA. The best mix of IREF and this share, fitted to the
   twelve points by the same interpolation, gave about 20.9 dB at its worst point.
3. The design now in the sources. The beta multiplier's NMOS pair runs in weak inversion, so its
   current goes as T/R and rises 1.6 times from -40 C to 105 C, with two copies of IREF beside
   it. A feed of about 40 Ohm with 19 pF of decoupling lowers TANK's DC level by about 0.1 V,
   so TANK's rating no longer caps the cold points at 1.32 V. gain_lo is now 21.14 to 21.91 dB
   at the four corners, at 1.32 V and 105 C with each process (CI run) and at the six crossings
   (make crossings), with ff_hot_low the least.

Start-up that never let go
--------------------------
The beta multiplier's first start-up sensed the loop with a 1 by 0.5 um NMOS on NG. In weak
inversion NG sits at only 0.26 V, so that device never overcame the pull-up, SU stayed at 0.6 to
0.9 V and XS3 kept pulling current into the loop. The replica current then rose 27% from 1.08 to
1.32 V and was highest at -40 C (DC sweep of the bias alone at tt). A sense device one tenth of
XBN1 let go too late at cold, where the loop ran at 19.5 uA against 14.8 uA. XS2 is now a copy of
XBN1 and the pull-up a 0.3 by 3 um PMOS, so the start-up lets go once the loop carries a few
microamps, and the start-up bench settles within 0.65 us at every corner (CI run).

Calibration deck past its time-out
----------------------------------
The trial without a decision lengthened the calibration transient to 2.11 us. With six runs
sharing the machine, make crossings stopped all four calibration decks at the 15 minute time-out
near 1.9 us. CI's four decks took 817 to 989 s in two runs. The time-out is now 20 minutes in
signoff/bronc.toml and 25 minutes in crossings/crossings.toml, and the crossings' decks were run
again to the end.

Model input loop from Zin alone
-------------------------------
The first model took the input loop's R, L and C from a series fit of Zin at RFIN and fitted only
Gm and the tank to the gains. Its gains were 0.35 dB off at tt (0.65 dB in the fit), because M1's
gate-drain capacitance feeds the tank back into Zin, so Zin moves with the code. A parabola for
Re Zin brought it to 0.5 dB. The loop's L and R now come from the gain's own shape, with C from
Zin, and the bank's loss scales with the capacitance switched in. The fit's residual is 0.10 to
0.13 dB and the gain at 2.44 GHz is within 0.17 dB of the transistors at every code and corner.

Detector step of the model bench
--------------------------------
A 10 ps step made the model's detector transient 135 s of CPU, so a mismatch sample took over a
minute. A 100 ps step with reltol 1e-3 took 15 s and moved the nominal offsets by only 0.04 mV
at tt and 0.07 mV at ss_cold, but over 16 samples at tt it spread the detector's offset to
-0.75 to +0.69 mV, where 10 ps gives a sigma of 0.08 mV. One of those samples read -0.75 mV at
100 ps and -0.11 mV at 10 ps. With gear and the kit's reltol, 60 ps moved the nominal offset at
tt from 0.002 to -0.40 mV, and 50 ps moved that sample by 0.03 mV. The bench now runs
trapezoidal steps of 50 ps, which stay within 0.005 mV of 10 ps at tt, at ss_cold and on that
sample, and a mismatch sample takes about 49 s.

Model fault too slow for CI
---------------------------
The first circuit fault for the model drew CA's sampling switch ten times wide, which leaves
about -39 mV between CA and CB and was caught by model_band_edge. That row has 64 samples, and
signoff ran the fault two samples at a time, so the faults took 1211 s and CI 2348 s. The fault
is now bank bit 3's driver typed as an inverter, which model_gain catches on the four nominal
runs (2.68 dB at ff_cold). model_gain now takes the worst code with BH closed, not only the code
that the model's calibration chose, because a bank that no longer steps as the model's tank does
shows at the codes the search skips.

Flow clock period
-----------------
The first flow constraints set the clock period through a Tcl variable. The flow reads the period
from the create_clock line for synthesis, so ABC was given 0 ps. The period is now written out as
50 ns. The routed result and its slacks did not change.

High-gain match moved by the low-gain step
------------------------------------------
The low-gain step shorts IN through XRA and XSA. Off, the 80 um switch still puts about 80 fF
from IN to ground, in series between Lg and the DC block, and that pulled the input resonance
down. In a first AC run on the extracted core of the previous design with the step added as a
schematic, the worst S11 in the band went from -19.6 to -14.8 dB at tt and from -18.3 to
-13.9 dB at ss_cold, worst at 2.48 GHz. A smaller switch would need a larger series resistor and
would leave more of the low gain to the switch's corner, so the capacitance is taken into the
match instead. A gate resistor on each switch (XRGA, XRGR) lets the off gate follow its drain,
which was worth about 1.7 dB of S11 at tt. With the step drawn, its wiring adds 12 fF on IN and
23 fF on NA, and the rf bench on the extracted core (signoff sim, worst of the trim code and its
neighbours) gave these worst S11 figures:

=========  ========  ========  ========
Lg (nH)    tt        ss_hot    ss_cold
=========  ========  ========  ========
7.4        -16.6     -15.4     -15.3
7.2        -17.2     -17.1     -16.5
7.0        -16.5     -16.8     -16.4
=========  ========  ========  ========

Lg is now 7.2 nH. The match stays about 2.5 dB short of the -18.7 to -19.9 dB of the design
without the step, because the off switch and its wiring also add loss at IN. NF at tt is 1.74 dB
in both, and the gain at tt 22.77 against 22.95 dB.

Margin with the LO running lost at one crossing
-----------------------------------------------
With the low-gain step drawn and Lg at 7.2 nH, the gain with the LO held fell by about 0.2 dB at
every corner (rf bench on the extracted core, 22.76 against 22.95 dB at tt), from the off
switch's loss at IN and the match that it moved. gain_lo followed: the worst-phase gain at the
ff_hot_low crossing went from 21.14 to 20.95 dB and at ff_cold_wcs from 21.18 to 21.00 dB (make
crossings before and after the step). The specification's 20 dB still holds everywhere, and
every corner of CI holds 21 dB, the least being 21.08 dB with ff devices at 1.32 V and 105 C.
No fix is in yet. More bias current at hot would win the 0.05 dB back but moves TANK's peak at
1.32 V, which R22 leaves about 0.1 V of room, so it needs the calibration and the crossings
again, which were not run for this change.

Mode change overshot the rating
-------------------------------
The first step drove its switches' gates straight from the buffer, with a 100 ps edge. At the
change to low gain the edge kicked IN and, through the DC block, M1's gate, and with a tone at the
high-gain rated input the detector's follower reached 1.607 V at tt and 1.614 V at ff_cold
(mode_change bench, schematic core), where it holds 1.600 V in steady state. The fix drives the
gates through XRGL and XCGL, about 12 ns, so the switches turn over tens of ns. The follower then
stayed at its steady level, 1.6001 to 1.6004 V over the corners, and the gain settled in 35 to
65 ns against the 200 ns limit (CI run).

Low-gain match at ss_hot
------------------------
The first pad shunt was 55 Ohm of rppd and a 30 um switch, about 76 Ohm at tt. Beside Lg's
reactance to the shorted IN that is too high, and at ss_hot, with wcs rppd and the switch's hot
resistance, S11 in low gain came to -9.95 dB against the -8 dB limit (rf_low on the extracted
core). The pad shunt is now 33 Ohm of rppd and a 40 um switch, about 50 Ohm, which gave -13.2 dB
or better at every corner, and the low gain fell by about 1.3 dB, further from the 3 dB limit.

CI over its time budget
-----------------------
The first CI run with the low-gain benches took 1829 s against the 30 minute budget. The
mode_change bench took 500 to 620 s a corner, and signoff started it only after the model's 64
samples, because it submits runs in the order of the rows. The bench now runs 280 ns and 170 ns
in its two transients with reltol 1e-3 (at ss_cold equal settling times, gains and peaks within
1 mV and 0.01 dB, the blocker's peak within 5 mV, in three quarters of the time), the long
benches are listed first in signoff/bronc.toml, and the rows at 1.32 V and 105 C no longer run
the ss point twice. The next CI run took 1463 s.

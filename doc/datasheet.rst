Bronc datasheet
===============

Bronc is a 2.4 GHz low-noise amplifier for the receive path of a low-power radio on IHP SG13G2.
It is an inductively degenerated cascode stage with a gate-source capacitor Cex, on sg13_lv
devices, and gives at least 20 dB of voltage gain from the source to its tank. At every start-up
a controller centres the tank on the 2.40 to 2.48 GHz band. It steps a 4-bit capacitor bank
while the radio sends a -30 dBm loopback tone at each band edge, compares the two held detector
levels, keeps the code at which the band-edge gains balance and closes a half-LSB unit. It then
powers the detector down, so the amplifier receives with the detector and comparator off.

The core (M1, M2, Cex, the fixed tank capacitor, the bank and the low-gain step) is drawn and
extracted. The bias,
bank bias, detector and comparator are schematics. The inductors are lumped with the Q of the
plan (15 for Lg, 10 for Ls and Ld).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - RFIN
     - in
     - RF input from a 50 Ohm source, through Lg (7.2 nH) and the on-chip DC block. In low gain it
       is also shunted to VSS through about 50 Ohm.
   * - TANK
     - out
     - Output tank, about 0.1 V below VDD at DC, to the mixer's switching quad through its
       coupling capacitor
   * - IREF
     - in (sink)
     - Bias reference. It takes a 20 uA current sink to VSS, constant over temperature: the
       current is drawn out of the pin, from VDD through the bias block's diode-connected PMOS.
       A current pushed into the pin leaves that PMOS off, and no row of this datasheet holds
       for it.
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VDD_DET
     - supply
     - Detector supply, tied to VDD in the part. It is separate so that the detector's current
       after calibration can be measured.
   * - VSS
     - ground
     -
   * - clk
     - in
     - 20 MHz controller clock
   * - rst_n
     - in
     - Active-low reset. Its release starts a calibration. It is synchronised inside.
   * - tone_req
     - out
     - Asks the radio for the loopback tone. It is high for two clock cycles (100 ns) for each
       sample, and the radio must deliver the -30 dBm tone at the frequency that tone_hi selects
       for as long as tone_req is high: the detector's peak node H is emptied before tone_req
       rises, and the sample switch opens as tone_req falls. The calibration figures are for a
       tone that follows tone_req within 1 ns, as the calibration bench applies it.
   * - tone_hi
     - out
     - Selects the tone: 0 for 2.40 GHz, 1 for 2.48 GHz. It moves on the clock edge at which
       tone_req falls or one cycle later, never while tone_req is high, and always one clock
       cycle (50 ns) before tone_req next rises, which is the radio's time to retune. After the
       last sample it returns to 0 with cal_done.
   * - cal_done
     - out
     - High from the end of calibration until the next reset
   * - gain_low
     - in
     - Low gain asked for by the radio's gain control, high for low gain. It is asynchronous and
       synchronised inside, and takes effect only after cal_done (see Gain modes).

The controller (rtl/cal_ctrl.sv) drives the analog block's B0 to B3, BH, DET_EN, DET_RST, SMP_A,
SMP_B and COMP_CLK, reads COMP_OUT, and drives GAIN_LOW from its output core_gain_low. These lines
stay inside the IP. core_gain_low is 0 from reset until cal_done and then follows gain_low within
two clock cycles, and a reset clears it at once.

Operation
---------

Bias and start-up
~~~~~~~~~~~~~~~~~

A replica of three of M1's 48 fingers, under a copy of M2 at the same ratio, sets the core current
at 16 times its own. The replica takes two copies of IREF and four copies of a beta multiplier's
loop current. The multiplier's NMOS pair runs in weak inversion, so its current goes as absolute
temperature over its resistor and rises about 1.6 times from -40 C to 105 C. That share makes up
for the mobility that M1 loses at hot, where the mixer's running LO also costs the most gain. The
core draws 2.17 mA at tt (core_current, signoff sim, extracted core). Ld is fed from VDD through
about 40 Ohm with 19 pF of decoupling, which lowers TANK's DC level by about 0.1 V and leaves room
under the kit's 1.6 V for the loopback tone's swing at 1.32 V.

The beta multiplier also rests with no current, so a start-up circuit pulls current into its loop
until the loop carries a few microamps and then lets go. The startup row ramps VDD and IREF from
0 V in 100 ns and takes the time until the core current stays within 5% of its operating point.
In the CI run (a row of our own, limit 1 us) that took 0.53, 0.63, 0.64 and 0.44 us at tt,
ss_hot, ss_cold and ff_cold. At ss_cold the start-up pulls up to 8 uA into the loop during the
ramp, and the loop reaches 90% of its current in 0.33 us, against 0.98 us with the start-up
device removed (the startup deck run by hand from its signoff sim folder, extracted core).

Calibration
~~~~~~~~~~~

Calibration starts when rst_n is released with the clock running. Two flops synchronise the
release, and the controller then runs 36 cycles.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cycles
     - Action
   * - 1
     - DET_EN rises and the detector settles.
   * - 2 to 7
     - A trial of B3 (code 8) without a decision, so that CB holds about its final level while
       CA is sampled in the first real trial.
   * - 8 to 35
     - Four trials of seven cycles, B3 first. In each the trial bit is set, H is emptied and CA
       takes the detector's level under the 2.40 GHz tone, then H is emptied again and CB takes
       it under the 2.48 GHz tone. COMP_CLK rises half a cycle into the seventh cycle, 25 ns after
       SMP_B opens, and the bit is cleared if VA is above VB.
   * - 36
     - BH closes, cal_done rises and DET_EN falls.

Calibration takes 1.88 us from reset release in the calibration bench (CI run, schematic with the
extracted core), and at most 38 clock periods (1.90 us) when the release falls just after a clock
edge. The calibration outputs then hold until the next reset. While it receives, the amplifier
needs no control other than the gain mode, which the controller passes on only after cal_done,
so calibration always runs in high gain.

Characteristics
---------------

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C, worst-case passives), ss_cold (1.08 V,
-40 C, worst-case passives) and ff_cold (1.32 V, -40 C, best-case passives). Every row below holds
at each corner it names, from ``signoff run signoff/bronc.toml`` in CI with the core extracted and
the other blocks as schematics. signoff labels such a row "met on the schematic". A sample row
gives the worst of its 16 mismatch samples at each corner, and the least margin is the distance
from the limit at the worst corner. The controller's rows have no analog corner, so they are
listed under tt.

.. include:: datasheet_table.rst

Gain is the voltage gain at 2.44 GHz from the source's open-circuit voltage to TANK, after
calibration, at the code that the loop chose. NF, S11 and K are the worst of the trim code and
its two neighbours. NF follows the standard definition, with the source's share scaled to 290 K.

Typical curves
--------------

Each plot's footnote names the bench, corners and run that made it. All of them come from the CI
run behind the table above, and ``make plots`` redraws them from a run folder (see the README).

.. image:: plots/gain_nf.png

Gain and NF against frequency at the trim code with BH closed. The gain peaks at 2.42 to
2.45 GHz and stays within 0.2 dB of its peak across the band at every corner.

.. image:: plots/s11_k.png

S11 and Rollett K from 0.5 to 10 GHz at the trim code.

.. image:: plots/gain_code.png

Band-edge gains against the bank code with BH open, as the search sees them. The trim code is
the last code at which the 2.40 GHz gain is not above the 2.48 GHz gain.

.. image:: plots/calibration.png

A calibration at tt with the whole circuit on transistors and the controller in Icarus. The held
levels VA and VB move with each trial, and the bank code settles at 7 with BH closed.

Sensitivity to M1's model
-------------------------

The rows simulate M1 with the kit's standard sg13_lv_nmos card, as Magic extracts it from the
drawn core (48 one-finger devices), and add the resistance of the drawn gate (poly fingers,
contacts and straps) and of Cex's connections as XRGATE above the core. That is 2.3 Ohm at tt
as the port sees it past Cex and the wiring on G (doc/gate_resistance.rst). The standard card
is quasi-static, holds the channel's induced gate noise, and gives about 0.43 Ohm of electrode resistance for the whole 240 um device. The
kit's RF mode (``rfmode=1``) is the model of its rfnmos device instead. It is non-quasi-static,
has a gate ring and a substrate network, and adds a gate offset of 40 Ohm to every instance,
not divided among the instance's fingers.

The table gives the rf bench's figures at tt under each form, each at its own trim code with BH
closed: gain and NF at 2.44 GHz, and the worst S11 from 2.40 to 2.48 GHz. The first line is the
extracted core as the rows have it, and the others are the schematic core. In RF mode the drawn
gate resistor is shorted, because the mode's own gate network stands in for it. The figures are
from ``make sensitivity`` (run folder build/sensitivity).

=============================================  =========  ====  =========  =======  ========
Form of M1                                     Core       Code  Gain (dB)  NF (dB)  S11 (dB)
=============================================  =========  ====  =========  =======  ========
Standard card, drawn gate resistor (the rows)  extracted  7     22.95      1.78     -20.0
Standard card, drawn gate resistor             schematic  10    23.72      1.74     -17.9
Standard card, no drawn gate resistor          schematic  10    23.91      1.58     -17.7
RF mode, one instance of 48 fingers            schematic  11    21.28      3.47     -12.5
RF mode, eight instances of 6 fingers          schematic  10    23.24      1.89     -21.8
RF mode, 48 instances of one finger            schematic  10    22.55      1.69     -15.5
=============================================  =========  ====  =========  =======  ========

The rows themselves take NF and S11 as the worst of the trim code and its two neighbours, which
gave 1.779 dB and -19.86 dB in the same run. The extracted core trims three codes lower than the
schematic, because its wiring adds capacitance on TANK.

In RF mode one and the same device gives three different answers, set only by how the netlist
splits it, because every instance pays the 40 Ohm offset once: as one instance of 48 fingers,
M1's gate sees about 41.5 Ohm. None of the three splits is the drawn device either, since the
mode describes the rfnmos PCell and not the standard PCell that the core uses. The rows
therefore keep the standard card and carry only the drawn gate's resistance from the layout. We
also keep the model from erring low on gain on purpose. The design is tuned to its simulated
gain, so a part that runs higher than simulated swings TANK further, and at 1.32 V R22's window
leaves no room before the kit's 1.6 V rating (R26).

Model
-----

bronc/model.py describes the amplifier as its circuit equations. The source's open-circuit
voltage drives the series loop of Lg, Ls, the gate capacitance with Cex and the real part that
gm Ls / Ct gives, so the gate voltage is

    v_gs / v_s = 1 / (1 - w^2 L C + j w C (Rs + R)).

M1 turns it into a current Gm v_gs, which flows into the tank. The tank is Ld with its series
resistance, the fixed capacitance C0, one capacitance per bank bit and the half unit, and a shunt
conductance G0. Every bank unit has the same time constant, so the bank changes the loss by
w^2 tau times the capacitance switched in. The gain is Gm v_gs / v_s times the tank's impedance.
Noise is carried by its main contributors: Lg's loss and the bias resistor as series resistances
in the source loop, M1's drain current noise through the share that the degeneration does not
return to the gate, and the rest of the tank as one current. NF is their sum over the source's
share at 290 K.

The model bench (benches/model.py) fits these parameters at each corner and mismatch sample from
the extracted core: C from Zin at RFIN, then Gm, the tank and the loop's L and R from the gain's
magnitude at codes 0, 1, 2, 4, 8 and 15 with BH open and code 0 with BH closed, and the noise
contributors from one .noise point. It compares the model's gain at 2.44 GHz with the transistors at every
code with BH closed. It measures the sample's detector offset, slope and input coupling with the
detector_offset deck, and the comparator's offset with the comparator_offset search at the
detector's common mode. The model then runs the controller's search with those figures, trial by
trial, and gives the final code and the band-edge difference with BH closed. Each run also leaves
sweep.txt, the model's gain and NF from 2.0 to 2.9 GHz at every code with and without BH.

.. image:: plots/model_edges.png

Band-edge gains against the code with BH closed, from the model (lines) and from the transistors
(markers), at each corner's nominal run.

In the CI run behind the table above, the fit's worst residual was 0.10 to 0.15 dB over the four
corners and 64 samples, and the model's gain at 2.44 GHz was within 0.16 dB of the transistors at
every code. Its band-edge difference at the chosen code differs from the transistors' by up to
0.14 dB, so near a code boundary the model can pick the next code: at ss_hot it chose code 4
(0.006 dB, against 0.077 dB on the transistors at that code) where the calibration bench on
transistors chose 3.

Calibration over mismatch
-------------------------

.. image:: plots/model_statistics.png

Final code and band-edge difference of the model's calibration over 16 mismatch samples at each
corner, with each sample's own comparator and detector offsets.

.. image:: plots/offsets.png

Comparator and detector offsets of the mismatch samples, measured on transistors before
calibration.

In the same CI run the comparator offset ranged over -1.6 to +1.8 mV (sigma 0.70 to 0.87 mV at
the four corners) and the detector offset over -0.21 to +0.19 mV (sigma 0.05 to 0.08 mV). The
input coupling was 0.054 at ss_hot to 0.11 at ff_cold. The balance lies close to a code boundary
at every corner, so 19 of the 64 samples ended one code from their corner's nominal model code
(8 instead of 7 at tt, 4 instead of 3 at ss_hot, 5 instead of 4 at ss_cold, 13 instead of 12 at
ff_cold). The worst band-edge difference was 0.28 dB at ss_hot, against the 1.5 dB limit.

Linearity
---------

The linearity bench drives the amplifier at its trim code with BH closed and the mixer's LO held,
as the rf bench does. A 2.44 GHz tone is stepped up from -40 dBm of available input, and the
input P1dB is interpolated where the gain has fallen 1 dB from the small-signal gain at -40 dBm.
The IIP3 comes from two tones at 2.44 and 2.46 GHz, 25 and 20 dB under the P1dB, from the
worse of the IM3 products at 2.42 and 2.48 GHz. The bench prints the IM3 slope between the two
levels, and drops the IIP3 where the slope is more than 0.3 from 3. The rated input is the level at
which any terminal pair of an sg13_lv device that TANK's swing reaches passes the kit's 1.6 V.
The figures are from the CI run, schematic with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Small-signal gain at the trim code (dB)
     - 22.74
     - 21.88
     - 22.15
     - 23.41
   * - Input P1dB (dBm)
     - -21.60
     - -20.34
     - -18.93
     - -23.00
   * - IIP3 (dBm)
     - -8.25
     - -7.75
     - -2.18
     - -8.99
   * - IM3 slope
     - 3.07
     - 3.07
     - 2.95
     - 3.07
   * - Rated input, any device (dBm)
     - -26.25
     - -22.79
     - -23.57
     - -30.18
   * - Input at which TANK reaches 1.6 V (dBm)
     - -24.1
     - -21.0
     - -22.4
     - -27.5

In high gain the rating, not compression, sets the largest input. At every corner the first
device to reach 1.6 V is the detector's follower, which is powered down after calibration with its
gate on the tap and its drain at VDD_DET, so it sees the tap's swing below VDD_DET. TANK itself
reaches 1.6 V 2 to 3 dB later (read between the bench's 3 dB steps). The stretch rows ask for a
P1dB of at least -15 dBm and an IIP3 of at least -5 dBm, and both are missed. The tank feed that
keeps the loopback tone under the rating at 1.32 V also lowers TANK's DC level by about 0.1 V,
and the gain at tt is 1.3 dB higher than with the previous bias. Together they cost 3.6 dB of
P1dB at tt against the design before the new bias (-18.21 dBm, signoff sim on its extracted
core). Low gain is the protection for larger inputs (Gain modes).

Gain with the mixer running
---------------------------

In a receiver the mixer's LO runs, and its switching quad loads the tank during each LO edge.
The gain_lo bench runs the LO at 2.44 GHz with 40 ps edges and a tone at the LO frequency at two
phases 90 degrees apart, and prints the gain at the worst tone phase. A tone off the LO frequency
sees the average over phase. The rows gain_lo and gain_lo_margin (20 and 21 dB) run at the four
corners, and gain_lo_hot_high and gain_lo_margin_hot_high again at 1.32 V and 105 C at each
process corner, the case that none of the corners holds. They are rows of our own, so the
table under Characteristics, which holds the specification's rows, leaves them out. From the CI
run, schematic with the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Worst-phase gain with the LO running (dB)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - At the corner's supply and temperature
     - 21.66
     - 21.16
     - 21.60
     - 21.64
   * - At 1.32 V and 105 C
     - 21.20
     - 21.20
     - 21.20
     - 21.08

Both ss corners become the same point at 1.32 V and 105 C, so the rows run it once, under
ss_hot. At the six crossings of ``make crossings`` the worst phase gives 20.95 to 21.71 dB and the
phase average 21.59 to 22.14 dB (README, Crossings). ff_hot_low, at 20.95 dB, misses the 1 dB
margin of our own rows by 0.05 dB, since the low-gain step costs about 0.2 dB of high gain
(doc/failures.rst), and no row runs at that crossing.

Against the rf bench's gain with the LO held, the running LO costs 0.56 dB at ss_cold and up to
2.17 dB with ff devices at 1.32 V and 105 C (signoff sim, extracted core). The cost
hardly moves with the core current, so the bias's share that rises with temperature is what keeps
the hot corners over 21 dB.

Gain modes
----------

Bronc has two gain modes. High gain is the amplifier described above, and every row of the
specification holds in it. Low gain, about -1 dB, is for strong blockers and strong wanted
signals. In high gain the kit's 1.6 V rating is reached at -22.8 to -30.2 dBm of input (see
Linearity), while the receiver must take a -10 dBm tone, so the radio's gain control asks for low
gain through gain_low. The controller holds high gain until cal_done, so calibration always runs
in high gain, and one calibration serves both modes.

The step sits in front of M1. XSA and XRA short IN to VSS through about 19 Ohm with their wiring,
so the DC block and the gate see a few Ohm in place of the source, and less than a tenth of the
input current reaches M1's gate. The gate's swing and the gain fall by about 24 dB together, so
M1 stays linear well above -10 dBm and the tank swings about as much as the source. From the
pad, IN then looks like Lg to ground, and XSR and XRR, about 50 Ohm together, take over the
match at RFIN. The switches are driven through an RC of about 12 ns (XRGL and XCGL in
spice/bronc.spice), because a 100 ps edge on their gates kicked the gate and took the detector's
follower 7 mV over 1.6 V at the high-gain rated input (mode_change bench at tt, schematic core).
The bias, the cascode and the tank keep
their operating points, so the bank lines do not move and the calibrated code still centres the
tank. Off, the step costs about 0.2 dB of high gain and 2.5 dB of S11 (doc/failures.rst).

The low-gain rows are rows of our own, so the table under Characteristics leaves them out. They
run in their own benches at the rf bench's trim code with BH closed (rf_low, linearity_low and
mode_change) and never in the calibration deck. Gain is from the source's open-circuit voltage to
TANK, as in high gain. From the CI run, schematic with the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Low gain
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 2.44 GHz (dB)
     - at most 3
     - -1.67
     - -0.18
     - -1.13
     - -2.48
   * - Worst S11, 2.40 to 2.48 GHz (dB)
     - at most -8
     - -13.6
     - -13.3
     - -13.5
     - -13.2
   * - Least Rollett K, 0.5 to 10 GHz
     - at least 1
     - 1800
     - 1155
     - 1883
     - 2385
   * - Band-edge difference at the trim code (dB)
     - at most 1.5
     - 0.398
     - 0.214
     - 0.289
     - 0.460
   * - NF at 2.44 GHz (dB)
     -
     - 23.0
     - 22.2
     - 21.1
     - 23.1
   * - Input P1dB (dBm)
     - at least -10
     - 5.19
     - 2.88
     - 5.23
     - 4.60
   * - IIP3 (dBm), IM3 slope
     -
     - 19.6, 3.02
     - 18.7, 3.03
     - 23.2, 3.05
     - 19.9, 3.00
   * - Largest peak of TANK and any device at -10 dBm (V)
     - at most 1.6
     - 1.362
     - 1.271
     - 1.252
     - 1.468
   * - Peak of TANK at -10 dBm and 2.44 GHz (V)
     -
     - 1.250
     - 1.151
     - 1.167
     - 1.362
   * - Peak of the detector's follower at -10 dBm and 2.44 GHz (V)
     -
     - 1.361
     - 1.271
     - 1.252
     - 1.466
   * - Rated input, any device (dBm)
     -
     - -1.91
     - -0.90
     - -0.39
     - -4.31
   * - Model against transistors, worst code (dB)
     - at most 0.7
     - 0.151
     - 0.165
     - 0.149
     - 0.126

The same run gives these high-gain figures beside them:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - High gain
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Gain at 2.44 GHz, rf bench (dB)
     - 22.76
     - 21.91
     - 22.17
     - 23.43
   * - NF at 2.44 GHz (dB)
     - 1.75
     - 2.23
     - 1.46
     - 1.35
   * - Worst S11 (dB)
     - -17.2
     - -17.2
     - -16.6
     - -17.8
   * - Input P1dB (dBm)
     - -21.60
     - -20.34
     - -18.93
     - -23.00
   * - Rated input, any device (dBm)
     - -26.25
     - -22.79
     - -23.57
     - -30.18

.. image:: plots/gain_nf_low.png

Gain and NF in low gain against frequency at the trim code with BH closed. The tank still shapes
the gain, so the band-edge difference stays small at the high-gain code.

.. image:: plots/s11_k_low.png

S11 and Rollett K in low gain from 0.5 to 10 GHz at the trim code.

The rated input is the input at which the first device of the IP reaches 1.6 V. In both modes
that is the detector's powered-down follower, whose gate sees the tap's swing below its drain at
VDD_DET. In low gain it lies between -4.31 and -0.39 dBm, above -10 dBm at every corner, so the
IP takes a -10 dBm tone anywhere in the band in low gain, with the peaks of the table read at
2.40, 2.44 and 2.48 GHz. NF in low gain is about the step's loss on top of the amplifier's and
has no limit. The model's NF in low gain, from the high-gain noise fit and the shunts' thermal
noise, reads 0.1 to 0.9 dB above the transistors, and no row judges it.

Mode change
~~~~~~~~~~~

The mode_change bench holds the IP at the trim code with BH closed and a 2.44 GHz tone at the
high-gain rated input, which it finds with the linearity bench's own runs. It raises GAIN_LOW at
30 ns and lowers it 150 ns later, and reads the gain over each RF cycle. The settling time runs
from the edge at the pin until the gain stays within 0.5 dB of its final value, the mean of the
state's last 50 ns (row mode_change_settle, at most 200 ns). The RC on the switches' gates sets
most of it. The bank lines are read after their drivers, averaged over each RF cycle, against
their level over the 20 ns before the first edge. From the CI run:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Mode change
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - High to low, settling (ns)
     - 47.5
     - 63.5
     - 64.8
     - 34.8
   * - Low to high, settling (ns)
     - 22.1
     - 24.6
     - 19.3
     - 20.5
   * - Largest device voltage during the run (V)
     - 1.6004
     - 1.6002
     - 1.6001
     - 1.6004
   * - Largest move of a bank line (mV)
     - 0.81
     - 2.47
     - 2.97
     - 0.04
   * - -10 dBm blocker: time TANK stays over 1.6 V (ns)
     - 113.6
     - 118.1
     - 121.0
     - 110.8
   * - -10 dBm blocker: time the follower stays over 1.6 V (ns)
     - 115.6
     - 119.9
     - 122.0
     - 112.8
   * - -10 dBm blocker: largest device voltage (V)
     - 2.37
     - 2.10
     - 2.15
     - 2.61

The largest device voltage during the change is the follower's steady level at the rated input,
within the rated input's interpolation, so neither edge adds to it. The bank lines carry tens of
millivolts of 2.44 GHz ripple from the tone on an off line, and their level moves by at most
3.0 mV.

Open item. A blocker above the high-gain rated input that arrives in high gain drives TANK and
the follower over 1.6 V until the radio's gain control sets gain_low and the step settles. In the
bench a -10 dBm blocker arrives in high gain at 10 ns and GAIN_LOW rises 100 ns later. The
follower then reaches up to 2.61 V and stays over 1.6 V for the times in the table, of
which 100 ns is the bench's delay before the step. The controller adds up to two clock cycles
(100 ns) to the radio's own delay. The kit's rating is not met for that time, and no row judges
it.

Controller
----------

The controller bench runs rtl/cal_ctrl.sv in Icarus around a behavioural loop whose band-edge
gains are the model's at tt, with the balance moved from beyond the bank's low end to beyond its
top. It calibrates each table at comparator offsets of -3 to +3 mV and at four release phases,
resets three calibrations midway and runs them again, and checks the final code, BH, cal_done's
cycle, the detector's power-down and that no output moves for 400 cycles after cal_done. A second
bench starts with every input and register unknown and counts unknown output bits after reset,
core_gain_low among them.

gain_low toggles through every run of the first bench, and core_gain_low must stay 0 without
cal_done, follow each change within two clock edges, pulses of two edges included, and move only
at a rising edge or with the reset. A fourth reset comes after cal_done, and in the four reset
runs gain_low is held high, so core_gain_low must fall at once and stay 0 until the next cal_done.

The stock OpenROAD flow places and routes the controller on the kit's standard cells at 20 MHz
(``make flow``). Before the gain step it had 22 flops on a 110 x 110 um die, and with the gain
step it has 24 flops on a 112 x 112 um die, routed in the CI run with no violation. Slack is taken from the routed layout
one Liberty corner at a time with a 5% derate, after an RC extraction scaled by an assumed 11% up
at slow and down at fast, because the platform has no max or min RC rules.

Not run or not met
------------------

- A blocker over the high-gain rated input that arrives in high gain takes the detector's
  follower and TANK over the kit's 1.6 V until low gain settles (Gain modes, Mode change). The
  time over the rating is measured and no row judges it.
- With the LO running, the ff_hot_low crossing gives 20.95 dB at the worst phase, 0.05 dB under
  the 1 dB margin of our own rows (20 dB is the specification's limit). No row runs there.
- The low-gain rows are judged at the rf bench's trim code. The calibration deck runs in high
  gain only, so low gain is not run at the code that each mismatch sample's loop chose.
- The stretch rows for linearity are missed: the input P1dB is under -15 dBm at every corner,
  and the IIP3 is under -5 dBm at tt, ss_hot and ff_cold. Blocking, a strong tone beside a
  wanted one, was not simulated.
- Only the core is drawn. The detector, comparator, bias and bank bias have no layout.
- The start-up bench ramps the supply in 100 ns only. Slower ramps and a supply that dips and
  returns were not run.
- The flow's own ``make lvs`` is not run, because it fails as installed. The controller has no
  LVS.
- NF is from .noise with the detector and comparator off. The detector and comparator are
  clocked only during calibration, and ngspice has no periodic noise analysis.

Design review findings
======================

The plan was reviewed before any circuit existed. This table keeps each finding with the fix that
is in the design and the test or run that covers it. Figures quoted here come from the schematic at
tt, from the runs named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - Id
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - R1
     - The SAR stops below balance, so the band-edge error reached a full LSB plus a 3 sigma
       comparator offset, 1.51 to 1.67 dB at ss_hot.
     - high
     - Half-LSB unit BH closed with cal_done, Ld 6.89 nH, detector slope of at least 17 mV/dB,
       a comparator with a preamplifier (R11).
     - Detector bench (two tones 1 dB apart, slope and both decisions; run with signoff sim
       at each corner, not by CI), band_edge row of the calibration bench, and model_band_edge
       over 16 samples at each corner (0.20 dB at most, worst at ss_cold, CI run).
       tests/test_model.py puts the balance between codes and checks the search's code for
       offsets of both signs. The controller bench checks the RTL's final code with balance
       points between codes and 0.05 code from one.
   * - R2
     - The bias resistor's noise was counted 3 to 8 times too low.
     - medium
     - Rb of 25 kOhm (rppd) and a 2 pF decoupled replica gate.
     - The rf bench prints nf_rb_db, nf_lg_db and nf_m1_db from .noise.
   * - R3
     - The bank's range was off-centre and its LSB undefined.
     - medium
     - The LSB is the switched step, the nominal balance lies between codes 7 and 8, with
       per-unit isolation so that all steps are equal.
     - The rf bench prints the trim code and the 16 band-edge differences at every corner in
       CI, and make crossings at its six crossings (see R13). With the wide M2 and the tank
       feed, the loop chose codes 3 to 12 over the four corners and six crossings, which leaves
       three codes of room at each end.
   * - R4
     - Device voltages above the kit's 1.6 V at ff_cold.
     - medium
     - Off-switch drains held near VDD/2 by rppd dividers from the complementary bit, gain kept
       near 23 dB.
     - The calibration bench prints peak_tank_v and peak_sw0_v to peak_swh_v at every corner
       in CI and at every crossing in make crossings. With the tank feed of R15, TANK peaks at
       1.51 V at ff_cold (CI run) and at most 1.49 V at the six crossings (ss_cold_high, make
       crossings), with the low-gain step. No row judges the peak.
   * - R5
     - The gain row came from a code the loop does not hold.
     - medium
     - The gain row comes from the calibration run at the loop's own code, and rf reports the
       worst of the trim code and its two neighbours.
     - gain row (calibration), nf, s11 and stability rows (rf).
   * - R6
     - A 250:1 mirror spread the core current by 11 to 14%.
     - medium
     - Two copies of IREF and four of the beta multiplier's loop into a replica of three whole
       M1 fingers under a sixteenth of M2, ratio 16.
     - core_current bench over 16 seeds at tt with the extracted core: 2.17 mA nominal, sigma
       0.075 mA (3.4%), of which the replica's own current moves only 0.5% (signoff sim, run
       cc_mc).
   * - R7
     - The CPU budget left out faults and the build.
     - medium
     - The calibration transient is the only long run, and no fault reruns it. A model
       sample simulates only what mismatch changes: the detector's A/B transient at a 50 ps
       step, one trip-point search, 104 AC points and one noise point, 49 s of CPU at tt (run
       ``model_trap``).
     - One calibration run took 755 to 977 s in the last two CI runs, with four corners at once,
       under a 20 minute time-out. CI's wall time is in the README. The circuit fault
       ls_takes_lg reruns only the rf bench (32 s), gain_step_driver_inverted only rf_low,
       and bank_driver_inverted only the model bench's four nominal runs.
   * - R8
     - The exploration grid and its time were misstated.
     - medium
     - 50 mV steps, closed forms on the whole grid in chunks, nodal solution on the survivors.
     - ``make bench-explore`` prints the point count and the seconds on one core.
   * - R9
     - Ld taken from the output capacitance alone made the search's tank wrong.
     - medium
     - CL is the rest of the tank (0.6 pF), and the tank's loss besides Ld is the whole
       circuit's measured 1.15 kOhm.
     - ``make compare-explore`` prints the chosen point's predictions beside ngspice's.
   * - R10
     - A PMOS StrongARM stalls at ss_cold above about 0.45 V of input.
     - medium
     - Detector window from 0.2 V to below 0.45 V, comparator tested at 0.20 V and 0.45 V.
     - Comparator bench (1 mV at both ends of the window), run with signoff sim at each corner
       but not by CI, since no row reads it; calibration rows at ss_cold.
   * - R11
     - The StrongARM's offset was 9.6 mV sigma over 16 seeds at tt, because the input pair's
       gain of 2 to 3 divided the 0.13 um latch devices' offset.
     - high
     - Two-stage PMOS preamplifier with rppd loads ahead of the StrongARM (gain 12 at ss_hot to
       42 at ff_cold), 20 um2 first-stage inputs, powered by DET_EN.
     - comparator_offset over 16 seeds at each corner: sigma 0.75, 0.87, 0.70 and 0.71 mV at
       tt, ss_hot, ss_cold and ff_cold (schematic). The model bench takes each sample's offset
       by the same search at the detector's common mode, and model_band_edge holds every
       sample.
   * - R12
     - The NF source resistor was a 317 K noise source at every corner.
     - medium
     - NF from the source's own share of the output noise, scaled to 290 K.
     - tests/test_noise_pad.py: a 6 dB pad gives 6.00 dB with its source at 290 K and at 317 K.
   * - R13
     - Wiring on TANK could pin the bank at code 0 at the slow corners.
     - medium
     - XCF re-centred on the extracted core (15 to 14.55 um, 14.2 um with the 40 um M2 and
       the tank feed, and 14.3 um with the low-gain step).
     - rf trim codes on the extracted core 7, 4, 4 and 12 at tt, ss_hot, ss_cold and ff_cold
       (CI run), and 4, 12, 6, 4, 7 and 3 at the six crossings (make crossings). The loop chose
       7, 3, 4 and 12 at the corners and 3, 12, 6, 3, 6 and 3 at the crossings, three codes
       from each end at the least.
   * - R14
     - comp_clk rose as SMP_B opened, and the latch kicked VA - VB by 3 to 3.5 mV.
     - medium
     - comp_clk rises on the falling clock edge, half a period after SMP_B opens, and the
       preamplifier shields the hold capacitors.
     - kick_max_mv of the calibration bench (0.018 mV at most, schematic), kick_mv of
       detector_offset, cal_ctrl_tb and test_cosim. The controller bench checks at every
       decision that comp_clk rises at least 25 ns after SMP_B opens, with the sampling
       switches, DET_RST and the tone off.
   * - R15
     - TANK peaked at 1.61 V at ff_cold.
     - low
     - Ld is fed through about 40 Ohm with 19 pF of decoupling, which lowers TANK's DC level by
       about 0.1 V at 2.2 mA. This replaced a bias whose share fell with the supply, which cost
       gain at hot and the top supply (R17).
     - peak_tank_v of the calibration bench: 1.51 V at ff_cold with the extracted core (CI
       run), 1.482 and 1.492 V at the ff_cold_wcs and ss_cold_high crossings (make crossings).
   * - R16
     - The gain row holds the mixer's LO, which runs in a receiver.
     - medium
     - The gain_lo bench runs the LO at 2.44 GHz and reports the worst tone phase.
     - The rows gain_lo and gain_lo_margin (20 and 21 dB) in CI, and gain_lo at every crossing
       in make crossings. See R17 for the figures.
   * - R17
     - With the LO running, the worst-phase gain misses 20 dB at hot and the top supply: 19.50 dB
       at tt, 1.32 V, 105 C and 19.82 dB at ss, 1.32 V, 105 C on the extracted core. The bias
       takes (VDD - VGS)/R from the replica, most at hot and the top supply.
     - high
     - The replica takes a share from a beta multiplier in weak inversion, whose current rises
       1.6 times from -40 C to 105 C, beside two copies of IREF, and nothing is taken away at
       the top supply. M2 is 40 um wide, so M1 keeps its headroom at 1.08 V, and the tank feed
       of R15 keeps TANK under 1.6 V with the higher gain.
     - gain_lo at the worst phase on the extracted core with the low-gain step: 21.66, 21.16, 21.60 and 21.64 dB at tt,
       ss_hot, ss_cold and ff_cold, 21.20, 21.20 and 21.08 dB at 1.32 V and 105 C with tt, ss and ff devices
       (CI run), and 20.95 to 21.71 dB at the six crossings (make crossings). Every corner holds
       R16's 1 dB margin, but ff_hot_low misses it by 0.05 dB at 20.95 dB, after the 0.2 dB
       that the step costs off (doc/failures.rst). Before the step the crossings gave 21.14 to
       21.91 dB.
   * - R18
     - In high gain the kit's 1.6 V rating, not compression, limits the input: TANK reaches
       1.62 V at -25 dBm of input at tt, where the input P1dB is -18.8 dBm.
     - high
     - The datasheet gives the input P1dB, the IIP3 and the rated input at every corner in both
       modes. The low-gain step is the protection: XSA and XRA short IN past M1's gate, so the
       gate's swing falls with the gain, and XSR and XRR take over the match at the pad.
     - linearity bench in CI in high gain (stretch rows ip1db and iip3) and linearity_low in low
       gain (row low_gain_ip1db). In the CI run the low-gain P1dB is 5.19, 2.88, 5.23 and 4.60 dBm and the
       high-gain one -21.60, -20.34, -18.93 and -23.00 dBm at tt, ss_hot, ss_cold and ff_cold.
   * - R19
     - A low-gain step of 18 dB leaves TANK at 1.64 V under a -10 dBm tone at ff_cold, and the
       detector's powered-down follower at 1.63 V gate to drain.
     - high
     - The step takes about 24 dB, and the low gain is -1.67, -0.18, -1.13 and -2.48 dB at tt, ss_hot, ss_cold and
       ff_cold against the 3 dB limit. The follower is among the devices checked.
     - rows low_gain_db (rf_low) and low_gain_peak (linearity_low, -10 dBm at 2.40, 2.44 and
       2.48 GHz, every sg13_lv device of the IP with the follower): the largest peak is
       1.468 V, at ff_cold the follower's 1.466 V and TANK's 1.362 V (CI run).
   * - R20
     - A blocker that arrives in high gain drives TANK over the rating until the gain changes.
     - medium
     - The datasheet gives each mode's rated input. The step's switches are driven through an
       RC of about 12 ns, so that the change itself adds nothing at the high-gain rated input.
       The time over 1.6 V for a -10 dBm blocker with the step 100 ns later is stated as an
       open item.
     - mode_change bench in CI (row mode_change_settle): settling in 47.5, 63.5, 64.8 and 34.8 ns, the largest
       device voltage at the high-gain rated input 1.6004, 1.6002, 1.6001 and 1.6004 V, and TANK over 1.6 V for 113.6, 118.1, 121.0 and 110.8 ns
       under the blocker at tt, ss_hot, ss_cold and ff_cold. Rated inputs from linearity and
       linearity_low.
   * - R21
     - Each calibration deck takes about 15 minutes against its 20 minute time-out, so a
       slowdown of a third fails every calibration row while CI still reads about 23 minutes.
     - medium
     - No block has been added to the calibration deck, which stays in high gain, and the
       low-gain benches (rf_low, linearity_low, mode_change) run beside it. signoff starts the
       longest of our own benches first. The README gives the slowest deck's wall time from
       each CI run on a clean clone.
     - The slowest calibration deck's wall time in the README: 977 s (ff_cold) in the last CI run, on a slower machine, and 776 s in the run before.
   * - R22
     - Keeping R16's 1 dB margin needs about 22.9 dB with the LO held, while TANK's rating
       allows about 23.4 dB at 1.32 V, a window of about half a dB.
     - medium
     - The tank feed of R15 moves TANK's DC level down by about 0.1 V, which widens the window
       at 1.32 V by about 2.5 dB, and the beta multiplier's share narrows the gain's spread over
       temperature. The calibrated gain now runs from 21.87 to 23.40 dB over the corners and
       crossings, and TANK peaks at most at 1.51 V. The low-gain step's 0.2 dB, off, leaves
       ff_hot_low 0.05 dB under the 21 dB (R17).
     - gain_lo and peak_tank_v at every corner in CI and at every crossing in make crossings
       (R17 and R4).
   * - R23
     - The case behind R17 (1.32 V and 105 C) is at none of the four corners, so it never
       reaches CI.
     - medium
     - The rows gain_lo_hot_high and gain_lo_margin_hot_high run the bench with
       ``at = {vdd = 1.32, temp = 105}`` at tt, ss_hot and ff_cold, beside gain_lo and gain_lo_margin
       at the corners' own supply and temperature. A row with ``at`` runs only there.
     - Those rows in CI: 21.20, 21.20 and 21.08 dB with tt, ss and ff devices (CI run, with the
       low-gain step), against 19.14, 19.47 and 18.76 dB with the previous bias. Both ss
       corners become the same point at 1.32 V and 105 C, so the rows run it once, under
       ss_hot.
   * - R24
     - The explorer put rg = 1/(5 gd0), 8.3 to 9.7 Ohm, in series with the whole gate node. The
       channel's resistance sits behind M1's intrinsic gate capacitance alone (66 of the 345 fF
       on the gate node at tt), and the standard card already holds its induced gate noise, so
       ``make compare-explore`` differed from ngspice by 6.6 dB on S11 and 0.52 dB on NF.
     - medium
     - rg = 1/(5 gd0) stays, in series with the intrinsic capacitance only, in the nodal solution
       and in what the closed forms hand to the cubic. The port sees about rg (Cgs,i/C_G)^2,
       0.26, 0.25, 0.32 and 0.29 Ohm at tt, ss_hot, ss_cold and ff_cold in the explorer, against
       0.42, 0.39, 0.36 and 0.42 Ohm from the kit's non-quasi-static card less its electrode
       and offset terms (present core and bias).
     - ``make compare-explore`` at the four corners prints the port-referred rg beside the
       kit's figure. On the present core and bias, gain agrees within 0.19 dB and NF within
       0.08 dB at every corner, and the worst S11 in the band within 1.8 dB, where Im Zin
       differs by up to 2.4 Ohm (ff_cold), nearly all of it from M2's body effect, which the
       tables lack.
   * - R25
     - Lg and Ls were moved by hand from the explorer's 7.05 and 0.565 nH to 8.15 and 0.85 nH to
       make up for R24. The 3 pF DC block was in neither the explorer nor its compare deck, and
       the drawn gate's resistance was in no row, since the standard card gives 0.43 Ohm for
       the whole device and an extraction of capacitance adds none.
     - medium
     - The explorer and its compare deck hold the DC block, the gate feed and the drawn gate's
       resistance per finger, and the netlist takes the explorer's Lg and Ls for the drawn core
       with the 20 um M2 (8.03 and 0.91 nH). With M2 at 40 um the explorer gives 8.53 and
       0.85 nH, which put the worst S11 at -12.9 to -15.1 dB on the extracted core against
       -16.7 to -19.9 dB (signoff sim at the four corners and two crossings). The compare
       deck agrees with the explorer at 8.53 and 0.85 nH (-18.8 to -25.7 dB), so the
       difference comes from what the whole extracted circuit adds beyond that deck, which is
       not traced yet. The netlist kept 8.03 and 0.91 nH until the low-gain step's switch
       at IN moved Lg to 7.2 nH (doc/failures.rst). The drawn
       gate's resistance, 2.3 Ohm at tt as the
       port sees it (doc/gate_resistance.rst), sits above
       the core as XRGATE in every row. The kit's RF mode is shown as a sensitivity only.
     - ``make compare-explore`` at the four corners. ``make sensitivity`` at tt over the forms of
       M1's model (datasheet, Sensitivity to M1's model). tests/test_sensitivity.py checks the
       variant netlists.
   * - R26
     - A model that reads the gain low reads TANK low. Had the rows taken 9.3 Ohm at the gate, a
       part calibrated to 22.9 dB in simulation would run about 0.78 dB higher by the kit's own
       card at ff_cold (22.73 against 21.95 dB on the compare deck), and TANK's swing under the
       loopback tone would grow from 0.263 to 0.288 V, to 1.608 V at 1.32 V.
     - medium
     - The rows carry only what the layout and the kit's standard card show, and R22's window
       is worked again on the new figures.
     - peak_tank_v of the calibration bench at every corner and crossing: 1.36, 1.20, 1.25
       and 1.51 V at tt, ss_hot, ss_cold and ff_cold (CI run) and at most 1.49 V at the six
       crossings (ss_cold_high, make crossings), with XRGATE in the rows and the tank feed of
       R15.
   * - R27
     - Corner figures read M1 at a fixed VGS of 0.5 V, while the bias holds its current. At
       ss_cold the table then gives 0.24 mA and 1/(5 gd0) = 50 Ohm, where the circuit runs M1 at
       0.61 V and 1.88 mA (6.0 Ohm).
     - medium
     - M1's VGS and VDS at each corner come from the circuit's operating point, and the compare
       deck biases M1 by ID1.
     - ``make compare-explore`` at the four corners prints ID1 beside the circuit's:
       2.17, 2.18, 1.56 and 2.21 mA at tt, ss_hot, ss_cold and ff_cold in the circuit, the
       compare deck and the explorer alike (present bias).
   * - R28
     - The chosen point sat 0.005 dB inside its NF rule (2.295 against 2.3 dB). The DC block and
       the gate feed alone take W1 from 232 to 249 um, and 1 or 2 Ohm of drawn gate to 262 or
       276 um, which breaks the replica's finger ratio.
     - low
     - The drawn gate's resistance per finger is in the explorer, the NF rule has margin, and a
       tie-break keeps the drawn W1 unless a new point is worth a redraw:
       the rule (NF at most 2.2 dB with its margin) keeps the drawn core, W1 = 240 um at
       2.03 dB, because the sweep's best point (W1 = 138 um, 2.18 dB, 1.12 mA) saves 0.70 mW at
       tt, under the 1 mW that a redraw must pay.
     - The choice and its rule in the README.
   * - S1
     - CA and CB were never emptied, so a trial could compare a stale peak.
     - medium
     - SMP_A is closed in the first reset cycle of a trial and SMP_B in the second.
     - Detector bench, second trial with the smaller tone on CA (signoff sim at each corner).
   * - S2
     - No configuration checked DRC and LVS of the drawn core.
     - medium
     - signoff/core.toml, of kind analog, for lna_core.
     - signoff run signoff/core.toml (DRC, LVS, core bench) and the layout fault bank_bit3_short.
   * - F1
     - Floorplan: dummy units with unconnected plates would add 67 fF on TANK and extra devices.
     - high
     - Every dummy terminal is on VSS, and netgen drops them as shorted devices.
     - lvs of signoff/core.toml (52 devices match).
   * - F2
     - Floorplan: the 41 um isolators did not fit the stated 80 um height.
     - medium
     - One row of 18 positions, 149 x 65 um, with M2 directly under the TANK bar.
     - drc and pex of signoff/core.toml.
   * - F3
     - Floorplan: BH's isolator is 80 um, not 40 um.
     - medium
     - Drawn by the PCell in three stripes of 26.67 um.
     - lvs of signoff/core.toml.
   * - F4
     - Floorplan: BH's 1.26 um TopMetal1 pad breaks TM1.a.
     - low
     - The TANK finger covers the pad.
     - drc of signoff/core.toml.
   * - F5
     - Floorplan: LU.b flags an N+ area only where no part of it is near a tie.
     - low
     - Ties in every bank column and a ptap along M1, 8.0 um at most from any N+ point.
     - drc of signoff/core.toml (LU.b); the distance was measured once on the drawn core.
   * - C1
     - Comparator: as VB rose from 0 V in the first trial, the preamplifier's input pair drew
       gate charge from CA and moved VA by 5 to 24 mV before the first decision.
     - high
     - The controller runs one trial of B3 without a decision before the search, so CB holds
       almost its final level while CA is sampled (36 cycles, 1.88 us). The switch drivers'
       input inverters pull down through 1 um NMOS, so a closing switch's edge reaches H only
       after the opening switch is off.
     - detector_offset over 16 seeds at four corners: means of -0.14 to +0.05 mV (schematic);
       detector bench, cal_ctrl_tb, test_cosim.
   * - C2
     - Comparator: its bench changed the inputs 50 ns before the clock, not 25 ns.
     - low
     - The bench flips the input sign 25 ns before the clock.
     - Comparator bench at tt and ss_hot, no wrong decision.
   * - P1
     - Controller: CA is sampled while VB holds another level than at the decision, and the
       preamplifier moves VA by 4 to 9% of the difference. On the first bit this was the 0.6 mV
       left by the CB priming sample; on later bits VB changes between trials by the effect of
       the code step. Review runs at tt gave -1.6 to +0.1 mV on bits 2 to 0 (about 6% of VB's
       change plus -0.4 mV of switch charge, since removed).
     - should fix
     - First bit fixed with C1. The later bits keep a share of VB's change between trials,
       which the model carries per trial.
     - detector_offset prints the coupling, CA's move over CB's between two trials: 0.054 at
       ss_hot to 0.11 at ff_cold over 16 samples a corner (model bench, CI run). The model adds it to every
       decision, and model_band_edge holds at every corner. band_edge of the calibration
       bench: 0.022 to 0.054 dB.
   * - P2
     - Controller: tone_hi changed on the edge that raised tone_req, so a generator had no time
       to retune before its tone was requested.
     - medium
     - tone_hi moves only into steps 1 and 4, reset cycles with the tone off.
     - cal_ctrl_tb (tone_hi expected in steps 4 to 7).
   * - P3
     - Controller: the calibration bench ran whatever Icarus image make had left, without
       notice when it was older than the RTL.
     - medium
     - calibration_post.py fails the run when the image is missing or older than rtl/.
     - tests/test_calibration_post.py.
   * - P4
     - Controller: its testbench had no reset in the middle of a calibration, and the path from
       the synchroniser's output and the half-cycle comparator clock were not timed.
     - medium
     - No change to the RTL.
     - The controller bench resets three calibrations (in the trial without a decision, in
       bit 2's tone and after bit 1's decision) and runs each again. The flow times every path
       at its slow and fast Liberty corners, the falling-edge flop included.
   * - P5
     - Controller: the clock keeps running into the flops after cal_done.
     - low
     - Left as it is. The registers hold their values, so no output moves.
     - The controller bench checks that no output changes for 400 cycles after cal_done.
   * - D1
     - Datasheet: IREF read as a current into the pin, and the loopback tone had no timing.
     - medium
     - Pins table: IREF is a 20 uA sink to VSS; tone_req's 100 ns window and 50 ns retune.
     - None; documents only.

R11 to R16 came from a review of the first whole circuit, R17 to R23 from a review of the
signed-off design and its plan for the next work, R24 to R28 from a review of the input
device's model that compared the explorer with ngspice term by term, S1 and S2 from a second reading
of the plan, F1 to F5 from a review of the core's floorplan before it was drawn, C1 and C2 from a
review of the redesigned comparator, and P1 to P5 from a review of the controller's sequence. Each
review was made by a reader with no part in the design. D1 came from a reading of the datasheet
against the benches.

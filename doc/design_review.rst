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
       PMOS comparator inputs of 3.2 um2 each.
     - Detector bench (two tones 1 dB apart, slope and both decisions; run with signoff sim
       at each corner, not by CI), band_edge row of the calibration bench. The model test at
       ss_hot is not covered yet (no model).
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
     - The rf bench prints the trim code and the 16 band-edge differences at every corner.
       The crossing runs are not covered yet.
   * - R4
     - Device voltages above the kit's 1.6 V at ff_cold.
     - medium
     - Off-switch drains held near VDD/2 by rppd dividers from the complementary bit, gain kept
       near 23 dB.
     - The calibration bench prints peak_tank_v and peak_sw0_v to peak_swh_v at every corner.
       At ff_cold TANK peaks at 1.61 V (switches 0.87 V); that excess stands in signoff/pending
       as tank_peak_ff_cold.
   * - R5
     - The gain row came from a code the loop does not hold.
     - medium
     - The gain row comes from the calibration run at the loop's own code, and rf reports the
       worst of the trim code and its two neighbours.
     - gain row (calibration), nf, s11 and stability rows (rf).
   * - R6
     - A 250:1 mirror spread the core current by 11 to 14%.
     - medium
     - PMOS 1:5 mirror to 100 uA and a cascoded replica of three whole M1 fingers, ratio 16.
     - Not covered yet: the 16-sample mismatch run of the bias current.
   * - R7
     - The CPU budget left out faults and the build.
     - medium
     - The calibration transient is the only long run, and no fault reruns it.
     - One calibration run takes about 7.5 minutes at one corner, and CI's wall time is in the
       README. Faults are not built yet.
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

Second review
-------------

Two more cases came from a second reading of the plan.

CA and CB were never emptied. DET_RST emptied only H, so a trial could compare a stale peak held on
CA or CB from an earlier trial, and the search could walk far from balance. The controller now keeps
SMP_A closed in the first reset cycle of a trial and SMP_B in the second, so each reset empties the
hold capacitor that is about to be used. The detector's reset switch (2 um) empties 1.2 pF in a few
ns. The detector bench covers it: its second trial has the smaller tone on CA, and VA fell below VB
at all four corners (signoff sim, not run by CI).

No configuration checked DRC and LVS of the drawn core. The configuration of kind models judges
only simulated figures, so a drawn core with a spacing error or an unmatched net would still sign
off. The rule for the layout: the drawn core comes with a second configuration, of kind analog for
lna_core, holding the kit's DRC, LVS against spice/lna_core.spice, a short bench on the extracted
netlist and a planted layout fault that DRC must catch. The core is not drawn yet, so the case
stands in signoff/pending as drawn_core_config.

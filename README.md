# Bronc

Bronc is a self-calibrating 2.4 GHz low-noise amplifier for the receive path of a low-power radio
on IHP SG13G2. It is an inductively degenerated cascode common-source stage with a gate-source
capacitor Cex, on sg13_lv devices from a 1.08 to 1.32 V supply. At every start-up its output tank
centres itself on the 2.40 to 2.48 GHz band. A SystemVerilog controller steps a 4-bit capacitor
bank on the tank, compares the held detector levels of a loopback tone at 2.40 GHz and at
2.48 GHz, keeps the code at which the two band-edge gains balance, closes a half-LSB rounding unit
and powers the detector down. After calibration the radio's gain_low switches the amplifier into a
low-gain mode of about -1 dB for strong blockers, which shunts IN past M1's gate and takes over
the match at the pad.

```
                 Lg           Cblock                                  VDD
 src 50 Ohm --RFIN--LLL--IN--||--+-- G ---+                           Ld
               |         |       |        |  lna_core                 |
               XRR,XSR   XRA,XSA |        +-- M1, M2, Cex --------- TANK --+--> mixer quad (bench load)
               (low gain, on GL) |        |   bank B[3:0], BH on TANK      |
   IREF 20 uA <-- bias --rppd----+        |                                +-- tap --> detector --VA,VB--> comparator --> comp_out
   (sink to VSS)  bias --VG2--------------+                                              ^                   ^
                                          S, Ls, VSS         cal_ctrl (20 MHz): det_en det_rst smp_a smp_b, comp_clk
                                                             bank[3:0] bank_half tone_req tone_hi cal_done
                                                             gain_low --> core_gain_low --> GAIN_LOW --> GL
```

## Results

The figures below come from the last CI run on a clean clone (`signoff run`, whole, on both
configurations; see Commands), with the core drawn and extracted (Magic, capacitance only) and
every other block on its schematic. The calibration bench runs the whole
circuit with the controller in Icarus through d_cosim.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench | Worst, margin |
|---|---|---|---|---|---|---|---|
| NF at 2.44 GHz (dB) | at most 4.5 (3.0 stretch at tt) | 1.75 | 2.23 | 1.46 | 1.35 | rf | 2.23, 2.27 |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -8 (-10 stretch) | -17.2 | -17.2 | -16.6 | -17.8 | rf | -16.6, 8.6 |
| Least Rollett K, 0.5 to 10 GHz | at least 1 | 6.28 | 6.89 | 8.58 | 5.93 | rf | 5.93, 4.93 |
| Trim code from AC gains |  | 7 | 4 | 4 | 12 | rf |  |
| Gain at 2.44 GHz after calibration (dB) | at least 20 | 22.73 | 21.87 | 22.09 | 23.40 | calibration | 21.87, 1.87 |
| Band-edge difference (dB) | at most 1.5 | 0.055 | 0.070 | 0.195 | 0.021 | calibration | 0.195, 1.305 |
| Calibration time (us) | at most 2 | 1.88 | 1.88 | 1.88 | 1.88 | calibration | 1.88, 0.12 |
| Calibration done, detector off | 1 | 1 | 1 | 1 | 1 | calibration | 1, met |
| Receive power (mW) | at most 8 at tt (3 aimed) | 2.85 |  |  |  | calibration | 2.85, 5.15 |
| Code chosen by the loop |  | 7 | 3 | 3 | 12 | calibration |  |
| Peak of TANK under the loopback tone (V) | 1.6 (kit rating, R4) | 1.36 | 1.20 | 1.25 | 1.51 | calibration | 1.51, 0.09 |
| Peak of the off bank switches (V) | 1.6 (kit rating, R4) | 0.78 | 0.70 | 0.71 | 0.85 | calibration | 0.85, 0.75 |
| Largest move of VA - VB at a comparator clock (mV) | 1 (R14) | 0.009 | 0.002 | 0.006 | 0.016 | calibration | 0.016, 0.984 |
| Gain with the LO running, worst tone phase (dB) | at least 20 (21 with margin), own rows | 21.66 | 21.16 | 21.60 | 21.64 | gain_lo | 21.16, 0.16 |
| Same at 1.32 V and 105 C (dB) | at least 20 (21 with margin), own rows, ss_hot for both ss corners | 21.20 | 21.20 |  | 21.08 | gain_lo | 21.08, 0.08 |
| Start-up to within 5% of the core current (us) | at most 1, own row | 0.53 | 0.63 | 0.64 | 0.44 | startup | 0.64, 0.36 |
| Input P1dB at 2.44 GHz (dBm) | at least -15, own stretch row | -21.60 | -20.34 | -18.93 | -23.00 | linearity | -23.00, missed |
| Two-tone IIP3 (dBm) | at least -5, own stretch row | -8.25 | -7.75 | -2.18 | -8.99 | linearity | -8.99, missed |
| Rated input, first device at 1.6 V (dBm) |  | -26.25 | -22.79 | -23.57 | -30.18 | linearity |  |
| Low gain at 2.44 GHz (dB) | at most 3, own row | -1.67 | -0.18 | -1.13 | -2.48 | rf_low | -0.18, 3.18 |
| Low gain, worst S11 (dB) | at most -8, own row | -13.6 | -13.3 | -13.5 | -13.2 | rf_low | -13.2, 5.2 |
| Low gain, least Rollett K | at least 1, own row | 1800 | 1155 | 1883 | 2385 | rf_low | 1155, 1154 |
| Low gain, band-edge difference at the trim code (dB) | at most 1.5, own row | 0.398 | 0.214 | 0.289 | 0.460 | rf_low | 0.460, 1.040 |
| Low gain, NF at 2.44 GHz (dB) |  | 23.0 | 22.2 | 21.1 | 23.1 | rf_low |  |
| Low gain, input P1dB (dBm) | at least -10, own row | 5.19 | 2.88 | 5.23 | 4.60 | linearity_low | 2.88, 12.88 |
| Low gain, largest peak at -10 dBm (V) | at most 1.6, own row | 1.362 | 1.271 | 1.252 | 1.468 | linearity_low | 1.468, 0.132 |
| Low gain, rated input (dBm) |  | -1.91 | -0.90 | -0.39 | -4.31 | linearity_low |  |
| Mode change, settling within 0.5 dB (ns) | at most 200, own row | 47.5 | 63.5 | 64.8 | 34.8 | mode_change | 64.8, 135.2 |
| Gain of the extracted core alone at its best code (dB) | at least 20 | 22.76 | 21.91 | 22.18 | 23.50 | core (signoff/core.toml) | 21.91, 1.91 |
| Model against transistors, worst code at 2.44 GHz (dB) | at most 0.7 | 0.096 | 0.135 | 0.126 | 0.148 | model | 0.148, 0.552 |
| Same in low gain (dB) | at most 0.7, own row | 0.151 | 0.165 | 0.149 | 0.126 | model | 0.165, 0.535 |
| Model band-edge difference, worst of 16 samples (dB) | at most 1.5 | 0.193 | 0.280 | 0.148 | 0.124 | model | 0.280, 1.220 |
| Model calibration time (us) | at most 2 | 1.90 | 1.90 | 1.90 | 1.90 | model | 1.90, 0.10 |
| Failed checks of the controller bench | 0 | 0 |  |  |  | controller | 0, met |
| Unknown outputs after reset | 0 | 0 |  |  |  | controller | 0, met |
| Setup and hold slack, slow Liberty corner (ns) | at least 0 | 9.62, 0.566 |  |  |  | controller_flow | 0.566, 0.566 |
| Setup and hold slack, fast Liberty corner (ns) | at least 0 | 9.85, 0.198 |  |  |  | controller_flow | 0.198, 0.198 |
| Violations after detailed routing | 0 | 0 |  |  |  | controller_flow | 0, met |

The last column gives the worst corner's figure and its distance from the binding limit, for the
gain with the LO running from the 21 dB of the margin rows. Against the stretch rows, NF at tt
has 1.25 dB of margin and S11 6.6 dB at its worst corner (ss_cold). Rows of our own (gain_lo,
gain_lo_margin, their hot top-supply twins, startup, ip1db, iip3, the low-gain rows,
mode_change_settle and model_gain_low) are in signoff/bronc.toml, beside the specification's
rows that signoff/bronc.limits.toml locks. At 1.32 V and 105 C the two ss corners are one point,
so the hot top-supply rows run it once, under ss_hot. The rated inputs are the linearity
benches' figures, not rows. The low-gain rows run at the rf bench's trim code in benches of their
own, outside the calibration deck (datasheet, Gain modes).
signoff labels these rows "met on the schematic" because the other blocks are schematics, while
its notes show that lna_core was simulated from its extracted layout. The controller's rows have
no analog corner and stand under tt. doc/datasheet.rst holds every row with its margin. The rf
bench's NF, S11 and K are the worst of the trim code and its two neighbours. NF follows the
standard definition: the 50 Ohm source sits at the corner temperature, and its share of the
output noise is scaled to 290 K.

### Core layout

signoff/core.toml (kind analog) ends in SIGNOFF PASS with the low-gain step drawn: in the last
CI run the kit's DRC deck finds no violation, LVS matches 58 devices and 18 ports, the layout
fault is caught, and the core bench on the extracted core gives core_gain of 22.76, 21.91, 22.18
and 23.50 dB at tt, ss_hot, ss_cold and ff_cold. The CI run before the step gave 22.95, 22.11,
22.39 and 23.68 dB. The core is still 149 x
65 um (doc/layout.rst), with M2 in 8 fingers of 5 um and the step's six devices under the
amplifier at the input corner. Its wiring adds 28.6 fF on TANK, 26.8 fF on G, 43.9 fF on S,
12.1 fF on IN and 4.6 fF on RFIN (same run). The fixed capacitor XCF went from 15 to 14.55 um for
the first drawing, to 14.2 um with the wider M2 and the tank feed, and to 14.3 um with the
low-gain step, whose input network moved the balance at tt from 7.70 to 7.93 codes. It now sits
at 7.5 codes at tt, and the rf bench trims to 7, 4, 4 and 12 at tt, ss_hot, ss_cold and ff_cold
(`signoff sim signoff/bronc.toml rf` at each corner on the extracted core).

Extraction is of capacitance only, so the wiring's resistance is estimated by hand from the
layout and the kit's sheet and via resistances. The gate side and the tank side now use via
arrays and wide straps, where the first drawing had one via a level. On the tank side that
single via in series with XCF alone had cost 3.5 dB of gain in a schematic run at tt, which no
row could see (doc/tank_connections.rst). What is left on the gate side is carried into every
row, as the next section describes. The step's path from IN to VSS has about 0.78 Ohm of wiring
beside its 17.8 Ohm, which raises the low gain by about 0.4 dB in a scratch run on the extracted
core, and no row carries it (doc/layout.rst).

### Input network and M1's gate

The drawn gate of M1 (48 salicided poly fingers, one contact each, a Metal1 strap and the feed
from the G pin) and Cex's connections add 3.3 Ohm in series with M1's gate and 4.8 Ohm in series
with Cex. Cex and the wiring on G bypass part of it, and the port sees about 2.3 Ohm at tt
(doc/gate_resistance.rst gives the arithmetic and a schematic check of the scaling). That adds
0.16 dB of NF at tt on the extracted core with the previous bias and M2 (rf bench with and
without XRGATE, `signoff sim` runs named in doc/gate_resistance.rst, 2.03 against 1.87 dB), and
0.16 dB on the schematic core of the present design (`make sensitivity`, 1.74 against 1.58 dB),
over the 0.1 dB that we neglect, so spice/bronc.spice carries it as XRGATE, the kit's Rparasitic of 2.3 Ohm
between the bias block's G pin and the core. It sits above the drawn core, so LVS and extraction
are untouched, and it is in every row. The first drawing's thin feed and single vias came to
about 8 Ohm at the port and would have cost 0.53 dB of NF.

`make sensitivity` prints the rf bench's gain, NF and S11 at tt with M1 in the form that the rows
use, without the drawn gate resistance, and in the kit's RF mode split three ways. The datasheet
gives the table (section Sensitivity to M1's model) and the reasons the rows keep the standard
card with the drawn gate resistance.

### Sizing

`make explore` sweeps 46.5 million points on one core in about 22 s of CPU. The explorer holds
the input network as drawn: the 3 pF DC block (whose reactance Lg takes), the 24.5 kOhm gate
feed from the decoupled replica gate with its own capacitance, the 10 fF pad-side wire load,
the extracted wiring on G, and the drawn gate's resistance per finger (r_finger / nf +
r_strap nf / 3 + r_feed, with Cex's connection resistance). The channel term rg = 1/(5 gd0)
sits in series with M1's intrinsic gate capacitance alone, with the overlaps behind the drawn
gate and Cex on the outer gate node, so the port sees rg (Cgs,i/C_G)^2. The closed forms hand
that port-referred value to the cubic, and a second solve of Ls on the nodal network then sets
Re(Zin) to 50 Ohm, with Lg from the remaining reactance.

The choice rule takes the least drain current with S11 under -14 dB across the band, a gain
from 21.5 to 23 dB at tt, Lg under 12 nH and an NF of at most 2.2 dB. That NF is 0.1 dB inside
the 2.3 dB that leaves room for ss_hot under the stretch row, because the least current always
sits on the NF limit and a loss that the model lacks would move the choice. The rule then keeps
the drawn core (M1 of 48 fingers of 5 um, M2 of 8, Cex of 81 fF, at VGS1 of 0.5 V) unless the
best point saves at least 1 mW of receive power at tt. A redraw means a new core layout and
replica ratio, the bank re-centred on the extraction and every row again, and receive power is
2.85 mW against the 8 mW limit. Today the best point (W1 = 138 um, 1.12 mA, NF 2.18 dB) saves
0.87 mW, so the drawn core stays, with NF 1.89 dB, gain 23.0 dB and 1.85 mA predicted at tt at
that VGS1 (model, `make explore`, build/explore/summary.txt). The bias runs it at 2.17 mA at tt.

For the 40 um M2 the nodal solve gives Lg = 8.53 nH and Ls = 0.85 nH. On the extracted core
those put the worst S11 in the band at -12.9 to -15.1 dB, against -16.7 to -19.9 dB with the
8.03 and 0.91 nH that it gave for the 20 um M2, with gain and NF within 0.1 dB (signoff sim at
the four corners and the ff_cold_wcs and ff_hot_low crossings). The compare deck below
agrees with the explorer at 8.53 and 0.85 nH (worst S11 -18.8 to -25.7 dB in ngspice), so the
difference lies in what the whole extracted circuit adds beyond that deck, which we have not
traced. The netlist kept 8.03 and 0.91 nH, the better match on the circuit that the rows judge,
until the low-gain step's switch at IN moved Lg to 7.2 nH (doc/failures.rst).

`make compare-explore` runs the drawn core at each corner in the explorer and in an ngspice deck
with the same input network, both biased at the circuit's own ID1 (from an operating point of the
whole circuit), with each corner's MOS models and temperature and typical passives. The table
gives model (explorer) against schematic (ngspice) from its last run (build/explore/compare) on
the core and bias before the low-gain step, whose switch at IN neither the explorer nor its
compare deck holds, with the explorer's Lg and Ls for the 40 um M2 (8.53 and 0.85 nH):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ID1 of the circuit (mA) | 2.17 | 2.18 | 1.56 | 2.21 |
| Gain at 2.44 GHz (dB) | 23.57 / 23.43 | 22.90 / 22.82 | 22.85 / 22.83 | 24.07 / 23.88 |
| NF at 2.44 GHz (dB) | 1.79 / 1.72 | 2.24 / 2.16 | 1.52 / 1.46 | 1.40 / 1.34 |
| Worst S11, 2.40 to 2.48 GHz (dB) | -24.07 / -22.30 | -25.70 / -25.67 | -24.13 / -23.09 | -20.53 / -18.84 |
| S11 at 2.44 GHz (dB) | -33.53 / -29.50 | -40.95 / -40.44 | -33.31 / -30.68 | -25.58 / -22.74 |
| Zin at 2.44 GHz (Ohm) | 51.68 + j1.33 / 51.70 + j2.96 | 50.84 + j-0.32 / 50.83 + j0.48 | 49.64 + j2.12 / 49.74 + j2.91 | 52.74 + j4.66 / 52.64 + j7.03 |
| VDS1 (V) | 0.52 / 0.46 | 0.37 / 0.33 | 0.36 / 0.32 | 0.66 / 0.60 |
| rg at the port, explorer / kit's RF card (Ohm) | 0.26 / 0.42 | 0.25 / 0.39 | 0.32 / 0.36 | 0.29 / 0.42 |

Gain agrees within 0.19 dB and NF within 0.08 dB at every corner. S11 at 2.44 GHz sits in a
null, where a few tenths of an Ohm of reactance move it by several dB, so the input impedance and
the worst S11 in the band are the figures to compare. The band figure agrees within 1.8 dB at
every corner, and Im(Zin) differs by 0.8 to 2.4 Ohm, most at ff_cold. Term by term, nearly all of
that is M2: the tables tie each device's source to its bulk, while M2's source sits at VDS1 in
the circuit, so the explorer misses M2's body effect (it also reads VDS1 0.04 to 0.06 V high).
With ngspice's M2 in its network the explorer gives 52.77 + j6.96 Ohm at ff_cold, against
ngspice's 52.64 + j7.03 Ohm. NF reads 0.05 to 0.08 dB high mostly because the explorer counts
rg's noise without its correlation to the drain noise, which the kit's card holds. The kit's
figure for rg at the port is the RF card's gate impedance less its electrode and offset terms,
referred through Cex and the wiring on G.

### Model

bronc/model.py writes the amplifier as its circuit equations: the source drives the input loop
(Lg, Ls, the gate capacitance with Cex and the real part from gm Ls / Ct), M1 turns the gate
voltage into a current, and the current flows into Ld with its loss, the fixed capacitance and
one capacitance per bank bit. NF comes from the main contributors (Lg's loss, the bias resistor,
M1's drain noise and the rest of the tank). The model bench (benches/model.py) fits it at each
corner and mismatch sample from AC runs of the extracted core at seven code settings and one
.noise point, and compares its gain at 2.44 GHz with the transistors at all 16 codes with BH
closed. It then measures the sample's detector offset, slope and input coupling with the
detector_offset deck and the comparator's offset with the comparator_offset search at the
detector's common mode, and runs the controller's search on the model, trial by trial, with
those figures. Each run leaves sweep.txt, the model's gain and NF from 2.0 to 2.9 GHz at every
code with and without BH. One sample took 49 s of CPU at tt (`signoff sim ... model --corner tt`,
run `model_trap`).

In the last CI run the fit's worst residual was 0.10 to 0.15 dB. The model chose codes 7, 4, 4
and 12 at tt, ss_hot, ss_cold and ff_cold, where the calibration bench on transistors chose 7, 3,
4 and 12. At ss_hot the balance lies close to the boundary between codes 3 and 4, and the model's
band-edge difference at code 4 is 0.07 dB below the transistors' (0.006 against 0.077 dB), which
is enough to cross it. Over the 64 mismatch samples 19 ended one code from their corner's nominal
model code, and the worst band-edge difference was 0.30 dB (ss_hot).

### Controller and flow

The controller bench (benches/controller.py) runs two Icarus benches on rtl/cal_ctrl.sv. The
first closes the loop with a behavioural tone generator, detector and comparator, whose
band-edge gains are the model's at tt with the fixed capacitance moved so that the balance lies
beyond the bank's low end, at several codes and beyond its top. It calibrates each table at
comparator offsets of -3 to +3 mV and four release phases, resets three calibrations midway and
runs them again, and checks the final code against one counted from the table, BH, cal_done at
the 38th edge, the detector's power-down and that no output moves for 400 cycles after cal_done.
The second starts with every input and register unknown and counts unknown output bits after
reset.

The first bench also drives the radio's gain request. In every run gain_low toggles after two to
six clock edges at phases spread over the period, during the calibration and for the 400 cycles
after it. After each rising edge core_gain_low must equal gain_low as sampled at that edge or
the one before, and 0 without cal_done, and it may move only at a rising edge or with the reset.
A fourth reset comes six edges after cal_done, and in all four reset runs gain_low is held high,
so core_gain_low must fall within 0.1 ns of rst_n and stay 0 until the next cal_done. The
second bench leaves gain_low unknown until the middle of the calibration and counts
core_gain_low among the outputs. tests/test_controller_bench.py runs the bench on three broken
copies of the gain step (no cal_done gate, a reset that waits for the clock, a third stage) and
checks that it counts failures in each.

`make flow` (and the controller_flow bench) takes rtl/cal_ctrl.sv through the stock OpenROAD
flow in `$FLOW_HOME` on ihp-sg13g2 at 20 MHz, repairing at the slow and fast Liberty corners.
flow/run_flow.py then times the routed layout one corner at a time with a 5% derate, after an RC
extraction scaled by an assumed 11% up at slow and down at fast, because the platform has one
extraction corner. In the last CI run the block had 22 flops on a 110 x 110 um die, and the flow
took 59 s. With the gain step it has 24 flops on a 112 x 112 um die, and the flow took 72 s
in a run of its own (`signoff sim signoff/bronc.toml controller_flow`). The last CI run routed
it again, with the slacks of the results table. The hold repair put a delay cell between the two stages of each synchroniser, which
takes under 1 ns of the 50 ns period from their settling time.
The flow's `make lvs` is not run, because it fails as installed.

### Faults

| Fault | Kind | Caught by |
|---|---|---|
| ls_takes_lg: Ls takes Lg's value | circuit | s11 (-5.01 to -4.47 dB, last CI run) |
| bank_driver_inverted: bank bit 3's driver typed as an inverter | circuit, model | model_gain (1.55 to 2.41 dB at the four corners, last CI run) |
| comparator_sense_inverted: the bit decision takes comp_out uninverted | logic | controller_bench (44 failed checks, last CI run) |
| gain_step_driver_inverted: the gain step's driver typed as an inverter | circuit, low gain | low_gain_db (21.87 to 23.50 dB, last CI run) |
| bank_bit3_short: the last bit 3 position of the bank row drawn as bit 2 | layout | lvs (signoff/core.toml) |

A fault that drew CA's sampling switch ten times wide was caught by model_band_edge, but its 64
samples made CI's faults take 20 minutes, so it was replaced (doc/failures.rst).

### Plots and datasheet

doc/datasheet.rst describes the part, its pins and operation, and gives every row at every corner
with its margin (doc/datasheet_table.rst, typed out by `make datasheet-table RUN=FOLDER` from a
run's spec/values.csv) and the plots in doc/plots. `make plots RUN=FOLDER` draws them from a
folder that holds spec/ (default build/signoff/bronc), and each plot's footnote names its bench,
corners, run and the core's view. The committed table and plots come from the last CI run.

### Blocks and mismatch

These figures are from single benches run with `signoff sim ... --corner CORNER --out FOLDER`
before the low-gain step, which changes none of the detector, comparator or bias, and the gain
with the LO off its frequency from the last CI run. The detector and comparator are schematics, and the rows say where
lna_core was extracted.

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench and run |
|---|---|---|---|---|---|
| Comparator offset sigma, 16 seeds, at 0.20 V / 0.45 V (mV) | 0.75 / 0.74 | 0.87 / 0.87 | 0.70 / 0.70 | 0.71 / 0.70 | comparator_offset, `cmpoff_C` |
| Comparator offset, worst of 16 seeds (mV) | 1.80 | 1.75 | 1.57 | 1.78 | comparator_offset, `cmpoff_C` |
| Comparator preamplifier gain at 0.20 V (V/V) | 22.9 | 12.0 | 23.8 | 42.0 | comparator, `cmp4` |
| Detector offset, mean and sigma of 16 seeds (mV) | 0.010, 0.080 | -0.063, 0.058 | -0.144, 0.087 | 0.052, 0.076 | detector_offset, `deto16` |
| Detector offset, worst of 16 seeds (mV) | 0.207 | -0.207 | -0.345 | 0.193 | detector_offset, `deto16` |
| Detector slope, mean of 16 seeds (mV/dB) | 16.8 | 15.9 | 17.5 | 16.7 | detector_offset, `deto16` |
| Gain with the LO running, tone off the LO frequency (dB) | 22.18 | 21.50 | 21.82 | 22.53 | gain_lo (gain_off_lo_db), last CI run, extracted core |
| Same at 1.32 V and 105 C (dB) | 22.05 | 21.84 | 21.84 | 22.20 | gain_lo (gain_off_lo_db), last CI run (ss_hot for both ss), extracted core |

The comparator's offset limit is 2 mV sigma, and the detector's offset must average below 1 mV.
The detector_offset runs above are of the detector and comparator schematics, with the trial
without a decision and the long pull-downs in the switch drivers. The core current over 16
seeds at tt is 2.17 mA nominal with a sigma of 0.075 mA, or 3.4% (core_current, `cc_mc`,
extracted core). The replica's own current moves by only 0.71 uA (0.5%), so the spread is the
mirror between the replica and M1. The start-up time over the same seeds stays within 0.526 to
0.532 us.

The gain with the LO running is measured on a tone at the LO frequency. Its gain depends on its
phase to the LO by up to 2.1 dB, so gain_lo prints the worst phase, which the rows judge. A tone
off the LO frequency sees the phase average (gain_off_lo_db), in the table above.

### Crossings

`make crossings` runs the rf, calibration, gain_lo and short benches at six crossing corners
(crossings/crossings.toml), outside CI. The figures below are from its last run on the extracted
core with the low-gain step, in high gain (`make crossings CROSSING_JOBS=5`, 26 minutes of wall
time beside other runs, run folder build/crossings).

| Figure | ff_cold_wcs | ss_hot_bcs | ff_hot_low | ss_cold_high | tt_hot_high | ss_hot_high |
|---|---|---|---|---|---|---|
| Process, supply, temperature, passives | ff, 1.32 V, -40 C, wcs | ss, 1.08 V, 105 C, bcs | ff, 1.08 V, 105 C, typical | ss, 1.32 V, -40 C, wcs | tt, 1.32 V, 105 C, typical | ss, 1.32 V, 105 C, wcs |
| rf code, NF (dB), S11 (dB), K | 4, 1.38, -16.2, 6.61 | 12, 2.17, -17.4, 6.35 | 6, 2.13, -16.4, 5.26 | 4, 1.43, -17.2, 7.98 | 7, 2.09, -18.1, 5.33 | 3, 2.16, -17.2, 6.34 |
| Calibration code, gain (dB), band-edge difference (dB) | 3, 22.76, 0.086 | 12, 22.37, 0.024 | 6, 22.23, 0.031 | 3, 22.60, 0.167 | 6, 22.81, 0.050 | 3, 22.49, 0.024 |
| TANK peak (V) | 1.482 | 1.219 | 1.196 | 1.492 | 1.444 | 1.444 |
| Core current (mA), receive power (mW) | 1.95, 2.82 | 2.53, 3.01 | 2.61, 3.08 | 1.71, 2.49 | 2.84, 4.10 | 2.47, 3.57 |
| Largest move of VA - VB at a comparator clock (mV) | 0.085 | 0.004 | 0.006 | 0.012 | 0.012 | 0.007 |
| Detector offset, nominal (mV) | 0.020 | -0.023 | -0.293 | -0.016 | -0.067 | -0.015 |
| Comparator preamplifier gain (V/V), wrong decisions | 46.8, 0 | 10.9, 0 | 14.0, 0 | 40.8, 0 | 20.2, 0 | 19.7, 0 |
| Gain with the LO running, worst phase and off the LO frequency (dB) | 21.00, 21.91 | 21.71, 22.02 | 20.95, 21.59 | 21.68, 22.14 | 21.20, 22.05 | 21.20, 21.84 |

Every crossing calibrated in 1.88 us and holds the specification's 20 dB with the LO running at
its worst phase. R16's 1 dB margin is no longer held everywhere: ff_hot_low gives 20.95 dB and
ff_cold_wcs 21.00 dB. The run before the low-gain step gave 21.14 and 21.18 dB there, and the
step, off, costs about 0.2 dB of gain (doc/failures.rst). The loop chose one code below the rf
bench's at ff_cold_wcs, ss_cold_high and tt_hot_high and the rf bench's code elsewhere. Its codes
run from 3 to 12, which leaves three codes of room at each end. TANK peaks at 1.49 V at most.
The receive power limit of the specification applies at tt only. Hot at the top supply draws the
most, 4.10 mW at tt_hot_high, because the bias's rising share adds current where the gain needs
it.

## Design

| Block | File | Ports |
|---|---|---|
| Core | spice/lna_core.spice, layout/lna_core.py | G S TANK VG2 B0 to B3 BH MID0 to MID3 MIDH RFIN IN GL VSS |
| Bias | spice/bias.spice | IREF IN G VG2 VDD VSS |
| Detector | spice/detector.spice | TANK DET_EN DET_RST SMP_A SMP_B VA VB VDD VSS |
| Comparator | spice/comparator.spice | INP INN CLK EN OUT VDD VSS |
| Bank bias | spice/bank_bias.spice | B0N to B3N BHN MID0 to MID3 MIDH VSS |
| Top level | spice/bronc.spice | RFIN TANK IREF B0 to B3 BH DET_EN DET_RST SMP_A SMP_B COMP_CLK COMP_OUT GAIN_LOW VDD VDD_DET VSS |
| Controller | rtl/cal_ctrl.sv | clk rst_n comp_out gain_low bank[3:0] bank_half det_en det_rst smp_a smp_b comp_clk tone_req tone_hi cal_done core_gain_low |
| Model | bronc/model.py, benches/model.py | |
| Controller benches | benches/controller_tb.sv, benches/controller_reset_tb.sv, benches/controller.py | |
| Controller flow | flow/run_flow.py, flow/config.mk, flow/constraint.sdc, flow/timing.tcl | |

The core was first sized with the look-up-table explorer (`make explore`), which then chose
W1 = 232 um at VGS1 = 0.5 V. The circuit uses M1 as 48 fingers of 5 um (240 um) and M2 as
8 fingers of 5 um, with Cex of 81 fF. With the input network as drawn, the explorer keeps this
drawn core (see Sizing). Ls is 0.91 nH, which the explorer gave for the core with a 20 um M2,
Lg is 7.2 nH, 0.83 nH under the explorer's 8.03 nH to take in the low-gain step's switch at IN
(doc/failures.rst), and Ld is 6.89 nH. A replica of three M1 fingers under a sixteenth of M2 sets
about 2.2 mA at tt. IREF is a 20 uA current sink to VSS, drawn out of the pin from VDD through
a diode-connected PMOS, and the replica takes two copies of it and four copies of a beta
multiplier's loop, whose NMOS pair runs in weak inversion, so that share rises about 1.6 times
from -40 C to 105 C and the gain with the LO running stays within 0.8 dB over the corners and
crossings. A start-up circuit pulls the multiplier out of its zero-current state. Ld is fed
through about 40 Ohm with 19 pF of decoupling, which lowers TANK's DC level by about 0.1 V and
keeps the loopback tone's peak under the kit's 1.6 V at 1.32 V. The tank's fixed capacitor is centred on the extracted
core, with its balance at code 7 at tt. XRGATE in spice/bronc.spice carries the drawn gate's resistance
into every row.

The comparator has a two-stage preamplifier ahead of its StrongARM latch, powered with the
detector by DET_EN. Its input pair couples each held sample to the other input's swing by 4 to
9%, so the controller runs one trial of B3 without a decision before the search. CB then holds
almost its final level while CA is sampled. Calibration takes 36 cycles, 1.88 us from reset
release.

The detector supply is a separate top-level port (VDD_DET), so that the calibration bench can
check that the detector draws under 1 uA once cal_done has risen.

## Commands

```
make          # controller image for d_cosim, device table at tt, core GDS
make check    # pytest, then signoff run on every configuration in signoff/
```

Other targets are `make explore`, `make bench-explore` (point count and seconds on one core),
`make compare-explore` (the chosen point's predictions beside ngspice's at the four corners),
`make sensitivity` (the rf figures at tt under each form of M1's model),
`make lut-ss_hot`, `lut-ss_cold`, `lut-ff_cold`, `make crossings`, `make layout-png`,
`make flow` (the controller through OpenROAD into build/flow), `make plots RUN=FOLDER` and
`make datasheet-table RUN=FOLDER`.

The project needs `signoff`, the sign-off tool of this workplace, with ngspice 45 (d_cosim with
Icarus), iverilog, KLayout, Magic, Netgen, OpenROAD and Yosys with the stock OpenROAD flow in
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything which failed is listed in
`signoff/pending`, which CI prints.

CI (`.ci/run`) checks that these tools are on PATH, installs the Python packages of
requirements.txt, builds with `make`, and runs `make check`. Every package named in the
specification (numpy, scipy, scikit-rf, pytest) was served by PyPI, and so were gdstk for the
layout and matplotlib with pillow for the plots. The last CI run on a clean clone with an empty
HOME (commit ae84523) ended in SIGNOFF PASS for both signoff/bronc.toml, with the three circuit
faults and the logic fault caught, and signoff/core.toml, with the layout fault caught, but took
1953 s of wall time on 8 cores, over the 30 minute budget. Its values.csv is identical to the run
before it, and every bench ran 25 to 45% longer, the unchanged calibration decks included (938 to
977 s, the slowest ff_cold at 16 min 17 s against its 20 minute time-out), so the machine ran
slower during it. The run before (commit 904b564, the same figures and verdicts) took 1502 s, with
a spec check of 1334 s and calibration decks of 755 to 776 s. The README's results, the
datasheet's tables and its plots come from the run at commit 6b768a3 (1463 s), whose values.csv
is identical too; only documents, netlist comments and the benches' shared single-tone stepping
changed since.
An earlier CI run took 1829 s, over the 30 minute budget: its mode_change runs were 350 and
210 ns long at reltol 1e-4 and started after the model's samples, and gain_lo ran the ss point at
1.32 V and 105 C twice. Against that run the settling times moved by at most 1.3 ns and the
blocker's device peaks by at most 13 mV.

## Open items

`signoff/pending` is empty. A blocker above the high-gain rated input that arrives in high gain
still takes the detector's powered-down follower and TANK over the kit's 1.6 V until the radio's
gain control asks for low gain and the step settles. The mode_change bench measures that time
with GAIN_LOW 100 ns after a -10 dBm blocker (datasheet, Gain modes), and no row judges it. At
the ff_hot_low crossing the gain with the LO running is 20.95 dB, 0.05 dB under the 1 dB margin
of our own rows, since the step costs about 0.2 dB of high gain (doc/failures.rst). CI's wall
time was 1463 to 1502 s in two runs and 1953 s in a third on a slower machine, so its margin to
30 minutes is about 5 minutes at best. The
stretch rows for P1dB and IIP3 in high gain are missed at most corners. See doc/design_review.rst
for the review findings and doc/failures.rst for the design failures met so far.

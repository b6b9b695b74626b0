# Bronc

Bronc is a self-calibrating 2.4 GHz low-noise amplifier for the receive path of a low-power radio
on IHP SG13G2. It is an inductively degenerated cascode common-source stage with a gate-source
capacitor Cex, on sg13_lv devices from a 1.08 to 1.32 V supply. At every start-up its output tank
centres itself on the 2.40 to 2.48 GHz band. A SystemVerilog controller steps a 4-bit capacitor
bank on the tank, compares the held detector levels of a loopback tone at 2.40 GHz and at
2.48 GHz, keeps the code at which the two band-edge gains balance, closes a half-LSB rounding unit
and powers the detector down.

```
                 Lg           Cblock                                  VDD
 src 50 Ohm --RFIN--LLL--IN--||--+-- G ---+                           Ld
                                 |        |  lna_core                 |
   IREF 20 uA --> bias --rppd----+        +-- M1, M2, Cex --------- TANK --+--> mixer quad (bench load)
                  bias --VG2--------------+   bank B[3:0], BH on TANK      |
                                          S                                +-- tap --> detector --VA,VB--> comparator --> comp_out
                                          Ls                                             ^                   ^
                                          VSS                        cal_ctrl (20 MHz): det_en det_rst smp_a smp_b, comp_clk
                                                                     bank[3:0] bank_half tone_req tone_hi cal_done
```

## Results

The signed-off figures below come from the CI run on a clean clone of the commit that added
them (`signoff run signoff/bronc.toml`, whole), with the core drawn and extracted (Magic,
capacitance only) and every other block on its schematic. The calibration bench runs the whole
circuit with the controller in Icarus through d_cosim.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| NF at 2.44 GHz (dB) | at most 4.5 (3.0 stretch at tt) | 1.88 | 2.35 | 1.40 | 1.55 | rf |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -8 (-10 stretch) | -16.8 | -15.0 | -13.9 | -18.0 | rf |
| Least Rollett K, 0.5 to 10 GHz | at least 1 | 8.93 | 10.1 | 10.8 | 8.85 | rf |
| Trim code from AC gains | | 6 | 3 | 3 | 11 | rf |
| Gain at 2.44 GHz after calibration (dB) | at least 20 | 21.88 | 21.17 | 22.48 | 22.14 | calibration |
| Band-edge difference (dB) | at most 1.5 | 0.022 | 0.055 | 0.030 | 0.044 | calibration |
| Calibration time (us) | at most 2 | 1.78 | 1.78 | 1.78 | 1.78 | calibration |
| Calibration done, detector off | 1 | 1 | 1 | 1 | 1 | calibration |
| Receive power (mW) | at most 8 at tt | 2.36 | | | | calibration |
| Code chosen by the loop | | 6 | 3 | 3 | 11 | calibration |
| Peak of TANK under the loopback tone (V) | 1.6 (kit rating, R4) | 1.43 | 1.29 | 1.33 | 1.56 | calibration |
| Peak of the off bank switches (V) | 1.6 (kit rating, R4) | 0.77 | 0.70 | 0.72 | 0.82 | calibration |
| Largest move of VA - VB at a comparator clock (mV) | 1 (R14) | 0.010 | 0.002 | 0.005 | 0.019 | calibration |
| Gain of the extracted core alone at its best code (dB) | at least 20 | 22.00 | 21.21 | 22.55 | 22.25 | core (signoff/core.toml) |

signoff labels these rows "met on the schematic" because the other blocks are schematics, while
its notes show that lna_core was simulated from its extracted layout. The rf bench's NF, S11 and
K are the worst of the trim code and its two neighbours. NF follows
the standard definition: the 50 Ohm source sits at the corner temperature, and its share of the
output noise is scaled to 290 K.

### Core layout

signoff/core.toml (kind analog) ends in SIGNOFF PASS: the kit's DRC deck finds no violation,
LVS matches 52 devices and 15 ports, and the core bench on the extracted core gives core_gain
of 22.00, 21.21, 22.55 and 22.25 dB at tt, ss_hot, ss_cold and ff_cold. The core is 149 x 65 um (doc/layout.rst). Its wiring adds 24 fF on TANK, 18 fF on G
and 40 fF on S (signoff extract), and the fixed capacitor XCF was re-centred from 15 to 14.55 um
for it.

### Blocks and mismatch

These figures are from single benches run with `signoff sim ... --corner CORNER --out FOLDER`,
with the core on its schematic unless stated.

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench and run |
|---|---|---|---|---|---|
| Comparator offset sigma, 16 seeds, at 0.20 V / 0.45 V (mV) | 0.75 / 0.74 | 0.87 / 0.87 | 0.70 / 0.70 | 0.71 / 0.70 | comparator_offset, `cmpoff_C` |
| Comparator offset, worst of 16 seeds (mV) | 1.80 | 1.75 | 1.57 | 1.78 | comparator_offset, `cmpoff_C` |
| Comparator preamplifier gain (V/V) | 22.9 | 12.0 | 23.8 | 42.0 | comparator |
| Largest move of VA - VB at a comparator clock (mV) | 0.009 | 0.003 | 0.006 | 0.018 | calibration, before the CB priming cycles |
| Detector offset, nominal (mV) | -1.08 | -0.71 | -0.86 | -1.41 | detector_offset, `detoff_C` (not met, see below) |
| Detector slope (mV/dB) | 17.5 | 16.3 | 18.0 | 17.9 | detector_offset, `detoff_C` |
| Gain with the LO running, worst tone phase (dB) | 21.67 | 21.30 | 22.67 | 21.05 | gain_lo, `gainlo2_C`, before extraction |

The comparator's offset limit is 2 mV sigma. The detector offset must average below 1 mV, and
with the preamplifier comparator and the CB priming cycles it does not yet (one nominal run a
corner, not 16 seeds). Before the preamplifier comparator, 16 seeds gave means of 0.39, 0.03,
0.14 and 0.60 mV (`detoff2_C`). The core current over 16 seeds at tt is 1.71 mA with a sigma of
0.087 mA, or 5.1% (core_current, `core2_tt`).

The gain with the LO running is measured on a tone at the LO frequency, whose gain depends on
its phase to the LO by up to 1.9 dB, so gain_lo prints the worst phase. Its margin over 20 dB is
under 1 dB at ff_cold, and it has not been run on the extracted core (signoff/pending).

### Crossings

`make crossings` runs the rf, calibration and short benches at four crossing corners
(crossings/crossings.toml), outside CI. Its one run was on the schematic, before the core was
drawn, the CB priming cycles and the preamplifier comparator, and has not been repeated.

| Figure | ff_cold_wcs | ss_hot_bcs | ff_hot_low | ss_cold_high |
|---|---|---|---|---|
| Process, supply, temperature, passives | ff, 1.32 V, -40 C, wcs | ss, 1.08 V, 105 C, bcs | ff, 1.08 V, 105 C, typical | ss, 1.32 V, -40 C, wcs |
| rf code, NF (dB), S11 (dB), K | 3, 1.65, -17.8, 8.96 | 12, 2.52, -17.9, 9.40 | 7, 2.41, -20.1, 7.46 | 4, 1.65, -19.6, 10.7 |
| Calibration code, gain (dB), band-edge difference (dB) | 3, 23.08, 0.03 | 12, 22.09, 0.02 | 7, 22.27, 0.09 | 3, 23.16, 0.09 |
| TANK peak (V) | 1.587 | 1.318 | 1.315 | 1.590 |
| Gain with the LO running, worst phase (dB) | 21.15 | 21.34 | 20.83 | 22.18 |

Every crossing calibrated in 1.63 us. The detector bench first failed at ss_cold_high because
the held nodes had no DC path for its AC run, and passed once it set rshunt.

## Design

| Block | File | Ports |
|---|---|---|
| Core | spice/lna_core.spice, layout/lna_core.py | G S TANK VG2 B0 to B3 BH MID0 to MID3 MIDH VSS |
| Bias | spice/bias.spice | IREF IN G VG2 VDD VSS |
| Detector | spice/detector.spice | TANK DET_EN DET_RST SMP_A SMP_B VA VB VDD VSS |
| Comparator | spice/comparator.spice | INP INN CLK EN OUT VDD VSS |
| Bank bias | spice/bank_bias.spice | B0N to B3N BHN MID0 to MID3 MIDH VSS |
| Top level | spice/bronc.spice | RFIN TANK IREF B0 to B3 BH DET_EN DET_RST SMP_A SMP_B COMP_CLK COMP_OUT VDD VDD_DET VSS |
| Controller | rtl/cal_ctrl.sv | clk rst_n comp_out bank[3:0] bank_half det_en det_rst smp_a smp_b comp_clk tone_req tone_hi cal_done |

The core was sized with the look-up-table explorer (`make explore`). It chose W1 = 232 um at
VGS1 = 0.5 V, VDS1 = 0.45 V with the cascode gate at VDD, Qs = 2.75 (Cex 80 fF), 1.65 mA,
W2 = 19.3 um and Ld = 6.89 nH. The circuit uses M1 as 48 fingers of 5 um (240 um) and M2 as
4 fingers of 5 um, with about 1.7 mA set by a replica of three M1 fingers. The replica's current
falls as the supply rises, so the gain does too, which keeps TANK under the kit's 1.6 V at
ff_cold. Lg and Ls moved from the
explorer's 7.05 nH and 0.565 nH to 8.15 nH and 0.85 nH, because ngspice put the input at
36 - j18 Ohm with the explorer's values (`make compare-explore` shows the same S11 offset). The
tank's fixed capacitor is centred on the extracted core, with its balance near code 6 at tt.

The comparator has a two-stage preamplifier ahead of its StrongARM latch, powered with the
detector by DET_EN. The controller samples the 2.48 GHz level on CB once before the first bit,
because the preamplifier's input pair draws gate charge from the held sample as the other input
moves. Calibration takes 34 cycles, 1.78 us from reset release.

The detector supply is a separate top-level port (VDD_DET), so that the calibration bench can
check that the detector draws under 1 uA once cal_done has risen.

## Commands

```
make          # controller image for d_cosim, device table at tt, core GDS
make check    # pytest, then signoff run on every configuration in signoff/
```

Other targets are `make explore`, `make bench-explore` (point count and seconds on one core),
`make compare-explore` (the chosen point's predictions beside ngspice's) and
`make lut-ss_hot`, `lut-ss_cold`, `lut-ff_cold`, `make crossings` and `make layout-png`.

The project needs `signoff`, the sign-off tool of this workplace, with ngspice 45 (d_cosim with
Icarus), iverilog, KLayout, Magic, Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything which failed is listed in
`signoff/pending`, which CI prints.

CI (`.ci/run`) installs the Python packages of requirements.txt, builds with `make`, and runs
`make check`. Every package named in the specification (numpy, scipy, scikit-rf, pytest) was
served by PyPI, and so was gdstk for the layout. The last CI run on a clean clone with an empty
HOME took 774 s of wall time on 8 cores (654 s on the run before it). It ended in SIGNOFF OPEN for signoff/bronc.toml, with
only the rows of signoff/pending failing and the circuit fault caught, and in SIGNOFF PASS for
signoff/core.toml, with the layout fault caught.

## Open items

`signoff/pending` lists what is not built or not met yet: the model, the controller's bench,
reset test and flow, the model and logic faults, the datasheet, and the low-gain step that the
specification leaves to later work. Three figures are open on this design. The detector offset
still averages about 1 mV, the gain with the LO running has under 1 dB of margin and has not been
run on the extracted core, and the crossings have not been run again since the core was drawn.
See doc/design_review.rst for the review findings and doc/failures.rst for the design failures
met so far.

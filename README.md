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

Every figure below is from the schematic (no block is drawn yet), simulated with the kit's
models through `signoff sim signoff/bronc.toml BENCH --corner CORNER`. The calibration
bench runs the whole circuit with the controller in Icarus through d_cosim.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| NF at 2.44 GHz (dB) | at most 4.5 (3.0 stretch at tt) | 2.04 | 2.51 | 1.65 | 1.66 | rf |
| Worst S11, 2.40 to 2.48 GHz (dB) | at most -8 (-10 stretch) | -21.0 | -21.4 | -18.5 | -23.7 | rf |
| Least Rollett K, 0.5 to 10 GHz | at least 1 | 8.75 | 10.1 | 11.2 | 8.10 | rf |
| Trim code from AC gains | | 7 | 4 | 4 | 12 | rf |
| Gain at 2.44 GHz after calibration (dB) | at least 20 | 22.84 | 21.65 | 22.82 | 23.68 | calibration |
| Band-edge difference (dB) | at most 1.5 | 0.04 | 0.18 | 0.10 | 0.11 | calibration |
| Calibration time (us) | at most 2 | 1.63 | 1.63 | 1.63 | 1.63 | calibration |
| Calibration done, detector off | 1 | 1 | 1 | 1 | 1 | calibration |
| Receive power (mW) | at most 8 at tt | 2.20 | 1.95 | 1.87 | 2.55 | calibration |
| Code chosen by the loop | | 7 | 4 | 3 | 12 | calibration |
| Peak of TANK under the loopback tone (V) | 1.6 (kit rating, R4) | 1.46 | 1.31 | 1.34 | 1.61 (not met) | calibration |
| Peak of the off bank switches (V) | 1.6 (kit rating, R4) | 0.79 | 0.71 | 0.74 | 0.87 | calibration |

The rf bench's NF, S11 and K are the worst of the trim code and its two neighbours. The rf
columns come from one run of the rf bench at each corner, and the calibration columns from
one run of the calibration bench at each corner, each in its own folder with
`signoff sim ... --corner CORNER --out FOLDER`. At ss_cold the loop chose code 3, one below the rf
bench's code from AC gains, and meets the band-edge row there. The TANK peak at ff_cold exceeds the kit's
1.6 V by 11 mV and stands in signoff/pending. One calibration run took about 7.5 minutes of wall time on one core, with
five other simulations running beside it.

The NF contributions at tt are 0.05 dB for the bias resistor Rb, 0.64 dB for Lg and 0.60 dB for
M1 (rf bench).

## Design

| Block | File | Ports |
|---|---|---|
| Core | spice/lna_core.spice | G S TANK VG2 B0 to B3 BH B0N to B3N BHN VDD VSS |
| Bias | spice/bias.spice | IREF IN G VG2 VDD VSS |
| Detector | spice/detector.spice | TANK DET_EN DET_RST SMP_A SMP_B VA VB VDD VSS |
| Comparator | spice/comparator.spice | INP INN CLK OUT VDD VSS |
| Top level | spice/bronc.spice | RFIN TANK IREF B0 to B3 BH DET_EN DET_RST SMP_A SMP_B COMP_CLK COMP_OUT VDD VDD_DET VSS |
| Controller | rtl/cal_ctrl.sv | clk rst_n comp_out bank[3:0] bank_half det_en det_rst smp_a smp_b comp_clk tone_req tone_hi cal_done |

The core was sized with the look-up-table explorer (`make explore`). It chose W1 = 232 um at
VGS1 = 0.5 V, VDS1 = 0.45 V with the cascode gate at VDD, Qs = 2.75 (Cex 80 fF), 1.65 mA,
W2 = 19.3 um and Ld = 6.89 nH. The circuit uses M1 as 48 fingers of 5 um (240 um) and M2 as
4 fingers of 5 um, with 1.6 mA set by a replica of three M1 fingers. Lg and Ls moved from the
explorer's 7.05 nH and 0.565 nH to 8.15 nH and 0.85 nH, because ngspice put the input at
36 - j18 Ohm with the explorer's values (`make compare-explore` shows the same S11 offset). The
tank's fixed capacitor puts the nominal balance between codes 7 and 8.

The detector supply is a separate top-level port (VDD_DET), so that the calibration bench can
check that the detector draws under 1 uA once cal_done has risen.

## Commands

```
make          # controller image for d_cosim, device table at tt
make check    # pytest, then signoff run on every configuration in signoff/
```

Other targets are `make explore`, `make bench-explore` (point count and seconds on one core),
`make compare-explore` (the chosen point's predictions beside ngspice's) and
`make lut-ss_hot`, `lut-ss_cold`, `lut-ff_cold`.

The project needs `signoff`, the sign-off tool of this workplace, with ngspice 45 (d_cosim with
Icarus), iverilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS
from `signoff run` is signed off. SIGNOFF OPEN means that everything which failed is listed in
`signoff/pending`, which CI prints.

CI (`.ci/run`) installs the Python packages of requirements.txt, builds with `make`, and runs
`make check`. Every package named in the specification (numpy, scipy, scikit-rf, pytest) was
served by PyPI. One CI run on a clean clone with an empty HOME took 476 s
of wall time on 8 cores, and ended in SIGNOFF OPEN with only the rows of signoff/pending failing.

## Open items

`signoff/pending` lists what is not built or not met yet. The model, the controller's bench,
reset test and flow, the drawn core, the mismatch and crossing runs, the planted faults and the
datasheet are not built yet, nor is the low-gain step that the specification leaves to later
work. TANK peaks 11 mV above the kit's 1.6 V at ff_cold under the loopback tone. See doc/design_review.rst for the review findings and
doc/failures.rst for the design failures met so far.

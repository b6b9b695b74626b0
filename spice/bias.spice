* Bronc bias: replica mirror for M1, cascode gate and input DC block
.subckt bias IREF IN G VG2 VDD VSS
* constant share, two copies of IREF
XPD IREF IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1  ; long L for matching, 0.25 V overdrive at 20 uA
XPR1 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1  ; two copies, 40 uA that holds the cold corners' gain
XPR2 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* rising share, a beta multiplier
* Its NMOS pair runs in weak inversion, so the loop sets n*UT*ln(8) across XBR and the current
* rises with absolute temperature, about 1.6 times from -40 C to 105 C. That makes up for the
* mobility that M1 loses at hot, where the LO's worst phase also costs the most.
XBP1 PG PG VDD VDD sg13_lv_pmos w=16u l=4u ng=1  ; long L for matching and output resistance, the loop still moves 9% from 1.08 to 1.32 V
XBP2 NG PG VDD VDD sg13_lv_pmos w=16u l=4u ng=1  ; as XBP1, 1:1 into XBN1
XBN1 NG NG VSS VSS sg13_lv_nmos w=20u l=1u ng=1  ; about 1 uA per square, weak inversion at 23 uA
XBN2A PG NG NR VSS sg13_lv_nmos w=20u l=1u ng=1  ; eight copies of XBN1, so ln(8) sets the voltage across XBR
XBN2B PG NG NR VSS sg13_lv_nmos w=20u l=1u ng=1
XBN2C PG NG NR VSS sg13_lv_nmos w=20u l=1u ng=1
XBN2D PG NG NR VSS sg13_lv_nmos w=20u l=1u ng=1
XBN2E PG NG NR VSS sg13_lv_nmos w=20u l=1u ng=1
XBN2F PG NG NR VSS sg13_lv_nmos w=20u l=1u ng=1
XBN2G PG NG NR VSS sg13_lv_nmos w=20u l=1u ng=1
XBN2H PG NG NR VSS sg13_lv_nmos w=20u l=1u ng=1
XBR NR VSS VSS rppd w=1u l=14.4u  ; about 3.7 kOhm, 23 uA in the loop at 27 C
XPB1 REP PG VDD VDD sg13_lv_pmos w=16u l=4u ng=1  ; four copies of the loop, 92 uA at 27 C
XPB2 REP PG VDD VDD sg13_lv_pmos w=16u l=4u ng=1
XPB3 REP PG VDD VDD sg13_lv_pmos w=16u l=4u ng=1
XPB4 REP PG VDD VDD sg13_lv_pmos w=16u l=4u ng=1

* start-up
* The loop also rests with no current. XS1 holds SU high until XS2 carries more than XS1 can
* source, and while SU is high XS3 pulls current from PG into NG.
XS1 SU VSS VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1  ; weak pull-up, 3.6 uA at tt once the loop runs
XS2 SU NG VSS VSS sg13_lv_nmos w=20u l=1u ng=1  ; a copy of XBN1, it outruns XS1 at a sixth of the loop's current
XS3 PG SU NG VSS sg13_lv_nmos w=4u l=0.5u ng=1  ; up to 8 uA into NG in the ramp, loop up in 0.33 us at ss_cold against 1 us without it

* M1 and M2 replica, ratio 16
XM2R REP VG2 DR VSS sg13_lv_nmos w=2.5u l=0.13u ng=1  ; 1/16 of M2, holds the replica drain near M1's
XM1R DR REP VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3  ; three of M1's 48 fingers, 130 uA sets 2.2 mA in the core at tt
XCR REP VSS cap_cmim w=36u l=36u  ; 2 pF, grounds the replica gate so only the feed resistor's noise reaches G

* M1 gate feed
XRB REP G VSS rppd w=0.5u l=48u  ; about 25 kOhm, its noise adds about 0.05 dB at tt
XCB IN G cap_cmim w=45u l=45u  ; 3 pF DC block, 22 Ohm at 2.44 GHz taken into Lg

* cascode gate
XRG1 VDD VG2 VSS rppd w=1u l=7.7u  ; 2 kOhm filter, no DC current, so VG2 sits at VDD
XCG VG2 VSS cap_cmim w=36u l=36u  ; 2 pF, 33 Ohm at 2.44 GHz holds the cascode gate at AC ground
.ends bias

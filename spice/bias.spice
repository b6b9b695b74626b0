* Bronc bias: replica mirror for M1, cascode gate and input DC block
.subckt bias IREF IN G VG2 VDD VSS
* PMOS 1:8 mirror of IREF
XPD IREF IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1  ; long L for matching, 0.25 V overdrive at 20 uA
XP1 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1  ; eight copies of the diode give 160 uA
XP2 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP3 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP4 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP5 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP6 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP7 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP8 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* supply tracking
* We take (VDD - VGS)/R off the replica's 160 uA (44 uA at 1.08 V and 105 C, 79 uA at
* 1.32 V and -40 C), because TANK swings about VDD and its peak under the loopback tone
* rises with the supply. This trims the gain spread over corners from 2.0 dB to 0.9 dB.
XRS VDD NS VSS rppd w=0.5u l=23u  ; about 12 kOhm, sets the slope of 85 uA/V
XNS NS NS VSS VSS sg13_lv_nmos w=8u l=2u ng=1  ; 16 um2 pair, 1% of the replica current per sigma
XNO REP NS VSS VSS sg13_lv_nmos w=8u l=2u ng=1  ; as XNS, saturated down to REP at 0.45 V

* M1 and M2 replica, ratio 16
XM2R REP VG2 DR VSS sg13_lv_nmos w=1.25u l=0.13u ng=1  ; 1/16 of M2, holds the replica drain near M1's
XM1R DR REP VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3  ; three of M1's 48 fingers, about 100 uA sets 1.7 mA in the core
XCR REP VSS cap_cmim w=36u l=36u  ; 2 pF, grounds the replica gate so only the feed resistor's noise reaches G

* M1 gate feed
XRB REP G VSS rppd w=0.5u l=48u  ; about 25 kOhm, its noise adds about 0.05 dB at tt
XCB IN G cap_cmim w=45u l=45u  ; 3 pF DC block, 22 Ohm at 2.44 GHz taken into Lg

* cascode gate
XRG1 VDD VG2 VSS rppd w=1u l=7.7u  ; 2 kOhm filter, no DC current, so VG2 sits at VDD
XCG VG2 VSS cap_cmim w=36u l=36u  ; 2 pF, 33 Ohm at 2.44 GHz holds the cascode gate at AC ground
.ends bias

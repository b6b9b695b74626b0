* Bronc bias: replica mirror for M1, cascode gate and input DC block
.subckt bias IREF IN G VG2 VDD VSS
* PMOS 1:5 mirror of IREF
XPD IREF IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1  ; long L for matching, 0.25 V overdrive at 20 uA
XP1 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1  ; five copies of the diode give 100 uA
XP2 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP3 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP4 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1
XP5 REP IREF VDD VDD sg13_lv_pmos w=4u l=1u ng=1

* replica of three M1 fingers with M2 scaled alike, ratio 16
XM2R REP VG2 DR VSS sg13_lv_nmos w=1.25u l=0.13u ng=1  ; M2 scaled by 1/16 with the current, holds the replica drain near M1's
XM1R DR REP VSS VSS sg13_lv_nmos w=15u l=0.13u ng=3  ; three of M1's 48 fingers, 100 uA sets 1.6 mA in the core
XCR REP VSS cap_cmim w=36u l=36u  ; 2 pF, grounds the replica gate so only the feed resistor's noise reaches G

* feed to the gate of M1
XRB REP G VSS rppd w=0.5u l=48u  ; about 25 kOhm, its noise adds about 0.05 dB at tt
XCB IN G cap_cmim w=45u l=45u  ; 3 pF DC block, 22 Ohm at 2.44 GHz taken into Lg

* cascode gate
XRG1 VDD VG2 VSS rppd w=1u l=7.7u  ; 2 kOhm, no DC current: VG2 is VDD, as the explorer assumes, filtered
XCG VG2 VSS cap_cmim w=36u l=36u  ; 2 pF, 33 Ohm at 2.44 GHz holds the cascode gate at AC ground
.ends bias

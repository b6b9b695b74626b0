* The cells of bench rf
* lna_core
.subckt lna_core G S TANK VG2 B0 B1 B2 B3 BH MID0 MID1 MID2 MID3 MIDH VSS
.ends

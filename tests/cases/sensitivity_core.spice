* core with M1, M2 and Cex
.subckt lna_core G S TANK VG2 VSS
XM1 D1 G S VSS sg13_lv_nmos w=240u l=0.13u ng=48  ; 48 fingers of 5 um
XM2 TANK VG2 D1 VSS sg13_lv_nmos w=20u l=0.13u ng=4
XCEX G S cap_cmim w=7.3u l=7.3u
.ends lna_core

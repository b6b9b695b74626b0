* A top level over a core with a fingered device, a kit cell and a passive
.subckt top RFIN TANK VDD VSS
XCORE G S TANK VSS core
XBUF BI B VDD VSS kitbuf
XR RFIN G rppd w=0.5u l=10u
XW TANK VSS cparasitic c=2f
.ends top
.subckt core G S TANK VSS
X0 d1 G S VSS sg13_lv_nmos w=5u l=0.13u
X1 S G d1 VSS
+ sg13_lv_nmos w=5u l=0.13u
X2 TANK VDD d1 VSS sg13_lv_nmos w=5u l=0.13u  ; VDD is no port, so a node of its own
X3 TANK d1 cap_cmim w=7u l=7u
.ends core
.subckt kitbuf X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u m=1
XP0 net1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u m=1
.ends

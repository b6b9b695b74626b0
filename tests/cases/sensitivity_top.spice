* top level with the drawn gate resistor
.subckt bronc RFIN TANK IREF VDD VSS
.param lg=8.15n ls=0.85n rgate=3
LG RFIN IN {lg}
LS S VSS {ls}
XBIAS IREF IN GF VG2 VDD VSS bias
XRGATE GF G Rparasitic r={rgate}
XCORE G S TANK VG2 VSS lna_core
.ends bronc

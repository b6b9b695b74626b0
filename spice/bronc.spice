* Bronc top level: lumped inductors, control buffers and the five leaf blocks
.subckt bronc RFIN TANK IREF B0 B1 B2 B3 BH DET_EN DET_RST SMP_A SMP_B COMP_CLK COMP_OUT GAIN_LOW VDD VDD_DET VSS
.param lg=7.2n ls=0.91n ld=6.89n  ; Ls as the explorer matched it to the drawn core; Lg 0.83 nH under its 8.03 nH, which takes in the low-gain step's switch at IN
.param rgate=2.3  ; drawn gate and Cex connection resistance as the port sees it past Cex and the G wiring, at tt
* w0 = 2 pi 2.44 GHz = 15.331e9 rad/s
* inductors, series R for Q 15 (Lg) and 10 (Ls, Ld) at 2.44 GHz
LG RFIN LGR {lg}
RLG LGR IN {15.331e9*lg/15}
LS S LSR {ls}
RLS LSR VSS {15.331e9*ls/10}
LD VDDL LDR {ld}
RLD LDR TANK {15.331e9*ld/10}

* tank feed
* The feed drops TANK's DC level by about 0.1 V at 2.2 mA, so that the swing under the
* loopback tone stays under 1.6 V at 1.32 V with the current the hot corners need.
XRFD VDD VDDL VSS rppd w=20u l=3u  ; about 42 Ohm at tt, wide for the 3 mA it carries at hot
XCFD1 VDDL VSS cap_cmim w=80u l=80u  ; two 9.6 pF, 3.4 Ohm at 2.44 GHz, about 0.2 dB of the tank's Q lost in the feed
XCFD2 VDDL VSS cap_cmim w=80u l=80u

* leaf blocks
XBIAS IREF IN GF VG2 VDD VSS bias
XRGATE GF G Rparasitic r={rgate}
XRWIN IN INS Rparasitic r=0.78  ; drawn IN shunt path to VSS, mostly XSA's contacts and strips, at tt
XRWRF RFIN RFINS Rparasitic r=1.2  ; drawn pad shunt path to VSS, at tt
XCORE G S TANK VG2 B0I B1I B2I B3I BHI MID0 MID1 MID2 MID3 MIDH RFINS INS GLS VSS lna_core
XBANK B0N B1N B2N B3N BHN MID0 MID1 MID2 MID3 MIDH VSS bank_bias
XDET TANK DET_ENI DET_RSTI SMP_AI SMP_BI VA VB VDD_DET VSS detector
XCMP VA VB COMP_CLKI DET_ENI CMP_OUT VDD VSS comparator  ; preamplifier enabled with the detector

* bank drivers, slow kit cells so their edges carry little at 2.44 GHz
XBB0 B0I B0 VDD VSS sg13g2_buf_1
XBB1 B1I B1 VDD VSS sg13g2_buf_1
XBB2 B2I B2 VDD VSS sg13g2_buf_1
XBB3 B3I B3 VDD VSS sg13g2_buf_1
XBBH BHI BH VDD VSS sg13g2_buf_1
XIB0 B0N B0I VDD VSS sg13g2_inv_1
XIB1 B1N B1I VDD VSS sg13g2_inv_1
XIB2 B2N B2I VDD VSS sg13g2_inv_1
XIB3 B3N B3I VDD VSS sg13g2_inv_1
XIBH BHN BHI VDD VSS sg13g2_inv_1

* detector and comparator controls
XBEN DET_ENI DET_EN VDD VSS sg13g2_buf_1
XBRS DET_RSTI DET_RST VDD VSS sg13g2_buf_1
XBSA SMP_AI SMP_A VDD VSS sg13g2_buf_1
XBSB SMP_BI SMP_B VDD VSS sg13g2_buf_1
XBCK COMP_CLKI COMP_CLK VDD VSS sg13g2_buf_2
XBCO COMP_OUT CMP_OUT VDD VSS sg13g2_buf_1

* gain step
* With a 100 ps step on the switches' gates, the high-to-low change kicked IN and the gate, and
* at the high-gain rated input the detector's follower overshot 1.6 V by 7 mV. The RC turns the
* switches over tens of ns instead.
XBGL GLI GAIN_LOW VDD VSS sg13g2_buf_1  ; the core's step switches, high in low gain
XRGL GLI GLS VSS rppd w=0.5u l=40u  ; about 20 kOhm at tt, with XCGL about 12 ns
XCGL GLS VSS cap_cmim w=20u l=20u  ; 0.6 pF

* wire loads outside the core
XWT TANK VSS cparasitic c=20f  ; TANK bus from the core to the detector tap and the mixer
XWI IN VSS cparasitic c=10f  ; pad side of the DC block
XWA VA VSS cparasitic c=5f
XWB VB VSS cparasitic c=5f
.ends bronc

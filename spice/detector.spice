* Peak detector with two held samples for the calibration loop
.subckt detector TANK DET_EN DET_RST SMP_A SMP_B VA VB VDD VSS

* enable
XIEN_N ENB DET_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u   ; small inverter, drives only the five tie gates
XIEN_P ENB DET_EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* reference current, about 5 uA
XPD PG PG VDD VDD sg13_lv_pmos w=2u l=1u                ; long, for mirror accuracy
XR1 PG NREF VSS rppd w=0.5u l=230u                       ; about 120 kOhm
XNEN NREF DET_EN VSS VSS sg13_lv_nmos w=1u l=0.13u       ; opens the reference when disabled
XPTIE PG DET_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u     ; turns every mirror off when disabled

* replica bias, VG = VREF + VGS so that the quiescent H equals VREF
XPMR VG PG VDD VDD sg13_lv_pmos w=2u l=1u               ; copy of the reference into the replica
XMR VG VG VREF VSS sg13_lv_nmos w=2u l=0.26u ng=2     ; two copies of XMF, at its quiescent current density
XRREF VREF VSS VSS rppd w=0.5u l=38u                   ; 20 kOhm, VREF near 0.1 V
XTVG VG ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; holds the follower off when disabled
XCVG VG VSS cap_cmim w=8.2u l=8.2u                     ; 100 fF, takes the RF left at the end of the XRB chain

* follower sink, half the reference
XPMS NSINK PG VDD VDD sg13_lv_pmos w=2u l=1u             ; copy of the reference, 5 uA into XNB
XNB NSINK NSINK VSS VSS sg13_lv_nmos w=2u l=1u           ; long diode, twice XMS, so the sink is half the reference
XMS H NSINK VSS VSS sg13_lv_nmos w=1u l=1u                ; 2.5 uA, droops the held level by about 2 mV/us
XTNB NSINK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; ties the sink off when disabled
XTH H ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u            ; empties H when disabled

* tap and follower
XCTAP DIN TANK cap_cmim w=11.55u l=11.55u              ; 200 fF, 25 times the input node's own load
XRB1 VG RB1 VSS rppd w=0.5u l=24u                      ; 50 kOhm in four pieces, 10 ns with the tap, settled before the first trial
XRB2 RB1 RB2 VSS rppd w=0.5u l=24u
XRB3 RB2 RB3 VSS rppd w=0.5u l=24u
XRB4 RB3 DIN VSS rppd w=0.5u l=24u
XMF VDD DIN H VSS sg13_lv_nmos w=1u l=0.26u            ; small gate load, still fills 1 pF within a cycle

* reset and sample switches
XSR H GR VSS VSS sg13_lv_nmos w=2u l=0.13u             ; under 0.5 kOhm, 1.2 pF emptied in a few ns
XSA H GA VA VSS sg13_lv_nmos w=4u l=0.13u ng=2         ; about 1 kOhm at H = 0.4 V and 1.08 V
XSB H GB VB VSS sg13_lv_nmos w=4u l=0.13u ng=2         ; equal to XSA
XCA VA VSS cap_cmim w=25.82u l=25.82u                  ; 1 pF
XCB VB VSS cap_cmim w=25.82u l=25.82u                  ; 1 pF
XTVA VA ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; ties VA off when disabled
XTVB VB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; ties VB off when disabled

* switch drivers
* Each switch gate rises slowly and falls fast. The controller moves SMP_A down and DET_RST
* and SMP_B up on the same edge, so the old switch opens before the new ones close. With
* 0.13 um pull-downs in the input inverters, the closing drivers' edges reached H during
* SMP_A's charge step and made CA's step 0.4 mV larger than CB's.
XIRS_N NR DET_RST VSS VSS sg13_lv_nmos w=0.5u l=1u        ; long, holds the closing edges back
XIRS_P NR DET_RST VDD VDD sg13_lv_pmos w=1u l=0.13u
XDRS_N GR NR VSS VSS sg13_lv_nmos w=1u l=0.13u          ; fast fall
XDRS_P GR NR VDD VDD sg13_lv_pmos w=0.15u l=1.5u        ; slow rise, about 1 ns
XISA_N NA SMP_A VSS VSS sg13_lv_nmos w=0.5u l=1u        ; long, holds the closing edges back
XISA_P NA SMP_A VDD VDD sg13_lv_pmos w=1u l=0.13u
XDSA_N GA NA VSS VSS sg13_lv_nmos w=1u l=0.13u          ; fast fall
XDSA_P GA NA VDD VDD sg13_lv_pmos w=0.15u l=1.5u        ; slow rise, about 1 ns
XISB_N NB SMP_B VSS VSS sg13_lv_nmos w=0.5u l=1u        ; long, holds the closing edges back
XISB_P NB SMP_B VDD VDD sg13_lv_pmos w=1u l=0.13u
XDSB_N GB NB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; fast fall
XDSB_P GB NB VDD VDD sg13_lv_pmos w=0.15u l=1.5u        ; slow rise, about 1 ns

* wire loads
XWTANK TANK VSS cparasitic c=2f
XWDIN DIN VSS cparasitic c=1f
XWH H VSS cparasitic c=3f
XWVA VA VSS cparasitic c=5f
XWVB VB VSS cparasitic c=5f
.ends

* StrongARM comparator with a PMOS input pair and an SR output latch
.subckt comparator INP INN CLK OUT VDD VSS

* clock
XICK_N CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XICK_P CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u

* tail and input pair
XTAIL TAIL CKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2    ; on while CLK is high, off and leak-free while low
XIP P1 INP TAIL TAIL sg13_lv_pmos w=8u l=0.4u ng=4       ; W L 3.2 um2, 1.7 mV pair sigma
XIN P2 INN TAIL TAIL sg13_lv_pmos w=8u l=0.4u ng=4       ; equal to XIP

* regenerative latch
XLP1 X1 X2 P1 VDD sg13_lv_pmos w=2u l=0.13u
XLP2 X2 X1 P2 VDD sg13_lv_pmos w=2u l=0.13u
XLN1 X1 X2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XLN2 X2 X1 VSS VSS sg13_lv_nmos w=1u l=0.13u

* precharge to VSS while CLK is low
XRX1 X1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRX2 X2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRP1 P1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRP2 P2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* SR latch, holds while X1 and X2 are both low
XNQB_N1 QB X2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNQB_N2 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNQB_P1 NQB X2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNQB_P2 QB Q NQB VDD sg13_lv_pmos w=2u l=0.13u
XNQ_N1 Q X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNQ_N2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XNQ_P1 NQ X1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XNQ_P2 Q QB NQ VDD sg13_lv_pmos w=2u l=0.13u

* output
XOUT_N OUT QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XOUT_P OUT QB VDD VDD sg13_lv_pmos w=2u l=0.13u
XDUM_N QD Q VSS VSS sg13_lv_nmos w=1u l=0.13u          ; loads Q as OUT's inverter loads QB
XDUM_P QD Q VDD VDD sg13_lv_pmos w=2u l=0.13u

* wire loads
XWX1 X1 VSS cparasitic c=1f
XWX2 X2 VSS cparasitic c=1f
XWOUT OUT VSS cparasitic c=5f
.ends

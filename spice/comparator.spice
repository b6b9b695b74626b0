* StrongARM comparator with a PMOS input pair and an SR output latch
.subckt comparator INP INN CLK OUT VDD VSS

* clock
XICK_N CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u        ; clock inverter for the tail and four reset gates
XICK_P CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u        ; twice the NMOS for equal edges

* tail and input pair
XTAIL TAIL CKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2    ; on while CLK is high, off while low; resolves 1 mV in 1.5 ns at ss_cold
XIP P1 INP TAIL TAIL sg13_lv_pmos w=8u l=0.4u ng=4       ; W L 3.2 um2, 1.7 mV pair sigma
XIN P2 INN TAIL TAIL sg13_lv_pmos w=8u l=0.4u ng=4       ; equal to XIP

* regenerative latch
XLP1 X1 X2 P1 VDD sg13_lv_pmos w=2u l=0.13u              ; twice the NMOS, so the pair regenerates evenly
XLP2 X2 X1 P2 VDD sg13_lv_pmos w=2u l=0.13u
XLN1 X1 X2 VSS VSS sg13_lv_nmos w=1u l=0.13u             ; small, to keep X1 and X2 light for the input pair
XLN2 X2 X1 VSS VSS sg13_lv_nmos w=1u l=0.13u

* precharge to VSS while CLK is low
XRX1 X1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; smallest switches: the low phase is 50 ns, their load is what counts
XRX2 X2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRP1 P1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRP2 P2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* buffers: X1 and X2 see the same load whatever the SR latch holds, since both inverters sit
* with their outputs high while CLK is low. Without them the latch's state-dependent gate load
* made a toggling offset above 1 mV (doc/failures.rst).
XBX1_N Y1 X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; smallest inverter, the only load on X1 besides the latch
XBX1_P Y1 X1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XBX2_N Y2 X2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBX2_P Y2 X2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* NAND SR latch, holds while Y1 and Y2 are both high; Y2 falls when INP > INN and sets QB
XQ_P1 Q Y1 VDD VDD sg13_lv_pmos w=1u l=0.13u             ; 1 um NAND devices: the latch drives one inverter within 25 ns
XQ_P2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XQ_N1 Q Y1 NQ VSS sg13_lv_nmos w=1u l=0.13u
XQ_N2 NQ QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XQB_P1 QB Y2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XQB_P2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
XQB_N1 QB Y2 NQB VSS sg13_lv_nmos w=1u l=0.13u
XQB_N2 NQB Q VSS VSS sg13_lv_nmos w=1u l=0.13u

* output: OUT is the inverse of Q, which is low when INP > INN
XOUT_N OUT Q VSS VSS sg13_lv_nmos w=1u l=0.13u           ; drives the kit buffer to COMP_OUT and 5 fF of wire
XOUT_P OUT Q VDD VDD sg13_lv_pmos w=2u l=0.13u           ; twice the NMOS for equal edges
XDUM_N QD QB VSS VSS sg13_lv_nmos w=1u l=0.13u          ; loads QB as the output inverter loads Q
XDUM_P QD QB VDD VDD sg13_lv_pmos w=2u l=0.13u

* wire loads
XWX1 X1 VSS cparasitic c=1f
XWX2 X2 VSS cparasitic c=1f
XWOUT OUT VSS cparasitic c=5f
.ends

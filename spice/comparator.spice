* Comparator: two-stage PMOS preamplifier and a StrongARM latch with an SR output latch
.subckt comparator INP INN CLK EN OUT VDD VSS

* preamplifier reference
XPB PB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2              ; same device as the tails, so each tail copies the reference 1:1
XRREF PB NREF VSS rppd w=0.5u l=330u                       ; 170 kOhm, so every load's drop tracks the reference
XNEN NREF EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XPTIE PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u            ; turns both tails off while EN is low

* first stage
* The input pair sets the offset, so each device gets 20 um2 for 0.7 mV across the pair. Weak
* inversion keeps VSG near 0.44 V at ss_cold and leaves the tail 0.19 V at 0.45 V of input.
XT1 S1 PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XA1P A1N INP S1 S1 sg13_lv_pmos w=40u l=0.5u ng=8
XA1N A1P INN S1 S1 sg13_lv_pmos w=40u l=0.5u ng=8
XRA1P A1P VSS VSS rppd w=0.5u l=170u                       ; 88 kOhm, drains 0.3 V under the sources at 0.2 V of input
XRA1N A1N VSS VSS rppd w=0.5u l=170u

* second stage
XT2 S2 PB VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XA2P A2N A1P S2 S2 sg13_lv_pmos w=10u l=0.5u ng=2          ; 5 um2, 1.4 mV pair sigma, 0.35 mV at the input
XA2N A2P A1N S2 S2 sg13_lv_pmos w=10u l=0.5u ng=2
XRA2P A2P VSS VSS rppd w=0.5u l=170u                       ; latch input near 0.2 V at every corner, where the PMOS StrongARM resolves fast
XRA2N A2N VSS VSS rppd w=0.5u l=170u

* clock
XICK_N CKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XICK_P CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u

* latch tail and input pair
XTAIL TAIL CKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
XIP P1 A2P TAIL TAIL sg13_lv_pmos w=8u l=0.4u ng=4       ; its offset is divided by the preamplifier's gain of 12 or more
XIN P2 A2N TAIL TAIL sg13_lv_pmos w=8u l=0.4u ng=4

* regenerative latch
XLP1 X1 X2 P1 VDD sg13_lv_pmos w=2u l=0.13u
XLP2 X2 X1 P2 VDD sg13_lv_pmos w=2u l=0.13u
XLN1 X1 X2 VSS VSS sg13_lv_nmos w=1u l=0.13u             ; small, keeps X1 and X2 light for the input pair
XLN2 X2 X1 VSS VSS sg13_lv_nmos w=1u l=0.13u

* precharge while CLK is low
XRX1 X1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRX2 X2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRP1 P1 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRP2 P2 CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* latch buffers
* X1 and X2 drive the SR latch through inverters, so they see the same load whatever the
* SR latch holds. Without them the latch's gate load gave an offset that toggled.
XBX1_N Y1 X1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; smallest inverter, the only load on X1 besides the latch
XBX1_P Y1 X1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XBX2_N Y2 X2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBX2_P Y2 X2 VDD VDD sg13_lv_pmos w=1u l=0.13u

* NAND SR latch
XQ_P1 Q Y1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XQ_P2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XQ_N1 Q Y1 NQ VSS sg13_lv_nmos w=1u l=0.13u
XQ_N2 NQ QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XQB_P1 QB Y2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XQB_P2 QB Q VDD VDD sg13_lv_pmos w=1u l=0.13u
XQB_N1 QB Y2 NQB VSS sg13_lv_nmos w=1u l=0.13u
XQB_N2 NQB Q VSS VSS sg13_lv_nmos w=1u l=0.13u

* output, high when INP > INN
XOUT_N OUT Q VSS VSS sg13_lv_nmos w=1u l=0.13u
XOUT_P OUT Q VDD VDD sg13_lv_pmos w=2u l=0.13u
XDUM_N QD QB VSS VSS sg13_lv_nmos w=1u l=0.13u           ; loads QB as the output inverter loads Q
XDUM_P QD QB VDD VDD sg13_lv_pmos w=2u l=0.13u

* wire loads
XWA1P A1P VSS cparasitic c=2f
XWA1N A1N VSS cparasitic c=2f
XWA2P A2P VSS cparasitic c=2f
XWA2N A2N VSS cparasitic c=2f
XWX1 X1 VSS cparasitic c=1f
XWX2 X2 VSS cparasitic c=1f
XWOUT OUT VSS cparasitic c=5f
.ends

* Bronc core: cascode pair, Cex, the tank's capacitor bank and the low-gain step
.subckt lna_core G S TANK VG2 B0 B1 B2 B3 BH MID0 MID1 MID2 MID3 MIDH RFIN IN GL VSS
* cascode pair
XM1 D1 G S VSS sg13_lv_nmos w=240u l=0.13u ng=48  ; 5 um fingers as in the tables, kept by the explorer's rule, 2.2 mA at tt from the replica
XM2 TANK VG2 D1 VSS sg13_lv_nmos w=40u l=0.13u ng=8  ; at 20 um its VGS left M1 only 0.13 to 0.2 V at 1.08 V, and the gain fell above 2.4 mA
XCEX G S cap_cmim w=7.3u l=7.3u  ; 81 fF, Qs 2.6 with M1's gate-source capacitance

* fixed tank capacitance
XCF TANK VSS cap_cmim w=14.3u l=14.3u  ; 0.31 pF, rest of the tank, centred on the extracted core (layout/lna_core.py XCF_SIDE)

* bank bit 0
XC0 TANK D0 cap_cmim w=3.35u l=3.35u  ; unit cap, about 12 fF switched step at tt
XS0 D0 B0 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1  ; 124 Ohm on, unit Q near 38
XI0 D0 MID0 VSS rppd w=0.5u l=40u  ; 20 kOhm at tt hides the divider's 18 fF, equal off load on every unit

* bank bit 1, two units
XC1A TANK D1A cap_cmim w=3.35u l=3.35u
XS1A D1A B1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI1A D1A MID1 VSS rppd w=0.5u l=40u
XC1B TANK D1B cap_cmim w=3.35u l=3.35u
XS1B D1B B1 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI1B D1B MID1 VSS rppd w=0.5u l=40u

* bank bit 2, four units
XC2A TANK D2A cap_cmim w=3.35u l=3.35u
XS2A D2A B2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI2A D2A MID2 VSS rppd w=0.5u l=40u
XC2B TANK D2B cap_cmim w=3.35u l=3.35u
XS2B D2B B2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI2B D2B MID2 VSS rppd w=0.5u l=40u
XC2C TANK D2C cap_cmim w=3.35u l=3.35u
XS2C D2C B2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI2C D2C MID2 VSS rppd w=0.5u l=40u
XC2D TANK D2D cap_cmim w=3.35u l=3.35u
XS2D D2D B2 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI2D D2D MID2 VSS rppd w=0.5u l=40u

* bank bit 3, eight units
XC3A TANK D3A cap_cmim w=3.35u l=3.35u
XS3A D3A B3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI3A D3A MID3 VSS rppd w=0.5u l=40u
XC3B TANK D3B cap_cmim w=3.35u l=3.35u
XS3B D3B B3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI3B D3B MID3 VSS rppd w=0.5u l=40u
XC3C TANK D3C cap_cmim w=3.35u l=3.35u
XS3C D3C B3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI3C D3C MID3 VSS rppd w=0.5u l=40u
XC3D TANK D3D cap_cmim w=3.35u l=3.35u
XS3D D3D B3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI3D D3D MID3 VSS rppd w=0.5u l=40u
XC3E TANK D3E cap_cmim w=3.35u l=3.35u
XS3E D3E B3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI3E D3E MID3 VSS rppd w=0.5u l=40u
XC3F TANK D3F cap_cmim w=3.35u l=3.35u
XS3F D3F B3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI3F D3F MID3 VSS rppd w=0.5u l=40u
XC3G TANK D3G cap_cmim w=3.35u l=3.35u
XS3G D3G B3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI3G D3G MID3 VSS rppd w=0.5u l=40u
XC3H TANK D3H cap_cmim w=3.35u l=3.35u
XS3H D3H B3 VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XI3H D3H MID3 VSS rppd w=0.5u l=40u

* half-LSB rounding unit
XCH TANK DH cap_cmim w=2.37u l=2.37u  ; half-area unit with a half-width switch, half the step
XSH DH BH VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XIH DH MIDH VSS rppd w=0.5u l=26.67u b=2  ; twice the unit's isolation (three 26.67 um stripes) for half its capacitance

* low-gain step, on while GL is high
* XSA and XRA short IN, so the DC block and the gate see a few Ohm in place of the 50 Ohm
* source, and less than a tenth of the input current reaches M1's gate: the gate's swing and
* the gain fall about 24 dB together. IN then looks like Lg alone from the pad, so XSR and XRR
* take over the match at RFIN.
XSA NA GA VSS VSS sg13_lv_nmos w=80u l=0.13u ng=16  ; 5 um fingers as M1, 7.8 Ohm on at tt, its 80 fF off at IN is taken into Lg
XRA IN NA VSS rppd w=20u l=0.5u  ; 10 Ohm, with XSA sets the step, and less of it moves with the switch's corner
XRGA GL GA VSS rppd w=0.5u l=15u  ; about 7.8 kOhm, the off gate follows IN so its overlap loads IN less
XSR NR GR VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8  ; about 16 Ohm on at tt, off it is 40 fF at the 50 Ohm pad
XRR RFIN NR VSS rppd w=10u l=1u  ; 33 Ohm, with XSR about 50 Ohm at the pad; 90 Ohm beside Lg's reactance left S11 at -10 dB at ss_hot
XRGR GL GR VSS rppd w=0.5u l=15u  ; as XRGA, a gate of its own so RFIN and IN do not couple through the gates
.ends lna_core

* Passive mixer switch quad, the LNA's bench load
.subckt mixer_quad RF LOP LON IFP IFN VSS
* RF coupling
XCC RF RFC cap_cmim w=25.8u l=25.8u  ; 1 pF, 65 Ohm at 2.44 GHz against the 2 kOhm ends

* switches, LOP pair held on
XM1 RFC LOP IFP VSS sg13_lv_nmos w=10u l=0.13u ng=2  ; about 60 Ohm on, small beside 2 kOhm
XM2 RFC LON IFN VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM3 VSS LON IFP VSS sg13_lv_nmos w=10u l=0.13u ng=2
XM4 VSS LOP IFN VSS sg13_lv_nmos w=10u l=0.13u ng=2

* IF ends
XRP IFP VSS VSS rppd w=1u l=7.5u  ; 2 kOhm
XRN IFN VSS VSS rppd w=1u l=7.5u
.ends mixer_quad

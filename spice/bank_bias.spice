* Bronc bank bias: dividers that hold the off switch drains near VDD/2
.subckt bank_bias B0N B1N B2N B3N BHN MID0 MID1 MID2 MID3 MIDH VSS
* one divider a bit
XRA0 B0N MID0 VSS rppd w=0.5u l=190u  ; 122 kOhm pair, 5 uA while the bit is off
XRB0 MID0 VSS VSS rppd w=0.5u l=190u
XRA1 B1N MID1 VSS rppd w=0.5u l=190u
XRB1 MID1 VSS VSS rppd w=0.5u l=190u
XRA2 B2N MID2 VSS rppd w=0.5u l=190u
XRB2 MID2 VSS VSS rppd w=0.5u l=190u
XRA3 B3N MID3 VSS rppd w=0.5u l=190u
XRB3 MID3 VSS VSS rppd w=0.5u l=190u
XRAH BHN MIDH VSS rppd w=0.5u l=190u
XRBH MIDH VSS VSS rppd w=0.5u l=190u
.ends bank_bias

* stage whose cross tail branches below its top device
.subckt kobclk_stage inp inn outp outn vcm vtail vbn2 vcas vb vdd vss
XM0 vdd gap outp vdd sg13_lv_pmos w=2e-06 l=1.8e-07
+ ad=3.8e-13 as=4.22857e-13 m=20
XM1 outn vb gan outn sg13_lv_pmos w=2e-06 l=1.3e-07 m=24
XM2 outp gn tail vss sg13_lv_nmos w=2e-06 l=1.3e-07 m=20
XM3 vdd gan outn vdd sg13_lv_pmos w=2e-06 l=1.8e-07 m=20
XM4 a_410_2214# vcas gap vss sg13_lv_nmos w=2e-06 l=1.3e-07 m=8
XM5 gan vcas csn vss sg13_lv_nmos w=2e-06 l=1.3e-07 m=8
XM6 tail gp outn vss sg13_lv_nmos w=2e-06 l=1.3e-07 m=20
XM7 vss vtail tail vss sg13_lv_nmos w=8e-06 l=1.04e-06 m=44
XM8 outp vb gap outp sg13_lv_pmos w=2e-06 l=1.3e-07 m=24
XM9 a_n1596_798# vbn2 a_n3432_798# vss sg13_lv_nmos w=7e-06 l=2.6e-07 m=12
XM10 vss vss vss vss sg13_lv_nmos w=2e-06 l=1.3e-07 m=4
XM11 xs outn outp vss sg13_lv_nmos w=5e-06 l=1.3e-07 m=4
XM12 xs outp outn vss sg13_lv_nmos w=5e-06 l=1.3e-07 m=4
XM13 a_410_2214# vbn2 vss vss sg13_lv_nmos w=2e-06 l=2.6e-07 m=8
XM14 vss vbn2 csn vss sg13_lv_nmos w=2e-06 l=2.6e-07 m=8
XM15 vss vbn2 a_240_798# vss sg13_lv_nmos w=7e-06 l=2.6e-07 m=12
XM16 a_n3432_798# vbn2 xs vss sg13_lv_nmos w=7e-06 l=2.6e-07 m=12
XM17 a_n1596_798# vbn2 a_240_798# vss sg13_lv_nmos w=7e-06 l=2.6e-07 m=12
XM18 a_n3432_798# vbn2 vss vss sg13_lv_nmos w=7e-06 l=2.6e-07 m=12
X46 gap vdd cap_cmim l=4u w=4u
X91 outp outn vss rppd l=7.6u w=0.5u
C0 outn outp 2f
C1 outp vss 5.5f
C2 gap outp 1e-15
C3 outp outp 3f
C4 a_240_798# vss 22.0554f $ **FLOATING
.ends

* reference repeater: four sg13_lv inverters tapered by 3, bench fixture
* Junction areas as the kit computes them for one finger, 0.34 um of diffusion each side
.subckt ref_inverter in out vdd vss wn=0.3u wp=0.6u
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
+ as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends

.subckt ref_chain in out vdd vss
xi1 in a1 vdd vss ref_inverter wn=0.3u wp=0.6u
xi2 a1 a2 vdd vss ref_inverter wn=0.9u wp=1.8u
xi3 a2 a3 vdd vss ref_inverter wn=2.7u wp=5.4u
xi4 a3 out vdd vss ref_inverter wn=8.1u wp=16.2u
.ends

.subckt kobclk_dac d0 d1 d2 d3 vbp vbpc vbn2 vdd vss
.pininfo d0:in d1:in d2:in d3:in vbp:in vbpc:in vbn2:out vdd:inout vss:inout
* base cell, always on
XMS0 s0 vbp vdd vdd sg13_lv_pmos w=3u l=1u ng=1 ; 3 units of 1 uA, gm/ID 11.5 at 1 A/m (sg13_lv_pmos l=1.0 table), as the core diode
XMC0 vbn2 vbpc s0 vdd sg13_lv_pmos w=3u l=0.5u ng=1 ; cascode
* bit 0
XMS1 s1 vbp vdd vdd sg13_lv_pmos w=3.5u l=1u ng=1 ; 3.5 units, the LSB
XMC1 c1 vbpc s1 vdd sg13_lv_pmos w=3.5u l=0.5u ng=1 ; cascode
XMW1 vbn2 db0 c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; on when d0 is high
XMU1 vss d0 c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; dump when d0 is low
XIP1 db0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN1 db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bit 1
XMS2 s2 vbp vdd vdd sg13_lv_pmos w=7u l=1u ng=2 ; 7 units
XMC2 c2 vbpc s2 vdd sg13_lv_pmos w=7u l=0.5u ng=2 ; cascode
XMW2 vbn2 db1 c2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMU2 vss d1 c2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIP2 db1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bit 2
XMS3 s3 vbp vdd vdd sg13_lv_pmos w=14u l=1u ng=4 ; 14 units
XMC3 c3 vbpc s3 vdd sg13_lv_pmos w=14u l=0.5u ng=4 ; cascode
XMW3 vbn2 db2 c3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XMU3 vss d2 c3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
XIP3 db2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* bit 3
XMS4 s4 vbp vdd vdd sg13_lv_pmos w=28u l=1u ng=8 ; 28 units
XMC4 c4 vbpc s4 vdd sg13_lv_pmos w=28u l=0.5u ng=8 ; cascode
XMW4 vbn2 db3 c4 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XMU4 vss d3 c4 vdd sg13_lv_pmos w=8u l=0.13u ng=2
XIP4 db3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XIN4 db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* I2 diode
XMD vbn2 vbn2 vss vss sg13_lv_nmos w=16u l=0.26u ng=8 ; same as every I2 sink, so 1:1
.ends

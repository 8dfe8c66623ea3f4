.subckt kobclk_dac d0 d1 d2 d3 vbp vbpc vbn2 vdd vss
.pininfo d0:in d1:in d2:in d3:in vbp:in vbpc:in vbn2:out vdd:inout vss:inout
* base cell, always on
XMS0 s0 vbp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ; 2.5 units of 1 uA, gm/ID 11.5 at 1 A/m (sg13_lv_pmos l=1.0 table), as the core diode
XMC0 vbn2 vbpc s0 vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 ; cascode, gm/ID 14.8 (sg13_lv_pmos l=0.5 table)
* bit 0
XMS1 s1 vbp vdd vdd sg13_lv_pmos w=2.5u l=1u ng=1 ; 2.5 units, the LSB
XMC1 c1 vbpc s1 vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 ; cascode, gm/ID 14.8 (sg13_lv_pmos l=0.5 table)
XMW1 vbn2 db0 c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; on when d0 is high, fully on so it drops a few mV
XMU1 vss d0 c1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; dump when d0 is low
XIP1 db0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum size
XIN1 db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum size
* bit 1
XMS2 s2 vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=2 ; 5 units
XMC2 c2 vbpc s2 vdd sg13_lv_pmos w=5u l=0.5u ng=2 ; cascode, 0.5 um for 0.1 V of VDS,sat
XMW2 vbn2 db1 c2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; steers the cell into the diode
XMU2 vss d1 c2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; dumps the cell to vss
XIP2 db1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum size
XIN2 db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum size
* bit 2
XMS3 s3 vbp vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ; 10 units
XMC3 c3 vbpc s3 vdd sg13_lv_pmos w=10u l=0.5u ng=4 ; cascode, 0.5 um for 0.1 V of VDS,sat
XMW3 vbn2 db2 c3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; steers the cell into the diode
XMU3 vss d2 c3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; dumps the cell to vss
XIP3 db2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum size
XIN3 db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum size
* bit 3
XMS4 s4 vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=8 ; 20 units
XMC4 c4 vbpc s4 vdd sg13_lv_pmos w=20u l=0.5u ng=8 ; cascode, 0.5 um for 0.1 V of VDS,sat
XMW4 vbn2 db3 c4 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; steers the cell into the diode
XMU4 vss d3 c4 vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; dumps the cell to vss
XIP4 db3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; static inverter, minimum size
XIN4 db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; static inverter, minimum size
* I2 diode
XMD vbn2 vbn2 vss vss sg13_lv_nmos w=16u l=0.26u ng=8 ; same as every I2 sink, so 1:1
.ends

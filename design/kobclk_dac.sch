v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kobclk_dac} -300 -540 0 0 0.5 0.5 {}
C {ipin.sym} 600 260 0 0 {name=p_d0 lab=d0}
C {ipin.sym} 1160 260 0 0 {name=p_d1 lab=d1}
C {ipin.sym} 1720 260 0 0 {name=p_d2 lab=d2}
C {ipin.sym} 2280 260 0 0 {name=p_d3 lab=d3}
C {ipin.sym} -300 -300 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -300 -260 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} 2880 320 0 0 {name=p_vbn2 lab=vbn2}
C {opin.sym} -300 -160 0 0 {name=p_vcas lab=vcas}
C {iopin.sym} -300 -400 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -300 -220 0 1 {name=p_vss lab=vss}

N -300 -400 0 -400 {lab=vdd}
N 0 -400 590 -400 {lab=vdd}
N 590 -400 1150 -400 {lab=vdd}
N 1150 -400 1710 -400 {lab=vdd}
N 1710 -400 2270 -400 {lab=vdd}

N 0 190 460 190 {lab=vbn2d}
N 460 190 1020 190 {lab=vbn2d}
N 1020 190 1580 190 {lab=vbn2d}
N 1580 190 2140 190 {lab=vbn2d}
N 2140 190 2540 190 {lab=vbn2d}
N 2540 190 2560 190 {lab=vbn2d}
N 2560 190 2620 190 {lab=vbn2d}
N 2620 190 2760 190 {lab=vbn2d}
C {lab_wire.sym} 2700 190 0 0 {name=l_vbn2d lab=vbn2d}

T {base cell} -60 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -320 0 0 {name=MS0
model=sg13_lv_pmos
spiceprefix=X
w=9u
l=1u
ng=2
m=1}
N 0 -320 0 -350 {lab=vdd}
N 0 -350 0 -400 {lab=vdd}
N -40 -320 -60 -320 {lab=vbp}
C {lab_pin.sym} -60 -320 0 0 {name=l_ms0_vbp lab=vbp}
T {9 units of 1 uA: fast enough at code 0
to charge vbn2 and pull vb down at power-up
gm/ID 11.5 at 1 A/m
(sg13_lv_pmos l=1.0 table)
as the core diode} 100 -355 0 0 0.2 0.2 {}
N 0 -290 0 -260 {lab=s0}
N 0 -260 0 -230 {lab=s0}
C {lab_pin.sym} 0 -260 0 0 {name=l_s0 lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=MC0
model=sg13_lv_pmos
spiceprefix=X
w=9u
l=0.5u
ng=2
m=1}
N -40 -200 -60 -200 {lab=vbpc}
C {lab_pin.sym} -60 -200 0 0 {name=l_mc0_vbpc lab=vbpc}
N 0 -200 90 -200 {lab=vdd}
C {lab_pin.sym} 90 -200 0 1 {name=l_mc0_vdd lab=vdd}
T {cascode, gm/ID 14.8
(sg13_lv_pmos l=0.5 table)} 140 -215 0 0 0.2 0.2 {}
N 0 -170 0 0 {lab=vcas}
N 0 0 0 90 {lab=vcas}
C {lab_wire.sym} 0 -100 0 0 {name=l_vcas lab=vcas}
N -120 0 0 0 {lab=vcas}
N -120 0 -120 30 {lab=vcas}
C {sg13g2_pr/cap_cmim.sym} -120 60 0 0 {name=CV
model=cap_cmim
spiceprefix=X
w=20u
l=20u
text_size_5=0}
N -120 90 -120 150 {lab=vbn2d}
N -120 150 0 150 {lab=vbn2d}
T {0.6 pF across Rv: vcas
follows the diode at power-up
and holds against the cascodes'
gate-drain coupling} -330 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 120 0 0 {name=RV
model=rppd
spiceprefix=X
w=0.5u
l=49u
b=0
body=vss
text_size_3=0}
N 0 150 0 190 {lab=vbn2d}
T {base current through Rv: vcas sits
a core-tracking drop (about 0.2 V)
above the diode's gate, which puts
the sinks at VDS,sat plus 50 mV
from code 0 to 15} 40 60 0 0 0.2 0.2 {}

T {bit 0} 520 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 -320 0 0 {name=MS1
model=sg13_lv_pmos
spiceprefix=X
w=4.8u
l=1u
ng=1
m=1}
N 590 -320 590 -350 {lab=vdd}
N 590 -350 590 -400 {lab=vdd}
N 550 -320 520 -320 {lab=vbp}
C {lab_pin.sym} 520 -320 0 0 {name=l_ms1_vbp lab=vbp}
T {4.8 units, the LSB} 685 -335 0 0 0.2 0.2 {}
N 590 -290 590 -260 {lab=s1}
N 590 -260 590 -230 {lab=s1}
C {lab_pin.sym} 590 -260 0 0 {name=l_s1 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 570 -200 0 0 {name=MC1
model=sg13_lv_pmos
spiceprefix=X
w=4.8u
l=0.5u
ng=1
m=1}
N 550 -200 520 -200 {lab=vbpc}
C {lab_pin.sym} 520 -200 0 0 {name=l_mc1_vbpc lab=vbpc}
N 590 -200 680 -200 {lab=vdd}
C {lab_pin.sym} 680 -200 0 1 {name=l_mc1_vdd lab=vdd}
T {cascode, gm/ID 14.8
(sg13_lv_pmos l=0.5 table)} 725 -215 0 0 0.2 0.2 {}
N 590 -170 590 -140 {lab=c1}
N 460 -140 590 -140 {lab=c1}
N 590 -140 720 -140 {lab=c1}
C {lab_wire.sym} 530 -140 0 0 {name=l_c1 lab=c1}
N 460 -140 460 -30 {lab=c1}
N 720 -140 720 -30 {lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 1 {name=MW1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 460 0 370 0 {lab=vdd}
C {lab_pin.sym} 370 0 0 0 {name=l_mw1_vdd lab=vdd}
N 460 30 460 190 {lab=vbn2d}
T {on when d0 is high, fully
on so it drops a few mV} 290 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MU1
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 720 0 810 0 {lab=vdd}
C {lab_pin.sym} 810 0 0 1 {name=l_mu1_vdd lab=vdd}
N 720 30 720 50 {lab=vss}
C {lab_pin.sym} 720 50 0 1 {name=l_mu1_vss lab=vss}
T {dump when d0 is low} 660 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -60 0 1 {name=IP1
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 600 -60 600 -90 {lab=vdd}
N 600 -90 600 -110 {lab=vdd}
C {lab_pin.sym} 600 -110 0 1 {name=l_ip1_vdd lab=vdd}
T {static inverter,
minimum size} 475 -132 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 60 0 1 {name=IN1
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 600 60 600 90 {lab=vss}
N 600 90 600 110 {lab=vss}
C {lab_pin.sym} 600 110 0 0 {name=l_in1_vss lab=vss}
T {static inverter,
minimum size} 500 125 0 0 0.2 0.2 {}
N 600 -30 600 0 {lab=db0}
N 600 0 600 30 {lab=db0}
N 500 0 600 0 {lab=db0}
C {lab_wire.sym} 560 0 0 0 {name=l_db0 lab=db0}
N 640 -60 640 0 {lab=d0}
N 640 0 640 60 {lab=d0}
N 640 0 680 0 {lab=d0}
N 640 60 640 260 {lab=d0}
N 600 260 640 260 {lab=d0}

T {bit 1} 1080 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 -320 0 0 {name=MS2
model=sg13_lv_pmos
spiceprefix=X
w=9.6u
l=1u
ng=2
m=1}
N 1150 -320 1150 -350 {lab=vdd}
N 1150 -350 1150 -400 {lab=vdd}
N 1110 -320 1080 -320 {lab=vbp}
C {lab_pin.sym} 1080 -320 0 0 {name=l_ms2_vbp lab=vbp}
T {9.6 units} 1245 -335 0 0 0.2 0.2 {}
N 1150 -290 1150 -260 {lab=s2}
N 1150 -260 1150 -230 {lab=s2}
C {lab_pin.sym} 1150 -260 0 0 {name=l_s2 lab=s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1130 -200 0 0 {name=MC2
model=sg13_lv_pmos
spiceprefix=X
w=9.6u
l=0.5u
ng=2
m=1}
N 1110 -200 1080 -200 {lab=vbpc}
C {lab_pin.sym} 1080 -200 0 0 {name=l_mc2_vbpc lab=vbpc}
N 1150 -200 1240 -200 {lab=vdd}
C {lab_pin.sym} 1240 -200 0 1 {name=l_mc2_vdd lab=vdd}
T {cascode, 0.5 um for
0.1 V of VDS,sat} 1285 -215 0 0 0.2 0.2 {}
N 1150 -170 1150 -140 {lab=c2}
N 1020 -140 1150 -140 {lab=c2}
N 1150 -140 1280 -140 {lab=c2}
C {lab_wire.sym} 1090 -140 0 0 {name=l_c2 lab=c2}
N 1020 -140 1020 -30 {lab=c2}
N 1280 -140 1280 -30 {lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 1 {name=MW2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 1020 0 930 0 {lab=vdd}
C {lab_pin.sym} 930 0 0 0 {name=l_mw2_vdd lab=vdd}
N 1020 30 1020 190 {lab=vbn2d}
T {steers the cell
into the diode} 910 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MU2
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 1280 0 1370 0 {lab=vdd}
C {lab_pin.sym} 1370 0 0 1 {name=l_mu2_vdd lab=vdd}
N 1280 30 1280 50 {lab=vss}
C {lab_pin.sym} 1280 50 0 1 {name=l_mu2_vss lab=vss}
T {dumps the cell to vss} 1220 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -60 0 1 {name=IP2
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 1160 -60 1160 -90 {lab=vdd}
N 1160 -90 1160 -110 {lab=vdd}
C {lab_pin.sym} 1160 -110 0 1 {name=l_ip2_vdd lab=vdd}
T {static inverter,
minimum size} 1035 -132 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 60 0 1 {name=IN2
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 1160 60 1160 90 {lab=vss}
N 1160 90 1160 110 {lab=vss}
C {lab_pin.sym} 1160 110 0 0 {name=l_in2_vss lab=vss}
T {static inverter,
minimum size} 1060 125 0 0 0.2 0.2 {}
N 1160 -30 1160 0 {lab=db1}
N 1160 0 1160 30 {lab=db1}
N 1060 0 1160 0 {lab=db1}
C {lab_wire.sym} 1120 0 0 0 {name=l_db1 lab=db1}
N 1200 -60 1200 0 {lab=d1}
N 1200 0 1200 60 {lab=d1}
N 1200 0 1240 0 {lab=d1}
N 1200 60 1200 260 {lab=d1}
N 1160 260 1200 260 {lab=d1}

T {bit 2} 1640 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 -320 0 0 {name=MS3
model=sg13_lv_pmos
spiceprefix=X
w=19.2u
l=1u
ng=4
m=1}
N 1710 -320 1710 -350 {lab=vdd}
N 1710 -350 1710 -400 {lab=vdd}
N 1670 -320 1640 -320 {lab=vbp}
C {lab_pin.sym} 1640 -320 0 0 {name=l_ms3_vbp lab=vbp}
T {19.2 units} 1805 -335 0 0 0.2 0.2 {}
N 1710 -290 1710 -260 {lab=s3}
N 1710 -260 1710 -230 {lab=s3}
C {lab_pin.sym} 1710 -260 0 0 {name=l_s3 lab=s3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 -200 0 0 {name=MC3
model=sg13_lv_pmos
spiceprefix=X
w=19.2u
l=0.5u
ng=4
m=1}
N 1670 -200 1640 -200 {lab=vbpc}
C {lab_pin.sym} 1640 -200 0 0 {name=l_mc3_vbpc lab=vbpc}
N 1710 -200 1800 -200 {lab=vdd}
C {lab_pin.sym} 1800 -200 0 1 {name=l_mc3_vdd lab=vdd}
T {cascode, 0.5 um for
0.1 V of VDS,sat} 1845 -215 0 0 0.2 0.2 {}
N 1710 -170 1710 -140 {lab=c3}
N 1580 -140 1710 -140 {lab=c3}
N 1710 -140 1840 -140 {lab=c3}
C {lab_wire.sym} 1650 -140 0 0 {name=l_c3 lab=c3}
N 1580 -140 1580 -30 {lab=c3}
N 1840 -140 1840 -30 {lab=c3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 1 {name=MW3
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=1
m=1}
N 1580 0 1490 0 {lab=vdd}
C {lab_pin.sym} 1490 0 0 0 {name=l_mw3_vdd lab=vdd}
N 1580 30 1580 190 {lab=vbn2d}
T {steers the cell
into the diode} 1470 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MU3
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=0.13u
ng=1
m=1}
N 1840 0 1930 0 {lab=vdd}
C {lab_pin.sym} 1930 0 0 1 {name=l_mu3_vdd lab=vdd}
N 1840 30 1840 50 {lab=vss}
C {lab_pin.sym} 1840 50 0 1 {name=l_mu3_vss lab=vss}
T {dumps the cell to vss} 1780 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -60 0 1 {name=IP3
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 1720 -60 1720 -90 {lab=vdd}
N 1720 -90 1720 -110 {lab=vdd}
C {lab_pin.sym} 1720 -110 0 1 {name=l_ip3_vdd lab=vdd}
T {static inverter,
minimum size} 1595 -132 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 60 0 1 {name=IN3
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 1720 60 1720 90 {lab=vss}
N 1720 90 1720 110 {lab=vss}
C {lab_pin.sym} 1720 110 0 0 {name=l_in3_vss lab=vss}
T {static inverter,
minimum size} 1620 125 0 0 0.2 0.2 {}
N 1720 -30 1720 0 {lab=db2}
N 1720 0 1720 30 {lab=db2}
N 1620 0 1720 0 {lab=db2}
C {lab_wire.sym} 1680 0 0 0 {name=l_db2 lab=db2}
N 1760 -60 1760 0 {lab=d2}
N 1760 0 1760 60 {lab=d2}
N 1760 0 1800 0 {lab=d2}
N 1760 60 1760 260 {lab=d2}
N 1720 260 1760 260 {lab=d2}

T {bit 3} 2200 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -320 0 0 {name=MS4
model=sg13_lv_pmos
spiceprefix=X
w=38.4u
l=1u
ng=8
m=1}
N 2270 -320 2270 -350 {lab=vdd}
N 2270 -350 2270 -400 {lab=vdd}
N 2230 -320 2200 -320 {lab=vbp}
C {lab_pin.sym} 2200 -320 0 0 {name=l_ms4_vbp lab=vbp}
T {38.4 units} 2365 -335 0 0 0.2 0.2 {}
N 2270 -290 2270 -260 {lab=s4}
N 2270 -260 2270 -230 {lab=s4}
C {lab_pin.sym} 2270 -260 0 0 {name=l_s4 lab=s4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 -200 0 0 {name=MC4
model=sg13_lv_pmos
spiceprefix=X
w=38.4u
l=0.5u
ng=8
m=1}
N 2230 -200 2200 -200 {lab=vbpc}
C {lab_pin.sym} 2200 -200 0 0 {name=l_mc4_vbpc lab=vbpc}
N 2270 -200 2360 -200 {lab=vdd}
C {lab_pin.sym} 2360 -200 0 1 {name=l_mc4_vdd lab=vdd}
T {cascode, 0.5 um for
0.1 V of VDS,sat} 2405 -215 0 0 0.2 0.2 {}
N 2270 -170 2270 -140 {lab=c4}
N 2140 -140 2270 -140 {lab=c4}
N 2270 -140 2400 -140 {lab=c4}
C {lab_wire.sym} 2210 -140 0 0 {name=l_c4 lab=c4}
N 2140 -140 2140 -30 {lab=c4}
N 2400 -140 2400 -30 {lab=c4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 1 {name=MW4
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.13u
ng=2
m=1}
N 2140 0 2050 0 {lab=vdd}
C {lab_pin.sym} 2050 0 0 0 {name=l_mw4_vdd lab=vdd}
N 2140 30 2140 190 {lab=vbn2d}
T {steers the cell
into the diode} 2030 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 0 0 0 {name=MU4
model=sg13_lv_pmos
spiceprefix=X
w=8u
l=0.13u
ng=2
m=1}
N 2400 0 2490 0 {lab=vdd}
C {lab_pin.sym} 2490 0 0 1 {name=l_mu4_vdd lab=vdd}
N 2400 30 2400 50 {lab=vss}
C {lab_pin.sym} 2400 50 0 1 {name=l_mu4_vss lab=vss}
T {dumps the cell to vss} 2340 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -60 0 1 {name=IP4
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 2280 -60 2280 -90 {lab=vdd}
N 2280 -90 2280 -110 {lab=vdd}
C {lab_pin.sym} 2280 -110 0 1 {name=l_ip4_vdd lab=vdd}
T {static inverter,
minimum size} 2155 -132 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 60 0 1 {name=IN4
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=0.13u
ng=1
m=1}
N 2280 60 2280 90 {lab=vss}
N 2280 90 2280 110 {lab=vss}
C {lab_pin.sym} 2280 110 0 0 {name=l_in4_vss lab=vss}
T {static inverter,
minimum size} 2180 125 0 0 0.2 0.2 {}
N 2280 -30 2280 0 {lab=db3}
N 2280 0 2280 30 {lab=db3}
N 2180 0 2280 0 {lab=db3}
C {lab_wire.sym} 2240 0 0 0 {name=l_db3 lab=db3}
N 2320 -60 2320 0 {lab=d3}
N 2320 0 2320 60 {lab=d3}
N 2320 0 2360 0 {lab=d3}
N 2320 60 2320 260 {lab=d3}
N 2280 260 2320 260 {lab=d3}

T {I2 diode} 2560 110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 250 0 0 {name=MCD
model=sg13_lv_nmos
spiceprefix=X
w=28u
l=0.26u
ng=8
m=1}
N 2620 190 2620 220 {lab=vbn2d}
N 2580 250 2560 250 {lab=vcas}
C {lab_pin.sym} 2560 250 0 0 {name=l_mcd_vcas lab=vcas}
N 2620 250 2660 250 {lab=vss}
C {lab_pin.sym} 2660 250 0 1 {name=l_mcd_vss lab=vss}
T {cascode as in the stage, so the
diode sits at the sinks' VDS} 2300 290 0 0 0.2 0.2 {}
N 2620 280 2620 340 {lab=nd}
C {lab_wire.sym} 2620 310 0 1 {name=l_nd lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 370 0 0 {name=MD
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.26u
ng=8
m=1}
N 2580 370 2540 370 {lab=vbn2d}
N 2540 370 2540 190 {lab=vbn2d}
N 2620 370 2620 400 {lab=vss}
N 2620 400 2620 420 {lab=vss}
C {lab_pin.sym} 2620 420 0 1 {name=l_md_vss lab=vss}
T {same as every I2 sink, so 1:1} 2300 400 0 0 0.2 0.2 {}

T {filter to the sinks} 2720 110 0 0 0.3 0.3 {}
N 2760 190 2760 220 {lab=vbn2d}
C {sg13g2_pr/rppd.sym} 2760 250 0 0 {name=RF
model=rppd
spiceprefix=X
w=0.5u
l=24.8u
b=0
body=vss
text_size_3=0}
N 2760 280 2760 320 {lab=vbn2}
N 2760 320 2760 350 {lab=vbn2}
N 2760 320 2880 320 {lab=vbn2}
C {sg13g2_pr/cap_cmim.sym} 2760 380 0 0 {name=CF
model=cap_cmim
spiceprefix=X
w=25.5u
l=25.5u
text_size_5=0}
N 2760 410 2760 440 {lab=vss}
C {lab_pin.sym} 2760 440 0 0 {name=l_cf_vss lab=vss}
T {13 kOhm and 1 pF, 13 ns: the
switch gates' kick at code 0 stays
off the sinks and tails} 2860 400 0 0 0.2 0.2 {}

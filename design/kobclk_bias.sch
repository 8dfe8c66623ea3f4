v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kobclk_bias} -200 -580 0 0 0.5 0.5 {}
C {ipin.sym} -200 -280 0 0 {name=p_iref lab=iref}
C {ipin.sym} -200 -100 0 0 {name=p_vbn2 lab=vbn2}
C {opin.sym} 2650 -400 0 0 {name=p_vtail lab=vtail}
C {opin.sym} 2650 -360 0 0 {name=p_vtailc lab=vtailc}
C {opin.sym} 2650 -320 0 0 {name=p_vcm1 lab=vcm1}
C {opin.sym} 2650 -280 0 0 {name=p_vcm2 lab=vcm2}
C {opin.sym} 2650 -240 0 0 {name=p_vcmc lab=vcmc}
C {opin.sym} 2650 -200 0 0 {name=p_vb lab=vb}
C {opin.sym} 2650 -160 0 0 {name=p_vbp lab=vbp}
C {opin.sym} 2650 -120 0 0 {name=p_vbpc lab=vbpc}
C {iopin.sym} -200 -440 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -60 0 1 {name=p_vss lab=vss}

N -200 -440 600 -440 {lab=vdd}
N 600 -440 820 -440 {lab=vdd}
N 820 -440 1120 -440 {lab=vdd}
N 1120 -440 1400 -440 {lab=vdd}
N 1400 -440 1680 -440 {lab=vdd}
N 1680 -440 2220 -440 {lab=vdd}

T {reference input} -80 -490 0 0 0.3 0.3 {}
N -200 -280 100 -280 {lab=iref}
N 100 -280 100 -250 {lab=iref}
N 100 -250 100 -230 {lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -200 0 1 {name=MR
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
N 100 -250 160 -250 {lab=iref}
N 160 -250 160 -200 {lab=iref}
N 140 -200 160 -200 {lab=iref}
N 160 -200 240 -200 {lab=iref}
N 100 -200 100 -170 {lab=vss}
N 100 -170 100 -140 {lab=vss}
C {lab_pin.sym} 100 -140 0 0 {name=l_mr_vss lab=vss}
T {10 uA diode,
long for matching} -40 -120 0 0 0.2 0.2 {}

T {start-up from iref} 200 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=MST
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1}
N 280 -230 280 -260 {lab=vbp}
C {lab_pin.sym} 280 -260 0 1 {name=l_mst_vbp lab=vbp}
N 280 -200 280 -170 {lab=vss}
N 280 -170 280 -140 {lab=vss}
C {lab_pin.sym} 280 -140 0 0 {name=l_mst_vss lab=vss}
T {5 uA always pulled
from the core's
PMOS diode} 295 -150 0 0 0.2 0.2 {}

T {constant-gm core} 640 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -360 0 1 {name=MPD
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=1u
ng=8
m=1}
N 600 -360 600 -390 {lab=vdd}
N 600 -390 600 -440 {lab=vdd}
T {1:1 into the
core diode} 480 -315 0 0 0.2 0.2 {}
N 600 -330 600 -250 {lab=ncore}
N 600 -250 600 -230 {lab=ncore}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -200 0 1 {name=MA
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=2
m=1}
N 600 -250 660 -250 {lab=ncore}
N 660 -250 660 -200 {lab=ncore}
C {lab_wire.sym} 650 -250 0 0 {name=l_ncore lab=ncore}
N 640 -200 660 -200 {lab=ncore}
N 660 -200 780 -200 {lab=ncore}
N 600 -200 600 -170 {lab=vss}
N 600 -170 600 -140 {lab=vss}
C {lab_pin.sym} 600 -140 0 0 {name=l_ma_vss lab=vss}
T {gm/ID 14, ID/W 3.8 A/m
(sg13_lv_nmos l=0.5 table)} 425 -120 0 0 0.2 0.2 {}
N 640 -360 760 -360 {lab=vbp}
N 760 -360 780 -360 {lab=vbp}
N 760 -360 760 -310 {lab=vbp}
N 760 -310 820 -310 {lab=vbp}
C {lab_pin.sym} 760 -310 0 0 {name=l_core_vbp lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=MPC
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=1u
ng=8
m=1}
N 820 -360 820 -390 {lab=vdd}
N 820 -390 820 -440 {lab=vdd}
T {gm/ID 11.5 at 1 A/m
(sg13_lv_pmos l=1.0 table)
sets the DAC unit} 835 -315 0 0 0.2 0.2 {}
N 820 -330 820 -310 {lab=vbp}
N 820 -310 820 -230 {lab=vbp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MB
model=sg13_lv_nmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1}
N 820 -200 910 -200 {lab=vss}
C {lab_pin.sym} 910 -200 0 1 {name=l_mb_vss lab=vss}
T {K = 4, gm/ID 22} 835 -150 0 0 0.2 0.2 {}
N 820 -170 820 -120 {lab=sres}
N 820 -120 820 -70 {lab=sres}
C {lab_pin.sym} 820 -120 0 0 {name=l_sres lab=sres}
C {sg13g2_pr/rppd.sym} 820 -40 0 0 {name=RS
model=rppd
spiceprefix=X
w=1u
l=10u
b=0
body=vss
text_size_3=0}
N 820 -10 820 10 {lab=vss}
C {lab_pin.sym} 820 10 0 0 {name=l_rs_vss lab=vss}
T {2.65 kOhm for 39 uA, so
the core's gm goes as 1/R} 835 15 0 0 0.2 0.2 {}

T {tail bias} 1160 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -360 0 0 {name=MPT
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=1u
ng=8
m=1}
N 1120 -360 1120 -390 {lab=vdd}
N 1120 -390 1120 -440 {lab=vdd}
N 1080 -360 1060 -360 {lab=vbp}
C {lab_pin.sym} 1060 -360 0 0 {name=l_mpt_vbp lab=vbp}
T {1:1 leg, 39 uA} 1135 -315 0 0 0.2 0.2 {}
N 1120 -330 1120 -250 {lab=vtail}
N 1120 -250 1120 -230 {lab=vtail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -200 0 0 {name=MTD
model=sg13_lv_nmos
spiceprefix=X
w=3.6u
l=0.26u
ng=1
m=1}
N 1080 -200 1060 -200 {lab=vtail}
N 1060 -200 1060 -250 {lab=vtail}
N 1060 -250 1120 -250 {lab=vtail}
C {lab_pin.sym} 1060 -250 0 0 {name=l_vtail lab=vtail}
N 1120 -200 1120 -170 {lab=vss}
N 1120 -170 1120 -140 {lab=vss}
C {lab_pin.sym} 1120 -140 0 0 {name=l_mtd_vss lab=vss}
T {1:22 of the stage tail,
0.77 mA there} 1135 -140 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -360 0 0 {name=MPTC
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=1u
ng=8
m=1}
N 1400 -360 1400 -390 {lab=vdd}
N 1400 -390 1400 -440 {lab=vdd}
N 1360 -360 1340 -360 {lab=vbp}
C {lab_pin.sym} 1340 -360 0 0 {name=l_mptc_vbp lab=vbp}
T {1:1 leg, 39 uA} 1415 -315 0 0 0.2 0.2 {}
N 1400 -330 1400 -250 {lab=vtailc}
N 1400 -250 1400 -230 {lab=vtailc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -200 0 0 {name=MTDC
model=sg13_lv_nmos
spiceprefix=X
w=4.4u
l=0.26u
ng=1
m=1}
N 1360 -200 1340 -200 {lab=vtailc}
N 1340 -200 1340 -250 {lab=vtailc}
N 1340 -250 1400 -250 {lab=vtailc}
C {lab_pin.sym} 1340 -250 0 0 {name=l_vtailc lab=vtailc}
N 1400 -200 1400 -170 {lab=vss}
N 1400 -170 1400 -140 {lab=vss}
C {lab_pin.sym} 1400 -140 0 0 {name=l_mtdc_vss lab=vss}
T {1:27 of the CML tail,
0.9 mA there} 1415 -140 0 0 0.2 0.2 {}

T {DAC cascode bias} 1560 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -360 0 0 {name=MCD
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1}
N 1680 -360 1680 -390 {lab=vdd}
N 1680 -390 1680 -440 {lab=vdd}
N 1640 -360 1620 -360 {lab=vbpc}
N 1620 -360 1620 -310 {lab=vbpc}
N 1620 -310 1680 -310 {lab=vbpc}
C {lab_pin.sym} 1620 -310 0 0 {name=l_vbpc lab=vbpc}
T {5 A/m, vbpc about
0.22 V below vbp} 1695 -315 0 0 0.2 0.2 {}
N 1680 -330 1680 -310 {lab=vbpc}
N 1680 -310 1680 -230 {lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -200 0 0 {name=MCB
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=0.5u
ng=1
m=1}
N 1640 -200 1610 -200 {lab=ncore}
C {lab_pin.sym} 1610 -200 0 0 {name=l_mcb_ncore lab=ncore}
N 1680 -200 1680 -170 {lab=vss}
N 1680 -170 1680 -140 {lab=vss}
C {lab_pin.sym} 1680 -140 0 0 {name=l_mcb_vss lab=vss}
T {half of the core
diode, 20 uA} 1695 -140 0 0 0.2 0.2 {}

T {cascode bias from iref} 1900 -490 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -360 0 0 {name=MPB
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1}
N 2000 -360 2000 -390 {lab=vdd}
N 2000 -390 2000 -440 {lab=vdd}
N 1960 -360 1940 -360 {lab=vbr}
N 1940 -360 1940 -310 {lab=vbr}
N 1940 -310 2000 -310 {lab=vbr}
C {lab_pin.sym} 1940 -310 0 0 {name=l_vbr lab=vbr}
N 2000 -330 2000 -310 {lab=vbr}
N 2000 -310 2000 -230 {lab=vbr}
T {diode for the
iref copy} 2015 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -200 0 0 {name=MRB
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1}
N 1960 -200 1930 -200 {lab=iref}
C {lab_pin.sym} 1930 -200 0 0 {name=l_mrb_iref lab=iref}
N 2000 -200 2000 -170 {lab=vss}
N 2000 -170 2000 -140 {lab=vss}
C {lab_pin.sym} 2000 -140 0 0 {name=l_mrb_vss lab=vss}
T {5 uA, half of iref} 2015 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -360 0 0 {name=MPN
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=1u
ng=1
m=1}
N 2200 -360 2200 -390 {lab=vdd}
N 2200 -390 2200 -440 {lab=vdd}
N 2160 -360 2140 -360 {lab=vbr}
C {lab_pin.sym} 2140 -360 0 0 {name=l_mpn_vbr lab=vbr}
N 2200 -330 2200 -250 {lab=vncas}
N 2200 -250 2200 -230 {lab=vncas}
T {1:1 copy} 2215 -315 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -200 0 1 {name=MNB
model=sg13_lv_nmos
spiceprefix=X
w=0.5u
l=4u
ng=1
m=1}
N 2240 -200 2260 -200 {lab=vncas}
N 2260 -200 2260 -250 {lab=vncas}
N 2260 -250 2200 -250 {lab=vncas}
C {lab_pin.sym} 2260 -250 0 1 {name=l_vncas lab=vncas}
N 2200 -200 2200 -170 {lab=vss}
N 2200 -170 2200 -140 {lab=vss}
C {lab_pin.sym} 2200 -140 0 0 {name=l_mnb_vss lab=vss}
T {long and narrow for a vncas of
0.6 to 0.8 V, which leaves MX
0.2 V or more} 2215 -140 0 0 0.2 0.2 {}

C {lab_pin.sym} 20 280 0 0 {name=l_rail2_vdd lab=vdd}
N 20 280 120 280 {lab=vdd}
N 120 280 400 280 {lab=vdd}
N 400 280 680 280 {lab=vdd}
N 680 280 960 280 {lab=vdd}
N 960 280 1560 280 {lab=vdd}
N 1560 280 1810 280 {lab=vdd}

T {vcm replicas of the stage pairs} 20 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 360 0 0 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=1u
ng=4
m=1}
N 120 360 120 330 {lab=vdd}
N 120 330 120 280 {lab=vdd}
N 80 360 60 360 {lab=vbp}
C {lab_pin.sym} 60 360 0 0 {name=l_mp1_vbp lab=vbp}
T {half leg, 19 uA} 135 405 0 0 0.2 0.2 {}
N 120 390 120 470 {lab=vcm1}
N 120 470 120 490 {lab=vcm1}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MR1
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 80 520 60 520 {lab=vcm1}
N 60 520 60 470 {lab=vcm1}
N 60 470 120 470 {lab=vcm1}
C {lab_pin.sym} 60 470 0 0 {name=l_vcm1 lab=vcm1}
N 120 520 210 520 {lab=vss}
C {lab_pin.sym} 210 520 0 1 {name=l_mr1_vss lab=vss}
T {the pair's 10 A/m} 135 580 0 0 0.2 0.2 {}
N 120 550 120 600 {lab=s1}
N 120 600 120 650 {lab=s1}
C {lab_pin.sym} 120 600 0 0 {name=l_s1 lab=s1}
C {sg13g2_pr/rppd.sym} 120 680 0 0 {name=RR1
model=rppd
spiceprefix=X
w=0.5u
l=28.9u
b=0
body=vss
text_size_3=0}
N 120 710 120 730 {lab=vss}
C {lab_pin.sym} 120 730 0 0 {name=l_rr1_vss lab=vss}
T {15 kOhm, 0.3 V
for the tail} 135 735 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 380 360 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=1u
ng=4
m=1}
N 400 360 400 330 {lab=vdd}
N 400 330 400 280 {lab=vdd}
N 360 360 340 360 {lab=vbp}
C {lab_pin.sym} 340 360 0 0 {name=l_mp2_vbp lab=vbp}
T {half leg, 19 uA} 415 405 0 0 0.2 0.2 {}
N 400 390 400 470 {lab=vcm2}
N 400 470 400 490 {lab=vcm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 520 0 0 {name=MR2
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 360 520 340 520 {lab=vcm2}
N 340 520 340 470 {lab=vcm2}
N 340 470 400 470 {lab=vcm2}
C {lab_pin.sym} 340 470 0 0 {name=l_vcm2 lab=vcm2}
N 400 520 490 520 {lab=vss}
C {lab_pin.sym} 490 520 0 1 {name=l_mr2_vss lab=vss}
T {the pair's 10 A/m} 415 580 0 0 0.2 0.2 {}
N 400 550 400 600 {lab=s2}
N 400 600 400 650 {lab=s2}
C {lab_pin.sym} 400 600 0 0 {name=l_s2 lab=s2}
C {sg13g2_pr/rppd.sym} 400 680 0 0 {name=RR2
model=rppd
spiceprefix=X
w=0.5u
l=28.9u
b=0
body=vss
text_size_3=0}
N 400 710 400 730 {lab=vss}
C {lab_pin.sym} 400 730 0 0 {name=l_rr2_vss lab=vss}
T {15 kOhm, 0.3 V
for the tail} 415 735 0 0 0.2 0.2 {}

T {vcm replica of the CML pair} 560 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 360 0 0 {name=MPC3
model=sg13_lv_pmos
spiceprefix=X
w=20u
l=1u
ng=4
m=1}
N 680 360 680 330 {lab=vdd}
N 680 330 680 280 {lab=vdd}
N 640 360 620 360 {lab=vbp}
C {lab_pin.sym} 620 360 0 0 {name=l_mpc3_vbp lab=vbp}
T {half leg, 19 uA} 695 405 0 0 0.2 0.2 {}
N 680 390 680 470 {lab=vcmc}
N 680 470 680 490 {lab=vcmc}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 520 0 0 {name=MR3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 640 520 620 520 {lab=vcmc}
N 620 520 620 470 {lab=vcmc}
N 620 470 680 470 {lab=vcmc}
C {lab_pin.sym} 620 470 0 0 {name=l_vcmc lab=vcmc}
N 680 520 770 520 {lab=vss}
C {lab_pin.sym} 770 520 0 1 {name=l_mr3_vss lab=vss}
T {the CML pair's 19 A/m} 695 580 0 0 0.2 0.2 {}
N 680 550 680 600 {lab=s3}
N 680 600 680 650 {lab=s3}
C {lab_pin.sym} 680 600 0 0 {name=l_s3 lab=s3}
C {sg13g2_pr/rppd.sym} 680 680 0 0 {name=RR3
model=rppd
spiceprefix=X
w=0.5u
l=35.7u
b=0
body=vss
text_size_3=0}
N 680 710 680 730 {lab=vss}
C {lab_pin.sym} 680 730 0 0 {name=l_rr3_vss lab=vss}
T {15 kOhm for the tail plus
the degeneration drop
scaled to 19 uA} 695 735 0 0 0.2 0.2 {}

T {vb replica} 960 230 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 960 360 0 0 {name=RX
model=rppd
spiceprefix=X
w=1u
l=10.4u
b=0
body=vss
text_size_3=0}
N 960 330 960 280 {lab=vdd}
T {2.75 kOhm, X sits 0.38 V
below vdd at tt} 800 315 0 0 0.2 0.2 {}
N 960 390 960 420 {lab=xr}
N 960 420 960 490 {lab=xr}
N 960 420 1200 420 {lab=xr}
C {lab_wire.sym} 1100 420 0 0 {name=l_xr lab=xr}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 520 0 0 {name=MXC
model=sg13_lv_nmos
spiceprefix=X
w=36u
l=0.26u
ng=6
m=1}
N 920 520 890 520 {lab=vncas}
C {lab_pin.sym} 890 520 0 0 {name=l_mxc_vncas lab=vncas}
N 960 520 1030 520 {lab=vss}
C {lab_pin.sym} 1030 520 0 1 {name=l_mxc_vss lab=vss}
T {cascode, keeps the
drop off the supply} 975 555 0 0 0.2 0.2 {}
N 960 550 960 580 {lab=xm}
N 960 580 960 610 {lab=xm}
C {lab_pin.sym} 960 580 0 0 {name=l_xm lab=xm}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 640 0 0 {name=MX
model=sg13_lv_nmos
spiceprefix=X
w=39.15u
l=1u
ng=6
m=1}
N 920 640 890 640 {lab=ncore}
C {lab_pin.sym} 890 640 0 0 {name=l_mx_ncore lab=ncore}
N 960 640 960 670 {lab=vss}
N 960 670 960 700 {lab=vss}
C {lab_pin.sym} 960 700 0 0 {name=l_mx_vss lab=vss}
T {0.14 mA from the core, so the
drop grows with M1's VDS,sat
when hot. 39.15 um makes up
for the lower VDS under MXC} 975 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 470 0 0 {name=M2R
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=0.13u
ng=8
m=1}
N 1200 420 1200 440 {lab=xr}
N 1200 470 1200 440 {lab=xr}
N 1160 470 1140 470 {lab=vb}
N 1140 470 1140 530 {lab=vb}
N 1140 530 1200 530 {lab=vb}
C {lab_pin.sym} 1140 530 0 0 {name=l_vb lab=vb}
T {a third of M2's width at a quarter
of its current, so vb sits a little
higher than X needs, for vb's room} 1300 440 0 0 0.2 0.2 {}
N 1200 500 1200 530 {lab=vb}
N 1200 530 1200 560 {lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 590 0 0 {name=MSR
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=0.26u
ng=2
m=1}
N 1160 590 1130 590 {lab=vbn2}
C {lab_pin.sym} 1130 590 0 0 {name=l_msr_vbn2 lab=vbn2}
N 1200 590 1200 620 {lab=vss}
N 1200 620 1200 640 {lab=vss}
C {lab_pin.sym} 1200 640 0 1 {name=l_msr_vss lab=vss}
T {I2 over 4, pulls vb down
at start-up at every code} 1300 580 0 0 0.2 0.2 {}

T {decoupling, MOS gates of about 0.2 pF each} 1440 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 360 0 0 {name=DP
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
N 1560 280 1560 330 {lab=vdd}
N 1560 330 1560 360 {lab=vdd}
N 1560 360 1560 390 {lab=vdd}
N 1520 360 1500 360 {lab=vbp}
C {lab_pin.sym} 1500 360 0 0 {name=l_dp_vbp lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1790 360 0 0 {name=DPC
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
N 1810 280 1810 330 {lab=vdd}
N 1810 330 1810 360 {lab=vdd}
N 1810 360 1810 390 {lab=vdd}
N 1770 360 1750 360 {lab=vbpc}
C {lab_pin.sym} 1750 360 0 0 {name=l_dpc_vbpc lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 360 0 0 {name=DN
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
N 2060 330 2060 360 {lab=vss}
N 2060 360 2060 390 {lab=vss}
N 2060 390 2060 410 {lab=vss}
C {lab_pin.sym} 2060 410 0 1 {name=l_dn_vss lab=vss}
N 2020 360 2000 360 {lab=vbn2}
C {lab_pin.sym} 2000 360 0 0 {name=l_dn_vbn2 lab=vbn2}

C {sg13g2_pr/sg13_lv_nmos.sym} 1540 520 0 0 {name=DT
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
N 1560 490 1560 520 {lab=vss}
N 1560 520 1560 550 {lab=vss}
N 1560 550 1560 570 {lab=vss}
C {lab_pin.sym} 1560 570 0 1 {name=l_dt_vss lab=vss}
N 1520 520 1500 520 {lab=vtail}
C {lab_pin.sym} 1500 520 0 0 {name=l_dt_vtail lab=vtail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 520 0 0 {name=DTC
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
N 1810 490 1810 520 {lab=vss}
N 1810 520 1810 550 {lab=vss}
N 1810 550 1810 570 {lab=vss}
C {lab_pin.sym} 1810 570 0 1 {name=l_dtc_vss lab=vss}
N 1770 520 1750 520 {lab=vtailc}
C {lab_pin.sym} 1750 520 0 0 {name=l_dtc_vtailc lab=vtailc}

C {sg13g2_pr/sg13_lv_nmos.sym} 1540 680 0 0 {name=D1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
N 1560 650 1560 680 {lab=vss}
N 1560 680 1560 710 {lab=vss}
N 1560 710 1560 730 {lab=vss}
C {lab_pin.sym} 1560 730 0 1 {name=l_d1_vss lab=vss}
N 1520 680 1500 680 {lab=vcm1}
C {lab_pin.sym} 1500 680 0 0 {name=l_d1_vcm1 lab=vcm1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1790 680 0 0 {name=D2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
N 1810 650 1810 680 {lab=vss}
N 1810 680 1810 710 {lab=vss}
N 1810 710 1810 730 {lab=vss}
C {lab_pin.sym} 1810 730 0 1 {name=l_d2_vss lab=vss}
N 1770 680 1750 680 {lab=vcm2}
C {lab_pin.sym} 1750 680 0 0 {name=l_d2_vcm2 lab=vcm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 680 0 0 {name=D3
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
N 2060 650 2060 680 {lab=vss}
N 2060 680 2060 710 {lab=vss}
N 2060 710 2060 730 {lab=vss}
C {lab_pin.sym} 2060 730 0 1 {name=l_d3_vss lab=vss}
N 2020 680 2000 680 {lab=vcmc}
C {lab_pin.sym} 2000 680 0 0 {name=l_d3_vcmc lab=vcmc}


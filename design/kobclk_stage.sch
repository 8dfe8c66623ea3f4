v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kobclk_stage} -1000 -900 0 0 0.5 0.5 {}
C {ipin.sym} -1000 -160 0 0 {name=p_inp lab=inp}
C {ipin.sym} -1000 140 0 0 {name=p_inn lab=inn}
C {opin.sym} 900 -740 0 0 {name=p_outp lab=outp}
C {opin.sym} 900 -780 0 0 {name=p_outn lab=outn}
C {ipin.sym} -1000 -660 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -1000 -620 0 0 {name=p_vtail lab=vtail}
C {ipin.sym} -1000 -580 0 0 {name=p_vbn2 lab=vbn2}
C {ipin.sym} -1000 -540 0 0 {name=p_vb lab=vb}
C {iopin.sym} -1000 -500 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -460 0 1 {name=p_vss lab=vss}

T {input coupling} -960 -240 0 0 0.3 0.3 {}
N -1000 -160 -700 -160 {lab=inp}
N -700 -160 -700 -130 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} -700 -100 0 0 {name=CCP
model=cap_cmim
spiceprefix=X
w=16.3u
l=16.3u
text_size_5=0}
T {400 fF against about 50 fF
of pair gate with its Miller part} -960 -120 0 0 0.2 0.2 {}
N -700 -70 -700 -40 {lab=gp}
N -700 -40 -600 -40 {lab=gp}
N -600 -40 -340 -40 {lab=gp}
N -600 -40 -600 -10 {lab=gp}
C {lab_wire.sym} -440 -40 0 0 {name=l_gp lab=gp}
C {sg13g2_pr/rppd.sym} -600 20 0 0 {name=RBP
model=rppd
spiceprefix=X
w=0.5u
l=9.5u
b=0
body=vss
text_size_3=0}
N -600 50 -600 70 {lab=vcm}
C {lab_pin.sym} -600 70 0 0 {name=l_rbp_vcm lab=vcm}
T {5 kOhm, Rb Cc 2 ns: a step's
coupling tail is gone 10 ns later} -640 90 0 0 0.2 0.2 {}

N -1000 140 -700 140 {lab=inn}
N -700 140 -700 170 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -700 200 0 0 {name=CCN
model=cap_cmim
spiceprefix=X
w=16.3u
l=16.3u
text_size_5=0}
T {400 fF against about 50 fF
of pair gate with its Miller part} -960 180 0 0 0.2 0.2 {}
N -700 230 -700 260 {lab=gn}
N -700 260 -600 260 {lab=gn}
N -600 260 380 260 {lab=gn}
N -600 260 -600 290 {lab=gn}
C {lab_wire.sym} -440 260 0 0 {name=l_gn lab=gn}
C {sg13g2_pr/rppd.sym} -600 320 0 0 {name=RBN
model=rppd
spiceprefix=X
w=0.5u
l=9.5u
b=0
body=vss
text_size_3=0}
N -600 350 -600 370 {lab=vcm}
C {lab_pin.sym} -600 370 0 0 {name=l_rbn_vcm lab=vcm}
T {5 kOhm, Rb Cc 2 ns: a step's
coupling tail is gone 10 ns later} -640 390 0 0 0.2 0.2 {}
N 380 260 380 -40 {lab=gn}
N 340 -40 380 -40 {lab=gn}

T {inductor on outn} -800 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -600 0 0 {name=M1N
model=sg13_lv_pmos
spiceprefix=X
w=28u
l=0.18u
ng=14
m=1}
N -440 -600 -440 -630 {lab=vdd}
N -440 -630 -440 -660 {lab=vdd}
C {lab_pin.sym} -440 -660 0 0 {name=l_m1n_vdd lab=vdd}
T {gm/ID 6.4, ID/W 17 A/m at 0.42 mA
(sg13_lv_pmos l=0.18 table)
L 0.18 for half the gds of 0.13} -820 -660 0 0 0.2 0.2 {}
N -440 -570 -440 -540 {lab=outn}
N -440 -540 -440 -510 {lab=outn}
N -440 -540 -300 -540 {lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} -420 -480 0 1 {name=M2N
model=sg13_lv_pmos
spiceprefix=X
w=48u
l=0.13u
ng=24
m=1}
N -440 -480 -440 -510 {lab=outn}
N -400 -480 -370 -480 {lab=vb}
C {lab_pin.sym} -370 -480 0 1 {name=l_m2n_vb lab=vb}
T {gm/ID 21, ID/W 0.75 A/m at mid code
(sg13_lv_pmos l=0.13 table)
bulk on X in its own well} -820 -510 0 0 0.2 0.2 {}
N -440 -450 -440 -420 {lab=gan}
N -440 -420 -520 -420 {lab=gan}
N -520 -420 -580 -420 {lab=gan}
N -580 -420 -700 -420 {lab=gan}
N -580 -420 -580 -600 {lab=gan}
N -580 -600 -480 -600 {lab=gan}
C {lab_wire.sym} -630 -420 0 0 {name=l_gan lab=gan}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -340 0 1 {name=MSN
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=0.26u
ng=8
m=1}
N -520 -420 -520 -370 {lab=gan}
N -480 -340 -460 -340 {lab=vbn2}
C {lab_pin.sym} -460 -340 0 1 {name=l_msn_vbn2 lab=vbn2}
N -520 -340 -520 -310 {lab=vss}
N -520 -310 -520 -280 {lab=vss}
T {gm/ID 19, ID/W 2.1 A/m at mid code
(sg13_lv_nmos l=0.26 table)
1:1 with the DAC diode} -700 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -700 -340 0 0 {name=CGN
model=cap_cmim
spiceprefix=X
w=4u
l=4u
text_size_5=0}
N -700 -420 -700 -370 {lab=gan}
N -700 -310 -700 -280 {lab=vss}
N -520 -280 -700 -280 {lab=vss}
N -700 -280 -740 -280 {lab=vss}
C {lab_pin.sym} -740 -280 0 0 {name=l_cgn_vss lab=vss}
T {24 fF beside M1's gate, lowers
Q_G and so the noise of M2 and the sink} -920 -360 0 0 0.2 0.2 {}

T {inductor on outp} 600 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 1 {name=M1P
model=sg13_lv_pmos
spiceprefix=X
w=28u
l=0.18u
ng=14
m=1}
N 440 -600 440 -630 {lab=vdd}
N 440 -630 440 -660 {lab=vdd}
C {lab_pin.sym} 440 -660 0 1 {name=l_m1p_vdd lab=vdd}
T {gm/ID 6.4, ID/W 17 A/m at 0.42 mA
(sg13_lv_pmos l=0.18 table)
L 0.18 for half the gds of 0.13} 600 -660 0 0 0.2 0.2 {}
N 440 -570 440 -540 {lab=outp}
N 440 -540 440 -510 {lab=outp}
N 300 -540 440 -540 {lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -480 0 0 {name=M2P
model=sg13_lv_pmos
spiceprefix=X
w=48u
l=0.13u
ng=24
m=1}
N 440 -480 440 -510 {lab=outp}
N 400 -480 370 -480 {lab=vb}
C {lab_pin.sym} 370 -480 0 0 {name=l_m2p_vb lab=vb}
T {gm/ID 21, ID/W 0.75 A/m at mid code
(sg13_lv_pmos l=0.13 table)
bulk on X in its own well} 600 -510 0 0 0.2 0.2 {}
N 440 -450 440 -420 {lab=gap}
N 440 -420 520 -420 {lab=gap}
N 520 -420 580 -420 {lab=gap}
N 580 -420 660 -420 {lab=gap}
N 580 -420 580 -600 {lab=gap}
N 580 -600 480 -600 {lab=gap}
C {lab_wire.sym} 640 -420 0 0 {name=l_gap lab=gap}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=MSP
model=sg13_lv_nmos
spiceprefix=X
w=16u
l=0.26u
ng=8
m=1}
N 520 -420 520 -370 {lab=gap}
N 480 -340 460 -340 {lab=vbn2}
C {lab_pin.sym} 460 -340 0 0 {name=l_msp_vbn2 lab=vbn2}
N 520 -340 520 -310 {lab=vss}
N 520 -310 520 -280 {lab=vss}
T {gm/ID 19, ID/W 2.1 A/m at mid code
(sg13_lv_nmos l=0.26 table)
1:1 with the DAC diode} 480 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 -340 0 0 {name=CGP
model=cap_cmim
spiceprefix=X
w=4u
l=4u
text_size_5=0}
N 660 -420 660 -370 {lab=gap}
N 660 -310 660 -280 {lab=vss}
N 520 -280 660 -280 {lab=vss}
N 660 -280 700 -280 {lab=vss}
C {lab_pin.sym} 700 -280 0 1 {name=l_cgp_vss lab=vss}
T {24 fF beside M1's gate, lowers
Q_G and so the noise of M2 and the sink} 770 -360 0 0 0.2 0.2 {}

N -300 -540 -300 -780 {lab=outn}
N -300 -780 900 -780 {lab=outn}
N 300 -540 300 -740 {lab=outp}
N 300 -740 900 -740 {lab=outp}

C {sg13g2_pr/rppd.sym} 0 -540 1 0 {name=RSH
model=rppd
spiceprefix=X
w=0.5u
l=7.6u
b=0
body=vss
text_size_3=0}
N -300 -540 -30 -540 {lab=outn}
N 30 -540 300 -540 {lab=outp}
T {3.9 kOhm, with gm2 compensated
it sets most of the loss at X} -100 -620 0 0 0.2 0.2 {}

N -300 -540 -300 -360 {lab=outn}
N -300 -360 -300 -70 {lab=outn}
N 300 -540 300 -360 {lab=outp}
N 300 -360 300 -70 {lab=outp}

C {sg13g2_pr/sg13_lv_nmos.sym} -140 -300 0 1 {name=MXN
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.13u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -300 0 0 {name=MXP
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.13u
ng=4
m=1}
N -160 -330 -160 -360 {lab=outn}
N -300 -360 -160 -360 {lab=outn}
N -160 -360 -60 -360 {lab=outn}
N -60 -360 60 -300 {lab=outn}
N 60 -300 120 -300 {lab=outn}
N 160 -330 160 -360 {lab=outp}
N 160 -360 300 -360 {lab=outp}
N 60 -360 160 -360 {lab=outp}
N -60 -300 60 -360 {lab=outp}
N -120 -300 -60 -300 {lab=outp}
N -160 -300 -230 -300 {lab=vss}
C {lab_pin.sym} -230 -300 0 0 {name=l_mxn_vss lab=vss}
N 160 -300 230 -300 {lab=vss}
C {lab_pin.sym} 230 -300 0 1 {name=l_mxp_vss lab=vss}
T {gm/ID 20 at mid code
(sg13_lv_nmos l=0.13 table)
weak inversion, so gm follows I2
as gm2 does} -260 -460 0 0 0.2 0.2 {}
T {gm/ID 20 at mid code
(sg13_lv_nmos l=0.13 table)
weak inversion, so gm follows I2
as gm2 does} 60 -460 0 0 0.2 0.2 {}
N -160 -270 -160 -240 {lab=xs}
N 160 -270 160 -240 {lab=xs}
N -160 -240 0 -240 {lab=xs}
N 0 -240 160 -240 {lab=xs}
N 0 -240 0 -210 {lab=xs}
C {lab_wire.sym} -80 -240 0 0 {name=l_xs lab=xs}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=MXT
model=sg13_lv_nmos
spiceprefix=X
w=21u
l=0.26u
ng=3
m=1}
N -40 -180 -70 -180 {lab=vbn2}
C {lab_pin.sym} -70 -180 0 0 {name=l_mxt_vbn2 lab=vbn2}
N 0 -180 0 -150 {lab=vss}
N 0 -150 0 -130 {lab=vss}
C {lab_pin.sym} 0 -130 0 1 {name=l_mxt_vss lab=vss}
T {about 2.5 I2 at the VDS it sees,
7 um fingers keep vbn2's load low} 100 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} -320 -40 0 0 {name=MP
model=sg13_lv_nmos
spiceprefix=X
w=40u
l=0.13u
ng=20
m=1}
N -300 -40 -230 -40 {lab=vss}
C {lab_pin.sym} -230 -40 0 1 {name=l_mp_vss lab=vss}
T {gm/ID 12.6, ID/W 10 A/m
at 0.4 mA (sg13_lv_nmos
l=0.13 table)} -560 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -40 0 1 {name=MN
model=sg13_lv_nmos
spiceprefix=X
w=40u
l=0.13u
ng=20
m=1}
N 300 -40 230 -40 {lab=vss}
C {lab_pin.sym} 230 -40 0 0 {name=l_mn_vss lab=vss}
T {gm/ID 12.6, ID/W 10 A/m
at 0.4 mA (sg13_lv_nmos
l=0.13 table)} 400 -20 0 0 0.2 0.2 {}

N -300 -10 -300 40 {lab=tail}
N 300 -10 300 40 {lab=tail}
N -300 40 0 40 {lab=tail}
N 0 40 300 40 {lab=tail}
N 0 40 0 70 {lab=tail}
C {lab_wire.sym} -160 40 0 0 {name=l_tail lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 100 0 0 {name=MT
model=sg13_lv_nmos
spiceprefix=X
w=88u
l=0.26u
ng=22
m=1}
N -40 100 -70 100 {lab=vtail}
C {lab_pin.sym} -70 100 0 0 {name=l_mt_vtail lab=vtail}
N 0 100 0 130 {lab=vss}
N 0 130 0 150 {lab=vss}
C {lab_pin.sym} 0 150 0 1 {name=l_mt_vss lab=vss}
T {gm/ID 12, ID/W 8.8 A/m
VDS,sat 0.17 V
24 times the bias diode, 0.85 mA} 100 80 0 0 0.2 0.2 {}

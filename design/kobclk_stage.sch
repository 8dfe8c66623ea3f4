v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kobclk_stage} -1000 -980 0 0 0.5 0.5 {}
C {ipin.sym} -1000 -130 0 0 {name=p_inp lab=inp}
C {ipin.sym} -1000 200 0 0 {name=p_inn lab=inn}
C {opin.sym} 900 -820 0 0 {name=p_outp lab=outp}
C {opin.sym} 900 -860 0 0 {name=p_outn lab=outn}
C {ipin.sym} -1000 -660 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -1000 -620 0 0 {name=p_vtail lab=vtail}
C {ipin.sym} -1000 -580 0 0 {name=p_vbn2 lab=vbn2}
C {ipin.sym} -1000 -540 0 0 {name=p_vcas lab=vcas}
C {ipin.sym} -1000 -500 0 0 {name=p_vb lab=vb}
C {iopin.sym} -1000 -460 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -420 0 1 {name=p_vss lab=vss}

T {input coupling} -960 -190 0 0 0.3 0.3 {}
N -1000 -130 -700 -130 {lab=inp}
N -700 -130 -700 -100 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} -700 -70 0 0 {name=CCP
model=cap_cmim
spiceprefix=X
w=16.3u
l=16.3u
text_size_5=0}
T {400 fF against about 50 fF
of pair gate with its Miller part} -960 -90 0 0 0.2 0.2 {}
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

N -1000 200 -700 200 {lab=inn}
N -700 200 -700 230 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -700 260 0 0 {name=CCN
model=cap_cmim
spiceprefix=X
w=16.3u
l=16.3u
text_size_5=0}
T {400 fF against about 50 fF
of pair gate with its Miller part} -960 240 0 0 0.2 0.2 {}
N -700 290 -700 320 {lab=gn}
N -700 320 -600 320 {lab=gn}
N -600 320 380 320 {lab=gn}
N -600 320 -600 350 {lab=gn}
C {lab_wire.sym} -440 320 0 0 {name=l_gn lab=gn}
C {sg13g2_pr/rppd.sym} -600 380 0 0 {name=RBN
model=rppd
spiceprefix=X
w=0.5u
l=9.5u
b=0
body=vss
text_size_3=0}
N -600 410 -600 430 {lab=vcm}
C {lab_pin.sym} -600 430 0 0 {name=l_rbn_vcm lab=vcm}
T {5 kOhm, Rb Cc 2 ns: a step's
coupling tail is gone 10 ns later} -640 450 0 0 0.2 0.2 {}
N 380 320 380 -40 {lab=gn}
N 340 -40 380 -40 {lab=gn}

T {inductor on outn} -820 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -600 0 0 {name=M1N
model=sg13_lv_pmos
spiceprefix=X
w=64u
l=0.18u
ng=32
m=1}
N -440 -600 -440 -630 {lab=vdd}
N -440 -630 -440 -660 {lab=vdd}
N -440 -660 -440 -690 {lab=vdd}
C {lab_pin.sym} -440 -690 0 0 {name=l_m1n_vdd lab=vdd}
T {gm/ID 9.5, ID/W 6.8 A/m at 0.44 mA
(sg13_lv_pmos l=0.18 table), L 0.18 for
half the gds of 0.13; 64 um keeps G high
enough for the cascode at ss, 105 C} -820 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -540 -630 2 0 {name=CGN
model=cap_cmim
spiceprefix=X
w=4u
l=4u
text_size_5=0}
N -540 -660 -440 -660 {lab=vdd}
T {24 fF to vdd,
the rail of
M1's source} -760 -640 0 0 0.2 0.2 {}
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
N -580 -420 -580 -600 {lab=gan}
N -580 -600 -540 -600 {lab=gan}
N -540 -600 -480 -600 {lab=gan}
C {lab_wire.sym} -550 -420 0 0 {name=l_gan lab=gan}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -340 0 1 {name=MCN
model=sg13_lv_nmos
spiceprefix=X
w=28u
l=0.26u
ng=8
m=1}
N -520 -420 -520 -370 {lab=gan}
N -480 -340 -460 -340 {lab=vcas}
C {lab_pin.sym} -460 -340 0 1 {name=l_mcn_vcas lab=vcas}
N -520 -340 -620 -340 {lab=vss}
C {lab_pin.sym} -620 -340 0 0 {name=l_mcn_vss lab=vss}
T {28/0.26 um, 8 fingers, gm/ID 20
holds the sink's VDS
while G rides the supply} -900 -380 0 0 0.2 0.2 {}
N -520 -310 -520 -260 {lab=csn}
C {lab_wire.sym} -520 -290 3 0 {name=l_csn lab=csn}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -230 0 1 {name=MSN
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.26u
ng=8
m=1}
N -480 -230 -460 -230 {lab=vbn2}
C {lab_pin.sym} -460 -230 0 1 {name=l_msn_vbn2 lab=vbn2}
N -520 -230 -520 -200 {lab=vss}
N -520 -200 -520 -170 {lab=vss}
C {lab_pin.sym} -520 -170 0 0 {name=l_msn_vss lab=vss}
T {gm/ID 18.5, ID/W 1.95 A/m at mid code
(sg13_lv_nmos l=0.26 table)
1:1 with the DAC diode} -900 -280 0 0 0.2 0.2 {}

T {inductor on outp} 600 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 1 {name=M1P
model=sg13_lv_pmos
spiceprefix=X
w=64u
l=0.18u
ng=32
m=1}
N 440 -600 440 -630 {lab=vdd}
N 440 -630 440 -660 {lab=vdd}
N 440 -660 440 -690 {lab=vdd}
C {lab_pin.sym} 440 -690 0 1 {name=l_m1p_vdd lab=vdd}
T {gm/ID 9.5, ID/W 6.8 A/m at 0.44 mA
(sg13_lv_pmos l=0.18 table), L 0.18 for
half the gds of 0.13; 64 um keeps G high
enough for the cascode at ss, 105 C} 600 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 -630 2 1 {name=CGP
model=cap_cmim
spiceprefix=X
w=4u
l=4u
text_size_5=0}
N 440 -660 540 -660 {lab=vdd}
T {24 fF to vdd,
the rail of
M1's source} 670 -640 0 0 0.2 0.2 {}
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
N 580 -420 580 -600 {lab=gap}
N 580 -600 540 -600 {lab=gap}
N 540 -600 480 -600 {lab=gap}
C {lab_wire.sym} 570 -420 0 0 {name=l_gap lab=gap}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -340 0 0 {name=MCP
model=sg13_lv_nmos
spiceprefix=X
w=28u
l=0.26u
ng=8
m=1}
N 520 -420 520 -370 {lab=gap}
N 480 -340 460 -340 {lab=vcas}
C {lab_pin.sym} 460 -340 0 0 {name=l_mcp_vcas lab=vcas}
N 520 -340 620 -340 {lab=vss}
C {lab_pin.sym} 620 -340 0 1 {name=l_mcp_vss lab=vss}
T {28/0.26 um, 8 fingers, gm/ID 20
holds the sink's VDS
while G rides the supply} 680 -380 0 0 0.2 0.2 {}
N 520 -310 520 -260 {lab=csp}
C {lab_wire.sym} 520 -290 3 0 {name=l_csp lab=csp}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -230 0 0 {name=MSP
model=sg13_lv_nmos
spiceprefix=X
w=20u
l=0.26u
ng=8
m=1}
N 480 -230 460 -230 {lab=vbn2}
C {lab_pin.sym} 460 -230 0 0 {name=l_msp_vbn2 lab=vbn2}
N 520 -230 520 -200 {lab=vss}
N 520 -200 520 -170 {lab=vss}
C {lab_pin.sym} 520 -170 0 1 {name=l_msp_vss lab=vss}
T {gm/ID 18.5, ID/W 1.95 A/m at mid code
(sg13_lv_nmos l=0.26 table)
1:1 with the DAC diode} 620 -280 0 0 0.2 0.2 {}

N -300 -540 -300 -860 {lab=outn}
N -300 -860 900 -860 {lab=outn}
N 300 -540 300 -820 {lab=outp}
N 300 -820 900 -820 {lab=outp}

C {sg13g2_pr/rppd.sym} 0 -540 1 0 {name=RSH
model=rppd
spiceprefix=X
w=0.5u
l=9.2u
b=0
body=vss
text_size_3=0}
N -300 -540 -30 -540 {lab=outn}
N 30 -540 300 -540 {lab=outp}
T {4.7 kOhm, with gm2 compensated
it sets most of the loss at X} -100 -620 0 0 0.2 0.2 {}

N -300 -540 -300 -360 {lab=outn}
N -300 -360 -300 -70 {lab=outn}
N 300 -540 300 -360 {lab=outp}
N 300 -360 300 -70 {lab=outp}

C {sg13g2_pr/sg13_lv_nmos.sym} -140 -300 0 1 {name=MXN
model=sg13_lv_nmos
spiceprefix=X
w=28u
l=0.13u
ng=4
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -300 0 0 {name=MXP
model=sg13_lv_nmos
spiceprefix=X
w=28u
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
as gm2 does; 28 um lifts xs
for the stacked tail} -260 -460 0 0 0.2 0.2 {}
T {gm/ID 20 at mid code
(sg13_lv_nmos l=0.13 table)
weak inversion, so gm follows I2
as gm2 does; 28 um lifts xs
for the stacked tail} 60 -460 0 0 0.2 0.2 {}
N -160 -270 -160 -240 {lab=xs}
N 160 -270 160 -240 {lab=xs}
N -160 -240 0 -240 {lab=xs}
N 0 -240 160 -240 {lab=xs}
N 0 -240 0 -220 {lab=xs}
C {lab_wire.sym} -80 -240 0 0 {name=l_xs lab=xs}

C {sg13g2_pr/sg13_lv_nmos.sym} -20 -190 0 0 {name=MXT1
model=sg13_lv_nmos
spiceprefix=X
w=64u
l=0.26u
ng=8
m=1}
N 0 -160 0 -140 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -110 0 0 {name=MXT2
model=sg13_lv_nmos
spiceprefix=X
w=64u
l=0.26u
ng=8
m=1}
N 0 -80 0 80 {lab=vss}
N -40 -190 -70 -190 {lab=vbn2}
N -40 -110 -70 -110 {lab=vbn2}
N -70 -190 -70 -110 {lab=vbn2}
N -70 -190 -100 -190 {lab=vbn2}
C {lab_pin.sym} -100 -190 0 0 {name=l_mxt_vbn2 lab=vbn2}
N 0 -190 110 -190 {lab=vss}
N 0 -110 110 -110 {lab=vss}
N 110 -190 110 -110 {lab=vss}
N 110 -110 110 -30 {lab=vss}
N 110 -30 110 50 {lab=vss}
N 110 50 110 80 {lab=vss}
N 110 80 0 80 {lab=vss}
N 0 80 0 100 {lab=vss}
C {lab_pin.sym} 0 100 0 1 {name=l_mxt_vss lab=vss}
T {64/0.26 um, 8 fingers:
two 0.26 um devices in
series, a longer channel
whose threshold matches
the DAC diode, with a quarter
of the gate area on vbn2} 125 -170 0 0 0.2 0.2 {}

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

N -300 -10 -300 140 {lab=tail}
N 300 -10 300 140 {lab=tail}
N -300 140 0 140 {lab=tail}
N 0 140 300 140 {lab=tail}
N 0 140 0 170 {lab=tail}
C {lab_wire.sym} -160 140 0 0 {name=l_tail lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 200 0 0 {name=MT
model=sg13_lv_nmos
spiceprefix=X
w=352u
l=1.04u
ng=44
m=1}
N -40 200 -70 200 {lab=vtail}
C {lab_pin.sym} -70 200 0 0 {name=l_mt_vtail lab=vtail}
N 0 200 0 230 {lab=vss}
N 0 230 0 250 {lab=vss}
C {lab_pin.sym} 0 250 0 1 {name=l_mt_vss lab=vss}
T {352/1.04 um, 44 fingers of 8 um:
channel near 1 um cuts the tail's
output conductance, so the supply
moves its current less
24 times the bias diode, 0.85 mA} 100 170 0 0 0.2 0.2 {}

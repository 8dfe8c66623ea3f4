v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kobclk_cml} -800 -480 0 0 0.5 0.5 {}
C {ipin.sym} -800 -190 0 0 {name=p_inp lab=inp}
C {ipin.sym} -800 110 0 0 {name=p_inn lab=inn}
C {opin.sym} 520 -190 0 0 {name=p_outp lab=outp}
C {opin.sym} 520 -380 0 0 {name=p_outn lab=outn}
C {ipin.sym} -800 -400 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -800 -360 0 0 {name=p_vtailc lab=vtailc}
C {iopin.sym} -800 -320 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -800 -280 0 1 {name=p_vss lab=vss}

T {input coupling} -780 -240 0 0 0.3 0.3 {}
N -800 -190 -600 -190 {lab=inp}
N -600 -190 -600 -160 {lab=inp}
C {sg13g2_pr/cap_cmim.sym} -600 -130 0 0 {name=CCP
model=cap_cmim
spiceprefix=X
w=16.3u
l=16.3u
text_size_5=0}
T {400 fF, as in the stages} -780 -150 0 0 0.2 0.2 {}
N -600 -100 -500 -100 {lab=gp}
N -500 -100 -240 -100 {lab=gp}
N -500 -100 -500 -70 {lab=gp}
C {lab_wire.sym} -320 -100 0 0 {name=l_gp lab=gp}
C {sg13g2_pr/rppd.sym} -500 -40 0 0 {name=RBP
model=rppd
spiceprefix=X
w=0.5u
l=13.3u
b=0
body=vss
text_size_3=0}
N -500 -10 -500 10 {lab=vcm}
C {lab_pin.sym} -500 10 0 0 {name=l_rbp_vcm lab=vcm}
T {7 kOhm} -520 30 0 0 0.2 0.2 {}

N -800 110 -600 110 {lab=inn}
N -600 110 -600 140 {lab=inn}
C {sg13g2_pr/cap_cmim.sym} -600 170 0 0 {name=CCN
model=cap_cmim
spiceprefix=X
w=16.3u
l=16.3u
text_size_5=0}
T {400 fF, as in the stages} -780 150 0 0 0.2 0.2 {}
N -600 200 -600 230 {lab=gn}
N -600 230 -500 230 {lab=gn}
N -500 230 420 230 {lab=gn}
N -500 230 -500 260 {lab=gn}
C {lab_wire.sym} -320 230 0 0 {name=l_gn lab=gn}
C {sg13g2_pr/rppd.sym} -500 290 0 0 {name=RBN
model=rppd
spiceprefix=X
w=0.5u
l=13.3u
b=0
body=vss
text_size_3=0}
N -500 320 -500 340 {lab=vcm}
C {lab_pin.sym} -500 340 0 0 {name=l_rbn_vcm lab=vcm}
T {7 kOhm} -520 360 0 0 0.2 0.2 {}
N 420 230 420 -100 {lab=gn}
N 240 -100 420 -100 {lab=gn}

T {loads} -40 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 -250 2 1 {name=RLN
model=rppd
spiceprefix=X
w=2u
l=4.4u
b=0
body=vss
text_size_3=0}
N -200 -280 -200 -300 {lab=vdd}
C {lab_pin.sym} -200 -300 0 0 {name=l_rln_vdd lab=vdd}
T {600 Ohm, 1.9 GHz
into 170 fF of the
next repeater} -185 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -250 2 0 {name=RLP
model=rppd
spiceprefix=X
w=2u
l=4.4u
b=0
body=vss
text_size_3=0}
N 200 -280 200 -300 {lab=vdd}
C {lab_pin.sym} 200 -300 0 1 {name=l_rlp_vdd lab=vdd}
T {600 Ohm, 1.9 GHz
into 170 fF of the
next repeater} 85 -205 0 0 0.2 0.2 {}

N -200 -220 -200 -190 {lab=outn}
N -200 -190 -200 -130 {lab=outn}
N -260 -190 -200 -190 {lab=outn}
N -260 -190 -260 -380 {lab=outn}
N -260 -380 520 -380 {lab=outn}
N 200 -220 200 -190 {lab=outp}
N 200 -190 200 -130 {lab=outp}
N 200 -190 520 -190 {lab=outp}

T {degenerated pair} -70 -165 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 -100 0 0 {name=MP
model=sg13_lv_nmos
spiceprefix=X
w=24u
l=0.13u
ng=12
m=1}
N -200 -100 -110 -100 {lab=vss}
C {lab_pin.sym} -110 -100 0 1 {name=l_mp_vss lab=vss}
T {gm/ID 11.4, ID/W 19 A/m
at 0.45 mA (sg13_lv_nmos
l=0.13 table)} -440 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -100 0 1 {name=MN
model=sg13_lv_nmos
spiceprefix=X
w=24u
l=0.13u
ng=12
m=1}
N 200 -100 110 -100 {lab=vss}
C {lab_pin.sym} 110 -100 0 0 {name=l_mn_vss lab=vss}
T {gm/ID 11.4, ID/W 19 A/m
at 0.45 mA (sg13_lv_nmos
l=0.13 table)} 260 -175 0 0 0.2 0.2 {}

N -200 -70 -200 -50 {lab=sp}
N -200 -50 -200 -30 {lab=sp}
C {lab_pin.sym} -200 -50 0 0 {name=l_sp lab=sp}
C {sg13g2_pr/rppd.sym} -200 0 0 0 {name=RDP
model=rppd
spiceprefix=X
w=4u
l=1.4u
b=0
body=vss
text_size_3=0}
T {110 Ohm, gm R about 0.5,
for gain into the next
repeater at 1.08 V} -390 0 0 0 0.2 0.2 {}
N 200 -70 200 -50 {lab=sn}
N 200 -50 200 -30 {lab=sn}
C {lab_pin.sym} 200 -50 0 1 {name=l_sn lab=sn}
C {sg13g2_pr/rppd.sym} 200 0 0 1 {name=RDN
model=rppd
spiceprefix=X
w=4u
l=1.4u
b=0
body=vss
text_size_3=0}
T {110 Ohm, gm R about 0.5,
for gain into the next
repeater at 1.08 V} 230 0 0 0 0.2 0.2 {}

N -200 30 -200 60 {lab=tail}
N 200 30 200 60 {lab=tail}
N -200 60 0 60 {lab=tail}
N 0 60 200 60 {lab=tail}
N 0 60 0 90 {lab=tail}
C {lab_wire.sym} -100 60 0 0 {name=l_tail lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MT
model=sg13_lv_nmos
spiceprefix=X
w=120u
l=0.26u
ng=30
m=1}
N -40 120 -70 120 {lab=vtailc}
C {lab_pin.sym} -70 120 0 0 {name=l_mt_vtailc lab=vtailc}
N 0 120 0 150 {lab=vss}
N 0 150 0 170 {lab=vss}
C {lab_pin.sym} 0 170 0 1 {name=l_mt_vss lab=vss}
T {gm/ID 13, 0.9 mA, 27 times
the bias diode, sets the
output carrier} 100 100 0 0 0.2 0.2 {}

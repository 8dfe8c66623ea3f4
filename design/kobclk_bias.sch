v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kobclk_bias} -200 -620 0 0 0.5 0.5 {}
C {ipin.sym} -200 -280 0 0 {name=p_iref lab=iref}
C {ipin.sym} -200 -240 0 0 {name=p_vbn2 lab=vbn2}
C {opin.sym} 2400 -560 0 0 {name=p_vtail lab=vtail}
C {opin.sym} 2400 -520 0 0 {name=p_vtailc lab=vtailc}
C {opin.sym} 2400 -480 0 0 {name=p_vcm1 lab=vcm1}
C {opin.sym} 2400 -440 0 0 {name=p_vcm2 lab=vcm2}
C {opin.sym} 2400 -400 0 0 {name=p_vcmc lab=vcmc}
C {opin.sym} 2400 -360 0 0 {name=p_vb lab=vb}
C {opin.sym} 2400 -320 0 0 {name=p_vbp lab=vbp}
C {opin.sym} 2400 -280 0 0 {name=p_vbpc lab=vbpc}
C {iopin.sym} -200 -360 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -200 -320 0 1 {name=p_vss lab=vss}

T {iref leg and cascode gates} 40 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -160 0 0 {name=MNI
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=1u
ng=1
m=1}
N 80 -160 80 -210 {lab=iref}
N 80 -210 120 -210 {lab=iref}
N 120 -210 120 -190 {lab=iref}
N 120 -210 120 -240 {lab=iref}
C {lab_pin.sym} 120 -240 0 0 {name=l_mni_iref lab=iref}
N 120 -160 150 -160 {lab=vss}
C {lab_pin.sym} 150 -160 0 1 {name=l_mni_b lab=vss}
N 120 -130 120 -110 {lab=ir}
N 120 -110 120 -90 {lab=ir}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MR
model=sg13_lv_nmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
N 80 -60 80 -110 {lab=ir}
N 80 -110 120 -110 {lab=ir}
C {lab_pin.sym} 80 -110 0 0 {name=l_mr_ir lab=ir}
N 120 -60 120 -30 {lab=vss}
N 120 -30 120 0 {lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l_mr_vss lab=vss}
T {stacked diodes: iref is the
NMOS cascode gate, ir the
10 uA mirror gate, long
for matching} -110 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 260 -160 0 0 {name=MSTC
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
N 280 -190 280 -240 {lab=vbp}
C {lab_pin.sym} 280 -240 0 1 {name=l_mstc_vbp lab=vbp}
C {lab_pin.sym} 240 -160 0 0 {name=l_mstc_g lab=iref}
N 280 -160 310 -160 {lab=vss}
C {lab_pin.sym} 310 -160 0 1 {name=l_mstc_b lab=vss}
N 280 -130 280 -90 {lab=nst}
C {lab_wire.sym} 280 -110 0 0 {name=l_nst lab=nst}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -60 0 0 {name=MST
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1}
C {lab_pin.sym} 240 -60 0 0 {name=l_mst_g lab=ir}
N 280 -60 280 -30 {lab=vss}
N 280 -30 280 0 {lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l_mst_vss lab=vss}
T {start: 5 uA always
out of vbp, cascoded
so it holds with vdd} 220 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 420 -280 0 0 {name=MCD
model=sg13_lv_pmos
spiceprefix=X
w=1u
l=1u
ng=1
m=1}
N 440 -310 440 -340 {lab=vdd}
C {lab_pin.sym} 440 -340 0 0 {name=l_mcd_vdd lab=vdd}
N 440 -280 440 -310 {lab=vdd}
N 400 -280 400 -230 {lab=vbpc}
N 400 -230 440 -230 {lab=vbpc}
N 440 -250 440 -230 {lab=vbpc}
N 440 -230 440 -190 {lab=vbpc}
C {lab_pin.sym} 400 -230 0 0 {name=l_mcd_vbpc lab=vbpc}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -160 0 0 {name=MCBC
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 400 -160 0 0 {name=l_mcbc_g lab=iref}
N 440 -160 470 -160 {lab=vss}
C {lab_pin.sym} 470 -160 0 1 {name=l_mcbc_b lab=vss}
N 440 -130 440 -90 {lab=ncb}
C {lab_wire.sym} 440 -110 0 0 {name=l_ncb lab=ncb}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -60 0 0 {name=MCB
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1}
C {lab_pin.sym} 400 -60 0 0 {name=l_mcb_g lab=ir}
N 440 -60 440 -30 {lab=vss}
N 440 -30 440 0 {lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l_mcb_vss lab=vss}
T {vbpc from iref, so the
core starts with its
cascodes already on.
5 uA at 5 A/m puts
about 0.18 V across
the core's PMOS} 380 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 580 -280 0 0 {name=MLD
model=sg13_lv_pmos
spiceprefix=X
w=2u
l=1u
ng=1
m=1}
N 600 -310 600 -340 {lab=vdd}
C {lab_pin.sym} 600 -340 0 0 {name=l_mld_vdd lab=vdd}
N 600 -280 600 -310 {lab=vdd}
N 560 -280 560 -230 {lab=vbpl}
N 560 -230 600 -230 {lab=vbpl}
N 600 -250 600 -230 {lab=vbpl}
N 600 -230 600 -190 {lab=vbpl}
C {lab_pin.sym} 560 -230 0 0 {name=l_mld_vbpl lab=vbpl}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -160 0 0 {name=MLBC
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.5u
ng=1
m=1}
C {lab_pin.sym} 560 -160 0 0 {name=l_mlbc_g lab=iref}
N 600 -160 630 -160 {lab=vss}
C {lab_pin.sym} 630 -160 0 1 {name=l_mlbc_b lab=vss}
N 600 -130 600 -90 {lab=nlb}
C {lab_wire.sym} 600 -110 0 0 {name=l_nlb lab=nlb}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -60 0 0 {name=MLB
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=2u
ng=1
m=1}
C {lab_pin.sym} 560 -60 0 0 {name=l_mlb_g lab=ir}
N 600 -60 600 -30 {lab=vss}
N 600 -30 600 0 {lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l_mlb_vss lab=vss}
T {vbpl, 2.5 A/m: leaves
about 0.11 V across the
vcm legs' lower PMOS} 540 30 0 0 0.2 0.2 {}

T {constant-gm core, both mirrors cascoded} 780 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -360 0 0 {name=MPD
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=1u
ng=8
m=1}
N 820 -390 820 -420 {lab=vdd}
C {lab_pin.sym} 820 -420 0 0 {name=l_mpd_vdd lab=vdd}
N 820 -360 820 -390 {lab=vdd}
C {lab_pin.sym} 780 -360 0 0 {name=l_mpd_g lab=vbp}
N 820 -330 820 -310 {lab=pd}
C {lab_wire.sym} 820 -320 0 0 {name=l_pd lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=MPDC
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1}
C {lab_pin.sym} 780 -280 0 0 {name=l_mpdc_g lab=vbpc}
N 820 -280 850 -280 {lab=vdd}
C {lab_pin.sym} 850 -280 0 1 {name=l_mpdc_b lab=vdd}
N 820 -250 820 -220 {lab=ncore}
N 820 -220 820 -190 {lab=ncore}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MAC
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=2
m=1}
C {lab_pin.sym} 780 -160 0 0 {name=l_mac_g lab=iref}
N 820 -160 850 -160 {lab=vss}
C {lab_pin.sym} 850 -160 0 1 {name=l_mac_b lab=vss}
N 820 -130 820 -90 {lab=na0}
C {lab_wire.sym} 820 -110 0 0 {name=l_na0 lab=na0}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MA
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=0.5u
ng=2
m=1}
N 780 -60 760 -60 {lab=ncore}
N 760 -60 760 -220 {lab=ncore}
N 760 -220 820 -220 {lab=ncore}
C {lab_pin.sym} 760 -140 0 0 {name=l_ma_ncore lab=ncore}
N 820 -60 820 -30 {lab=vss}
N 820 -30 820 0 {lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l_ma_vss lab=vss}
T {diode taken at the
cascode's drain.
gm/ID 15 at 3.3 A/m
(nmos l=0.5 table)} 680 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -360 0 0 {name=MPC
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=1u
ng=8
m=1}
N 1020 -390 1020 -420 {lab=vdd}
C {lab_pin.sym} 1020 -420 0 0 {name=l_mpc_vdd lab=vdd}
N 1020 -360 1020 -390 {lab=vdd}
N 1020 -330 1020 -310 {lab=pc}
C {lab_wire.sym} 1020 -320 0 0 {name=l_pc lab=pc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -280 0 0 {name=MPCC
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1}
C {lab_pin.sym} 980 -280 0 0 {name=l_mpcc_g lab=vbpc}
N 1020 -280 1050 -280 {lab=vdd}
C {lab_pin.sym} 1050 -280 0 1 {name=l_mpcc_b lab=vdd}
N 1020 -250 1020 -220 {lab=vbp}
N 1020 -220 1020 -190 {lab=vbp}
N 960 -220 1020 -220 {lab=vbp}
N 960 -220 960 -360 {lab=vbp}
N 960 -360 980 -360 {lab=vbp}
C {lab_pin.sym} 960 -300 0 0 {name=l_mpc_vbp lab=vbp}
T {gm/ID 12.5 at 0.8 A/m
(pmos l=1.0 table).
Every copy repeats this
stack, so its VSD matches
whatever vbpc is} 1070 -478 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -160 0 0 {name=MBC
model=sg13_lv_nmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1}
C {lab_pin.sym} 980 -160 0 0 {name=l_mbc_g lab=iref}
N 1020 -160 1050 -160 {lab=vss}
C {lab_pin.sym} 1050 -160 0 1 {name=l_mbc_b lab=vss}
N 1020 -130 1020 -90 {lab=nb}
C {lab_wire.sym} 1020 -110 0 0 {name=l_nb lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -60 0 0 {name=MB
model=sg13_lv_nmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1}
C {lab_pin.sym} 980 -60 0 0 {name=l_mb_g lab=ncore}
N 1020 -60 1050 -60 {lab=vss}
C {lab_pin.sym} 1050 -60 0 1 {name=l_mb_b lab=vss}
N 1020 -30 1020 -10 {lab=sres}
C {lab_wire.sym} 1020 -20 0 0 {name=l_sres lab=sres}
C {sg13g2_pr/rppd.sym} 1020 20 0 0 {name=RS
model=rppd
spiceprefix=X
w=1u
l=10u
b=0
body=vss
text_size_3=0}
N 1020 50 1020 70 {lab=vss}
C {lab_pin.sym} 1020 70 0 0 {name=l_rs_vss lab=vss}
T {K = 4. The NMOS cascode
keeps MB's VDS off vbp,
which follows vdd} 1110 60 0 0 0.2 0.2 {}
T {33 uA at tt, the
core's gm goes as 1/R} 1110 10 0 0 0.2 0.2 {}

T {tail references} 1200 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -360 0 0 {name=MPT
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=1u
ng=8
m=1}
N 1260 -390 1260 -420 {lab=vdd}
C {lab_pin.sym} 1260 -420 0 0 {name=l_mpt_vdd lab=vdd}
N 1260 -360 1260 -390 {lab=vdd}
C {lab_pin.sym} 1220 -360 0 0 {name=l_mpt_g lab=vbp}
N 1260 -330 1260 -310 {lab=pt}
C {lab_wire.sym} 1260 -320 0 0 {name=l_pt lab=pt}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -280 0 0 {name=MPTK
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1}
C {lab_pin.sym} 1220 -280 0 0 {name=l_mptk_g lab=vbpc}
N 1260 -280 1290 -280 {lab=vdd}
C {lab_pin.sym} 1290 -280 0 1 {name=l_mptk_b lab=vdd}
N 1260 -250 1260 -210 {lab=vtail}
N 1260 -210 1260 -190 {lab=vtail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -160 0 0 {name=MTD
model=sg13_lv_nmos
spiceprefix=X
w=11.4u
l=1.04u
ng=1
m=1}
N 1220 -160 1220 -210 {lab=vtail}
N 1220 -210 1260 -210 {lab=vtail}
C {lab_pin.sym} 1220 -190 0 0 {name=l_mtd_vtail lab=vtail}
N 1260 -160 1260 -130 {lab=vss}
N 1260 -130 1260 -110 {lab=vss}
C {lab_pin.sym} 1260 -110 0 0 {name=l_mtd_vss lab=vss}
T {1:31 of the pair
tail, 0.86 mA there} 1170 -90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -360 0 0 {name=MPTC
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=1u
ng=8
m=1}
N 1420 -390 1420 -420 {lab=vdd}
C {lab_pin.sym} 1420 -420 0 0 {name=l_mptc_vdd lab=vdd}
N 1420 -360 1420 -390 {lab=vdd}
C {lab_pin.sym} 1380 -360 0 0 {name=l_mptc_g lab=vbp}
N 1420 -330 1420 -310 {lab=ptc}
C {lab_wire.sym} 1420 -320 0 0 {name=l_ptc lab=ptc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -280 0 0 {name=MPTCK
model=sg13_lv_pmos
spiceprefix=X
w=40u
l=0.5u
ng=8
m=1}
C {lab_pin.sym} 1380 -280 0 0 {name=l_mptck_g lab=vbpc}
N 1420 -280 1450 -280 {lab=vdd}
C {lab_pin.sym} 1450 -280 0 1 {name=l_mptck_b lab=vdd}
N 1420 -250 1420 -210 {lab=vtailc}
N 1420 -210 1420 -190 {lab=vtailc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -160 0 0 {name=MTDC
model=sg13_lv_nmos
spiceprefix=X
w=4.4u
l=0.26u
ng=1
m=1}
N 1380 -160 1380 -210 {lab=vtailc}
N 1380 -210 1420 -210 {lab=vtailc}
C {lab_pin.sym} 1380 -190 0 0 {name=l_mtdc_vtailc lab=vtailc}
N 1420 -160 1420 -130 {lab=vss}
N 1420 -130 1420 -110 {lab=vss}
C {lab_pin.sym} 1420 -110 0 0 {name=l_mtdc_vss lab=vss}
T {1:27 of the
CML tail} 1360 -90 0 0 0.2 0.2 {}

T {vcm replicas} 1560 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -360 0 0 {name=MP1
model=sg13_lv_pmos
spiceprefix=X
w=23u
l=1u
ng=4
m=1}
N 1600 -390 1600 -420 {lab=vdd}
C {lab_pin.sym} 1600 -420 0 0 {name=l_mp1_vdd lab=vdd}
N 1600 -360 1600 -390 {lab=vdd}
C {lab_pin.sym} 1560 -360 0 0 {name=l_mp1_g lab=vbp}
N 1600 -330 1600 -310 {lab=p1}
C {lab_wire.sym} 1600 -320 0 0 {name=l_p1 lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -280 0 0 {name=MP1K
model=sg13_lv_pmos
spiceprefix=X
w=23u
l=0.5u
ng=4
m=1}
C {lab_pin.sym} 1560 -280 0 0 {name=l_mp1k_g lab=vbpl}
N 1600 -280 1630 -280 {lab=vdd}
C {lab_pin.sym} 1630 -280 0 1 {name=l_mp1k_b lab=vdd}
N 1600 -250 1600 -210 {lab=vcm1}
N 1600 -210 1600 -190 {lab=vcm1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -160 0 0 {name=MR1
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 1560 -160 1560 -210 {lab=vcm1}
N 1560 -210 1600 -210 {lab=vcm1}
C {lab_pin.sym} 1560 -190 0 0 {name=l_mr1_vcm1 lab=vcm1}
N 1600 -160 1630 -160 {lab=vss}
C {lab_pin.sym} 1630 -160 0 1 {name=l_mr1_b lab=vss}
N 1600 -130 1600 -110 {lab=s1}
C {lab_wire.sym} 1600 -120 0 0 {name=l_s1 lab=s1}
C {sg13g2_pr/rppd.sym} 1600 -80 0 0 {name=RR1
model=rppd
spiceprefix=X
w=0.5u
l=28.9u
b=0
body=vss
text_size_3=0}
N 1600 -50 1600 -30 {lab=vss}
C {lab_pin.sym} 1600 -30 0 0 {name=l_rr1_vss lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -360 0 0 {name=MP2
model=sg13_lv_pmos
spiceprefix=X
w=23u
l=1u
ng=4
m=1}
N 1780 -390 1780 -420 {lab=vdd}
C {lab_pin.sym} 1780 -420 0 0 {name=l_mp2_vdd lab=vdd}
N 1780 -360 1780 -390 {lab=vdd}
C {lab_pin.sym} 1740 -360 0 0 {name=l_mp2_g lab=vbp}
N 1780 -330 1780 -310 {lab=p2}
C {lab_wire.sym} 1780 -320 0 0 {name=l_p2 lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -280 0 0 {name=MP2K
model=sg13_lv_pmos
spiceprefix=X
w=23u
l=0.5u
ng=4
m=1}
C {lab_pin.sym} 1740 -280 0 0 {name=l_mp2k_g lab=vbpl}
N 1780 -280 1810 -280 {lab=vdd}
C {lab_pin.sym} 1810 -280 0 1 {name=l_mp2k_b lab=vdd}
N 1780 -250 1780 -210 {lab=vcm2}
N 1780 -210 1780 -190 {lab=vcm2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -160 0 0 {name=MR2
model=sg13_lv_nmos
spiceprefix=X
w=2u
l=0.13u
ng=1
m=1}
N 1740 -160 1740 -210 {lab=vcm2}
N 1740 -210 1780 -210 {lab=vcm2}
C {lab_pin.sym} 1740 -190 0 0 {name=l_mr2_vcm2 lab=vcm2}
N 1780 -160 1810 -160 {lab=vss}
C {lab_pin.sym} 1810 -160 0 1 {name=l_mr2_b lab=vss}
N 1780 -130 1780 -110 {lab=s2}
C {lab_wire.sym} 1780 -120 0 0 {name=l_s2 lab=s2}
C {sg13g2_pr/rppd.sym} 1780 -80 0 0 {name=RR2
model=rppd
spiceprefix=X
w=0.5u
l=28.9u
b=0
body=vss
text_size_3=0}
N 1780 -50 1780 -30 {lab=vss}
C {lab_pin.sym} 1780 -30 0 0 {name=l_rr2_vss lab=vss}

C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -360 0 0 {name=MPC3
model=sg13_lv_pmos
spiceprefix=X
w=22u
l=1u
ng=4
m=1}
N 1960 -390 1960 -420 {lab=vdd}
C {lab_pin.sym} 1960 -420 0 0 {name=l_mpc3_vdd lab=vdd}
N 1960 -360 1960 -390 {lab=vdd}
C {lab_pin.sym} 1920 -360 0 0 {name=l_mpc3_g lab=vbp}
N 1960 -330 1960 -310 {lab=p3}
C {lab_wire.sym} 1960 -320 0 0 {name=l_p3 lab=p3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -280 0 0 {name=MPC3K
model=sg13_lv_pmos
spiceprefix=X
w=22u
l=0.5u
ng=4
m=1}
C {lab_pin.sym} 1920 -280 0 0 {name=l_mpc3k_g lab=vbpl}
N 1960 -280 1990 -280 {lab=vdd}
C {lab_pin.sym} 1990 -280 0 1 {name=l_mpc3k_b lab=vdd}
N 1960 -250 1960 -210 {lab=vcmc}
N 1960 -210 1960 -190 {lab=vcmc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -160 0 0 {name=MR3
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1}
N 1920 -160 1920 -210 {lab=vcmc}
N 1920 -210 1960 -210 {lab=vcmc}
C {lab_pin.sym} 1920 -190 0 0 {name=l_mr3_vcmc lab=vcmc}
N 1960 -160 1990 -160 {lab=vss}
C {lab_pin.sym} 1990 -160 0 1 {name=l_mr3_b lab=vss}
N 1960 -130 1960 -110 {lab=s3}
C {lab_wire.sym} 1960 -120 0 0 {name=l_s3 lab=s3}
C {sg13g2_pr/rppd.sym} 1960 -80 0 0 {name=RR3
model=rppd
spiceprefix=X
w=0.5u
l=35.7u
b=0
body=vss
text_size_3=0}
N 1960 -50 1960 -30 {lab=vss}
C {lab_pin.sym} 1960 -30 0 0 {name=l_rr3_vss lab=vss}
T {half the core current each. Cascodes on vbpl:
vcm1 leaves 0.21 V and vcmc 0.14 V at ss_hot,
1.08 V, so vcmc's cascode is in triode there} 1560 10 0 0 0.2 0.2 {}

T {X drop: vdd - xr = VSG(MXA, dense) - VSG(MXB, light), about M1's VDS,sat plus 50 mV} 40 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 240 0 0 {name=MXSP
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=1u
ng=2
m=1}
N 120 210 120 190 {lab=vdd}
C {lab_pin.sym} 120 190 0 0 {name=l_mxsp_vdd lab=vdd}
N 120 240 120 210 {lab=vdd}
C {lab_pin.sym} 80 240 0 0 {name=l_mxsp_g lab=vbp}
N 120 270 120 290 {lab=psd}
C {lab_wire.sym} 120 280 0 0 {name=l_psd lab=psd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=MXSK
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=0.5u
ng=2
m=1}
C {lab_pin.sym} 80 320 0 0 {name=l_mxsk_g lab=vbpc}
N 120 320 150 320 {lab=vdd}
C {lab_pin.sym} 150 320 0 1 {name=l_mxsk_b lab=vdd}
N 120 350 120 390 {lab=nsc}
N 120 390 120 410 {lab=nsc}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 440 0 0 {name=MXSE
model=sg13_lv_nmos
spiceprefix=X
w=30u
l=2u
ng=3
m=1}
N 80 440 80 390 {lab=nsc}
N 80 390 120 390 {lab=nsc}
C {lab_pin.sym} 80 410 0 0 {name=l_mxse_nsc lab=nsc}
N 120 440 150 440 {lab=vss}
C {lab_pin.sym} 150 440 0 1 {name=l_mxse_b lab=vss}
N 120 470 120 490 {lab=nsd}
N 120 490 120 510 {lab=nsd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 540 0 0 {name=MXSD
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=1
m=1}
N 80 540 80 490 {lab=nsd}
N 80 490 120 490 {lab=nsd}
C {lab_pin.sym} 80 510 0 0 {name=l_mxsd_nsd lab=nsd}
N 120 540 120 570 {lab=vss}
N 120 570 120 590 {lab=vss}
C {lab_pin.sym} 120 590 0 0 {name=l_mxsd_vss lab=vss}
T {8 uA, 0.8 A/m at l=2.
The wide top diode sets
the sink's cascode gate} -90 610 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 240 0 0 {name=MXA
model=sg13_lv_pmos
spiceprefix=X
w=0.72u
l=0.18u
ng=1
m=1}
N 420 210 420 190 {lab=vdd}
C {lab_pin.sym} 420 190 0 0 {name=l_mxa_vdd lab=vdd}
N 420 240 420 210 {lab=vdd}
C {lab_pin.sym} 380 240 0 0 {name=l_mxa_g lab=na}
N 420 270 420 340 {lab=da}
C {lab_wire.sym} 420 300 0 0 {name=l_da lab=da}
N 420 340 420 410 {lab=da}
T {M1's l. About 44 A/m, gm/ID 3
(pmos l=0.18 table), 4x M1, sets
where X sits between M1 and M2} 200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 440 0 0 {name=MXSC
model=sg13_lv_nmos
spiceprefix=X
w=40u
l=0.5u
ng=4
m=1}
C {lab_pin.sym} 380 440 0 0 {name=l_mxsc_g lab=nsc}
N 420 440 450 440 {lab=vss}
C {lab_pin.sym} 450 440 0 1 {name=l_mxsc_b lab=vss}
N 420 470 420 510 {lab=nxs}
C {lab_wire.sym} 420 490 0 0 {name=l_nxs lab=nxs}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 540 0 0 {name=MXS
model=sg13_lv_nmos
spiceprefix=X
w=40u
l=2u
ng=4
m=1}
C {lab_pin.sym} 380 540 0 0 {name=l_mxs_g lab=nsd}
N 420 540 420 570 {lab=vss}
N 420 570 420 590 {lab=vss}
C {lab_pin.sym} 420 590 0 0 {name=l_mxs_vss lab=vss}
T {4x, 32 uA. Cascoded, since
its drain follows vdd and
weak inversion at 105 C
turns DIBL into drop} 250 610 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 560 240 0 0 {name=MXG
model=sg13_lv_nmos
spiceprefix=X
w=1.5u
l=1u
ng=1
m=1}
N 580 210 580 190 {lab=vdd}
C {lab_pin.sym} 580 190 0 0 {name=l_mxg_vdd lab=vdd}
N 540 240 520 240 {lab=da}
N 520 240 520 340 {lab=da}
N 520 340 490 340 {lab=da}
N 490 340 420 340 {lab=da}
C {sg13g2_pr/cap_cmim.sym} 490 290 2 0 {name=CDA
model=cap_cmim
spiceprefix=X
w=5u
l=5u
text_size_5=0}
N 490 320 490 340 {lab=da}
N 490 260 490 245 {lab=vdd}
C {lab_pin.sym} 490 245 0 0 {name=l_cda_vdd lab=vdd}
N 580 240 610 240 {lab=vss}
C {lab_pin.sym} 610 240 0 1 {name=l_mxg_b lab=vss}
N 580 270 580 380 {lab=na}
N 580 380 580 510 {lab=na}
C {lab_pin.sym} 580 380 0 1 {name=l_mxg_na lab=na}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 540 0 0 {name=MXGB
model=sg13_lv_nmos
spiceprefix=X
w=5u
l=2u
ng=1
m=1}
C {lab_pin.sym} 540 540 0 0 {name=l_mxgb_g lab=nsd}
N 580 540 580 570 {lab=vss}
N 580 570 580 590 {lab=vss}
C {lab_pin.sym} 580 590 0 0 {name=l_mxgb_vss lab=vss}
T {follower holds da a
threshold above na, so
the sink has room at 1.08 V.
CDA: dominant pole of
this loop, else it rings
while vdd comes up} 620 270 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 240 0 0 {name=MXF
model=sg13_lv_pmos
spiceprefix=X
w=80u
l=1u
ng=16
m=1}
N 820 210 820 190 {lab=vdd}
C {lab_pin.sym} 820 190 0 0 {name=l_mxf_vdd lab=vdd}
N 820 240 820 210 {lab=vdd}
C {lab_pin.sym} 780 240 0 0 {name=l_mxf_g lab=vbp}
N 820 270 820 290 {lab=pf}
C {lab_wire.sym} 820 280 0 0 {name=l_pf lab=pf}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 320 0 0 {name=MXFK
model=sg13_lv_pmos
spiceprefix=X
w=80u
l=0.5u
ng=16
m=1}
C {lab_pin.sym} 780 320 0 0 {name=l_mxfk_g lab=vbpc}
N 820 320 850 320 {lab=vdd}
C {lab_pin.sym} 850 320 0 1 {name=l_mxfk_b lab=vdd}
N 820 350 820 390 {lab=xr}
N 820 390 820 430 {lab=xr}
T {2x the core, 66 uA,
most into MXB} 920 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 460 0 0 {name=MXB
model=sg13_lv_pmos
spiceprefix=X
w=16.8u
l=0.5u
ng=4
m=1}
C {lab_pin.sym} 780 460 0 0 {name=l_mxb_g lab=na}
N 820 460 820 430 {lab=xr}
N 820 490 820 520 {lab=vss}
C {lab_pin.sym} 820 520 0 0 {name=l_mxb_vss lab=vss}
T {own n-well on xr. L 0.5: its drain
is on vss, so the supply moves across
it, and a short channel's DIBL made
the drop grow 19 mV from 1.08 to 1.32 V} 680 550 0 0 0.2 0.2 {}

T {vb replica} 1060 360 0 0 0.3 0.3 {}
N 820 390 1020 390 {lab=xr}
N 1020 390 1020 430 {lab=xr}
C {lab_pin.sym} 920 390 0 1 {name=l_xr lab=xr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 460 0 0 {name=M2R
model=sg13_lv_pmos
spiceprefix=X
w=16u
l=0.13u
ng=8
m=1}
N 1020 460 1020 430 {lab=xr}
N 980 460 980 510 {lab=vb}
N 980 510 1020 510 {lab=vb}
N 1020 490 1020 510 {lab=vb}
N 1020 510 1020 570 {lab=vb}
C {lab_pin.sym} 980 490 0 0 {name=l_m2r_vb lab=vb}
T {a third of M2 at a fifth
of I2, its own n-well} 1110 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MSR
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.26u
ng=4
m=1}
C {lab_pin.sym} 980 600 0 0 {name=l_msr_g lab=vbn2}
N 1020 600 1050 600 {lab=vss}
C {lab_pin.sym} 1050 600 0 1 {name=l_msr_b lab=vss}
N 1020 630 1020 670 {lab=nsr}
C {lab_wire.sym} 1020 650 0 0 {name=l_nsr lab=nsr}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=MSR2
model=sg13_lv_nmos
spiceprefix=X
w=8u
l=0.26u
ng=4
m=1}
C {lab_pin.sym} 980 700 0 0 {name=l_msr2_g lab=vbn2}
N 1020 700 1020 730 {lab=vss}
N 1020 730 1020 750 {lab=vss}
C {lab_pin.sym} 1020 750 0 0 {name=l_msr2_vss lab=vss}
T {I2/5 as two 0.26 um devices
in series, so the top one takes
vb's swing with vdd, like the
stage's cascoded sinks} 1110 640 0 0 0.2 0.2 {}

T {decoupling} 1440 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 260 0 0 {name=DB
model=sg13_lv_pmos
spiceprefix=X
w=6u
l=3u
ng=1
m=1}
C {lab_pin.sym} 1440 260 0 0 {name=l_db_vb lab=vb}
N 1480 230 1480 210 {lab=vdd}
C {lab_pin.sym} 1480 210 0 0 {name=l_db_s lab=vdd}
N 1480 260 1480 230 {lab=vdd}
N 1480 290 1480 310 {lab=vdd}
C {lab_pin.sym} 1480 310 0 0 {name=l_db_d lab=vdd}
T {vb to vdd, about 0.2 pF, ten times
the 20 fF to vss, and small enough for code 0 to pull down} 1380 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 260 0 0 {name=DP
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
C {lab_pin.sym} 1740 260 0 0 {name=l_dp_vbp lab=vbp}
N 1780 230 1780 210 {lab=vdd}
C {lab_pin.sym} 1780 210 0 0 {name=l_dp_s lab=vdd}
N 1780 260 1780 230 {lab=vdd}
N 1780 290 1780 310 {lab=vdd}
C {lab_pin.sym} 1780 310 0 0 {name=l_dp_d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 260 0 0 {name=DPC
model=sg13_lv_pmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
C {lab_pin.sym} 1940 260 0 0 {name=l_dpc_vbpc lab=vbpc}
N 1980 230 1980 210 {lab=vdd}
C {lab_pin.sym} 1980 210 0 0 {name=l_dpc_s lab=vdd}
N 1980 260 1980 230 {lab=vdd}
N 1980 290 1980 310 {lab=vdd}
C {lab_pin.sym} 1980 310 0 0 {name=l_dpc_d lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 260 0 0 {name=DPL
model=sg13_lv_pmos
spiceprefix=X
w=4u
l=2u
ng=1
m=1}
C {lab_pin.sym} 2140 260 0 0 {name=l_dpl_vbpl lab=vbpl}
N 2180 230 2180 210 {lab=vdd}
C {lab_pin.sym} 2180 210 0 0 {name=l_dpl_s lab=vdd}
N 2180 260 2180 230 {lab=vdd}
N 2180 290 2180 310 {lab=vdd}
C {lab_pin.sym} 2180 310 0 0 {name=l_dpl_d lab=vdd}

C {sg13g2_pr/sg13_lv_nmos.sym} 1460 460 0 0 {name=DT
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
C {lab_pin.sym} 1440 460 0 0 {name=l_dt_vtail lab=vtail}
N 1480 430 1480 410 {lab=vss}
C {lab_pin.sym} 1480 410 0 0 {name=l_dt_d lab=vss}
N 1480 460 1480 490 {lab=vss}
N 1480 490 1480 510 {lab=vss}
C {lab_pin.sym} 1480 510 0 0 {name=l_dt_s lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 460 0 0 {name=DTC
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
C {lab_pin.sym} 1640 460 0 0 {name=l_dtc_vtailc lab=vtailc}
N 1680 430 1680 410 {lab=vss}
C {lab_pin.sym} 1680 410 0 0 {name=l_dtc_d lab=vss}
N 1680 460 1680 490 {lab=vss}
N 1680 490 1680 510 {lab=vss}
C {lab_pin.sym} 1680 510 0 0 {name=l_dtc_s lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 460 0 0 {name=D1
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
C {lab_pin.sym} 1840 460 0 0 {name=l_d1_vcm1 lab=vcm1}
N 1880 430 1880 410 {lab=vss}
C {lab_pin.sym} 1880 410 0 0 {name=l_d1_d lab=vss}
N 1880 460 1880 490 {lab=vss}
N 1880 490 1880 510 {lab=vss}
C {lab_pin.sym} 1880 510 0 0 {name=l_d1_s lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 460 0 0 {name=D2
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
C {lab_pin.sym} 2040 460 0 0 {name=l_d2_vcm2 lab=vcm2}
N 2080 430 2080 410 {lab=vss}
C {lab_pin.sym} 2080 410 0 0 {name=l_d2_d lab=vss}
N 2080 460 2080 490 {lab=vss}
N 2080 490 2080 510 {lab=vss}
C {lab_pin.sym} 2080 510 0 0 {name=l_d2_s lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 460 0 0 {name=D3
model=sg13_lv_nmos
spiceprefix=X
w=10u
l=2u
ng=2
m=1}
C {lab_pin.sym} 2240 460 0 0 {name=l_d3_vcmc lab=vcmc}
N 2280 430 2280 410 {lab=vss}
C {lab_pin.sym} 2280 410 0 0 {name=l_d3_d lab=vss}
N 2280 460 2280 490 {lab=vss}
N 2280 490 2280 510 {lab=vss}
C {lab_pin.sym} 2280 510 0 0 {name=l_d3_s lab=vss}

* kobclk behavioural chain: two tuned stages, the CML buffer and the next stage as load
* Nodes carry the signal around the operating point, so every bias sits at 0 V.
* Values are per side. model/bench.tcl sets each .param from the transistors at one
* corner and code, in front of this file: s1_ (stage 1), s2_ (stage 2), ld_ and ld2_ (the
* next repeater's two stages), cml_ and wire_c (the route to the next repeater).
* Needs build/model/kobclk_ai.osdi (make model).

.model kobclk_ai kobclk_ai

* Tuned stage
.subckt kobclk_model_stage inp inn xp xn
+ cc=400f rb=5k cin=30f cgx=10f gm=5m itail=0.8m gout=20u cx=30f
+ lp=10n rp=2k cp=30f imax=0.4m rsh=4k gmx=1m ix=0.1m

* input coupling
ccp inp gp {cc}
ccn inn gn {cc}
rbp gp 0 {rb}
rbn gn 0 {rb}

* pair, gp driving xn
cinp gp 0 {cin}
cinn gn 0 {cin}
cgxp gp xn {cgx}
cgxn gn xp {cgx}
bpair xn xp i={itail / 2} * tanh({gm} * (v(gp) - v(gn)) / {itail})
rop xp 0 {1 / gout}
ron xn 0 {1 / gout}
cxp xp 0 {cx}
cxn xn 0 {cx}

* active inductors
nlp xp 0 kobclk_ai lp={lp} rp={rp} cp={cp} imax={imax}
nln xn 0 kobclk_ai lp={lp} rp={rp} cp={cp} imax={imax}

* shunt and cross pair across X
rsh xp xn {rsh}
bcross xp xn i={ix / 2} * tanh({gmx} * (v(xn) - v(xp)) / {ix})
.ends

* CML buffer, degenerated, gp driving outn
.subckt kobclk_model_cml inp inn outp outn
+ cc=400f rb=7k cin=10f cgs=20f cgx=10f gm=10m gmb=1m gds=0.5m itail=0.9m
+ rd=150 cs=10f rl=600 cl=50f

* input coupling
ccp inp gp {cc}
ccn inn gn {cc}
rbp gp 0 {rb}
rbn gn 0 {rb}

* pair
cinp gp 0 {cin}
cinn gn 0 {cin}
cgsp gp sp {cgs}
cgsn gn sn {cgs}
cgxp gp outn {cgx}
cgxn gn outp {cgx}
bmp outn sp i={itail / 2} * tanh(({gm} * (v(gp, sp) - v(gn, sn)) - {gmb} * (v(sp) - v(sn))) / {itail})
bmn outp sn i={-itail / 2} * tanh(({gm} * (v(gp, sp) - v(gn, sn)) - {gmb} * (v(sp) - v(sn))) / {itail})
rdsp outn sp {1 / gds}
rdsn outp sn {1 / gds}

* degeneration
rdp sp 0 {rd}
rdn sn 0 {rd}
csp sp 0 {cs}
csn sn 0 {cs}

* loads and their pole
rlp outp 0 {rl}
rln outn 0 {rl}
clp outp 0 {cl}
cln outn 0 {cl}
.ends

* Chain from the source's pins to the next repeater's second stage
.subckt kobclk_model inp inn outp outn
xs1 inp inn o1p o1n kobclk_model_stage
+ cc={s1_cc} rb={s1_rb} cin={s1_cin} cgx={s1_cgx} gm={s1_gm} itail={s1_itail} gout={s1_gout}
+ cx={s1_cx} lp={s1_lp} rp={s1_rp} cp={s1_cp} imax={s1_imax} rsh={s1_rsh} gmx={s1_gmx} ix={s1_ix}
xs2 o1p o1n o2p o2n kobclk_model_stage
+ cc={s2_cc} rb={s2_rb} cin={s2_cin} cgx={s2_cgx} gm={s2_gm} itail={s2_itail} gout={s2_gout}
+ cx={s2_cx} lp={s2_lp} rp={s2_rp} cp={s2_cp} imax={s2_imax} rsh={s2_rsh} gmx={s2_gmx} ix={s2_ix}
xc o2p o2n outp outn kobclk_model_cml
+ cc={cml_cc} rb={cml_rb} cin={cml_cin} cgs={cml_cgs} cgx={cml_cgx} gm={cml_gm} gmb={cml_gmb}
+ gds={cml_gds} itail={cml_itail} rd={cml_rd} cs={cml_cs} rl={cml_rl} cl={cml_cl}
xload outp outn l1p l1n kobclk_model_stage
+ cc={ld_cc} rb={ld_rb} cin={ld_cin} cgx={ld_cgx} gm={ld_gm} itail={ld_itail} gout={ld_gout}
+ cx={ld_cx} lp={ld_lp} rp={ld_rp} cp={ld_cp} imax={ld_imax} rsh={ld_rsh} gmx={ld_gmx} ix={ld_ix}
xload2 l1p l1n l2p l2n kobclk_model_stage
+ cc={ld2_cc} rb={ld2_rb} cin={ld2_cin} cgx={ld2_cgx} gm={ld2_gm} itail={ld2_itail} gout={ld2_gout}
+ cx={ld2_cx} lp={ld2_lp} rp={ld2_rp} cp={ld2_cp} imax={ld2_imax} rsh={ld2_rsh} gmx={ld2_gmx} ix={ld2_ix}
cwp outp 0 {wire_c}
cwn outn 0 {wire_c}
.ends

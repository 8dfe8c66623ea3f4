* kobclk drop_loop: phase margin of the follower loop that makes the X drop
.include rig.spice
vdd vdd 0 {vdd}
vsp sp 0 0
vsn sn 0 0

* Loop copy
* MXA's gate is driven from the loop's own return through 1 MH, which closes the loop
* for the operating point and opens it for AC, and the test signal enters through 1 F.
* The other terminals sit at the repeater's net voltages. Sizes must follow the bias cell.
ensc nsc 0 xdut.xb.nsc 0 1
ensd nsd 0 xdut.xb.nsd 0 1
exr xr 0 xdut.xb.xr 0 1
xmxa da nin vdd vdd sg13_lv_pmos w=0.72u l=0.18u ng=1
xmxsc da nsc nxs 0 sg13_lv_nmos w=40u l=0.5u ng=4
xmxs nxs nsd 0 0 sg13_lv_nmos w=40u l=2u ng=4
xcda da vdd cap_cmim w=5u l=5u
xmxg vdd da nout 0 sg13_lv_nmos w=1.5u l=1u ng=1
xmxgb nout nsd 0 0 sg13_lv_nmos w=5u l=2u ng=1
xmxb 0 nout xr xr sg13_lv_pmos w=16.8u l=0.5u ng=4
* MXA's own gate load, as seen from the return side
xmxal dal nout vdd vdd sg13_lv_pmos w=0.72u l=0.18u ng=1
edal dal 0 da 0 1
lbreak nout nin 1e6
cinject nin test 1
vtest test 0 dc 0 ac 1

.control
set num_threads=1
ac dec 50 1e3 1e11
let loop = -v(nout)/v(nin)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac f_unity when loop_db=0 fall=1
meas ac deg_unity find loop_deg at=f_unity
let phase_margin_deg = 180 + deg_unity
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end

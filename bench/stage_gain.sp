* kobclk_stage gain: peak differential gain of one stage at mid-code I2 on bench bias fixtures
vdd vdd 0 {vdd}

* tail bias, 35 uA into a diode 1:24 with the tail
itail vdd vtail 35u
xdtail vtail vtail 0 0 sg13_lv_nmos w=14.4u l=1.04u ng=1

* I2 at mid code into a diode the size of one sink
ii2 vdd vbn2 39u
xdi2 vbn2 vbn2 0 0 sg13_lv_nmos w=20u l=0.26u ng=8

* Cascode bias from a replica of the cascode at I2, standing on 3.6 kOhm, so that
* the sink keeps about 0.14 V of VDS.
ivcas vdd vcas 39u
xdcas vcas vcas ncas 0 sg13_lv_nmos w=28u l=0.26u ng=8
rdcas ncas 0 3.6k

* Input common mode and M2 gate, near what the repeater's bias block gives at tt.
* vb follows the supply, as the bias block's vb does (vdd - 0.79 V at tt, ss_hot and ff_cold).
vcmsrc cmsrc 0 0.84
rcm cmsrc vcm 1k
vvbsrc vbsrc 0 {vdd-0.79}
rvb vbsrc vb 1k

* 100 Ohm differential source
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50

xdut inp inn outp outn vcm vtail vbn2 vcas vb vdd 0 kobclk_stage
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
save outp outn
ac dec 100 0.2e9 8e9
let gain = db(v(outp) - v(outn))
meas ac peak_gain_db max gain
meas ac fpeak when gain=peak_gain_db-0.01 rise=1
let fpeak_ghz = fpeak/1e9
echo "fpeak_ghz = $&fpeak_ghz"
.endc
.end

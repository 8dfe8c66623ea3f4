* kobclk bench rig: repeater, code pins, reference and the next stage as load
* The deck brings the supply vdd and the source sp, sn.
.include ../design/kobclk.spice

* load supply, apart from the repeater's own
vddl vddl 0 {vdd}

* reference and code
iref vdd iref 10u
* mid code 8; benches set other codes with set_code.ctl
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 {vdd}

* 100 Ohm differential source impedance
rsp sp inp 50
rsn sn inn 50

* repeater
xdut inp inn outp outn d0 d1 d2 d3 iref vdd 0 kobclk

* next repeater's first stage with its own bias and DAC on its own supply, plus route
irefl vddl irefl 10u
xload outp outn loadp loadn lvcm1 lvtail lvbn2 lvcas lvb vddl 0 kobclk_stage
xloadd d0 d1 d2 d3 lvbp lvbpc lvbn2 lvcas vddl 0 kobclk_dac
xloadb irefl lvbn2 lvtail lvtailc lvcm1 lvcm2 lvcmc lvb lvbp lvbpc vddl 0 kobclk_bias
cwop outp 0 50f
cwon outn 0 50f

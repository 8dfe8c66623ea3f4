* kobclk bench rig: repeater, code pins, reference and the next repeater as load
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

* next repeater on its own supply and reference, at the same code
irefl vddl irefl 10u
vl0 ld0 0 0
vl1 ld1 0 0
vl2 ld2 0 0
vl3 ld3 0 {vdd}
xload outp outn loadp loadn ld0 ld1 ld2 ld3 irefl vddl 0 kobclk

* route to it, and the load on its own outputs
cwop outp 0 50f
cwon outn 0 50f
cwlp loadp 0 100f
cwln loadn 0 100f

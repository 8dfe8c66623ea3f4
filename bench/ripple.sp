* kobclk ripple: edge shift from supply ripple, best code, against four tapered inverters on the same vdd
.include rig.spice
.include clock.spice
.include ref_inverters.spice
.param ripple_on=17n step_v=0 sine_v=0 sine_f=20meg

* supply, step and sine in series
* The step rises over 1 ns so that its content stays within the band of the sine cases;
* a 50 ps step kicks the first output edge after it by some 18 ps.
vdd vdd rail {vdd}
vstep rail wave pwl(0 0 {ripple_on} 0 {ripple_on+1n} {step_v})
vsine wave 0 dc 0 sin(0 {sine_v} {sine_f} {ripple_on})

* full-swing reference clock from 50 Ohm
vclkp clkp 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vclkn clkn 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rclkp clkp refinp 50
rclkn clkn refinn 50

* reference repeater
* Two complementary chains each drive one side of a copy of the rig's load, a whole
* repeater on the load supply with its own reference, so that their full-swing kicks
* reach neither kobclk's bias nor the rig's load.
xrefp refinp refp vdd 0 ref_chain
xrefn refinn refn vdd 0 ref_chain
xrefload refp refn refloadp refloadn ld0 ld1 ld2 ld3 irefr vddl 0 kobclk
irefr vddl irefr 10u
cwrp refp 0 50f
cwrn refn 0 50f
cwrlp refloadp 0 100f
cwrln refloadn 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

.include best_code.ctl
set code = $best

* ripple cases
* Edges are judged from 16 ns, after the 20 cycles that the chain needs, and the ripple
* starts 1 ns later so that every case holds unshifted edges.
* Names that start with a digit are quoted, because set reads 20mhz as the number 0.02.
set runs = ( none step "20mhz" "100mhz" "300mhz" )
set steps = ( 0 0.02 0 0 0 )
set sines = ( 0 0 0.01 0.01 0.01 )
set freqs = ( 20meg 20meg 20meg 100meg 300meg )
set stops = ( 20n 25n 68n 37n 27n )
foreach index 1 2 3 4 5
  alterparam step_v = $steps[$index]
  alterparam sine_v = $sines[$index]
  alterparam sine_f = $freqs[$index]
  reset
  * the reset takes the code pins back to the rig's values, so the best code is set again
  .include set_code.ctl
  save sp sn outp outn clkp clkn refp refn vdd
  tran 10p $stops[$index] 0 10p
  let vin = v(sp)-v(sn)
  let vout = v(outp)-v(outn)
  let ref_in = v(clkp)-v(clkn)
  let ref_out = v(refp)-v(refn)
  let supply = v(vdd)
  wrdata ripple_{$runs[$index]}.txt vin vout ref_in ref_out supply
end
.endc
.end

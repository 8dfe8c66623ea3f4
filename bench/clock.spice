* differential clock, open-circuit vin_pp, 50 ps edges
.param vin_pp=0.1 period=0.8n edge=50p
vsp sp 0 dc 0 ac 0.5 pulse({-vin_pp/4} {vin_pp/4} 0 {edge} {edge} {period/2-edge} {period})
vsn sn 0 dc 0 ac -0.5 pulse({vin_pp/4} {-vin_pp/4} 0 {edge} {edge} {period/2-edge} {period})

kobclk gm/ID sweep of sg13_lv_nmos and sg13_lv_pmos

.lib cornerMOSlv.lib mos_tt
.temp 27

* nmos, source and bulk at ground
Vgn gn 0 dc 0.6 ac 1
Vdn dn 0 0.3
Xn130 dn gn 0 0 sg13_lv_nmos w=5u l=0.13u ng=5
Xn180 dn gn 0 0 sg13_lv_nmos w=5u l=0.18u ng=5
Xn260 dn gn 0 0 sg13_lv_nmos w=5u l=0.26u ng=5
Xn500 dn gn 0 0 sg13_lv_nmos w=5u l=0.5u ng=5
Xn1000 dn gn 0 0 sg13_lv_nmos w=5u l=1.0u ng=5

* pmos, source and bulk at vdd
* Egp holds vdd - v(gp) at v(gn), so the one Vgn sweep sets the same |VGS| on both types.
Vdd vdd 0 1.2
Vdp dp 0 0.9
Egp vdd gp gn 0 1
Xp130 dp gp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=5
Xp180 dp gp vdd vdd sg13_lv_pmos w=5u l=0.18u ng=5
Xp260 dp gp vdd vdd sg13_lv_pmos w=5u l=0.26u ng=5
Xp500 dp gp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5
Xp1000 dp gp vdd vdd sg13_lv_pmos w=5u l=1.0u ng=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set lengths = ( 130 180 260 500 1000 )

* operating-point probes
save v(gn) i(vgn) i(egp)
foreach len $lengths
  save @n.xn{$len}.nsg13_lv_nmos[ids] @n.xn{$len}.nsg13_lv_nmos[gm] @n.xn{$len}.nsg13_lv_nmos[gds]
  save @n.xn{$len}.nsg13_lv_nmos[cgg] @n.xn{$len}.nsg13_lv_nmos[cgsol] @n.xn{$len}.nsg13_lv_nmos[cgdol]
  save @n.xp{$len}.nsg13_lv_pmos[ids] @n.xp{$len}.nsg13_lv_pmos[gm] @n.xp{$len}.nsg13_lv_pmos[gds]
  save @n.xp{$len}.nsg13_lv_pmos[cgg] @n.xp{$len}.nsg13_lv_pmos[cgsol] @n.xp{$len}.nsg13_lv_pmos[cgdol]
end

* |VGS| sweep
* The PSP cgg value leaves out the gate overlap and fringe terms, which are more than half
* of the total at L = 0.13 um, so cgsol and cgdol are added back.
dc Vgn 0.1 1.2 0.01
foreach len $lengths
  let id_n{$len} = @n.xn{$len}.nsg13_lv_nmos[ids]
  let gm_n{$len} = @n.xn{$len}.nsg13_lv_nmos[gm]
  let gds_n{$len} = @n.xn{$len}.nsg13_lv_nmos[gds]
  let cgg_n{$len} = @n.xn{$len}.nsg13_lv_nmos[cgg] + @n.xn{$len}.nsg13_lv_nmos[cgsol] + @n.xn{$len}.nsg13_lv_nmos[cgdol]
  wrdata sg13_lv_nmos_{$len}.dat id_n{$len} gm_n{$len} gds_n{$len} cgg_n{$len}

  let id_p{$len} = @n.xp{$len}.nsg13_lv_pmos[ids]
  let gm_p{$len} = @n.xp{$len}.nsg13_lv_pmos[gm]
  let gds_p{$len} = @n.xp{$len}.nsg13_lv_pmos[gds]
  let cgg_p{$len} = @n.xp{$len}.nsg13_lv_pmos[cgg] + @n.xp{$len}.nsg13_lv_pmos[cgsol] + @n.xp{$len}.nsg13_lv_pmos[cgdol]
  wrdata sg13_lv_pmos_{$len}.dat id_p{$len} gm_p{$len} gds_p{$len} cgg_p{$len}
end

* gate capacitance cross-check at |VGS| = 0.6 V
* The summed cgg of each type is compared with the AC gate current at 1 MHz.
op
let cgg_n = 0
let cgg_p = 0
foreach len $lengths
  let cgg_n = cgg_n + @n.xn{$len}.nsg13_lv_nmos[cgg] + @n.xn{$len}.nsg13_lv_nmos[cgsol] + @n.xn{$len}.nsg13_lv_nmos[cgdol]
  let cgg_p = cgg_p + @n.xp{$len}.nsg13_lv_pmos[cgg] + @n.xp{$len}.nsg13_lv_pmos[cgsol] + @n.xp{$len}.nsg13_lv_pmos[cgdol]
end
wrdata cgg_op.dat cgg_n cgg_p

ac lin 1 1meg 1meg
let cgg_n = abs(imag(i(vgn))) / (2 * pi * 1e6)
let cgg_p = abs(imag(i(egp))) / (2 * pi * 1e6)
wrdata cgg_ac.dat cgg_n cgg_p
.endc

.end

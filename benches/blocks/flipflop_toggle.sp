kit flip-flop toggling at 25 MHz under the whole-IP integration settings
* ============================================================================
* flipflop_toggle.sp   Kit flip-flop toggle run, integration settings
* ============================================================================
* Run as tools/blocksim benches/blocks/flipflop_toggle.sp CORNER rtol=R ttol=T
* for the integration settings R (reltol) and T (trtol). Neither has a
* default, so a run that names neither stops at the first use.
.include header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param fclk  = 25e6
.param tclk  = {1 / fclk}
.param edges = 1600
.csparam tstop = {edges * tclk}
.csparam rtol  = {rtol}
.csparam ttol  = {ttol}

* supply, clock through 100 ohm with 1 ns edges
vdd    vdd   0     {vdd}
vclk   clks  0     pulse(0 {vdd} 5n 1n 1n {tclk / 2 - 1n} {tclk})
rclk   clks  clk   100
cclk   clk   0     5f                                               $ wire estimate
vrst   rstb  0     {vdd}

* toggle flip-flop loaded by a second cell, as in the PFD
xff    q     qb    clk   qb    rstb  vdd   0     sg13g2_dfrbp_1
xld    ld    q     vdd   0     sg13g2_inv_1
cq     q     0     5f                                               $ wire estimate

.option method=gear itl1=2000 itl6=500 rshunt=1e10 gmin=1e-11

.control
option reltol=$&rtol trtol=$&ttol
save clk q
tran 0.2n $&tstop 0 1n
* the last of the 800 rises of q comes one clock period before the end
meas tran t_last_rise_us when v(q)=0.6 rise=800
let t_last_rise_us = t_last_rise_us * 1e6
echo "t_last_rise_us = $&t_last_rise_us"
.endc
.end

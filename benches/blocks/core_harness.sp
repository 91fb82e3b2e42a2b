core_harness master and slave with the real bias block, itune forced
* ============================================================================
* core_harness.sp  Master start-up and envelope step with the real bias
* ============================================================================
.param range=1 itn=10u ten=0 tkick=1u tstep=3u dstep=0.5u tstop=5u
.include header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/bias.spice
.include ip/gmc_core.spice
.include ip/cmfb_amp.spice
.include ip/amp_loop.spice
.include ip/cgm_bias.spice
.include ip/squarer.spice
.include benches/harness.spice
.option method=gear reltol=1e-4
.param rngv={range*vdd} twid={0.5/(10.7e6*(1+range))}

* ----------------------------------------------------------------------------
* Supply, enable, range, references
* ----------------------------------------------------------------------------
* en high from t = 0 when ten = 0, so the operating point is the enabled one
vsup   vdd   0  {vdd}
ven    enx   0  pwl(0 {ten>0?0:vdd} {ten} {ten>0?0:vdd} {ten+1n} {vdd})
ren    enx   en  100
vrange rangex 0 {rngv}
rrange rangex range 1k
iiref  0 iref 10u
riref  iref vdd 10meg
iitune 0 itune pwl(0 {itn} {tstep} {itn} {tstep+10n} {itn+dstep})
ritune itune 0 10meg
vkick  kickx 0 pwl(0 0 {tkick} 0 {tkick+1n} {vdd} {tkick+twid} {vdd} {tkick+twid+1n} 0)
rkick  kickx kick 100

* ----------------------------------------------------------------------------
* Slave input at vcm, output load, harness
* ----------------------------------------------------------------------------
rinp   vcm  inp  100
rinn   vcm  inn  100
cloadp outp 0 50f
cloadn outn 0 50f
xh vdd 0 inp inn outp outn m1p m1n vcm en range iref itune kick mclk rng rngb harness

.tran 0.5n {tstop} 0 1n

.control
save v(m1p) v(m1n) v(xh.vng) v(xh.xamp.rs) v(xh.xamp.rr) v(xh.xamp.s2p) v(xh.xamp.s2n)
op
let vngop = v(xh.vng)
echo "op_vng_v = $&vngop"
run
let vd = v(m1p) - v(m1n)
set wr_singlescale
wrdata harness.txt vd v(xh.vng) v(xh.xamp.rs) v(xh.xamp.rr)
.endc
.end

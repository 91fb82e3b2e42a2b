core_master master oscillator start-up and amplitude loop
* ============================================================================
* core_master.sp Master start-up and amplitude loop settling
* ============================================================================
.param range=1 itn=10u tstop=5u
.include header.sp
.include ip/gmc_core.spice
.include ip/cmfb_amp.spice
.include ip/amp_loop.spice
.include ip/cgm_bias.spice
.param rngv={range*vdd} rngbv={(1-range)*vdd} tkick={(2-range)*46.73n}
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies, bias and control
* ----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vss    vss   0  0
vcm    vcm   0  {vdd-0.28}
vrng   rng   0  {rngv}
vrngb  rngb  0  {rngbv}
itune  vdd itune {itn}
ib1    vdd ib1 10u
ib2    vdd ib2 10u
ib3    vdd ib3 10u
ib4    vdd ib4 10u
iba    vdd iba 10u
ven    ens   0  pwl(0 0 100n 0 100.2n {vdd})
* constant-gm bias; icgm into copies of the V-to-I input diodes, icga to the detector
xcgm   vdd vss vdd icgm icga cgm_bias
vicgm  icgm icgmd 0
xdc    icgmd icgmd nm 0 sg13_lv_nmos w=1u l=1u m=40
xdio   nm nm 0 0 sg13_lv_nmos w=1u l=2u m=40
ren    ens   en 100
vkick  kicks 0  pwl(0 0 500n 0 500.2n {vdd} {500n+tkick} {vdd} {500.2n+tkick} 0)
rkick  kicks kick 100

* ----------------------------------------------------------------------------
* Core, CMFB, amplitude loop and loads
* ----------------------------------------------------------------------------
rsp    vcm  inp  100
rsn    vcm  inn  100
xcore  vdd vss vcm inp inn outp outn s2p s2n m1p m1n m2p m2n cfs1 cfs2 cfm1 cfm2 itune vng kick rng rngb gmc_core
xcs1   vdd vss outp outn vcm ib1 cfs1 cmfb_amp
xcs2   vdd vss s2p  s2n  vcm ib2 cfs2 cmfb_amp
xcm1   vdd vss m1p  m1n  vcm ib3 cfm1 cmfb_amp
xcm2   vdd vss m2p  m2n  vcm ib4 cfm2 cmfb_amp
xamp   vdd vss m1p m1n outp outn iba en vng itune icga amp_loop
clp    outp 0 50f
cln    outn 0 50f
cmp    m1p  0 50f
cmn    m1n  0 50f

.tran 0.2n {tstop} 0 1n

.control
save @n.xcore.xmna.xtp.nsg13_lv_nmos[ids] v(m1p) v(m1n) v(vng) i(vdd) v(xamp.rs) v(xamp.rr) v(xamp.rp) v(xamp.rn) v(xamp.s1p) v(xamp.s2p) v(xamp.q2p) v(xamp.q2n) i(vicgm)
run
let vd = v(m1p) - v(m1n)
let te = time[length(time)-1]
let t4 = te - 0.5u
let t3 = te - 1.0u
let t2 = te - 1.5u
meas tran ta when vd=0 rise=1 td=$&t3
meas tran tb when vd=0 rise=9 td=$&t3
meas tran a4 max vd from=$&t4 to=$&te
meas tran a3 max vd from=$&t3 to=$&t4
meas tran a2 max vd from=$&t2 to=$&t3
meas tran amax max vd from=0.5u to=$&te
let a90 = 0.9*a4
meas tran tstart when vd=$&a90 rise=1 td=0.5u
meas tran vngv avg v(vng) from=$&t4 to=$&te
meas tran iddv avg i(vdd) from=$&t4 to=$&te
let fosc = 8/(tb-ta)/1e6
let amp = a4*1e3
let ampp = a3*1e3
let ampp2 = a2*1e3
let ampmax = amax*1e3
let tst = (tstart-0.5u)*1e6
let idd = -iddv*1e6
echo "fosc_mhz = $&fosc"
echo "amp_mv = $&amp"
echo "amp_prev_mv = $&ampp"
echo "amp_prev2_mv = $&ampp2"
echo "amp_max_mv = $&ampmax"
echo "start_us = $&tst"
echo "vng_v = $&vngv"
echo "idd_ua = $&idd"
meas tran rsv avg v(xamp.rs) from=$&t4 to=$&te
meas tran rrv avg v(xamp.rr) from=$&t4 to=$&te

meas tran rpv avg v(xamp.rp) from=$&t4 to=$&te
meas tran rnv avg v(xamp.rn) from=$&t4 to=$&te
meas tran icg avg i(vicgm) from=$&t4 to=$&te
wrdata core_master.txt vd v(vng) v(xamp.rs) v(xamp.rr) @n.xcore.xmna.xtp.nsg13_lv_nmos[ids]
.endc
.end

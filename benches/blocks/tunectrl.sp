tune_ctrl at transistor level: start-up, release after 8 mclk edges or timeout
* ============================================================================
* tunectrl.sp   Sequencer start-up, release and timeout
* ============================================================================
* Run as tools/blocksim benches/blocks/tunectrl.sp CORNER rngv=R mclk_on=M,
* with rngv 1 or 0 for the range and mclk_on 0 for the timeout case. Both
* have no default, so a run that names neither stops at the first use.
.include header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/tune_ctrl.spice

* ============================================================================
* Run settings
* ============================================================================
.param fref={10.7e6*(1+rngv)}
.param tstop={mclk_on ? (rngv ? 1.6u : 2.1u) : 3.3u}
.param tref={1/fref} ten=180n tmclk=1.0u pmclk={1/fref}

* ============================================================================
* Supply and stimuli, 1 ns edges through 100 ohm
* ============================================================================
vdd    vdd   0     {vdd}
vss    vss   0     0
ven    ens   0     pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren    ens   en    100
vrg    rgs   0     {rngv*vdd}
rrg    rgs   rng   100
vref   refs  0     pulse(0 {vdd} 13n 1n 1n {tref/2-1n} {tref})
rref   refs  ref   100
vmc    mcs   0     pulse(0 {mclk_on*vdd} {tmclk} 1n 1n {pmclk/2-1n} {pmclk})
rmc    mcs   mclk  100
cen    en    vss   5f                                               $ wire estimate
crg    rng   vss   5f                                               $ wire estimate
cref   ref   vss   5f                                               $ wire estimate
cmc    mclk  vss   5f                                               $ wire estimate

* V-to-I flags held low through their inverter outputs
vflag  flags 0     0
rflo   flags flo   1k
rfhi   flags fhi   1k

* ============================================================================
* Device under test, loaded as in the IP
* ============================================================================
xdut   vdd   vss   en    rng   ref   mclk  flo   fhi   pfdrst pre  kick  lock  tune_ctrl
cpfd   pfdrst vss  10f                                              $ wire estimate and PFD reset pins
cpre   pre   vss   10f                                              $ wire estimate and loop-filter switches
ckick  kick  vss   5f                                               $ wire estimate and kick switch gate
cwlock lock  vss   5f                                               $ wire estimate to the pad buffer

* With trapezoidal integration at reltol 1e-3 the timeout case stops with
* "timestep too small" at node en, at a different time with each option set
* tried, so the deck runs the sign-off's options with trtol 2 instead.
.option method=gear reltol=1e-4 itl1=2000 itl6=500 rshunt=1e10 gmin=1e-11 trtol=2
.tran 0.2n {tstop}
.control
save en ref mclk pfdrst pre kick i(vdd) vdd
run
meas tran vsup    avg v(vdd) from=0 to=100n
let half = 0.5*vsup
meas tran t_en    when v(en)=half rise=1
meas tran t_kr    when v(kick)=half rise=1
meas tran t_kf    when v(kick)=half fall=1
meas tran t_rel   when v(pfdrst)=half fall=1
meas tran t_prel  when v(pre)=half fall=1
meas tran n_kick  when v(kick)=half rise=2
meas tran idd_avg avg i(vdd)
meas tran t_ref1  when v(ref)=half rise=1 td=180n
meas tran t_ref2  when v(ref)=half rise=2 td=180n
let tref   = t_ref2 - t_ref1
meas tran t_m8    when v(mclk)=half rise=8
let kick_edge   = floor((t_kr - t_ref1)/tref + 0.5) + 1
let kick_width  = (t_kf - t_kr)/tref
let rel_edge    = floor((t_rel - t_ref1)/tref + 0.5) + 1
let pre_skew_ns = (t_prel - t_rel)*1e9
let kick_us     = (t_kr - t_en)*1e6
let rel_us      = (t_rel - t_en)*1e6
let idd_ua      = -idd_avg*1e6
echo "kick_edge = $&kick_edge"
echo "kick_us = $&kick_us"
echo "kick_width_tref = $&kick_width"
echo "release_edge = $&rel_edge"
echo "release_us = $&rel_us"
let rel_m8 = (t_rel - t_m8)/tref
echo "release_after_mclk8_tref = $&rel_m8"
echo "pre_skew_ns = $&pre_skew_ns"
echo "idd_ua = $&idd_ua"
.endc
.end

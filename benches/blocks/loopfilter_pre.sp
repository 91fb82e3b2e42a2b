loopfilter_pre: precharge settling and hold leakage
* ============================================================================
* loopfilter_pre.sp   Loop-filter precharge and hold
* ============================================================================
.include header.sp
.include ip/loop_filter.spice

* ============================================================================
* supplies and controls
* ============================================================================
* vpre steps from 0 to 0.55 V while pre is high, then falls to 0.35 V after
* pre is released, so the open switches see 0.2 V across them.
vdd     vdd   0     {vdd}
vrng    rng   0     {vdd}
vrngb   rngb  0     0
rpre    pres  pre   200
vpre    pres  0     pwl(0 {vdd} 2u {vdd} 2.0002u 0)
rvp     vps   vpre  1k
vvp     vps   0     pwl(0 0 10n 0 10.1n 0.55 2.1u 0.55 2.2u 0.35)

xf      vdd 0 vctl rng rngb pre vpre loop_filter
cload   vctl  0     5f    $ wire estimate, v2i gate and pump drain

.control
tran 2n 6u
meas tran t_settle when v(xf.bot)=0.5445 rise=1
meas tran vctl_end_pre find v(vctl) at=1.99u
meas tran vc1_end_pre find v(xf.bot) at=1.99u
meas tran va find v(vctl) at=2.5u
meas tran vb find v(vctl) at=6u
let drift = (vb-va)/3.5e-6*1e3
let leak = drift*21e-12*1e9
echo "hold_drift_mv_per_s = $&drift"
echo "hold_leak_pa = $&leak"
.endc
.end

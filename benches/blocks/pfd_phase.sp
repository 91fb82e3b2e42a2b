pfd_phase: phase steps both ways, dead zone and reset
* ============================================================================
* pfd_phase.sp   PFD phase steps, dead zone and reset
* ============================================================================
.include header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/pfd.spice
.include ip/chargepump.spice
.include ip/loop_filter.spice

* ============================================================================
* supplies, controls and clocks
* ============================================================================
.param fref=21.4e6 tref={1/fref} trel=150n
vdd     vdd   0     {vdd}
vrng    rng   0     {vdd}
vrngb   rngb  0     0
vvpre   vpre  0     0.55
vpre    pre   0     pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
vrst    rsts  0     pwl(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
vhold   holds 0     {vdd}
vref    refs  0     pulse(0 {vdd} 5n 100p 100p {tref/2-100p} {tref})

* ============================================================================
* one PFD, pump and filter per phase error
* ============================================================================
* mclk lags ref by the named delay (positive gives up pulses). Clocks and
* control lines come through 200 ohm as from a gate output.
vmc_m2n  mcs_m2n  0  pulse(0 {vdd} {5n+-2n} 100p 100p {tref/2-100p} {tref})
rmc_m2n  mcs_m2n  mclk_m2n  200
rrf_m2n  refs  ref_m2n  200
rrs_m2n  rsts  rst_m2n  200
xp_m2n   vdd 0 ref_m2n mclk_m2n rst_m2n up_m2n upb_m2n dn_m2n dnb_m2n pfd
iicp_m2n vdd icp_m2n dc 10u
xc_m2n   vdd 0 up_m2n upb_m2n dn_m2n dnb_m2n icp_m2n rng rngb vctl_m2n chargepump
xf_m2n   vdd 0 vctl_m2n rng rngb pre vpre loop_filter

vmc_m200p  mcs_m200p  0  pulse(0 {vdd} {5n+-0.2n} 100p 100p {tref/2-100p} {tref})
rmc_m200p  mcs_m200p  mclk_m200p  200
rrf_m200p  refs  ref_m200p  200
rrs_m200p  rsts  rst_m200p  200
xp_m200p   vdd 0 ref_m200p mclk_m200p rst_m200p up_m200p upb_m200p dn_m200p dnb_m200p pfd
iicp_m200p vdd icp_m200p dc 10u
xc_m200p   vdd 0 up_m200p upb_m200p dn_m200p dnb_m200p icp_m200p rng rngb vctl_m200p chargepump
xf_m200p   vdd 0 vctl_m200p rng rngb pre vpre loop_filter

vmc_z  mcs_z  0  pulse(0 {vdd} {5n+0} 100p 100p {tref/2-100p} {tref})
rmc_z  mcs_z  mclk_z  200
rrf_z  refs  ref_z  200
rrs_z  rsts  rst_z  200
vdp_z   vdd vddp_z 0
xp_z   vddp_z 0 ref_z mclk_z rst_z up_z upb_z dn_z dnb_z pfd
iicp_z vdd icp_z dc 10u
xc_z   vdd 0 up_z upb_z dn_z dnb_z icp_z rng rngb vctl_z chargepump
xf_z   vdd 0 vctl_z rng rngb pre vpre loop_filter

vmc_p200p  mcs_p200p  0  pulse(0 {vdd} {5n+0.2n} 100p 100p {tref/2-100p} {tref})
rmc_p200p  mcs_p200p  mclk_p200p  200
rrf_p200p  refs  ref_p200p  200
rrs_p200p  rsts  rst_p200p  200
xp_p200p   vdd 0 ref_p200p mclk_p200p rst_p200p up_p200p upb_p200p dn_p200p dnb_p200p pfd
iicp_p200p vdd icp_p200p dc 10u
xc_p200p   vdd 0 up_p200p upb_p200p dn_p200p dnb_p200p icp_p200p rng rngb vctl_p200p chargepump
xf_p200p   vdd 0 vctl_p200p rng rngb pre vpre loop_filter

vmc_p2n  mcs_p2n  0  pulse(0 {vdd} {5n+2n} 100p 100p {tref/2-100p} {tref})
rmc_p2n  mcs_p2n  mclk_p2n  200
rrf_p2n  refs  ref_p2n  200
rrs_p2n  rsts  rst_p2n  200
xp_p2n   vdd 0 ref_p2n mclk_p2n rst_p2n up_p2n upb_p2n dn_p2n dnb_p2n pfd
iicp_p2n vdd icp_p2n dc 10u
xc_p2n   vdd 0 up_p2n upb_p2n dn_p2n dnb_p2n icp_p2n rng rngb vctl_p2n chargepump
xf_p2n   vdd 0 vctl_p2n rng rngb pre vpre loop_filter

vmc_hold  mcs_hold  0  pulse(0 {vdd} {5n+0} 100p 100p {tref/2-100p} {tref})
rmc_hold  mcs_hold  mclk_hold  200
rrf_hold  refs  ref_hold  200
rrs_hold  holds  rst_hold  200
xp_hold   vdd 0 ref_hold mclk_hold rst_hold up_hold upb_hold dn_hold dnb_hold pfd
iicp_hold vdd icp_hold dc 10u
xc_hold   vdd 0 up_hold upb_hold dn_hold dnb_hold icp_hold rng rngb vctl_hold chargepump
xf_hold   vdd 0 vctl_hold rng rngb pre vpre loop_filter

* The operating point fails at ss_cold without a tiny shunt on every node.
.option rshunt=1e12

.control
tran 100p 0.8u
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
meas tran c1a_m2n find v(xf_m2n.bot) at=0.3u
meas tran c1b_m2n find v(xf_m2n.bot) at=0.75u
let slope_m2n = (c1b_m2n-c1a_m2n)/0.45e-6*1e-3
echo "c1_slope_m2n_mv_per_us = $&slope_m2n"
meas tran c1a_m200p find v(xf_m200p.bot) at=0.3u
meas tran c1b_m200p find v(xf_m200p.bot) at=0.75u
let slope_m200p = (c1b_m200p-c1a_m200p)/0.45e-6*1e-3
echo "c1_slope_m200p_mv_per_us = $&slope_m200p"
meas tran c1a_z find v(xf_z.bot) at=0.3u
meas tran c1b_z find v(xf_z.bot) at=0.75u
let slope_z = (c1b_z-c1a_z)/0.45e-6*1e-3
echo "c1_slope_z_mv_per_us = $&slope_z"
meas tran c1a_p200p find v(xf_p200p.bot) at=0.3u
meas tran c1b_p200p find v(xf_p200p.bot) at=0.75u
let slope_p200p = (c1b_p200p-c1a_p200p)/0.45e-6*1e-3
echo "c1_slope_p200p_mv_per_us = $&slope_p200p"
meas tran c1a_p2n find v(xf_p2n.bot) at=0.3u
meas tran c1b_p2n find v(xf_p2n.bot) at=0.75u
let slope_p2n = (c1b_p2n-c1a_p2n)/0.45e-6*1e-3
echo "c1_slope_p2n_mv_per_us = $&slope_p2n"
meas tran c1a_hold find v(xf_hold.bot) at=0.3u
meas tran c1b_hold find v(xf_hold.bot) at=0.75u
let slope_hold = (c1b_hold-c1a_hold)/0.45e-6*1e-3
echo "c1_slope_hold_mv_per_us = $&slope_hold"
* pulse widths near lock, about 1 us in
meas tran up_width_zero trig v(up_z) val=$&vh rise=12 targ v(up_z) val=$&vh fall=12
meas tran dn_width_zero trig v(dn_z) val=$&vh rise=12 targ v(dn_z) val=$&vh fall=12
meas tran up_width_p2n trig v(up_p2n) val=$&vh rise=12 targ v(up_p2n) val=$&vh fall=12
meas tran dn_width_p2n trig v(dn_p2n) val=$&vh rise=12 targ v(dn_p2n) val=$&vh fall=12
meas tran up_width_m2n trig v(up_m2n) val=$&vh rise=12 targ v(up_m2n) val=$&vh fall=12
meas tran dn_width_m2n trig v(dn_m2n) val=$&vh rise=12 targ v(dn_m2n) val=$&vh fall=12
meas tran up_max_hold max v(up_hold) from=0.2u to=0.8u
meas tran dn_max_hold max v(dn_hold) from=0.2u to=0.8u
meas tran idd_pfd avg i(vdp_z) from=0.3u to=0.75u
.endc
.end

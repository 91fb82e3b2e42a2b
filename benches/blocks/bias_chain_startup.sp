bias_chain_startup: bias, cgm_bias, v2i and loop filter settling after en
* ============================================================================
* bias_chain_startup.sp   Bias chain settling after enable
* ============================================================================
.param tstop=3u
.include header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/bias.spice
.include ip/cgm_bias.spice
.include ip/v2i.spice
.include ip/loop_filter.spice
.csparam tstop={tstop}

* ============================================================================
* Supplies, enable, range, pre and reference current
* ============================================================================
* iref comes from its own supply, so vdd carries only the IP's current.
* pre stays high, as tune_ctrl holds it from en low until after the kick.
vdd    vdd   0     {vdd}
vss    vss   0     0
ven    ens   0     pwl(0 0 100n 0 101n {vdd})
ren    ens   en    100
vrg    rgs   0     {vdd}
rrg    rgs   range 100
vpr    prs   0     {vdd}
rpr    prs   pre   1k
vir    vir   0     {vdd}
iref   vir   iref  10u

* ============================================================================
* Bias and its clients
* ============================================================================
xbias  vdd   vss   en    iref  range rng   rngb  ena   vcm   vpre  ibc1  ibc2  ibc3  ibc4  iba   ibs  bias
cwvcm  vcm   vss   20f                                  $ wire estimate, as at the top level

* cmfb_amp and amp_loop inputs: 4u/2u diode, three follower tails and a bias tail
vm1    ibc1  d1    0
vm2    ibc2  d2    0
vm3    ibc3  d3    0
vm4    ibc4  d4    0
vma    iba   da    0
xd1    d1    ibc1  vss   vss   sg13_lv_nmos w=4u l=2u
xd2    d2    ibc2  vss   vss   sg13_lv_nmos w=4u l=2u
xd3    d3    ibc3  vss   vss   sg13_lv_nmos w=4u l=2u
xd4    d4    ibc4  vss   vss   sg13_lv_nmos w=4u l=2u
xda    da    iba   vss   vss   sg13_lv_nmos w=4u l=2u
xt1    vsd   ibc1  vss   vss   sg13_lv_nmos w=0.6u l=2u m=3
xt2    vsd   ibc2  vss   vss   sg13_lv_nmos w=0.6u l=2u m=3
xt3    vsd   ibc3  vss   vss   sg13_lv_nmos w=0.6u l=2u m=3
xt4    vsd   ibc4  vss   vss   sg13_lv_nmos w=0.6u l=2u m=3
xb1    vsd   ibc1  vss   vss   sg13_lv_nmos w=0.8u l=2u
xb2    vsd   ibc2  vss   vss   sg13_lv_nmos w=0.8u l=2u
xb3    vsd   ibc3  vss   vss   sg13_lv_nmos w=0.8u l=2u
xb4    vsd   ibc4  vss   vss   sg13_lv_nmos w=0.8u l=2u
xba    vsd   iba   vss   vss   sg13_lv_nmos w=0.8u l=2u

* squarer input: 4u/1u diode and four tails
vms    ibs   ds    0
xds    ds    ibs   vss   vss   sg13_lv_nmos w=4u l=1u
xts    vsd   ibs   vss   vss   sg13_lv_nmos w=4u l=1u m=4
vsd    vsd   0     0.3

* ============================================================================
* Constant-gm bias, v2i and the loop filter held at vpre
* ============================================================================
xcgm   vdd   vss   ena   icgm  icga  cgm_bias
vic    icgm  icg   0
xv2i   vdd   vss   ena   vctl  icg   itune icp   flo   fhi  v2i
xlf    vdd   vss   vctl  rng   rngb  pre   vpre  loop_filter
cwvctl vctl  vss   10f                                  $ wire estimate, as at the top level
cflo   flo   vss   2f                                   $ wire estimate
cfhi   fhi   vss   2f                                   $ wire estimate

* ============================================================================
* Tuning-current clients
* ============================================================================
* gmc_core: 20u/3u diode, 14 tails of 60 um2 on itune and 14 more behind the
* range switch. vmt measures the diode's own drain current.
vmt    itune itd   0
xdt    itd   itune vss   vss   sg13_lv_nmos w=20u l=3u
xta1   vsd   itune vss   vss   sg13_lv_nmos w=20u l=3u m=8
xta2   vsd   itune vss   vss   sg13_lv_nmos w=6.782u l=8.847u m=4
xta3   vsd   itune vss   vss   sg13_lv_nmos w=0.894u l=67.082u m=2
xsbt   vtb   rng   itune vss   sg13_lv_nmos w=1u l=0.13u
xtb1   vsd   vtb   vss   vss   sg13_lv_nmos w=20u l=3u m=8
xtb2   vsd   vtb   vss   vss   sg13_lv_nmos w=6.782u l=8.847u m=4
xtb3   vsd   vtb   vss   vss   sg13_lv_nmos w=0.894u l=67.082u m=2
cwit   itune vss   15f                                  $ wire estimate, as at the top level

* chargepump input: four switched 4u/2u diode units and four mirror gates
vmp    icp   icpd  0
xcs    icpd  vdd   cpd   vss   sg13_lv_nmos w=2u l=0.13u m=4
xcd    cpd   icp   vss   vss   sg13_lv_nmos w=4u l=2u m=4
xcm    vsd   icp   vss   vss   sg13_lv_nmos w=4u l=2u m=4
cwicp  icp   vss   10f                                  $ wire estimate, as at the top level

.option method=gear reltol=1e-4
.control
save vdd en vcm vpre vctl xlf.bot i(vm1) i(vm2) i(vm3) i(vm4) i(vma) i(vms) i(vic) i(vmt) i(vmp) i(vdd)
tran 1n $&tstop

* settling to 1% of the final value, counted from en
let t_end   = $&tstop
let t_fin   = t_end - 0.2u
let s_vcm   = v(vcm)
let s_vpre  = v(vpre)
let s_vctl  = v(vctl)
let s_c1    = v(xlf.bot)
let s_icgm  = i(vic)
let s_itune = i(vmt)
let s_icp   = i(vmp)
let s_ibc1  = i(vm1)
let s_ibc2  = i(vm2)
let s_ibc3  = i(vm3)
let s_ibc4  = i(vm4)
let s_iba   = i(vma)
let s_ibs   = i(vms)
let t_worst = 0
foreach sig s_vcm s_vpre s_vctl s_c1 s_icgm s_itune s_icp s_ibc1 s_ibc2 s_ibc3 s_ibc4 s_iba s_ibs
  meas tran fin avg $sig from=$&t_fin to=$&t_end
  let err = abs($sig - fin)
  let tol = 0.01*abs(fin)
  let tset = t_end
  meas tran tset when err=tol cross=last
  let t_us = (tset - 100n)*1e6
  echo "settle_$sig = $&t_us us, final $&fin"
  if t_us > t_worst
    let t_worst = t_us
  end
end
echo "settle_worst_us = $&t_worst"

* tuning factor at vpre
meas tran it_end avg s_itune from=$&t_fin to=$&t_end
meas tran ic_end avg s_icgm  from=$&t_fin to=$&t_end
meas tran ip_end avg s_icp   from=$&t_fin to=$&t_end
let f_at_vpre = it_end/ic_end
let icp_ratio = ip_end/it_end
echo "f_at_vpre = $&f_at_vpre"
echo "icp_over_itune = $&icp_ratio"

* supply current with en low and settled
let idd = -i(vdd)
meas tran idd_off avg idd from=50n to=95n
meas tran idd_on  avg idd from=$&t_fin to=$&t_end
let idd_off_ua = idd_off*1e6
let idd_on_ua  = idd_on*1e6
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ua = $&idd_on_ua"
.endc
.end

bias outputs, vcm, vpre and f at vpre after en, with cgm_bias and v2i
* ============================================================================
* bias_startup.sp   Bias block outputs after enable
* ============================================================================
.include header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/bias.spice
.include ip/cgm_bias.spice
.include ip/v2i.spice

* ============================================================================
* Supplies, enable, range and reference current
* ============================================================================
* iref comes from its own supply, so vdd carries only the IP's current.
vdd    vdd   0     {vdd}
vss    vss   0     0
ven    ens   0     pwl(0 0 200n 0 201n {vdd})
ren    ens   en    100
vrg    rgs   0     pwl(0 0 1.5u 0 1.501u {vdd})
rrg    rgs   range 100
vir    vir   0     {vdd}
iref   vir   iref  10u

* ============================================================================
* Device under test and clients
* ============================================================================
xdut   vdd   vss   en    iref  range rng   rngb  ena   vcm   vpre  ibc1  ibc2  ibc3  ibc4  iba   ibs  bias
vm1    ibc1  d1    0
vm2    ibc2  d2    0
vm3    ibc3  d3    0
vm4    ibc4  d4    0
vma    iba   da    0
vms    ibs   ds    0
xd1    d1    d1    vss   vss   sg13_lv_nmos w=1u l=1u m=2
xd2    d2    d2    vss   vss   sg13_lv_nmos w=1u l=1u m=2
xd3    d3    d3    vss   vss   sg13_lv_nmos w=2u l=1u m=4
xd4    d4    d4    vss   vss   sg13_lv_nmos w=2u l=1u m=4
xda    da    da    vss   vss   sg13_lv_nmos w=1u l=1u m=2
xds    ds    ds    vss   vss   sg13_lv_nmos w=2u l=1u m=4
xinl1  l1    rng   vdd   vss   sg13g2_inv_1
xinl2  l2    rngb  vdd   vss   sg13g2_inv_1

* precharge path: loop-filter C1 through the pre switch, and the v2i input
rsw    vpre  vctl  2k
cc1    vctl  vss   20p
xcgm   vdd   vss   ena   icgm  icga  cgm_bias
vic    icgm  icg   0
xv2i   vdd   vss   ena   vctl  icg   it    ip    flo   fhi  v2i
vit    it    itd   0
xlt    itd   itd   vss   vss   sg13_lv_nmos w=2u l=1u m=4
xlp    ip    ip    vss   vss   sg13_lv_nmos w=2u l=1u m=4

.option method=gear reltol=1e-4
.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vma) i(vms) i(vdd) i(vit) i(vic) vdd vcm vpre vctl rng rngb range en
tran 2n 3u
let f    = i(vit)/i(vic)
let idd  = -i(vdd)
meas tran idd_off   avg idd   from=100n to=190n
meas tran idd_on    avg idd   from=2.8u to=3u
meas tran ibc1      avg i(vm1) from=2.8u to=3u
meas tran ibc2      avg i(vm2) from=2.8u to=3u
meas tran ibc3      avg i(vm3) from=2.8u to=3u
meas tran ibc4      avg i(vm4) from=2.8u to=3u
meas tran iba       avg i(vma) from=2.8u to=3u
meas tran ibs       avg i(vms) from=2.8u to=3u
meas tran ioff      avg i(vm1) from=100n to=190n
meas tran vcm_v     avg v(vcm)  from=2.8u to=3u
meas tran vpre_v    avg v(vpre) from=2.8u to=3u
meas tran f_vpre    avg f from=2.8u to=3u
meas tran vctl_v    avg v(vctl) from=2.8u to=3u
meas tran vsup      avg v(vdd) from=2.8u to=3u
let half = 0.5*vsup
let err = abs(v(vctl) - vctl_v)
let tol = 0.01*vctl_v
meas tran t_pre     when err=tol fall=last
meas tran t_rng     when v(rng)=half rise=1
meas tran t_rngb    when v(rngb)=half fall=1
let vcm_drop   = vsup - vcm_v
let idd_off_ua = idd_off*1e6
let idd_on_ua  = idd_on*1e6
let ibc_ua     = ibc1*1e6
let ioff_ua    = ioff*1e6
let pre_us     = (t_pre - 200n)*1e6
let rng_ns     = (t_rng - 1.5u)*1e9
echo "vcm = $&vcm_v"
echo "vcm_drop = $&vcm_drop"
echo "vpre = $&vpre_v"
echo "f_at_vpre = $&f_vpre"
echo "precharge_us = $&pre_us"
echo "ibc1_ua = $&ibc_ua"
echo "ioff_ua = $&ioff_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "rng_delay_ns = $&rng_ns"
.endc
.end

cgm_bias start-up after en, icgm and supply current
* ============================================================================
* cgm_startup.sp   Constant-gm bias start-up
* ============================================================================
.include header.sp
.include ip/cgm_bias.spice

* ============================================================================
* Supply and enable
* ============================================================================
vdd    vdd   0     {vdd}
vss    vss   0     0
ven    ens   0     pwl(0 0 100n 0 101n {vdd})
ren    ens   en    100

* ============================================================================
* Device under test, loaded by the v2i input diode
* ============================================================================
xdut   vdd   vss   en    icgm  cgm_bias
vmeas  icgm  dio   0
xdio   dio   dio   vss   vss   sg13_lv_nmos w=1u l=2u m=40

.option method=gear reltol=1e-4
.control
save i(vmeas) i(vdd)
tran 1n 1.1u
let icgm = i(vmeas)
let idd  = -i(vdd)
meas tran icgm_off_ua  avg icgm from=50n to=95n
meas tran idd_off_ua   avg idd  from=50n to=95n
meas tran icgm_ua      avg icgm from=1.0u to=1.1u
meas tran idd_ua       avg idd  from=1.0u to=1.1u
let lo = 0.99*icgm_ua
let hi = 1.01*icgm_ua
meas tran t_lo when icgm=lo rise=1
meas tran t_hi when icgm=hi rise=last
meas tran t_lo_last when icgm=lo cross=last
let icgm_off_ua = icgm_off_ua*1e6
let idd_off_ua  = idd_off_ua*1e6
let icgm_ua     = icgm_ua*1e6
let idd_ua      = idd_ua*1e6
let start_us    = (max(t_lo_last, t_hi) - 100n)*1e6
echo "icgm_ua = $&icgm_ua"
echo "idd_ua = $&idd_ua"
echo "icgm_off_ua = $&icgm_off_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "start_us = $&start_us"
.endc
.end

cgm_bias start-up after en, icgm, icga and supply current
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
* Device under test, loaded by the v2i input diodes and an amp_loop diode
* ============================================================================
xdut   vdd   vss   en    icgm  icga  cgm_bias
vmeas  icgm  dio   0
xdc    dio   dio   nm    vss   sg13_lv_nmos w=1u l=1u m=40
xdio   nm    nm    vss   vss   sg13_lv_nmos w=1u l=2u m=40
vmeasa icga  dioa  0
xdioa  dioa  dioa  vss   vss   sg13_lv_nmos w=1u l=2u m=4

.option method=gear reltol=1e-4
.control
save i(vmeas) i(vmeasa) i(vdd)
tran 1n 1.1u
let icgm = i(vmeas)
let idd  = -i(vdd)
meas tran icgm_off_ua  avg icgm from=50n to=95n
meas tran idd_off_ua   avg idd  from=50n to=95n
meas tran icgm_ua      avg icgm from=1.0u to=1.1u
meas tran icga_ua      avg i(vmeasa) from=1.0u to=1.1u
meas tran idd_ua       avg idd  from=1.0u to=1.1u
let err = abs(icgm - icgm_ua)
let tol = 0.01*icgm_ua
meas tran t_settle when err=tol fall=last
let icgm_off_ua = icgm_off_ua*1e6
let idd_off_ua  = idd_off_ua*1e6
let icgm_ua     = icgm_ua*1e6
let icga_ua     = icga_ua*1e6
let idd_ua      = idd_ua*1e6
let start_us    = (t_settle - 100n)*1e6
echo "icgm_ua = $&icgm_ua"
echo "icga_ua = $&icga_ua"
echo "idd_ua = $&idd_ua"
echo "icgm_off_ua = $&icgm_off_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "start_us = $&start_us"
.endc
.end

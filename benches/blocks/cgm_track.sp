cgm_track constant-gm current and gm R at the corner
* ============================================================================
* cgm_track.sp   Constant-gm currents and gm R at one corner
* ============================================================================
.include header.sp
.include ip/cgm_bias.spice

* ============================================================================
* Supply and enable
* ============================================================================
vdd    vdd   0     {vdd}
vss    vss   0     0
ven    ens   0     {vdd}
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

.control
op
let icgm_ua = i(vmeas)*1e6
let icga_ua = i(vmeasa)*1e6
let idd_ua  = -i(vdd)*1e6
* gm R of one pair device at icgm/4, with the resistor read from its own drop
let gm_unit = @n.xdut.xmn1.nsg13_lv_nmos[gm]/2
let r_unit  = (v(xdut.vn) - v(xdut.vg))/@n.xdut.xmr.nsg13_lv_nmos[ids]
let gm_r    = gm_unit*r_unit
let r_kohm  = r_unit/1e3
* output headroom, Vsd less Vdsat
let out_mv  = (v(vdd) - v(icgm) - abs(@n.xdut.xmpo.nsg13_lv_pmos[vdss]))*1e3
let casc_mv = (v(xdut.vp) - v(xdut.d2) - @n.xdut.xmc2.nsg13_lv_nmos[vdss])*1e3
let mir_mv  = (v(vdd) - v(xdut.vc) - abs(@n.xdut.xmp1.nsg13_lv_pmos[vdss]))*1e3
let start_na = @n.xdut.xmst.nsg13_lv_nmos[ids]*1e9
echo "icgm_ua = $&icgm_ua"
echo "icga_ua = $&icga_ua"
echo "idd_ua = $&idd_ua"
echo "gm_r = $&gm_r"
echo "r_unit_kohm = $&r_kohm"
echo "out_margin_mv = $&out_mv"
echo "cascode_margin_mv = $&casc_mv"
echo "mirror_margin_mv = $&mir_mv"
echo "startup_leak_na = $&start_na"
.endc
.end

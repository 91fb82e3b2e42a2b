v2i factor against vctl, output matching and flags
* ============================================================================
* v2i_dc.sp      V-to-I factor, matching and flags
* ============================================================================
.include header.sp
.include ip/cgm_bias.spice
.include ip/v2i.spice

* ============================================================================
* Supply, enable and control voltage
* ============================================================================
vdd    vdd   0     {vdd}
vss    vss   0     0
ven    ens   0     {vdd}
ren    ens   en    100
vctls  vcs   0     0.55
rctl   vcs   vctl  25k

* ============================================================================
* Source, device under test and loads
* ============================================================================
* itune drives a small diode (high Vgs) and icp a wide one (low Vgs), so the
* two copies see the widest Vds difference of the clients. icp is 7/11 of itune,
* so the mismatch is read on icp scaled by 11/7.
xcgm   vdd   vss   en    ic    ica   cgm_bias
vic    ic    icgm  0
xica   ica   ica   vss   vss   sg13_lv_nmos w=1u l=2u m=4
xdut   vdd   vss   en    vctl  icgm  it    ip    flo   fhi  v2i
vit    it    itd   0
vip    ip    ipd   0
xlt    itd   itd   vss   vss   sg13_lv_nmos w=1u l=1u m=3
xlp    ipd   ipd   vss   vss   sg13_lv_nmos w=4u l=1u m=8
cflo   flo   vss   2f
cfhi   fhi   vss   2f

.control
dc vctls 0.2 1.0 0.005
let f     = i(vit)/i(vic)
let mis   = 100*(i(vip)*11/7-i(vit))/i(vit)
meas dc f_floor find f at=0.2
meas dc f_ceil  find f at=1.0
let lo = 1.03*f_floor
let hi = 0.97*f_ceil
meas dc v_floor3 when f=lo rise=1
meas dc v_ceil3  when f=hi rise=1
meas dc v_f1     when f=1.0 rise=1
meas dc vsup     find v(vdd) at=0.5
let half = 0.5*vsup
meas dc v_flo    when v(flo)=half fall=1
meas dc v_fhi    when v(fhi)=half rise=1
meas dc f_flo    find f at=v_flo
meas dc f_fhi    find f at=v_fhi
meas dc mis_max  max mis
meas dc mis_min  min mis
meas dc vtune_lo find v(itd) at=0.2
meas dc vtune_hi find v(itd) at=1.0
let dfdv = deriv(f)
meas dc slope_f1 find dfdv at=v_f1
meas dc icgm_ua  find i(vic) at=v_f1
meas dc idd_ua   find i(vdd) at=v_f1
let span     = f_ceil/f_floor
let icgm_ua  = icgm_ua*1e6
let idd_ua   = -idd_ua*1e6
echo "span = $&span"
echo "icgm_ua = $&icgm_ua"
echo "idd_total_ua = $&idd_ua"
echo "vctl    f"
let k = 0
while k < 17
  let vv = 0.2 + 0.05*k
  meas dc fx find f at=vv
  echo "fv $&vv $&fx"
  let k = k + 1
end
.endc
.end

chargepump_startup: internal bias settling after icp appears, pump idle
* ============================================================================
* chargepump_startup.sp   Charge-pump bias settling
* ============================================================================
.param rng=1 icp=10u
.include header.sp
.include ip/chargepump.spice
.include ip/loop_filter.spice

* ============================================================================
* supplies and controls
* ============================================================================
vdd     vdd   0     {vdd}
vrng    rngs  0     {rng*vdd}
vrngb   rngbs 0     {(1-rng)*vdd}
rrng    rngs  rng   1k
rrngb   rngbs rngb  1k
vpre    pres  0     {vdd}
rpre    pres  pre   1k
vvpre   vps   0     0.5
rvpre   vps   vpre  1k

* pump idle: up = dn = 0 through gate-output resistance
vhi     hi    0     {vdd}
rup     up    0     1k
rupb    upb   hi    1k
rdn     dn    0     1k
rdnb    dnb   hi    1k

* ============================================================================
* icp source, a PMOS mirror output as in v2i
* ============================================================================
* The set current steps on at 10 ns with a 20 ns edge. The output device
* gives the source its real compliance and drain capacitance.
iset    pd    0     pwl(0 0 10n 0 30n {icp})
xpd     pd    pd    vdd   vdd  sg13_lv_pmos  w=10u  l=2u
xpo     icpo  pd    vdd   vdd  sg13_lv_pmos  w=10u  l=2u
vmicp   icpo  icp   0

* ============================================================================
* device under test on the loop filter
* ============================================================================
xcp     vdd 0 up upb dn dnb icp rng rngb vctl chargepump
xf      vdd 0 vctl rng rngb pre vpre loop_filter
cload   vctl  0     5f    $ wire estimate, v2i gate

.option method=gear reltol=1e-4
.control
save v(icp) i(vmicp) v(vctl) v(xcp.vbp) v(xcp.vbuf) v(xcp.tail) v(xcp.na) v(xcp.xup) v(xcp.xdn) v(xcp.cd1) v(xcp.nd1) v(xcp.cr1) v(xcp.cs1) v(xcp.pu1)
tran 0.2n 2u 0 1n

* 1% settling from the icp step
let wave = v(icp)
meas tran final avg wave from=1.8u to=2u
let outside = abs(wave - final) gt 0.01*abs(final)
let settle = (vecmax(outside*time) - 10n)*1e6
echo "settle_icp_us = $&settle"
echo "final_icp_v = $&final"
foreach node vbp vbuf tail na xup pu1 xdn cd1 nd1 cr1 cs1
  let wave = v(xcp.$node)
  meas tran final avg wave from=1.8u to=2u
  let outside = abs(wave - final) gt 0.01*abs(final)
  let settle = (vecmax(outside*time) - 10n)*1e6
  echo "settle_{$node}_us = $&settle"
  echo "final_{$node}_v = $&final"
end

* icp current, and the diode voltage once within 0.5% of its final value
let iin = i(vmicp)
meas tran iin_final avg iin from=1.8u to=2u
let outside = abs(iin - iin_final) gt 0.01*abs(iin_final)
let tlast = vecmax(outside*time)
let settle = (tlast - 10n)*1e6
echo "settle_icp_current_us = $&settle"
meas tran vicp_final avg v(icp) from=1.8u to=2u
let v995 = 0.995*vicp_final
meas tran tin when v(icp)=$&v995 rise=1
meas tran vicp_max max v(icp) from=$&tin to=2u
meas tran vicp_min min v(icp) from=$&tin to=2u
let over = 100*(vicp_max/vicp_final - 1)
let under = 100*(1 - vicp_min/vicp_final)
echo "icp_rise_after_entry_pct = $&over"
echo "icp_dip_after_entry_pct = $&under"
meas tran vctl_end find v(vctl) at=2u
echo "vctl_end_v = $&vctl_end"
.endc
.end

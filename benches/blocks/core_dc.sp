core_dc headroom margins, node loss and excess phase at one tuning current
* ============================================================================
* core_dc.sp  Headroom, node loss and excess phase
* ============================================================================
.param range=1 itn=19u
.include header.sp
.include ip/gmc_core.spice
.include ip/cmfb_amp.spice
.option method=gear reltol=1e-4
.param rngv={range*vdd} rngbv={(1-range)*vdd} fop={10.7e6*(1+range)}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd   0  {vdd}
vss    vss   0  0
vcm    vcm   0  {vdd-0.28}
vrng   rng   0  {rngv}
vrngb  rngb  0  {rngbv}
itune  vdd itune {itn}
ib1    vdd ib1 10u
ib2    vdd ib2 10u
ib3    vdd ib3 10u
ib4    vdd ib4 10u
vng    vng   0  0
vkick  kick  0  0
vfop   fopn  0  {fop}

* ----------------------------------------------------------------------------
* Core, CMFB, loads and test currents
* ----------------------------------------------------------------------------
* The master runs with its negative-g tail off, so its int1 node shows only
* the loss that the amplitude loop has to cancel.
rsp    vcm  inp  100
rsn    vcm  inn  100
xcore  vdd vss vcm inp inn outp outn s2p s2n m1p m1n m2p m2n cfs1 cfs2 cfm1 cfm2 itune vng kick rng rngb gmc_core
xcs1   vdd vss outp outn vcm ib1 cfs1 cmfb_amp
xcs2   vdd vss s2p  s2n  vcm ib2 cfs2 cmfb_amp
xcm1   vdd vss m1p  m1n  vcm ib3 cfm1 cmfb_amp
xcm2   vdd vss m2p  m2n  vcm ib4 cfm2 cmfb_amp
clp    outp 0 50f
cln    outn 0 50f
cmp    m1p  0 50f
cmn    m1n  0 50f
i1p    m1p 0 dc 0 ac 0
i1n    m1n 0 dc 0 ac 0
i2p    m2p 0 dc 0 ac 0
i2n    m2n 0 dc 0 ac 0

* start the operating point at the common mode, to avoid a latched CMFB state
.nodeset v(outp)={vdd-0.28} v(outn)={vdd-0.28} v(s2p)={vdd-0.28} v(s2n)={vdd-0.28}
.nodeset v(m1p)={vdd-0.28} v(m1n)={vdd-0.28} v(m2p)={vdd-0.28} v(m2n)={vdd-0.28}
.nodeset v(cfs1)={vdd-0.65} v(cfs2)={vdd-0.65} v(cfm1)={vdd-0.65} v(cfm2)={vdd-0.65}

.control
op
let vsp = v(xcore.xs3a.sp)
let mtail = vsp - @n.xcore.xs3a.xtp.nsg13_lv_nmos[vdss]
let mpair = v(outn) - vsp - @n.xcore.xs3a.xpp.nsg13_lv_nmos[vdss]
let mload = v(vdd) - v(outp) - @n.xcore.xs3a.xlp.nsg13_lv_pmos[vdss]
echo "tail_margin_v = $&mtail"
echo "pair_margin_v = $&mpair"
echo "load_margin_v = $&mload"
let vcmo = v(outp)
echo "out_cm_v = $&vcmo"
let itot = -i(vdd)*1e6
let fopv = v(fopn)
set fo = $&fopv
echo "idd_core_cmfb_ua = $&itot"

* two-port of the master integrators at the operating frequency
* Current into int1 (+1 on p, -1 on n), then into int2; the inverse of the
* impedance matrix gives the node admittances. The inverting sign of the
* two-port is taken out of the phases, so 0 deg is an ideal transconductor.
alter i1p acmag=-0.5
alter i1n acmag=0.5
ac lin 1 $fo $fo
let z11 = v(m1p) - v(m1n)
let z21 = v(m2p) - v(m2n)
alter i1p acmag=0
alter i1n acmag=0
alter i2p acmag=-0.5
alter i2n acmag=0.5
ac lin 1 $fo $fo
let z12 = v(m1p) - v(m1n)
let z22 = v(m2p) - v(m2n)
let z11b = ac1.z11
let z21b = ac1.z21
let det = 2*(z11b*z22 - z12*z21b)
let y11 = z22/det
let y22 = z11b/det
let y21 = -z21b/det
let y12 = -z12/det
let g2 = mag(y21)
let g3 = mag(y12)
let loss1 = 100*real(y11)/g2
let loss2 = 100*real(y22)/g2
let ph2 = 180/pi*cph(y21) - 180
let ph3 = 180/pi*cph(-y12) - 180
let c1 = imag(y11)/(2*pi*$fo)*1e12
let gm2us = g2*1e6
echo "g_us = $&gm2us"
echo "loss_int1_pct = $&loss1"
echo "loss_int2_pct = $&loss2"
echo "phase_gm2_deg = $&ph2"
echo "phase_gm3_deg = $&ph3"
echo "cint1_pf = $&c1"
.endc
.end

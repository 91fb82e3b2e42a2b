core_ac slave biquad AC response
* ============================================================================
* core_ac.sp  Slave biquad AC response and tuning
* ============================================================================
.param range=1 itn=10u
.include header.sp
.include ip/gmc_core.spice
.include ip/cmfb_amp.spice
.option method=gear reltol=1e-4
.param rngv={range*vdd} rngbv={(1-range)*vdd}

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

* ----------------------------------------------------------------------------
* Source, core, CMFB and loads
* ----------------------------------------------------------------------------
vinp   sp  vcm  dc 0 ac 0.5
vinn   sn  vcm  dc 0 ac -0.5
rsp    sp  inp  100
rsn    sn  inn  100
xcore  vdd vss vcm inp inn outp outn s2p s2n m1p m1n m2p m2n cfs1 cfs2 cfm1 cfm2 itune vng kick rng rngb gmc_core
xcs1   vdd vss outp outn vcm ib1 cfs1 cmfb_amp
xcs2   vdd vss s2p  s2n  vcm ib2 cfs2 cmfb_amp
xcm1   vdd vss m1p  m1n  vcm ib3 cfm1 cmfb_amp
xcm2   vdd vss m2p  m2n  vcm ib4 cfm2 cmfb_amp
clp    outp 0 50f
cln    outn 0 50f
cmp    m1p  0 50f
cmn    m1n  0 50f

.control
op
print v(outp) v(outn) v(s2p) v(m1p) v(m2p) v(cfs1) v(cfs2) v(itune) v(xcore.xs2a.sp) i(vdd)
let f0nom = 21.4e6 - 10.7e6*(1 - v(rng)/v(vdd))
set fnom = $&f0nom
ac dec 400 1e6 100e6
let hm = vdb(outp, outn)
meas ac pk max hm
let lv = pk - 3.0103
meas ac fl when hm=lv rise=1
meas ac fh when hm=lv fall=1
let f0 = sqrt(fl*fh)
let q = f0/(fh-fl)
let f0err = 100*(f0/$fnom - 1)
let f0m = f0/1e6
echo "f0_mhz = $&f0m"
echo "q = $&q"
echo "peak_db = $&pk"
echo "f0_err_pct = $&f0err"
.endc
.end

cmfb_pm phase margin of the four common-mode loops
* ============================================================================
* cmfb_pm.sp  Phase margin of the four CMFB loops
* ============================================================================
.param range=1 itn=10u vngv=0.15
.include header.sp
.include ip/gmc_core.spice
.include ip/cmfb_amp.spice
.include ip/amp_loop.spice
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
vena   en    0  0
itune  vdd itune {itn}
ib1    vdd ib1 10u
ib2    vdd ib2 10u
ib3    vdd ib3 10u
ib4    vdd ib4 10u
iba    vdd iba 10u
vkick  kick  0  0

* ----------------------------------------------------------------------------
* Core and loads
* ----------------------------------------------------------------------------
rsp    vcm  inp  100
rsn    vcm  inn  100
xcore  vdd vss vcm inp inn outp outn s2p s2n m1p m1n m2p m2n cfs1 cfs2 cfm1 cfm2 itune vng kick rng rngb gmc_core
* The master is held just below its running point: vng a little under the
* settled value keeps the operating point a damped one, so AC is meaningful.
xamp   vdd vss m1p m1n outp outn iba en vngx itune icga amp_loop
icga   vdd icga 4u
vngs   vng   0  {vngv}
clp    outp 0 50f
cln    outn 0 50f
cmp    m1p  0 50f
cmn    m1n  0 50f

* ----------------------------------------------------------------------------
* CMFB amps, each sense input opened for AC
* ----------------------------------------------------------------------------
* The break sits at the follower gates, a few fF, so the integrator
* keeps its own load. Each injection drives the common mode of one loop.
.subckt brk a b inj
lba a b 1e4
cba b inj 1e-3
.ends brk
xb1p outp bs1p is1 brk
xb1n outn bs1n is1 brk
xb2p s2p  bs2p is2 brk
xb2n s2n  bs2n is2 brk
xb3p m1p  bm1p im1 brk
xb3n m1n  bm1n im1 brk
xb4p m2p  bm2p im2 brk
xb4n m2n  bm2n im2 brk
vis1 is1 0 dc 0 ac 0
vis2 is2 0 dc 0 ac 0
vim1 im1 0 dc 0 ac 0
vim2 im2 0 dc 0 ac 0
xcs1   vdd vss bs1p bs1n vcm ib1 cfs1 cmfb_amp
xcs2   vdd vss bs2p bs2n vcm ib2 cfs2 cmfb_amp
xcm1   vdd vss bm1p bm1n vcm ib3 cfm1 cmfb_amp
xcm2   vdd vss bm2p bm2n vcm ib4 cfm2 cmfb_amp

.control
op
print v(outp) v(s2p) v(m1p) v(m2p) v(cfs1) v(cfs2) v(cfm1) v(cfm2)

* loop s1
alter vis1 acmag=0
alter vis2 acmag=0
alter vim1 acmag=0
alter vim2 acmag=0
alter vis1 acmag=1
ac dec 100 1e4 1e9
let lg = -(v(outp)+v(outn))/2
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac dcg find lgdb at=1e4
meas ac fc when lgdb=0 fall=1
meas ac phc find lgph when lgdb=0 fall=1
let pm = 180 + phc
let fcm = fc/1e6
echo "pm_s1_deg = $&pm"
echo "fc_s1_mhz = $&fcm"
echo "dcgain_s1_db = $&dcg"

* loop s2
alter vis1 acmag=0
alter vis2 acmag=0
alter vim1 acmag=0
alter vim2 acmag=0
alter vis2 acmag=1
ac dec 100 1e4 1e9
let lg = -(v(s2p)+v(s2n))/2
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac dcg find lgdb at=1e4
meas ac fc when lgdb=0 fall=1
meas ac phc find lgph when lgdb=0 fall=1
let pm = 180 + phc
let fcm = fc/1e6
echo "pm_s2_deg = $&pm"
echo "fc_s2_mhz = $&fcm"
echo "dcgain_s2_db = $&dcg"

* loop m1
alter vis1 acmag=0
alter vis2 acmag=0
alter vim1 acmag=0
alter vim2 acmag=0
alter vim1 acmag=1
ac dec 100 1e4 1e9
let lg = -(v(m1p)+v(m1n))/2
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac dcg find lgdb at=1e4
meas ac fc when lgdb=0 fall=1
meas ac phc find lgph when lgdb=0 fall=1
let pm = 180 + phc
let fcm = fc/1e6
echo "pm_m1_deg = $&pm"
echo "fc_m1_mhz = $&fcm"
echo "dcgain_m1_db = $&dcg"

* loop m2
alter vis1 acmag=0
alter vis2 acmag=0
alter vim1 acmag=0
alter vim2 acmag=0
alter vim2 acmag=1
ac dec 100 1e4 1e9
let lg = -(v(m2p)+v(m2n))/2
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac dcg find lgdb at=1e4
meas ac fc when lgdb=0 fall=1
meas ac phc find lgph when lgdb=0 fall=1
let pm = 180 + phc
let fcm = fc/1e6
echo "pm_m2_deg = $&pm"
echo "fc_m2_mhz = $&fcm"
echo "dcgain_m2_db = $&dcg"
.endc
.end

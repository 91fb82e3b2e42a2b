squarer_duty: duty cycle and edges of mclk from the master sine
* ============================================================================
* squarer_duty.sp   Squarer duty cycle and edges
* ============================================================================
.include header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/squarer.spice
.include ip/pfd.spice

* ============================================================================
* supplies and master stand-in
* ============================================================================
* The master's integrator-1 nodes are modelled as a sine at vcm behind
* 7.5 kohm per side, about 1/G of the integrator.
.param fin=21.4e6 vcm={vdd-0.28}
vdd     vdd   0     {vdd}
vrefl   refl  0     0
vrst    rst   0     0

* a40
vsp_a40  sp_a40  0  sin({vcm} 20m {fin} 0 0 0)
vsn_a40  sn_a40  0  sin({vcm} -20m {fin} 0 0 0)
rsp_a40  sp_a40  inp_a40  7.5k
rsn_a40  sn_a40  inn_a40  7.5k
iib_a40  vdd  ib_a40  dc 10u
vdd_a40  vdd  vdd_a40  0
xs_a40   vdd_a40 0 inp_a40 inn_a40 ib_a40 mclk_a40 squarer
* mclk load: the PFD clock input and a tune_ctrl counter flip-flop
xp_a40   vdd 0 refl mclk_a40 rst up_a40 upb_a40 dn_a40 dnb_a40 pfd
xk_a40   q_a40 qb_a40 mclk_a40 qb_a40 vdd vdd 0 sg13g2_dfrbp_1

* h40
vsp_h40  sp_h40  0  sin({vcm} 20m {fin/2} 0 0 0)
vsn_h40  sn_h40  0  sin({vcm} -20m {fin/2} 0 0 0)
rsp_h40  sp_h40  inp_h40  7.5k
rsn_h40  sn_h40  inn_h40  7.5k
iib_h40  vdd  ib_h40  dc 10u
vdd_h40  vdd  vdd_h40  0
xs_h40   vdd_h40 0 inp_h40 inn_h40 ib_h40 mclk_h40 squarer
* mclk load: the PFD clock input and a tune_ctrl counter flip-flop
xp_h40   vdd 0 refl mclk_h40 rst up_h40 upb_h40 dn_h40 dnb_h40 pfd
xk_h40   q_h40 qb_h40 mclk_h40 qb_h40 vdd vdd 0 sg13g2_dfrbp_1

* a5
vsp_a5  sp_a5  0  sin({vcm} 2.5m {fin} 0 0 0)
vsn_a5  sn_a5  0  sin({vcm} -2.5m {fin} 0 0 0)
rsp_a5  sp_a5  inp_a5  7.5k
rsn_a5  sn_a5  inn_a5  7.5k
iib_a5  vdd  ib_a5  dc 10u
vdd_a5  vdd  vdd_a5  0
xs_a5   vdd_a5 0 inp_a5 inn_a5 ib_a5 mclk_a5 squarer
* mclk load: the PFD clock input and a tune_ctrl counter flip-flop
xp_a5   vdd 0 refl mclk_a5 rst up_a5 upb_a5 dn_a5 dnb_a5 pfd
xk_a5   q_a5 qb_a5 mclk_a5 qb_a5 vdd vdd 0 sg13g2_dfrbp_1

.control
tran 100p 1.6u
let vh = v(vdd)[0]/2
let v10 = v(vdd)[0]*0.1
let v90 = v(vdd)[0]*0.9
meas tran ra_a40 when v(mclk_a40)=$&vh rise=20
meas tran rb_a40 when v(mclk_a40)=$&vh rise=21
meas tran fa_a40 when v(mclk_a40)=$&vh fall=1 td=$&ra_a40
let duty_a40 = 100*(fa_a40-ra_a40)/(rb_a40-ra_a40)
echo "duty_a40_pct = $&duty_a40"
meas tran tr_a40 trig v(mclk_a40) val=$&v10 rise=20 targ v(mclk_a40) val=$&v90 rise=20
meas tran tf_a40 trig v(mclk_a40) val=$&v90 fall=20 targ v(mclk_a40) val=$&v10 fall=20
meas tran idd_a40 avg i(vdd_a40) from=0.5u to=1.5u
meas tran ra_h40 when v(mclk_h40)=$&vh rise=10
meas tran rb_h40 when v(mclk_h40)=$&vh rise=11
meas tran fa_h40 when v(mclk_h40)=$&vh fall=1 td=$&ra_h40
let duty_h40 = 100*(fa_h40-ra_h40)/(rb_h40-ra_h40)
echo "duty_h40_pct = $&duty_h40"
meas tran tr_h40 trig v(mclk_h40) val=$&v10 rise=10 targ v(mclk_h40) val=$&v90 rise=10
meas tran tf_h40 trig v(mclk_h40) val=$&v90 fall=10 targ v(mclk_h40) val=$&v10 fall=10
meas tran idd_h40 avg i(vdd_h40) from=0.5u to=1.5u
meas tran ra_a5 when v(mclk_a5)=$&vh rise=20
meas tran rb_a5 when v(mclk_a5)=$&vh rise=21
meas tran fa_a5 when v(mclk_a5)=$&vh fall=1 td=$&ra_a5
let duty_a5 = 100*(fa_a5-ra_a5)/(rb_a5-ra_a5)
echo "duty_a5_pct = $&duty_a5"
meas tran tr_a5 trig v(mclk_a5) val=$&v10 rise=20 targ v(mclk_a5) val=$&v90 rise=20
meas tran tf_a5 trig v(mclk_a5) val=$&v90 fall=20 targ v(mclk_a5) val=$&v10 fall=20
meas tran idd_a5 avg i(vdd_a5) from=0.5u to=1.5u
* rising edges over exactly 20 input periods (10 at 10.7 MHz) from 0.5 us
let npts = length(time)
let t1 = time[1,npts-1]
let win = (t1 gt 0.5e-6) * (t1 le 0.5e-6 + 20/21.4e6)
let m40 = v(mclk_a40) gt vh
let m5 = v(mclk_a5) gt vh
let r40 = ((m40[1,npts-1] - m40[0,npts-2]) gt 0.5) * win
let r5 = ((m5[1,npts-1] - m5[0,npts-2]) gt 0.5) * win
let n40 = mean(r40)*length(r40)
let n5 = mean(r5)*length(r5)
let winh = (t1 gt 0.5e-6) * (t1 le 0.5e-6 + 10/10.7e6)
let mh = v(mclk_h40) gt vh
let rh = ((mh[1,npts-1] - mh[0,npts-2]) gt 0.5) * winh
let nh = mean(rh)*length(rh)
echo "edges_a40 = $&n40"
echo "edges_a5 = $&n5"
echo "edges_h40 = $&nh"
.endc
.end

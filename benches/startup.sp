ifbpf startup: bias after enable, master from a seeded start without the kick
* ============================================================================
* startup.sp   Bias and oscillator start-up
* ============================================================================
.include benches/ifbpf_cosim.spice
.include benches/harness.spice
.include benches/stimulus.spice

.param seed   = 64u
.param ten    = 100n
.param tbias  = 2u

* ---------------------------------------------------------------------------
* Bias: whole IP from enable with the reference held, so nothing is kicked
* ---------------------------------------------------------------------------
vsup   vdd 0 {vdd}
xen    en                 enable_step ten={ten}
xrange range              range_pin
rref   ref 0 100
xiref  vdd iref           iref_source
vquiet quiet 0 0
xin    inp inn vcm quiet  slave_drive
xout   outp outn          next_stage
clock_pin lock 0 20f
xdut vdd 0 inp inn outp outn vcm ref en range iref lock ifbpf_cosim

* ---------------------------------------------------------------------------
* Masters: tuning current at each span end of this corner, seeded, no kick
* ---------------------------------------------------------------------------
* Both span ends run beside the whole IP in one transient, because the
* sequencer's d_cosim instance cannot be run a second time in one session.
* For the same reason no operating point can set the span ends, so they
* follow a constant-gm bias of their own through bench current mirrors.
vsup2   vdd2 0 {vdd}
xrange2 range2            range_pin
rkick2  kick2 0 100

* the corner's constant-gm current, into the V-to-I's input diodes
xcgm2  vdd2 0 vdd2 icgm2                                                  cgm_bias
vicgm2 icgm2 icgmd2 0
xdc2   icgmd2 icgmd2 nm2 0 sg13_lv_nmos w=1u l=1u m=40
xdio2  nm2    nm2    0   0 sg13_lv_nmos w=1u l=2u m=40
fitl   0 itunel vicgm2 0.55
ritl   itunel 0 10meg
fith   0 ituneh vicgm2 1.9
rith   ituneh 0 10meg

* one master, its own bias and reference, at a forced tuning current
.subckt forced_master vdd range kick m1p m1n itune
xiref  vdd iref           iref_source
vquiet quiet 0 0
xin    inp inn vcm quiet  slave_drive
xout   outp outn          next_stage
xh vdd 0 inp inn outp outn m1p m1n vcm vdd range iref itune kick mclk rng rngb harness
.ends forced_master

xml vdd2 range2 kick2 m1pl m1nl itunel forced_master
xmh vdd2 range2 kick2 m1ph m1nh ituneh forced_master

* seed: 1 fF from each master node to an opposite bench step puts about
* seed volts across the integrator's 1.3 pF, and loads it by under 0.1%
.param cseed = 1f
.param vseed = {seed * 1.3p / cseed / 2}
vseed  sdp 0 pwl(0 0 20n 0 21n {vseed})
eseed  sdn 0 sdp 0 -1
cseedpl sdp m1pl {cseed}
cseednl sdn m1nl {cseed}
cseedph sdp m1ph {cseed}
cseednh sdn m1nh {cseed}

* At ff_cold the first Newton iteration of the operating point from zero
* fails, and gmin and source stepping after it do too; starting with
* dynamic gmin stepping converges.
.option noopiter

* reltol 1e-3 in place of the sign-off's 1e-4 halves the time points and
* moves neither start-up time. No trtol is set here, because ngspice cuts it
* to 1 for the whole circuit while the controller's XSPICE bridges are in.
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames
save v(vcm) v(xdut.xanalog.vpre) v(xdut.xanalog.icgm) v(xdut.xanalog.itune) v(xdut.xanalog.icp) v(xdut.xanalog.ibc1) v(xdut.xanalog.iba) v(xdut.xanalog.ibs) v(xdut.xanalog.cfs1) v(xdut.xanalog.cfs2) v(xdut.xanalog.cfm1) v(xdut.xanalog.cfm2) v(xdut.xanalog.vctl) v(m1pl) v(m1nl) v(m1ph) v(m1nh) i(vicgm2)
tran 1n 2.5u 0 2n
let vm = v(m1pl) - v(m1nl)
wrdata startup_lo.txt vm v(vcm) v(xdut.xanalog.vpre) v(xdut.xanalog.icgm) v(xdut.xanalog.itune) v(xdut.xanalog.icp) v(xdut.xanalog.ibc1) v(xdut.xanalog.iba) v(xdut.xanalog.ibs) v(xdut.xanalog.cfs1) v(xdut.xanalog.cfs2) v(xdut.xanalog.cfm1) v(xdut.xanalog.cfm2) v(xdut.xanalog.vctl)
let vm = v(m1ph) - v(m1nh)
let icgm = i(vicgm2)
wrdata startup_hi.txt vm icgm
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

ifbpf startup: bias after enable, master from a seeded start without the kick
* ============================================================================
* startup.sp   Bias and oscillator start-up
* ============================================================================
.include ip/ifbpf.spice
.include benches/harness.spice

.param fnom   = {10.7e6 * (1 + range)}
.param seed   = 64u
.param ten    = 100n
.param tbias  = 2u

* ---------------------------------------------------------------------------
* Bias: whole IP from enable with the reference held, so nothing is kicked
* ---------------------------------------------------------------------------
vsup   vdd 0 {vdd}
ven    enx 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren    enx en 1k
vrange rangex 0 {range * vdd}
rrange rangex range 1k
rref   ref 0 100
iiref  0 iref 10u
riref  iref vdd 10meg
ecm    cmx 0 vcm 0 1
rinp   cmx inp 100
rinn   cmx inn 100
cloadp outp 0 50f
cloadn outn 0 50f
xdut vdd 0 inp inn outp outn vcm ref en range iref ifbpf

* ---------------------------------------------------------------------------
* Masters: forced tuning current at each span end, seeded, no kick
* ---------------------------------------------------------------------------
* Both span ends run beside the whole IP in one transient, because the
* sequencer's d_cosim instance cannot be run a second time in one session.
.param ilow  = 5.5u
.param ihigh = 19u
vsup2   vdd2 0 {vdd}
vrange2 range2x 0 {range * vdd}
rrange2 range2x range2 1k
rkick2  kick2 0 100

* one master, its own bias and reference, at a forced tuning current
.subckt forced_master vdd range kick m1p m1n itun=5.5u
iiref  0 iref 10u
riref  iref vdd 10meg
iitune 0 itune {itun}
ritune itune 0 10meg
ecm    cmx 0 vcm 0 1
rinp   cmx inp 100
rinn   cmx inn 100
cloadp outp 0 50f
cloadn outn 0 50f
xh vdd 0 inp inn outp outn m1p m1n vcm vdd range iref itune kick mclk rng rngb harness
.ends forced_master

xml vdd2 range2 kick2 m1pl m1nl forced_master itun={ilow}
xmh vdd2 range2 kick2 m1ph m1nh forced_master itun={ihigh}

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

.control
set wr_singlescale
set wr_vecnames
save v(vcm) v(xdut.vpre) v(xdut.icgm) v(xdut.itune) v(xdut.icp) v(xdut.ibc1) v(xdut.iba) v(xdut.ibs) v(xdut.cfs1) v(xdut.cfs2) v(xdut.cfm1) v(xdut.cfm2) v(xdut.vctl) v(m1pl) v(m1nl) v(m1ph) v(m1nh)
tran 1n 2.5u 0 2n
let vm = v(m1pl) - v(m1nl)
wrdata startup_lo.txt vm v(vcm) v(xdut.vpre) v(xdut.icgm) v(xdut.itune) v(xdut.icp) v(xdut.ibc1) v(xdut.iba) v(xdut.ibs) v(xdut.cfs1) v(xdut.cfs2) v(xdut.cfm1) v(xdut.cfm2) v(xdut.vctl)
let vm = v(m1ph) - v(m1nh)
wrdata startup_hi.txt vm
.endc
.end

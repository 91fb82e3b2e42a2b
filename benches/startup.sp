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

iirefl  0 irefl 10u
rirefl  irefl vdd2 10meg
iitunel 0 itunel {ilow}
ritunel itunel 0 10meg
ecml    cmlx 0 vcml 0 1
rinpl   cmlx inpl 100
rinnl   cmlx innl 100
cloadpl outpl 0 50f
cloadnl outnl 0 50f
xhl vdd2 0 inpl innl outpl outnl m1pl m1nl vcml vdd2 range2 irefl itunel kick2 mclkl rngl rngbl harness

iirefh  0 irefh 10u
rirefh  irefh vdd2 10meg
iituneh 0 ituneh {ihigh}
rituneh ituneh 0 10meg
ecmh    cmhx 0 vcmh 0 1
rinph   cmhx inph 100
rinnh   cmhx innh 100
cloadph outph 0 50f
cloadnh outnh 0 50f
xhh vdd2 0 inph innh outph outnh m1ph m1nh vcmh vdd2 range2 irefh ituneh kick2 mclkh rngh rngbh harness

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

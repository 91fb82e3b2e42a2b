ifbpf lock: whole IP from enable to lock, then the slave's ring-down
* ============================================================================
* lock.sp   Whole-IP lock and ring-down bench
* ============================================================================
.include benches/ifbpf_cosim.spice
.include benches/stimulus.spice

.param fref   = {10.7e6 * (1 + range)}
.param tref   = {1 / fref}
.param ten    = 100n
.param tstep1 = 8.5u
* 16 ref periods are five ring time constants at Q = 10 in either range, so
* the first ring has died out before the second step
.param gap    = {16 * tref}
.param tstep2 = {tstep1 + gap}
.param tend   = {tstep2 + gap}
.param vstep  = 40m
.csparam tstop = {tend}

* supply; enable, range and reference through their source impedances
vsup   vdd 0 {vdd}
xen    en                 enable_step ten={ten}
xrange range              range_pin
vref   refx 0 pulse(0 {vdd} 0 1n 1n {tref / 2 - 1n} {tref})
rref   refx ref 100
xiref  vdd iref           iref_source

* input: common mode from vcm, two opposite steps a whole number of periods apart
vstp   stp 0 pwl(0 0 {tstep1} 0 {tstep1 + 2n} {vstep} {tstep2} {vstep} {tstep2 + 2n} 0)
xin    inp inn vcm stp    slave_drive
xout   outp outn          next_stage

* lock indicator into a pad buffer
clock_pin lock 0 20f

xdut vdd 0 inp inn outp outn vcm ref en range iref lock ifbpf_cosim

* reltol 3e-4 takes about 40% less CPU than the sign-off's 1e-4 and holds
* every figure; at 1e-3 both ff_cold runs failed (F54). No trtol is set,
* because ngspice holds it at 1 while the controller's d_cosim is in (F55).
.option reltol=3e-4

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xanalog.m1p) v(xdut.xanalog.m1n) v(xdut.mclk) v(xdut.kick) v(xdut.xanalog.vctl) v(en) v(stp) i(vsup) @n.xdut.xanalog.xcore.xdiode.nsg13_lv_nmos[ids] @n.xdut.xanalog.xcgm.xmpo.nsg13_lv_pmos[ids]
tran 0.5n $&tstop 0 1n
let vout  = v(outp) - v(outn)
let vm    = v(xdut.xanalog.m1p) - v(xdut.xanalog.m1n)
let mclk  = v(xdut.mclk)
let kick  = v(xdut.kick)
let vctl  = v(xdut.xanalog.vctl)
let step  = v(stp)
let enable = v(en)
let idd   = -i(vsup)
let itune = @n.xdut.xanalog.xcore.xdiode.nsg13_lv_nmos[ids]
let icgm  = -@n.xdut.xanalog.xcgm.xmpo.nsg13_lv_pmos[ids]
wrdata lock.txt vout vm mclk kick vctl step enable idd itune icgm
rusage all
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

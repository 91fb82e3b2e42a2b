loopfilter_ac: loop filter impedance in both ranges
* ============================================================================
* loopfilter_ac.sp   Loop-filter impedance in both ranges
* ============================================================================
.include header.sp
.include ip/loop_filter.spice

* ============================================================================
* supplies and controls
* ============================================================================
.param vbias=0.55
vdd     vdd   0     {vdd}
vrng1   rng1  0     {vdd}
vrngb1  rngb1 0     0
vrng0   rng0  0     0
vrngb0  rngb0 0     {vdd}
vpre    pre   0     0
vvp     vpre  0     {vbias}

* ============================================================================
* filters under test, driven by a pump-like current
* ============================================================================
* The DC path through a large resistor sets the operating point at vbias,
* because the open precharge switches leave vctl floating otherwise.
xf1     vdd 0 vctl1 rng1 rngb1 pre vpre loop_filter
rdc1    vctl1 vset  1g
iac1    0 vctl1 dc 0 ac 1
xf0     vdd 0 vctl0 rng0 rngb0 pre vpre loop_filter
rdc0    vctl0 vset  1g
iac0    0 vctl0 dc 0 ac 1
vset    vset 0 {vbias}
cload1  vctl1 0 5f    $ wire estimate, v2i gate and pump drain
cload0  vctl0 0 5f    $ wire estimate

.control
ac dec 20 1k 100meg

* total capacitance from the low-frequency reactance
meas ac zlo1 find vm(vctl1) at=1k
meas ac zlo0 find vm(vctl0) at=1k
let ctot1 = 1/(2*pi*1e3*zlo1)
let ctot0 = 1/(2*pi*1e3*zlo0)

* series resistance: drop across each section at 100 kHz, C2 current removed
let w100 = 2*pi*1e5
let ir1 = 1 - v(vctl1)*j(w100)*1e-12
let ir0 = 1 - v(vctl0)*j(w100)*1e-12
let rs1 = mag((v(vctl1)-v(xf1.bot)+v(xf1.low))/ir1)
let rs0 = mag((v(vctl0)-v(xf0.bot)+v(xf0.low))/ir0)
let rsw1 = mag((v(xf1.low))/ir1)
meas ac r_21m4 find rs1 at=1e5
meas ac r_10m7 find rs0 at=1e5
meas ac rswitch_on find rsw1 at=1e5

* impedance at the planned crossovers
meas ac zmag_713k find vm(vctl1) at=713e3
meas ac zph_713k find vp(vctl1) at=713e3
meas ac zmag_357k find vm(vctl0) at=357e3
meas ac zph_357k find vp(vctl0) at=357e3

let ctot1p = ctot1*1e12
let ctot0p = ctot0*1e12
echo "ctot_21m4_pf = $&ctot1p"
echo "ctot_10m7_pf = $&ctot0p"
let zphd1 = zph_713k*180/pi
let zphd0 = zph_357k*180/pi
echo "zph_713k_deg = $&zphd1"
echo "zph_357k_deg = $&zphd0"
.endc
.end

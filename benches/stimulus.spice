* ============================================================================
* stimulus.spice   Bench drives and loads of the whole-IP benches
* ============================================================================

* ----------------------------------------------------------------------------
* Control pins, CMOS levels through 1 kohm
* ----------------------------------------------------------------------------
.subckt enable_step en ten=100n
ven    enx   0     pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren    enx   en    1k
.ends enable_step

.subckt enable_high en
ven    enx   0     {vdd}
ren    enx   en    1k
.ends enable_high

.subckt range_pin range
vrange rangex 0    {range * vdd}
rrange rangex range 1k
.ends range_pin

* one half-period kick of the master at tkick, through 100 ohm
.subckt kick_pulse kick tkick=0.3u
.param width = {0.5 / (10.7e6 * (1 + range))}
vkick  kickx 0     pwl(0 0 {tkick} 0 {tkick + 1n} {vdd} {tkick + width} {vdd} {tkick + width + 1n} 0)
rkick  kickx kick  100
.ends kick_pulse

* ----------------------------------------------------------------------------
* Reference current, 10 uA sunk by the IP
* ----------------------------------------------------------------------------
.subckt iref_source vdd iref
iiref  0     iref  10u
riref  iref  vdd   10meg
.ends iref_source

* ----------------------------------------------------------------------------
* Slave input and the next IF stage
* ----------------------------------------------------------------------------
* drive is the differential input, centred on the IP's own vcm
.subckt slave_drive inp inn vcm drive
ecm    cmx   0     vcm   0     1
einp   inpx  cmx   drive 0     0.5
einn   innx  cmx   drive 0     -0.5
rinp   inpx  inp   100
rinn   innx  inn   100
.ends slave_drive

.subckt next_stage outp outn
cloadp outp  0     50f
cloadn outn  0     50f
.ends next_stage

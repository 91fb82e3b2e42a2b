ifbpf offset: master free-running against slave centre at a fixed tuning current
* ============================================================================
* offset.sp   Master-to-slave frequency offset
* ============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/harness.spice
.include benches/stimulus.spice

.param fnom    = {10.7e6 * (1 + range)}
.param itun    = 10u
.param tkick   = 0.3u
.param tsettle = 3u
* 21 cycles of a master at half its nominal frequency after tsettle
.csparam tstop = {tsettle + 21 / (0.5 * fnom)}
.csparam tmax  = {range > 0.5 ? 1.772n : 1.912n}
.csparam flo   = {0.6 * fnom}
.csparam fhi   = {1.6 * fnom}

* Gear integration reads the master slow by (w h)^2 / 3 at a step h. At tt
* that lag was 0.40% at 21.4 MHz and 0.12% at 10.7 MHz under the sign-off's
* reltol=1e-4 and a 1 ns limit (F59). The trapezoidal rule's lag is a quarter
* of gear's at the same step, so twice the step that kept gear's lag keeps it
* here with half the time points, and the offset reads as before (F69).
* noopiter skips a direct operating point that fails after 2000 iterations.
.option reltol=3e-3 noopiter method=trap

vsup   vdd 0 {vdd}
xen    en                 enable_high
xrange range              range_pin
xiref  vdd iref           iref_source
iitune 0 itune {itun}
ritune itune 0 10meg
xkick  kick               kick_pulse tkick={tkick}

* slave input at vcm, AC drive for the centre search
vdrive drive 0 dc 0 ac 1
xin    inp inn vcm drive  slave_drive
xout   outp outn          next_stage

xh vdd 0 inp inn outp outn m1p m1n vcm en range iref itune kick mclk rng rngb harness

.control
save v(m1p) v(m1n) v(outp) v(outn) v(inp) v(inn) @iitune[current]
set wr_singlescale
set wr_vecnames

* master free-running after the kick, counted by offset_post.py
tran 0.5n $&tstop 0 $&tmax
let vm = v(m1p) - v(m1n)
wrdata offset_master.txt vm @iitune[current]

* slave response, written complex
ac dec 100 $&flo $&fhi
let h = (v(outp) - v(outn)) / (v(inp) - v(inn))
wrdata offset_slave.txt h
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

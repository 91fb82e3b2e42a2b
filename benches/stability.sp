ifbpf stability: loop gain of every feedback loop at both span ends
* ============================================================================
* stability.sp   Common-mode loops by double injection, amplitude loop by a step
* ============================================================================
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/stimulus.spice


vsup   vdd 0 {vdd}
xen    en                 enable_high
xrange range              range_pin
xiref  vdd iref           iref_source
iitune 0 itune 10u
ritune itune 0 10meg

* the corner's own constant-gm current, into the V-to-I's input diodes
xcgm   vdd 0 en icgm icga                                                cgm_bias
vicgm  icgm icgmd 0
xdc    icgmd icgmd nm  0 sg13_lv_nmos w=1u l=1u m=40
xdio   nm    nm    0   0 sg13_lv_nmos w=1u l=2u m=40
xkick  kick               kick_pulse tkick=0.3u

* amplitude-loop disturbance, 60 fC differential on the running master
* The charge lands on the master's first positive peak after tarm, found from
* the rising zero crossing of the quadrature integrator (m2p - m2n). At a
* fixed time it would meet the master at whatever phase the integration left
* it in, and the size of the amplitude step, and the margin, would follow
* that phase.
.param tarm = 4u
varm   arm  0 pwl(0 0 {tarm} 0 {tarm + 1n} 1)
bquad  quad 0 v = v(m2p) - v(m2n)
aarm   [arm]  [darm]  sync_arm
aquad  [quad] [dquad] sync_zero
afire  darm dquad null null dfire null  sync_latch
awidth dfire dlate  sync_width
astop  dlate dstop  sync_not
agate  [dfire dstop] dgate sync_and
amark  dfire dmark  sync_mark
aout   [dgate dmark] [gate mark] sync_out
gpertp 0 m1p gate 0 50u
gpertn m1n 0 gate 0 50u
.model sync_arm   adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model sync_zero  adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
.model sync_latch d_dff clk_delay=1p set_delay=1p reset_delay=1p
.model sync_width d_buffer rise_delay=1.2n fall_delay=1.2n
.model sync_not   d_inverter rise_delay=1p fall_delay=1p
.model sync_and   d_and rise_delay=1p fall_delay=1p
.model sync_mark  d_buffer rise_delay=35n fall_delay=35n
.model sync_out   dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=0.2n t_fall=0.2n
vquiet quiet 0 0
xin    inp inn vcm quiet  slave_drive
xout   outp outn          next_stage

xbias  vdd 0 en iref range rng rngb ena vcm vpre ibc1 ibc2 ibc3 ibc4 iba ibs  bias
xcore  vdd 0 vcm inp inn outp outn s2p s2n m1p m1n m2p m2n
+      cfs1y cfs2y cfm1y cfm2y itune vng kick rng rngb                   gmc_core
xcms1  vdd 0 outp outn vcm ibc1 cfs1x                                    cmfb_amp
xcms2  vdd 0 s2p s2n vcm ibc2 cfs2x                                      cmfb_amp
xcmm1  vdd 0 m1p m1n vcm ibc3 cfm1x                                      cmfb_amp
xcmm2  vdd 0 m2p m2n vcm ibc4 cfm2x                                      cmfb_amp
xamp   vdd 0 m1p m1n outp outn iba ena vng itune icga                           amp_loop
xsq    vdd 0 m1p m1n ibs mclk                                            squarer

* loop breaks: series voltage and shunt current injection at each CMFB output
vts1 cfs1y cfs1x dc 0 ac 0
its1 0 cfs1y dc 0 ac 0
vts2 cfs2y cfs2x dc 0 ac 0
its2 0 cfs2y dc 0 ac 0
vtm1 cfm1y cfm1x dc 0 ac 0
itm1 0 cfm1y dc 0 ac 0
vtm2 cfm2y cfm2x dc 0 ac 0
itm2 0 cfm2y dc 0 ac 0

* At tt every operating point of this bench runs out of its 2000 direct
* Newton iterations and then converges by dynamic gmin stepping, so the
* stepping starts at once.
.option noopiter

* reltol 1e-3 in place of the sign-off's 1e-4 halves the transient's time
* points. With the charge timed from the master's phase, the amplitude-loop
* margins at tt stay within 1.2 deg of their 1e-4 figures.
.option reltol=1e-3

.control
set wr_singlescale
set wr_vecnames

* With any XSPICE device in the circuit ngspice cuts trtol to 1 for the whole
* circuit; the trigger's few gates keep the sign-off's trtol instead.
set xtrtol=7

* span ends, 0.55 and 1.9 of this corner's constant-gm current
op
let icgm = i(vicgm)
let ilo = 0.55 * icgm
let ihi = 1.9 * icgm
let icgm_ua = icgm * 1e6
let ilo_ua = ilo * 1e6
let ihi_ua = ihi * 1e6
echo "icgm_ua = $&icgm_ua"
echo "itune_low_ua = $&ilo_ua"
echo "itune_high_ua = $&ihi_ua"
set ends = ( $&ilo $&ihi )

* the loop runs over plain numbers, because each analysis opens a new plot
foreach end $ends
  alter iitune dc = $end
  foreach loop s1 s2 m1 m2
    alter @vt{$loop}[acmag] = 1
    ac dec 20 1k 3g
    let vdr = real(v(cf{$loop}x))
    let vdi = imag(v(cf{$loop}x))
    let vlr = real(v(cf{$loop}y))
    let vli = imag(v(cf{$loop}y))
    wrdata stab_cmfb_{$loop}_{$end}_v.txt vdr vdi vlr vli
    alter @vt{$loop}[acmag] = 0
    alter @it{$loop}[acmag] = 1
    ac dec 20 1k 3g
    let idr = real(i(vt{$loop}))
    let idi = imag(i(vt{$loop}))
    wrdata stab_cmfb_{$loop}_{$end}_i.txt idr idi
    alter @it{$loop}[acmag] = 0
  end
  tran 1n 8u 0 2n
  let vm = v(m1p) - v(m1n)
  let step = v(mark)
  wrdata stab_amp_{$end}.txt vm step
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc
.end

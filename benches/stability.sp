ifbpf stability: loop gain of every feedback loop at both span ends
* ============================================================================
* stability.sp   Common-mode loops by double injection, amplitude loop by a step
* ============================================================================
.include ip/ifbpf.spice

.param fnom = {10.7e6 * (1 + range)}
.param ilo  = 5.5u
.param ihi  = 19u

vsup   vdd 0 {vdd}
ven    enx 0 {vdd}
ren    enx en 100
vrange rangex 0 {range * vdd}
rrange rangex range 1k
iiref  0 iref 10u
riref  iref vdd 10meg
iitune 0 itune {ilo}
ritune itune 0 10meg
rkick  kickx kick 100
vkick  kickx 0 pwl(0 0 0.3u 0 {0.3u + 1n} {vdd} {0.3u + 0.5 / fnom} {vdd} {0.3u + 0.5 / fnom + 1n} 0)

* amplitude-loop disturbance: a 50 fC differential charge on the running
* master at tstep moves its amplitude at once; the envelope's recovery is
* the loop's step response
.param tstep = 4u
ipertp 0 m1p pwl(0 0 {tstep} 0 {tstep + 0.2n} 50u {tstep + 1.2n} 50u {tstep + 1.4n} 0)
ipertn m1n 0 pwl(0 0 {tstep} 0 {tstep + 0.2n} 50u {tstep + 1.2n} 50u {tstep + 1.4n} 0)
vmark  mark 0 pwl(0 0 {tstep + 35n} 0 {tstep + 36n} 1)
ecm    cmx 0 vcm 0 1
rinp   cmx inp 100
rinn   cmx inn 100
cloadp outp 0 50f
cloadn outn 0 50f

xbias  vdd 0 en iref range rng rngb ena vcm vpre ibc1 ibc2 ibc3 ibc4 iba ibs  bias
xcore  vdd 0 vcm inp inn outp outn s2p s2n m1p m1n m2p m2n
+      cfs1y cfs2y cfm1y cfm2y itune vng kick rng rngb                   gmc_core
xcms1  vdd 0 outp outn vcm ibc1 cfs1x                                    cmfb_amp
xcms2  vdd 0 s2p s2n vcm ibc2 cfs2x                                      cmfb_amp
xcmm1  vdd 0 m1p m1n vcm ibc3 cfm1x                                      cmfb_amp
xcmm2  vdd 0 m2p m2n vcm ibc4 cfm2x                                      cmfb_amp
xamp   vdd 0 m1p m1n iba ena vng itune                                   amp_loop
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

.control
set wr_singlescale
set wr_vecnames
foreach end 5.5u 19u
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
.endc
.end

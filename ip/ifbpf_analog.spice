* ============================================================================
* ifbpf_analog.spice   Filter, master, tuning loop and bias of ifbpf
* ============================================================================
* Every block of ifbpf but the controller. The controller's nets are ports,
* so the IP's top and the benches' top share this netlist.
.subckt ifbpf_analog vdd vss inp inn outp outn vcm ref en range iref
+      ena rng mclk flo fhi pfdrst pre kick

* bias and tuning current
xbias  vdd vss en iref range rng rngb ena vcm vpre ibc1 ibc2 ibc3 ibc4 iba ibs  bias
xcgm   vdd vss ena icgm icga                                             cgm_bias
xv2i   vdd vss ena vctl icgm itune icp flo fhi                           v2i

* filter and master
xcore  vdd vss vcm inp inn outp outn s2p s2n m1p m1n m2p m2n
+      cfs1 cfs2 cfm1 cfm2 itune vng kick rng rngb                       gmc_core
xcms1  vdd vss outp outn vcm ibc1 cfs1                                   cmfb_amp
xcms2  vdd vss s2p s2n vcm ibc2 cfs2                                     cmfb_amp
xcmm1  vdd vss m1p m1n vcm ibc3 cfm1                                     cmfb_amp
xcmm2  vdd vss m2p m2n vcm ibc4 cfm2                                     cmfb_amp
xamp   vdd vss m1p m1n outp outn iba ena vng itune icga                        amp_loop

* tuning loop
xsq    vdd vss m1p m1n ibs mclk                                          squarer
xpfd   vdd vss ref mclk pfdrst up upb dn dnb                             pfd
xcp    vdd vss up upb dn dnb icp rng rngb vctl                           chargepump
xlf    vdd vss vctl rng rngb pre vpre                                    loop_filter

* wire estimates between blocks
cw_vctl  vctl  vss 10f
cw_itune itune vss 15f
cw_icp   icp   vss 10f
cw_mclk  mclk  vss 5f
cw_ref   ref   vss 5f
cw_vcm   vcm   vss 20f
cw_vng   vng   vss 5f
cw_kick  kick  vss 5f
cw_flo   flo   vss 5f
cw_fhi   fhi   vss 5f
cw_en    en    vss 10f
cw_rng   rng   vss 10f
cw_rngb  rngb  vss 10f
.ends ifbpf_analog

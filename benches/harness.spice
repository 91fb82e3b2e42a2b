* ============================================================================
* harness.spice   Master and slave with their own loops, tuning current forced
* ============================================================================
* The tuning loop is left out: itune is forced by the bench through a high
* output impedance, and the squarer stays on the master as its load.
.subckt harness vdd vss inp inn outp outn m1p m1n vcm en range iref itune kick mclk rng rngb
xbias  vdd vss en iref range rng rngb ena vcm vpre ibc1 ibc2 ibc3 ibc4 iba ibs  bias
xcore  vdd vss vcm inp inn outp outn s2p s2n m1p m1n m2p m2n
+      cfs1 cfs2 cfm1 cfm2 itune vng kick rng rngb                       gmc_core
xcms1  vdd vss outp outn vcm ibc1 cfs1                                   cmfb_amp
xcms2  vdd vss s2p s2n vcm ibc2 cfs2                                     cmfb_amp
xcmm1  vdd vss m1p m1n vcm ibc3 cfm1                                     cmfb_amp
xcmm2  vdd vss m2p m2n vcm ibc4 cfm2                                     cmfb_amp
xamp   vdd vss m1p m1n outp outn iba ena vng itune icga                        amp_loop

* constant-gm bias for the detector; icgm goes into copies of the V-to-I's input diodes
xcgm   vdd vss ena icgm icga                                             cgm_bias
xdc    icgm  icgm  nm  vss sg13_lv_nmos w=1u l=1u m=40
xdio   nm    nm    vss vss sg13_lv_nmos w=1u l=2u m=40
xsq    vdd vss m1p m1n ibs mclk                                          squarer
cw_itune itune vss 15f
cw_vcm   vcm   vss 20f
cw_vng   vng   vss 5f
cw_mclk  mclk  vss 5f
.ends harness

* ============================================================================
* bias.spice   Enable and range buffers, reference mirrors, vcm, vpre
* ============================================================================
.subckt bias vdd vss en iref range rng rngb ena vcm vpre ibc1 ibc2 ibc3 ibc4 iba ibs

* ----------------------------------------------------------------------------
* Enable buffer and inverter
* ----------------------------------------------------------------------------
* Every block takes its enable from ena, so the pin sees one gate and the net
* that fans out is driven by a cell, not by the pin's source impedance.
xenb   ena   en    vdd   vss  sg13g2_buf_2                          $ drives about 40 gates
cwena  ena   vss   20f                                              $ wire estimate, runs to every block
xinvp  enb   ena   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u          $ logic only
xinvn  enb   ena   vss   vss  sg13_lv_nmos w=0.5u l=0.13u          $ logic only

* ----------------------------------------------------------------------------
* Range buffers
* ----------------------------------------------------------------------------
xrngb  rngb  range vdd   vss  sg13g2_inv_1
xrng   rng   rngb  vdd   vss  sg13g2_inv_2                          $ fans out to four blocks

* ----------------------------------------------------------------------------
* Reference input, cascoded NMOS stack, 8 units = iref
* ----------------------------------------------------------------------------
* The kit NMOS has a low output resistance, so each NMOS mirror output whose
* drain swings is cascoded from the stacked diode.
xrc    iref  iref  rm    vss  sg13_lv_nmos w=1u l=1u m=8           $ cascode diode, puts rm at one Vgs
xrd    rm    rm    vss   vss  sg13_lv_nmos w=4u l=8u m=8           $ 1.25 uA a unit, long L for matching
cwir   iref  vss   5f                                               $ wire estimate

* ----------------------------------------------------------------------------
* PMOS output mirror, 5 uA diode, 10 uA outputs
* ----------------------------------------------------------------------------
xmb    bx    rm    vss   vss  sg13_lv_nmos w=4u l=8u m=4           $ 5 uA into the PMOS diode
xmbc   by    iref  bx    vss  sg13_lv_nmos w=1u l=1u m=4           $ cascode
xmbs   pb    ena   by    vss  sg13_lv_nmos w=2u l=0.13u            $ enable, inside the cascode
xpb    pb    pb    vdd   vdd  sg13_lv_pmos w=4u l=2u m=2           $ diode, long L for output resistance
xpc1   ibc1  pb    vdd   vdd  sg13_lv_pmos w=4u l=2u m=4           $ 2:1, 10 uA
xpc2   ibc2  pb    vdd   vdd  sg13_lv_pmos w=4u l=2u m=4
xpc3   ibc3  pb    vdd   vdd  sg13_lv_pmos w=4u l=2u m=4
xpc4   ibc4  pb    vdd   vdd  sg13_lv_pmos w=4u l=2u m=4
xpca   iba   pb    vdd   vdd  sg13_lv_pmos w=4u l=2u m=4
xpcs   ibs   pb    vdd   vdd  sg13_lv_pmos w=4u l=2u m=4
xpbo   pb    ena   vdd   vdd  sg13_lv_pmos w=1u l=0.13u            $ outputs off in power-down
cwpb   pb    vss   5f                                               $ wire estimate

* ----------------------------------------------------------------------------
* Common-mode reference, vcm = vdd - 5 uA x 56 kohm
* ----------------------------------------------------------------------------
xmv    vx    rm    vss   vss  sg13_lv_nmos w=4u l=8u m=4           $ 5 uA
xmvc   vy    iref  vx    vss  sg13_lv_nmos w=1u l=1u m=4           $ cascode
xmvs   vcm   ena   vy    vss  sg13_lv_nmos w=2u l=0.13u            $ enable; vcm rises to vdd when off
xrv1   vdd   rv1   vss  rppd w=1u l=26u                             $ 7 kohm units, eight set 0.28 V
xrv2   rv1   rv2   vss  rppd w=1u l=26u
xrv3   rv2   rv3   vss  rppd w=1u l=26u
xrv4   rv3   rv4   vss  rppd w=1u l=26u
xrv5   rv4   rv5   vss  rppd w=1u l=26u
xrv6   rv5   rv6   vss  rppd w=1u l=26u
xrv7   rv6   rv7   vss  rppd w=1u l=26u
xrv8   rv7   vcm   vss  rppd w=1u l=26u
xcv    vcm   vdd   cap_cmim w=20u l=20u                             $ 0.6 pF filter, 34 ns with 56 kohm

* ----------------------------------------------------------------------------
* Precharge reference, replica of the v2i divider and steering pair
* ----------------------------------------------------------------------------
xdsw   dtop  enb   vdd   vdd  sg13_lv_pmos w=2u l=0.13u            $ same switch as in v2i
xrp1   dtop  rp1   vss  rhigh w=0.5u l=50u                          $ same units as the v2i divider
xrp2   rp1   rp2   vss  rhigh w=0.5u l=50u
xrp3   rp2   rp3   vss  rhigh w=0.5u l=50u
xrp4   rp3   rp4   vss  rhigh w=0.5u l=50u
xrp5   rp4   vref  vss  rhigh w=0.5u l=50u
xrp6   vref  rp6   vss  rhigh w=0.5u l=50u                          $ vref = 4/9 vdd
xrp7   rp6   rp7   vss  rhigh w=0.5u l=50u
xrp8   rp7   rp8   vss  rhigh w=0.5u l=50u
xrp9   rp8   vss   vss  rhigh w=0.5u l=50u
cwvr   vref  vss   5f                                               $ wire estimate

* The loop settles where the replica carries 9/25 of its tails on the
* control side, the v2i split at f = 1. Tails of 1:2 instead of 17:33 move
* the resistor drop by under 1 mV.
xq1    g     vrep  qa    vss  sg13_lv_nmos w=8u l=0.5u m=4         $ copy of the v2i control device
xq2    qr    vref  qb    vss  sg13_lv_nmos w=8u l=0.5u m=4         $ copy of the v2i reference device
xrq1   qa    rq1   vss  rppd w=1u l=8u                              $ copy of the v2i degeneration
xrq2   rq1   rq2   vss  rppd w=1u l=8u
xrq3   rq2   rq3   vss  rppd w=1u l=8u
xrq4   rq3   qb    vss  rppd w=1u l=8u
xqta   qas   rm    vss   vss  sg13_lv_nmos w=4u l=8u m=3           $ 3.75 uA control-side tail
xqtas  qa    ena   qas   vss  sg13_lv_nmos w=2u l=0.13u            $ enable
xqtb   qbs   rm    vss   vss  sg13_lv_nmos w=4u l=8u m=6           $ 7.5 uA reference-side tail
xqtbs  qb    ena   qbs   vss  sg13_lv_nmos w=2u l=0.13u            $ enable
xqr    qr    qr    vdd   vdd  sg13_lv_pmos w=2u l=2u m=16          $ 16 units
xql    g     qr    vdd   vdd  sg13_lv_pmos w=2u l=2u m=9           $ 9 units, sets the 9:16 split
xqrof  qr    ena   vdd   vdd  sg13_lv_pmos w=1u l=0.13u            $ load off in power-down
xgof   g     enb   vss   vss  sg13_lv_nmos w=1u l=0.13u            $ followers off in power-down
xcg    g     vss   cap_cmim w=8u l=8u                               $ 0.1 pF, dominant pole of the replica loop

* ----------------------------------------------------------------------------
* Precharge drive, replica follower and output follower at one density
* ----------------------------------------------------------------------------
* The output follower sees only capacitance while pre is high, so it runs at
* the replica's current density and vpre equals vrep. It sources freely, so
* vpre is pulled to vss in power-down and always charges upward from there.
xfr    vdd   g     vrep  vss  sg13_lv_nmos w=4u l=0.5u m=2         $ replica follower
xfrt   frx   rm    vss   vss  sg13_lv_nmos w=1u l=2u m=2           $ replica follower tail
xfrc   frs   iref  frx   vss  sg13_lv_nmos w=1u l=1u m=2           $ cascode
xfrs   vrep  ena   frs   vss  sg13_lv_nmos w=2u l=0.13u            $ enable
xfo    vdd   g     vpre  vss  sg13_lv_nmos w=4u l=0.5u m=16        $ 8x the replica
xfot   fox   rm    vss   vss  sg13_lv_nmos w=1u l=2u m=16          $ 8x the replica tail, short units keep rm light
xfoc   fos   iref  fox   vss  sg13_lv_nmos w=1u l=1u m=16          $ cascode, keeps vpre steps off rm
xfos   vpre  ena   fos   vss  sg13_lv_nmos w=4u l=0.13u            $ enable
xfoff  vpre  enb   vss   vss  sg13_lv_nmos w=2u l=0.13u            $ discharges the loop filter in power-down
cwvq   vrep  vss   5f                                               $ wire estimate
.ends bias

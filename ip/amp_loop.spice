* ============================================================================
* amp_loop.spice   Master amplitude control of the negative-g tail
* ============================================================================
.subckt amp_loop vdd vss m1p m1n ib en vng vtn

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbias  ib  ib  vss vss sg13_lv_nmos w=4u   l=2u    $ 10 uA from the bias block
xtb    pb  ib  vss vss sg13_lv_nmos w=0.8u l=2u    $ 2 uA into the PMOS bias diode
xpb    pb  pb  vdd vdd sg13_lv_pmos w=4u   l=1u
xmx    mx  vtn vss vss sg13_lv_nmos w=1u   l=3u    $ itune/20 into the PMOS diode below
xmd    mx  mx  vdd vdd sg13_lv_pmos w=2u   l=1u

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
* The set amplitude (about 10 mV a side) is well under nUt, where a follower
* rectifier rises only with the square of the amplitude, so the pair doubles
* it first. Each diode load carries half of its side current and a source
* from mx takes the rest, so the gain is a current ratio.
xpt    pt  vtn vss vss sg13_lv_nmos w=4u   l=3u    $ itune/5, 1 uA a side
xra    an  m1p pt  vss sg13_lv_nmos w=1.2u l=1u    $ as the idle copy on the slave
xrb    ap  m1n pt  vss sg13_lv_nmos w=1.2u l=1u
xlda   an  an  vdd vdd sg13_lv_pmos w=4u   l=0.5u  $ weak inversion keeps the output high
xldb   ap  ap  vdd vdd sg13_lv_pmos w=4u   l=0.5u
xlsa   an  mx  vdd vdd sg13_lv_pmos w=2u   l=1u    $ itune/20
xlsb   ap  mx  vdd vdd sg13_lv_pmos w=2u   l=1u

* idle output level
* The reference must not see the signal: the mean of ap and an rises with
* amplitude as the follower rectifier does, which would cancel its rise.
xcr    acm vtn vss vss sg13_lv_nmos w=2u   l=3u    $ itune/10, replica of one idle side
xlsr   acm mx  vdd vdd sg13_lv_pmos w=2u   l=1u
xldr   acm acm vdd vdd sg13_lv_pmos w=4u   l=0.5u

* ----------------------------------------------------------------------------
* Rectifier and reference
* ----------------------------------------------------------------------------
* The reference tail is 2% short. With the systematic offset of the integral
* pair this sets about 38 mV peak differential at m1 (tt).
xsa    vdd ap  rs  vss sg13_lv_nmos w=1.2u l=1u
xsb    vdd an  rs  vss sg13_lv_nmos w=1.2u l=1u
xrt    rs  vtn vss vss sg13_lv_nmos w=1u   l=3u    $ itune/20
xfa    vdd acm rr  vss sg13_lv_nmos w=1.2u l=1u
xfb    vdd acm rr  vss sg13_lv_nmos w=1.2u l=1u
xft    rr  vtn vss vss sg13_lv_nmos w=0.98u l=3u
* A small cap lets rs fall with the envelope: a slow fall after the start-up
* overshoot makes the loop squeg.
xrsc   rs  vss cap_cmim w=12.9u l=12.9u             $ 0.25 pF
xrrc   rr  vss cap_cmim w=12.9u l=12.9u

* ----------------------------------------------------------------------------
* Largest negative-g current
* ----------------------------------------------------------------------------
* The source scales with itune, so the start-up conductance stays a fixed
* share of G over the tuning span. Every other path only subtracts from it.
xms    vng mx  vdd vdd sg13_lv_pmos w=1u   l=1u    $ itune/40, twenty times that in each negative-g tail
xng    vng vng vss vss sg13_lv_nmos w=1u   l=2u    $ 1:20 to each negative-g tail (five 4u/2u units)

* ----------------------------------------------------------------------------
* Proportional path
* ----------------------------------------------------------------------------
* The rr side is mirrored 1:1 as a sink, so the path can cut the whole
* source on an overshoot.
xtp    ps  pb  vdd vdd sg13_lv_pmos w=1u   l=1u    $ 0.5 uA
xpa    vng rs  ps  vdd sg13_lv_pmos w=8u   l=1u
xpb2   pd  rr  ps  vdd sg13_lv_pmos w=8u   l=1u
xpdd   pd  pd  vss vss sg13_lv_nmos w=1u   l=1u
xpdm   vng pd  vss vss sg13_lv_nmos w=1u   l=1u

* ----------------------------------------------------------------------------
* Integral path
* ----------------------------------------------------------------------------
* The mirror runs in weak inversion, so a quiet master pulls vi down to 0.09 V
* to 0.17 V rather than to a balance near the running point. A clamp of vi
* closer to the xsub threshold was tried: its current is only the small
* error current, so the floor was set by nA and landed above the threshold.
xti    qs  pb  vdd vdd sg13_lv_pmos w=1u   l=1u    $ 0.5 uA, zero below crossover
xia    qa  rs  qs  vdd sg13_lv_pmos w=8u   l=2u
xib    vi  rr  qs  vdd sg13_lv_pmos w=8u   l=2u
xqa    qa  qa  vss vss sg13_lv_nmos w=4u   l=1u
xqb    vi  qa  vss vss sg13_lv_nmos w=4u   l=1u
xint   vi  vss cap_cmim w=25.8u l=25.8u             $ 1 pF
xsub   vng vi  vss vss sg13_lv_nmos w=1u   l=2u

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
xeni   enb en  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenn   enb en  vss vss sg13_lv_nmos w=0.3u l=0.13u
xrst   vi  enb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends amp_loop

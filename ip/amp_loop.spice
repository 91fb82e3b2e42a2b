* ============================================================================
* amp_loop.spice   Master amplitude control of the negative-g tail
* ============================================================================
.subckt amp_loop vdd vss m1p m1n op on ib en vng vtn icga

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* constant-gm current, icga a tail side
xga    icga icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt1sp  t1sp icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt1sn  t1sn icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt2sp  t2sp icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt2sn  t2sn icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt1rp  t1rp icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt1rn  t1rn icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt2rp  t2rp icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt2rn  t2rn icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt1dp  t1dp icga vss  vss  sg13_lv_nmos w=2u    l=2u
xt1dn  t1dn icga vss  vss  sg13_lv_nmos w=2u    l=2u
xtrs   rs   icga vss  vss  sg13_lv_nmos w=1u    l=2u           $ icga/2, lets rs fall with the envelope
xtrr   rr   icga vss  vss  sg13_lv_nmos w=1u    l=2u

* tuning current
xmx    mx   vtn  vss  vss  sg13_lv_nmos w=16u   l=4u           $ itune/4, one unit tail side
xmd    mx   mx   vdd  vdd  sg13_lv_pmos w=8u    l=1u

* reference current
xbias  ib   ib   vss  vss  sg13_lv_nmos w=4u    l=2u
xtc    rp   ib   vss  vss  sg13_lv_nmos w=2u    l=2u           $ 5 uA

* ----------------------------------------------------------------------------
* Overdrive replica
* ----------------------------------------------------------------------------
* xoa runs at the pair's own density. xob, sixteen times wider at a fraction
* of the current, sits near threshold, so the current through xr3 follows the
* pair overdrive, and xr2 turns it into the reference amplitude.
xoap   og   mx   vdd  vdd  sg13_lv_pmos w=16u   l=1u           $ itune/2
xoa    og   og   vss  vss  sg13_lv_nmos w=1.4u  l=1u  ng=2     $ two pair devices
xob    rn   og   ob   vss  sg13_lv_nmos w=22.4u l=1u  ng=32
xr3    ob   vss  vss  rhigh w=1u l=50u
xr2    rp   rn   vss  rhigh w=1u l=2.5u
* rp sits near vcm
xrc1   vdd  rc1  vss  rppd  w=0.5u l=26u
xrc2   rc1  rc2  vss  rppd  w=0.5u l=26u
xrc3   rc2  rp   vss  rppd  w=0.5u l=26u

* ----------------------------------------------------------------------------
* Signal gain, two degenerated stages of about 3
* ----------------------------------------------------------------------------
* Degeneration keeps the second stage linear up to about 30 mV at m1.
xs1p   s1n  m1p  t1sp vss  sg13_lv_nmos w=8u    l=1u           $ 8 um2 for offset
xs1n   s1p  m1n  t1sn vss  sg13_lv_nmos w=8u    l=1u
xd1s   t1sp t1sn vss  rhigh w=0.5u l=6u                         $ gm R/2 about 0.8
xl1sp  vdd  s1p  vss  rhigh w=0.5u l=22u                        $ 60 kohm, keeps the pair saturated at ss_hot
xl1sn  vdd  s1n  vss  rhigh w=0.5u l=22u
xs2p   s2n  s1p  t2sp vss  sg13_lv_nmos w=8u    l=1u
xs2n   s2p  s1n  t2sn vss  sg13_lv_nmos w=8u    l=1u
xd2s   t2sp t2sn vss  rhigh w=0.5u l=6u
xl2sp  vdd  s2p  vss  rhigh w=0.5u l=22u
xl2sn  vdd  s2n  vss  rhigh w=0.5u l=22u

* ----------------------------------------------------------------------------
* Reference gain, the same stages
* ----------------------------------------------------------------------------
* The first pair is four times larger at the same W/L, because its offset adds
* straight to the set amplitude.
xr1p   q1n  rp   t1rp vss  sg13_lv_nmos w=32u   l=4u
xr1n   q1p  rn   t1rn vss  sg13_lv_nmos w=32u   l=4u
xd1r   t1rp t1rn vss  rhigh w=0.5u l=6u
xk1p   vdd  q1p  vss  rhigh w=0.5u l=22u
xk1n   vdd  q1n  vss  rhigh w=0.5u l=22u
xr2p   q2n  q1p  t2rp vss  sg13_lv_nmos w=8u    l=1u
xr2n   q2p  q1n  t2rn vss  sg13_lv_nmos w=8u    l=1u
xd2r   t2rp t2rn vss  rhigh w=0.5u l=6u
xk2p   vdd  q2p  vss  rhigh w=0.5u l=22u
xk2n   vdd  q2n  vss  rhigh w=0.5u l=22u

* ----------------------------------------------------------------------------
* Idle first stage on the slave
* ----------------------------------------------------------------------------
* The same stage, biased alike, loads the slave's first integrator as the
* signal stage loads the master's.
xs1dp  d1n  op   t1dp vss  sg13_lv_nmos w=8u    l=1u
xs1dn  d1p  on   t1dn vss  sg13_lv_nmos w=8u    l=1u
xd1d   t1dp t1dn vss  rhigh w=0.5u l=6u
xl1dp  vdd  d1p  vss  rhigh w=0.5u l=22u
xl1dn  vdd  d1n  vss  rhigh w=0.5u l=22u

* ----------------------------------------------------------------------------
* Rectifiers
* ----------------------------------------------------------------------------
xsa    vdd  s2p  rs   vss  sg13_lv_nmos w=4u    l=2u
xsb    vdd  s2n  rs   vss  sg13_lv_nmos w=4u    l=2u
xfa    vdd  q2p  rr   vss  sg13_lv_nmos w=4u    l=2u
xfb    vdd  q2n  rr   vss  sg13_lv_nmos w=4u    l=2u
xrsc   rs   vss  cap_cmim w=25.8u l=25.8u                       $ 1 pF
xrrc   rr   vss  cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Negative-g source
* ----------------------------------------------------------------------------
* A fixed source, plus or minus the proportional path, into the diode nx.
* vng carries 3 pF of tail gates, which the diode alone charged in 120 ns
* and the envelope loop squegged, so a follower drives vng and the diode's
* gate.
xms    nx   mx   vdd  vdd  sg13_lv_pmos w=1.4u  l=1u           $ itune/24
xng    nx   vng  vss  vss  sg13_lv_nmos w=8u    l=2u           $ 1:5 to each negative-g tail
xngf   vdd  nx   vng  vss  sg13_lv_nmos w=20u   l=0.5u         $ wide, so nx sits low enough for the sources at 1.08 V
xngb   vng  icga vss  vss  sg13_lv_nmos w=0.5u  l=2u           $ icga/4, keeps the follower on

* ----------------------------------------------------------------------------
* Proportional path
* ----------------------------------------------------------------------------
* rr above rs sources into nx, rs above rr sinks from it, so an overshoot
* cuts the source whole. Degeneration spreads the pair over about 0.3 V of
* rs - rr.
xtpa   psa  vtn  vss  vss  sg13_lv_nmos w=5.4u  l=4u           $ itune/12 a side
xtpb   psb  vtn  vss  vss  sg13_lv_nmos w=5.4u  l=4u
xpa    pa   rs   psa  vss  sg13_lv_nmos w=8u    l=1u
xpb    pb   rr   psb  vss  sg13_lv_nmos w=8u    l=1u
xrp    psa  psb  vss  rhigh w=0.5u l=49u                        $ 133 kohm
xpad   pa   pa   vdd  vdd  sg13_lv_pmos w=2u    l=1u
xpam   nd   pa   vdd  vdd  sg13_lv_pmos w=2u    l=1u
xnd    nd   nd   vss  vss  sg13_lv_nmos w=2u    l=2u
xnm    nx   nd   vss  vss  sg13_lv_nmos w=2u    l=2u
xpbd   pb   pb   vdd  vdd  sg13_lv_pmos w=2u    l=1u
xpbm   nx   pb   vdd  vdd  sg13_lv_pmos w=2u    l=1u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* The loop is proportional only. An integral path wound up while the master
* overshot at start and then held the negative-g tail off, so the master died.
xeni   enb  en   vdd  vdd  sg13_lv_pmos w=0.5u  l=0.13u
xenn   enb  en   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
xpdn   vng  enb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u
.ends amp_loop

* ============================================================================
* amp_loop.spice   Master amplitude control of the negative-g tail
* ============================================================================
.subckt amp_loop vdd vss m1p m1n ib en vng vtn icga

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* constant-gm current
xga    icga icga vss vss sg13_lv_nmos w=2u    l=2u
xt1s   t1s  icga vss vss sg13_lv_nmos w=4u    l=2u           $ 2 x icga a stage
xt2s   t2s  icga vss vss sg13_lv_nmos w=4u    l=2u
xt1r   t1r  icga vss vss sg13_lv_nmos w=4u    l=2u
xt2r   t2r  icga vss vss sg13_lv_nmos w=4u    l=2u
xtrs   rs   icga vss vss sg13_lv_nmos w=1u    l=4u           $ icga/4 rectifier tails
xtrr   rr   icga vss vss sg13_lv_nmos w=1u    l=4u

* tuning current
xmx    mx   vtn  vss vss sg13_lv_nmos w=4u    l=2u           $ itune/4, as one unit tail side
xmd    mx   mx   vdd vdd sg13_lv_pmos w=8u    l=1u

* reference current
xbias  ib   ib   vss vss sg13_lv_nmos w=4u    l=2u
xtc    rp   ib   vss vss sg13_lv_nmos w=2u    l=2u           $ 5 uA

* ----------------------------------------------------------------------------
* Overdrive replica
* ----------------------------------------------------------------------------
* xoa runs at the pair's own density. xob, sixteen times wider at a fraction
* of the current, sits near threshold, so the current through xr3 follows the
* pair overdrive. That current across xr2 is the reference amplitude.
xoap   og   mx   vdd vdd sg13_lv_pmos w=16u   l=1u           $ itune/2
xoa    og   og   vss vss sg13_lv_nmos w=1.4u  l=1u  ng=2     $ two pair devices
xob    rn   og   ob  vss sg13_lv_nmos w=22.4u l=1u  ng=32
xr3    ob   vss  vss rhigh w=1u l=50u
xr2    rp   rn   vss rhigh w=1u l=2.5u
* rp sits near vcm, a 5 uA drop across rppd as in the vcm generator
xrc1   vdd  rc1  vss rppd  w=0.5u l=26u
xrc2   rc1  rc2  vss rppd  w=0.5u l=26u
xrc3   rc2  rp   vss rppd  w=0.5u l=26u

* ----------------------------------------------------------------------------
* Signal gain, two stages of about 3.3
* ----------------------------------------------------------------------------
xs1p   s1n  m1p  t1s vss sg13_lv_nmos w=8u    l=0.5u         $ 4 um2, loads m1 little
xs1n   s1p  m1n  t1s vss sg13_lv_nmos w=8u    l=0.5u
xl1p   vdd  s1p  vss rppd  w=0.5u l=90u
xl1n   vdd  s1n  vss rppd  w=0.5u l=90u
xs2p   s2n  s1p  t2s vss sg13_lv_nmos w=16u   l=1u
xs2n   s2p  s1n  t2s vss sg13_lv_nmos w=16u   l=1u
xl2p   vdd  s2p  vss rppd  w=0.5u l=90u
xl2n   vdd  s2n  vss rppd  w=0.5u l=90u

* ----------------------------------------------------------------------------
* Reference gain, the same stages
* ----------------------------------------------------------------------------
* Same W/L and current as the signal side, so the same gm, but larger: the
* reference offset adds directly to the set amplitude.
xr1p   q1n  rp   t1r vss sg13_lv_nmos w=32u   l=2u
xr1n   q1p  rn   t1r vss sg13_lv_nmos w=32u   l=2u
xk1p   vdd  q1p  vss rppd  w=0.5u l=90u
xk1n   vdd  q1n  vss rppd  w=0.5u l=90u
xr2p   q2n  q1p  t2r vss sg13_lv_nmos w=16u   l=1u
xr2n   q2p  q1n  t2r vss sg13_lv_nmos w=16u   l=1u
xk2p   vdd  q2p  vss rppd  w=0.5u l=90u
xk2n   vdd  q2n  vss rppd  w=0.5u l=90u

* ----------------------------------------------------------------------------
* Rectifiers
* ----------------------------------------------------------------------------
xsa    vdd  s2p  rs  vss sg13_lv_nmos w=4u    l=2u
xsb    vdd  s2n  rs  vss sg13_lv_nmos w=4u    l=2u
xfa    vdd  q2p  rr  vss sg13_lv_nmos w=4u    l=2u
xfb    vdd  q2n  rr  vss sg13_lv_nmos w=4u    l=2u
xrsc   rs   vss  cap_cmim w=25.8u l=25.8u                    $ 1 pF
xrrc   rr   vss  cap_cmim w=25.8u l=25.8u

* ----------------------------------------------------------------------------
* Negative-g source, proportional path
* ----------------------------------------------------------------------------
* The pair steers its tail to the source mirror while the amplitude is low, so
* the start current needs no other path and an overshoot can cut it whole.
xtp    ps   vtn  vss vss sg13_lv_nmos w=1u    l=2u           $ itune/16
xpa    vdd  rs   ps  vss sg13_lv_nmos w=8u    l=1u
xpb    pd   rr   ps  vss sg13_lv_nmos w=8u    l=1u
xpd    pd   pd   vdd vdd sg13_lv_pmos w=2u    l=1u
xms    vng  pd   vdd vdd sg13_lv_pmos w=3u    l=1u
xng    vng  vng  vss vss sg13_lv_nmos w=1u    l=2u           $ 1:20 to each negative-g tail

* ----------------------------------------------------------------------------
* Integral path
* ----------------------------------------------------------------------------
xti    qs   vtn  vss vss sg13_lv_nmos w=1u    l=8u           $ itune/64
* The pair's sources sit near 0.35 V, so the output is folded through
* mirrors and vi can swing down to the conduction of xsub.
xia    qa   rs   qs  vss sg13_lv_nmos w=1u    l=4u
xib    qb   rr   qs  vss sg13_lv_nmos w=1u    l=4u
xqa    qa   qa   vdd vdd sg13_lv_pmos w=1u    l=4u
xqb    qb   qb   vdd vdd sg13_lv_pmos w=1u    l=4u
xqa1   vi   qa   vdd vdd sg13_lv_pmos w=1u    l=4u
xqb1   qn   qb   vdd vdd sg13_lv_pmos w=1u    l=4u
xqn    qn   qn   vss vss sg13_lv_nmos w=1u    l=4u
xqn1   vi   qn   vss vss sg13_lv_nmos w=1u    l=4u
xint   vi   vss  cap_cmim w=25.8u l=25.8u                    $ 1 pF
xsub   vng  vi   vss vss sg13_lv_nmos w=1u    l=2u

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
* vi is held just under the conduction of xsub, not at vss, so after enable
* it needs no long slew before the integral path acts.
xzp    vz   mx   vdd vdd sg13_lv_pmos w=0.5u  l=2u           $ itune/128
xz     vz   vz   vss vss sg13_lv_nmos w=4u    l=2u           $ xsub then carries itune/512
xeni   enb  en   vdd vdd sg13_lv_pmos w=0.5u  l=0.13u
xenn   enb  en   vss vss sg13_lv_nmos w=0.3u  l=0.13u
xrst   vi   enb  vz  vss sg13_lv_nmos w=0.3u  l=0.13u
.ends amp_loop

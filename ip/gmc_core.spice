* ============================================================================
* gmc_core.spice   Master and slave gm-C biquads from one unit cell
* ============================================================================

* ----------------------------------------------------------------------------
* Unit half
* ----------------------------------------------------------------------------
* One half of a transconductor: n units in parallel, each a degenerated NMOS
* pair on split tails with PMOS loads. A unit carries a quarter of itune a
* side. Current from ip flows out of on, so an inverting cell swaps op and on.
.subckt gm_half vdd vss ip in op on tail load fix n=1 wp=0.7u pl=1u wt=16u tl=4u wl=32u ll=4u rl=75u
xpp   on   ip   sp   vss  sg13_lv_nmos w={wp*n} l={pl} ng={n}            $ Vov 0.1 V at the ff_cold lock point, 0.30 V at the ss_hot span top
xpn   op   in   sn   vss  sg13_lv_nmos w={wp*n} l={pl} ng={n}
xdeg  sp   sn   vss       rppd w=1u l={rl}                               $ gm R/2 about 0.3
xtp   sp   tail vss  vss  sg13_lv_nmos w={wt*n} l={tl} ng={n}            $ W/L 4 for margin at the ss_hot span top, long against the common-mode coupling of Gm2 and Gm3
xtn   sn   tail vss  vss  sg13_lv_nmos w={wt*n} l={tl} ng={n}
xlp   op   fix  vdd  vdd  sg13_lv_pmos w={0.75*wl*n} l={ll} ng={3*n}    $ three quarters of the load, mirrored from the tail
xln   on   fix  vdd  vdd  sg13_lv_pmos w={0.75*wl*n} l={ll} ng={3*n}
xlpt  op   load vdd  vdd  sg13_lv_pmos w={0.25*wl*n} l={ll} ng={n}      $ common-mode trim
xlnt  on   load vdd  vdd  sg13_lv_pmos w={0.25*wl*n} l={ll} ng={n}
cws   sp   vss  {2f*n}                                                   $ wire estimate
cwt   sn   vss  {2f*n}                                                   $ wire estimate
.ends gm_half

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
.subckt gmc_core vdd vss vcm inp inn outp outn s2p s2n m1p m1n m2p m2n
+ cfs1 cfs2 cfm1 cfm2 itune vng kick rng rngb

* tuning-current input
* The tails run at the pairs' source voltage, far below a diode's Vgs, so the
* input is a replica: four pair devices with their gates at vcm hold four unit
* tails at the tails' own drain voltage, and the copy holds at every corner.
xrep   itune  vcm   xr    vss sg13_lv_nmos w=2.8u l=1u ng=4               $ four pair devices
xdiode xr     itune vss   vss sg13_lv_nmos w=64u  l=4u ng=4               $ four unit tails, so a unit copies itune/4
cwitune itune vss 30f                                                    $ wire estimate

* fixed-load bias
* Three quarters of every load is mirrored from a copy of the tail current, so
* loads follow the tails from enable on and the CMFB trims only the rest. With
* the whole load on the CMFB, the tails pulled a node to vss at enable long
* before cf could follow, and the two integrators latched. Twelve unit tails
* into sixteen fixed loads settle the 50 pF of fixed-load gates in about 0.1 us.
xlfra  fixa   vcm   lfa   vss sg13_lv_nmos w=8.4u l=1u ng=12              $ twelve pair devices hold the copy at the tails' Vds
xlfna  lfa    itune vss   vss sg13_lv_nmos w=192u l=4u ng=12              $ twelve unit tails
xlfpa  fixa   fixa  vdd   vdd sg13_lv_pmos w=384u l=4u ng=48              $ sixteen fixed loads
xlfrb  fixb   vcm   lfb   vss sg13_lv_nmos w=8.4u l=1u ng=12
xlfnb  lfb    vtb   vss   vss sg13_lv_nmos w=192u l=4u ng=12
xlfpb  fixb   fixb  vdd   vdd sg13_lv_pmos w=384u l=4u ng=48
xsfbo  fixb   rng   vdd   vdd sg13_lv_pmos w=1u   l=0.13u                 $ half B loads off at 10.7 MHz

* half B gates
* The load gates pass through full transmission gates: at 1.08 V and cold the
* CMFB drives them down to about 0.35 V, where a PMOS pass alone is off.
xsbt    vtb    rng  itune vss sg13_lv_nmos w=1u l=0.13u
xsbto   vtb    rngb vss   vss sg13_lv_nmos w=1u l=0.13u
xsbn    vngb   rng  vng   vss sg13_lv_nmos w=1u l=0.13u
xsbno   vngb   rngb vss   vss sg13_lv_nmos w=1u l=0.13u
xscfs1p cfs1b  rngb cfs1  vdd sg13_lv_pmos w=2u l=0.13u
xscfs1n cfs1b  rng  cfs1  vss sg13_lv_nmos w=1u l=0.13u
xscfs1o cfs1b  rng  vdd   vdd sg13_lv_pmos w=1u l=0.13u
xscfs2p cfs2b  rngb cfs2  vdd sg13_lv_pmos w=2u l=0.13u
xscfs2n cfs2b  rng  cfs2  vss sg13_lv_nmos w=1u l=0.13u
xscfs2o cfs2b  rng  vdd   vdd sg13_lv_pmos w=1u l=0.13u
xscfm1p cfm1b  rngb cfm1  vdd sg13_lv_pmos w=2u l=0.13u
xscfm1n cfm1b  rng  cfm1  vss sg13_lv_nmos w=1u l=0.13u
xscfm1o cfm1b  rng  vdd   vdd sg13_lv_pmos w=1u l=0.13u
xscfm2p cfm2b  rngb cfm2  vdd sg13_lv_pmos w=2u l=0.13u
xscfm2n cfm2b  rng  cfm2  vss sg13_lv_nmos w=1u l=0.13u
xscfm2o cfm2b  rng  vdd   vdd sg13_lv_pmos w=1u l=0.13u

* ----------------------------------------------------------------------------
* Slave biquad
* ----------------------------------------------------------------------------
* Gm1, G/10 for 0 dB, one unit 1.2 times as wide
xs1a  vdd vss inp  inn  outp outn itune cfs1  fixa  gm_half n=1 wp=0.84u wt=19.2u wl=38.4u rl=62.5u
xs1b  vdd vss inp  inn  outp outn vtb   cfs1b fixb gm_half n=1 wp=0.84u wt=19.2u wl=38.4u rl=62.5u

* Gm2
xs2a  vdd vss outp outn s2p  s2n  itune cfs2  fixa  gm_half n=12 rl=6.25u
xs2b  vdd vss outp outn s2p  s2n  vtb   cfs2b fixb gm_half n=12 rl=6.25u

* Gm3, inverting
xs3a  vdd vss s2p  s2n  outn outp itune cfs1  fixa  gm_half n=12 rl=6.25u
xs3b  vdd vss s2p  s2n  outn outp vtb   cfs1b fixb gm_half n=12 rl=6.25u

* Gq damping, an inverting cell on its own node
* The pairs' own output conductance gives about five sixths of the damping, so
* Gq is one unit run at 1/35 (half A) and 1/15 (half B) of the unit
* current, tail and loads narrowed alike. Its pair stays the unit's, so it adds
* no slower pole than the unit's own.
xsqa  vdd vss outp outn outn outp itune cfs1  fixa  gm_half n=1 wt=0.6u tl=5.2u wl=1.6u ll=7u
xsqb  vdd vss outp outn outn outp vtb   cfs1b fixb gm_half n=1 wt=1.2u tl=4.5u wl=4u   ll=7.5u

* idle copies of the master's extra devices
xsna  vdd vss outp outn outp outn vss   vdd   vdd   gm_half n=5 rl=15u wt=8u tl=2u
xsnb  vdd vss outp outn outp outn vss   vdd   vdd   gm_half n=5 rl=15u wt=8u tl=2u
xsk   outp vss  sk  vss sg13_lv_nmos w=1u   l=0.13u
xskd  sk   vdd  vss vss sg13_lv_nmos w=0.3u l=0.13u                      $ holds sk as xmkd holds mk
xskc  sk   vss  cap_cmim w=2.6u l=2.6u

* integrating capacitors
xcs1  outp outn cap_cmim w=35u l=35u                                     $ 1.84 pF, Cint 1.2 times the first cut's for noise
xcs2  s2p  s2n  cap_cmim w=35u l=35u
cwoutp outp vss 20f                                                      $ wire estimate
cwoutn outn vss 20f                                                      $ wire estimate
cws2p  s2p  vss 20f                                                      $ wire estimate
cws2n  s2n  vss 20f                                                      $ wire estimate

* ----------------------------------------------------------------------------
* Master biquad
* ----------------------------------------------------------------------------
* dummy Gm1, inputs at vcm
xm1a  vdd vss vcm  vcm  m1p  m1n  itune cfm1  fixa  gm_half n=1 wp=0.84u wt=19.2u wl=38.4u rl=62.5u
xm1b  vdd vss vcm  vcm  m1p  m1n  vtb   cfm1b fixb gm_half n=1 wp=0.84u wt=19.2u wl=38.4u rl=62.5u

* Gm2
xm2a  vdd vss m1p  m1n  m2p  m2n  itune cfm2  fixa  gm_half n=12 rl=6.25u
xm2b  vdd vss m1p  m1n  m2p  m2n  vtb   cfm2b fixb gm_half n=12 rl=6.25u

* Gm3, inverting
xm3a  vdd vss m2p  m2n  m1n  m1p  itune cfm1  fixa  gm_half n=12 rl=6.25u
xm3b  vdd vss m2p  m2n  m1n  m1p  vtb   cfm1b fixb gm_half n=12 rl=6.25u

* idle damping cell, tails and loads off
xmqa  vdd vss m1p  m1n  m1n  m1p  vss   vdd   vdd   gm_half n=1 wt=0.6u tl=5.2u wl=1.6u ll=7u
xmqb  vdd vss m1p  m1n  m1n  m1p  vss   vdd   vdd   gm_half n=1 wt=1.2u tl=4.5u wl=4u   ll=7.5u

* negative-g pair, tail set by the amplitude loop
* Its tails are the short 8u/2u of the first cut, so vng carries 3 pF, not
* 12 pF, and the envelope loop stays fast. The pair sits on one integrator,
* so the long tails' reason does not apply.
xmna  vdd vss m1p  m1n  m1p  m1n  vng   vngp  vngp  gm_half n=5 rl=15u wt=8u tl=2u
xmnb  vdd vss m1p  m1n  m1p  m1n  vngb  vngpb vngpb gm_half n=5 rl=15u wt=8u tl=2u

* negative-g loads
* The pair gets its own loads, mirrored from its tail current, so the amplitude
* loop moves no common-mode current through the CMFB of m1.
xngm   vngp  vng  vss  vss sg13_lv_nmos w=40u    l=2u ng=5               $ copy of one negative-g tail
xngp   vngp  vngp vdd  vdd sg13_lv_pmos w=160u   l=4u ng=10              $ five load units
xsngp  vngpb rngb vngp vdd sg13_lv_pmos w=2u l=0.13u
xsngn  vngpb rng  vngp vss sg13_lv_nmos w=1u l=0.13u
xsngpo vngpb rng  vdd  vdd sg13_lv_pmos w=1u l=0.13u

* kick
* A discharged MIM is switched onto m1p once, so charge sharing steps it down.
* The step comes only from the rising edge. A pulse of current over one ref
* period would have no component at the oscillation frequency.
xkinp kickb kick  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xkinn kickb kick  vss vss sg13_lv_nmos w=0.3u l=0.13u
xmk   m1p   kick  mk  vss sg13_lv_nmos w=1u   l=0.13u
xmkd  mk    kickb vss vss sg13_lv_nmos w=0.3u l=0.13u                    $ empties the kick capacitor between kicks
xmkc  mk    vss   cap_cmim w=2.6u l=2.6u

* integrating capacitors
xcm1  m1p m1n cap_cmim w=35u l=35u
xcm2  m2p m2n cap_cmim w=35u l=35u
cwm1p m1p vss 20f                                                        $ wire estimate
cwm1n m1n vss 20f                                                        $ wire estimate
cwm2p m2p vss 20f                                                        $ wire estimate
cwm2n m2n vss 20f                                                        $ wire estimate
.ends gmc_core

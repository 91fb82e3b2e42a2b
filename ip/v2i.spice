* ============================================================================
* v2i.spice   Control voltage to tuning current, floor and ceiling flags
* ============================================================================
.subckt v2i vdd vss en vctl icgm itune icp flo fhi

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
xinvp  enb   en    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u          $ logic only
xinvn  enb   en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u          $ logic only

* ----------------------------------------------------------------------------
* Constant-gm input diode and NMOS mirrors, 40 units = icgm
* ----------------------------------------------------------------------------
* The kit NMOS has a low output resistance, so every mirror
* output with a large drain swing is cascoded from a stacked diode.
xdc    icgm  icgm  nm    vss  sg13_lv_nmos w=1u l=1u m=40          $ cascode diode, puts nm at one Vgs
xdio   nm    nm    vss   vss  sg13_lv_nmos w=1u l=2u m=40          $ 0.3 uA a unit, small so nm settles in tens of ns
xfix   fx    nm    vss   vss  sg13_lv_nmos w=1u l=2u m=11          $ fixed part, 0.275 of icgm, floor 0.43 after the output gain
xfixc  pd    icgm  fx    vss  sg13_lv_nmos w=1u l=1u m=11          $ cascode, holds fx at nm
xtla   sa    nm    vss   vss  sg13_lv_nmos w=1u l=2u m=15          $ control-side tail
xtlb   sb    nm    vss   vss  sg13_lv_nmos w=1u l=2u m=31          $ reference-side tail, ceiling flag at 2.12 or more at low tail Vds (ss_cold)
xslo   lx    nm    vss   vss  sg13_lv_nmos w=1u l=2u m=12          $ floor flag one unit above the fixed part, f = 0.47
xsloc  nlo   icgm  lx    vss  sg13_lv_nmos w=1u l=1u m=12          $ cascode
xshi   nhi   nm    vss   vss  sg13_lv_nmos w=1u l=2u m=1           $ ceiling flag at 2.5% of icgm left on the reference side

* ----------------------------------------------------------------------------
* Degenerated steering pair
* ----------------------------------------------------------------------------
* Split tails with the resistor between the sources make the floor (control side
* off) and the ceiling (reference side off) exact fractions of icgm.
xm1    pd    vctl  sa    vss  sg13_lv_nmos w=8u l=0.5u m=4         $ deep weak inversion, leaves the tails headroom
xm2    pr    vr    sb    vss  sg13_lv_nmos w=8u l=0.5u m=4         $ matched to xm1
xrd1   sa    rd1   vss  rppd w=1u l=8u                              $ rppd units, so the slope tracks icgm R
xrd2   rd1   rd2   vss  rppd w=1u l=8u                              $ four units put 0.40 to 0.75 V on the span
xrd3   rd2   rd3   vss  rppd w=1u l=8u
xrd4   rd3   sb    vss  rppd w=1u l=8u

* ----------------------------------------------------------------------------
* Reference divider
* ----------------------------------------------------------------------------
xdsw   dtop  enb   vdd   vdd  sg13_lv_pmos w=2u l=0.13u            $ off in power-down
xrv1   dtop  rv1   vss  rhigh w=0.5u l=50u                          $ 136 kohm units, about 1 uA total
xrv2   rv1   rv2   vss  rhigh w=0.5u l=50u
xrv3   rv2   rv3   vss  rhigh w=0.5u l=50u
xrv4   rv3   rv4   vss  rhigh w=0.5u l=50u
xrv5   rv4   vr    vss  rhigh w=0.5u l=50u
xrv6   vr    rv6   vss  rhigh w=0.5u l=50u                          $ vr = 4/9 vdd
xrv7   rv6   rv7   vss  rhigh w=0.5u l=50u
xrv8   rv7   rv8   vss  rhigh w=0.5u l=50u
xrv9   rv8   vss   vss  rhigh w=0.5u l=50u
cvr    vr    vss   5f                                               $ wire estimate

* ----------------------------------------------------------------------------
* PMOS output mirrors
* ----------------------------------------------------------------------------
xpd    pd    pd    vdd   vdd  sg13_lv_pmos w=10u l=2u m=7          $ wide, keeps pd high for xm1 at 1.08 V
xpo1   itune pd    vdd   vdd  sg13_lv_pmos w=10u l=2u m=11          $ 11:7 output gain sets the 4.2:1 span
xpo2   icp   pd    vdd   vdd  sg13_lv_pmos w=10u l=2u m=7           $ 7:11 of itune keeps Icp times Kvco as before
xplo   nlo   pd    vdd   vdd  sg13_lv_pmos w=10u l=2u m=7           $ floor flag copy
xpr    pr    pr    vdd   vdd  sg13_lv_pmos w=10u l=2u m=4           $ reference-side current
xphi   nhi   pr    vdd   vdd  sg13_lv_pmos w=10u l=2u m=4           $ ceiling flag copy

* ----------------------------------------------------------------------------
* itune precharge
* ----------------------------------------------------------------------------
* The core hangs about 6 pF of tail gates on itune, which its own diode would
* take 0.3 us to charge. xbt charges it to the level where xkt, a fifth of
* the core diode, sinks the weak pull-up current, then kt falls and xbt is off.
xbt    vdd   kt    itune vss  sg13_lv_nmos w=1u l=1u               $ about 0.1 mA at full drive
xkt    kt    itune vss   vss  sg13_lv_nmos w=4u l=3u               $ trips near 1.5 uA, under the 3 uA floor
xkp    kt    enb   vdd   vdd  sg13_lv_pmos w=0.5u l=60u            $ weak pull-up, 0.16 to 0.43 uA
xkof   kt    enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u          $ off in power-down

* ----------------------------------------------------------------------------
* Flag inverters
* ----------------------------------------------------------------------------
xflop  flo   nlo   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u          $ logic only
xflon  flo   nlo   vss   vss  sg13_lv_nmos w=0.5u l=0.13u
xfhip  fhi   nhi   vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u
xfhin  fhi   nhi   vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xpdi   nm    enb   vss   vss  sg13_lv_nmos w=1u l=0.13u            $ mirrors off
xpdd   pd    en    vdd   vdd  sg13_lv_pmos w=1u l=0.13u            $ output mirror off
xpdr   pr    en    vdd   vdd  sg13_lv_pmos w=1u l=0.13u
xpdl   nlo   enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u          $ flag nodes defined, no crossover current
xpdh   nhi   enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cwpd   pd    vss   5f                                               $ wire estimate
cwig   icgm  vss   5f                                               $ wire estimate
.ends v2i

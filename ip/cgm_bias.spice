* ============================================================================
* cgm_bias.spice   Constant-gm bias from the transconductor unit
* ============================================================================
.subckt cgm_bias vdd vss en icgm icga

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
xinvp  enb   en    vdd   vdd  sg13_lv_pmos w=0.5u l=0.13u          $ logic only
xinvn  enb   en    vss   vss  sg13_lv_nmos w=0.5u l=0.13u          $ logic only

* ----------------------------------------------------------------------------
* Gate-shift constant-gm core
* ----------------------------------------------------------------------------
* The resistor sits between the gates, not in a source, so neither device
* sees body effect and gm R holds for the gate, as in the unit pair. Every
* NMOS below is the unit's pair device; xmn1 runs at the unit's density at a
* lock factor of one (icgm/4 a device).
xmn1   vn    vn    vss   vss  sg13_lv_nmos w=1.4u l=1u ng=2          $ two pair devices, icgm/2
xmr    vg    vn    vss   vss  sg13_lv_nmos w=0.7u l=1u               $ one pair device, sinks icgm/4 through xr
xr     vn    vg    vss  rppd w=1u l=75u                              $ the unit's degeneration, gm R = 0.62 a unit
xmn2   d2    vg    vss   vss  sg13_lv_nmos w=2.8u l=1u ng=4          $ K = 2
xmc1   vc    vc    vn    vss  sg13_lv_nmos w=24u l=0.5u ng=3         $ stacked diode, 1.5 times xmc2
xmc2   vp    vc    d2    vss  sg13_lv_nmos w=16u l=0.5u ng=2          $ holds xmn2 at the drain voltage of xmn1

* ----------------------------------------------------------------------------
* PMOS mirror, 1 uA a finger at tt
* ----------------------------------------------------------------------------
xmp1   vc    vp    vdd   vdd  sg13_lv_pmos w=36u l=2u ng=9          $ xmn1 and xmr
xmp2   vp    vp    vdd   vdd  sg13_lv_pmos w=24u l=2u ng=6          $ diode, xmn2
xmpo   icgm  vp    vdd   vdd  sg13_lv_pmos w=48u l=2u ng=12         $ icgm, into the v2i diode
xmpa   icga  vp    vdd   vdd  sg13_lv_pmos w=16u l=2u ng=4          $ icga, a third of icgm

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* sn rises through the weak pull-up while the core is off and pulls vp down.
* Once vc is up, xmsd holds sn near vss and xmst is off.
xmsw   sn    enb   vdd   vdd  sg13_lv_pmos w=0.5u l=30u            $ weak, under 1 uA
xmsd   sn    vc    vss   vss  sg13_lv_nmos w=2u l=1u               $ beats xmsw once vc is up
xmst   vp    sn    vss   vss  sg13_lv_nmos w=1u l=1u               $ start-up pull on the PMOS gate

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
xpdp   vp    en    vdd   vdd  sg13_lv_pmos w=1u l=0.13u            $ PMOS gates to vdd
xpdn   vn    enb   vss   vss  sg13_lv_nmos w=1u l=0.13u            $ NMOS gates to vss
xpdc   vc    enb   vss   vss  sg13_lv_nmos w=1u l=0.13u
xpds   sn    enb   vss   vss  sg13_lv_nmos w=0.5u l=0.13u          $ start-up node held low

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
cwvp   vp    vss   10f                                              $ wire estimate
cwvn   vn    vss   5f                                               $ wire estimate
cwvg   vg    vss   5f                                               $ wire estimate
cwvc   vc    vss   5f                                               $ wire estimate
.ends cgm_bias

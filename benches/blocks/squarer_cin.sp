squarer_cin: input capacitance per side, differential and common mode
* ============================================================================
* squarer_cin.sp   Squarer input capacitance
* ============================================================================
.include header.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/squarer.spice

* ============================================================================
* supplies and drive
* ============================================================================
* The inputs are driven straight from sources here, because the admittance
* itself is the figure. A 0.6 mV offset sets mclk high, and mclk drives a
* kit inverter like the PFD clock input, since the operating point of a
* balanced limiter chain with latches behind it fails at the cold corners.
.param vcm={vdd-0.28}
vdd     vdd   0     {vdd}
iib     vdd   ib    dc 10u
vinp    inp   0     dc {vcm+0.3m} ac 0.5
vinn    inn   0     dc {vcm-0.3m} ac 0.5 180
xs      vdd 0 inp inn ib mclk squarer
xl      mclkb mclk vdd 0 sg13g2_inv_1

iib2    vdd   ib2   dc 10u
vcpp    inp2  0     dc {vcm+0.3m} ac 1
vcpn    inn2  0     dc {vcm-0.3m} ac 1
xs2     vdd 0 inp2 inn2 ib2 mclk2 squarer
xl2     mclkb2 mclk2 vdd 0 sg13g2_inv_1

.control
op
let idd = -i(vdd)*1e6
echo "idd_quiescent_ua = $&idd"
ac lin 1 10.7meg 10.7meg
let cd10 = -imag(i(vinp))/(2*pi*10.7e6*0.5)*1e15
echo "cin_diff_per_side_10m7_ff = $&cd10"
ac lin 1 21.4meg 21.4meg
let cd21 = -imag(i(vinp))/(2*pi*21.4e6*0.5)*1e15
let cc21 = -imag(i(vcpp))/(2*pi*21.4e6)*1e15
echo "cin_diff_per_side_21m4_ff = $&cd21"
echo "cin_cm_per_side_21m4_ff = $&cc21"
.endc
.end

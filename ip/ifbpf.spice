* ============================================================================
* ifbpf.spice   Tuned gm-C IF bandpass filter, top level
* ============================================================================
* The leaves (ip/CELL.spice) are included by the user's deck, or by signoff
* from its cell list.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/ifbpf_analog.spice

.subckt ifbpf vdd vss inp inn outp outn vcm ref en range iref lock
xanalog vdd vss inp inn outp outn vcm ref en range iref
+       ena rng mclk flo fhi pfdrst pre kick                             ifbpf_analog
xctl    vdd vss ena rng ref mclk flo fhi pfdrst pre kick lock            tune_ctrl
.ends ifbpf

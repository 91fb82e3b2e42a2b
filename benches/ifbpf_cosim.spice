* ============================================================================
* ifbpf_cosim.spice   Bench top of ifbpf, controller in d_cosim
* ============================================================================
* ifbpf with its controller's gate netlist run in Icarus (cosim/), because
* tune_ctrl's kit cells at transistor level cost most of a whole-IP run.
* The pins are those of ifbpf.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ip/ifbpf_analog.spice
.include benches/cosim/tune_ctrl_cosim.spice

.subckt ifbpf_cosim vdd vss inp inn outp outn vcm ref en range iref lock
xanalog vdd vss inp inn outp outn vcm ref en range iref
+       ena rng mclk flo fhi pfdrst pre kick                             ifbpf_analog
xctl    vdd vss ena rng ref mclk flo fhi pfdrst pre kick lock            tune_ctrl_cosim
.ends ifbpf_cosim

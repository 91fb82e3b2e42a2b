* ============================================================================
* tune_ctrl_cosim.spice   Sequencer gate netlist in Icarus, kit cells at bridges
* ============================================================================
* The whole-IP benches run tune_ctrl's gate netlist (ip/tune_ctrl.v) in
* d_cosim, because its kit cells at transistor level cost most of a lock run.
* A kit buffer sits on every bridge, so no bridge senses or drives an analog
* block. tune_ctrl at transistor level keeps its own block benches.
.subckt tune_ctrl_cosim vdd vss en rng ref mclk flo fhi pfdrst pre kick lock

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------
xien   ens    en      vdd   vss  sg13g2_buf_1
xirg   rngs   rng     vdd   vss  sg13g2_buf_1
xirf   refs   ref     vdd   vss  sg13g2_buf_1
ximc   mcs    mclk    vdd   vss  sg13g2_buf_1
xifl   flos   flo     vdd   vss  sg13g2_buf_1
xifh   fhis   fhi     vdd   vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bridges and logic
* ----------------------------------------------------------------------------
* in_low equals in_high, so an edge never passes an unknown into Icarus. The
* two bridge delays together stand in for a kit flip-flop's clock to output.
aadc   [ens rngs refs mcs flos fhis]         [den drng dref dmclk dflo dfhi]  tc_in
actl   [den drng dref dmclk dflo dfhi]       [dpfdrst dpre dkick dlock]       tc_logic
adac   [dpfdrst dpre dkick dlock]            [pfdrsts pres kicks locks]       tc_out
.model tc_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model tc_logic d_cosim    simulation="ivlng" sim_args=["$ROOT/build/tune_ctrl/tune_ctrl.vvp"]
.model tc_out   dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xopf   pfdrst pfdrsts vdd   vss  sg13g2_buf_1
xopr   pre    pres    vdd   vss  sg13g2_buf_1
xokk   kick   kicks   vdd   vss  sg13g2_buf_1
xolk   lock   locks   vdd   vss  sg13g2_buf_1
.ends tune_ctrl_cosim

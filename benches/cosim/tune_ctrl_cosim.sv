// ============================================================================
// tune_ctrl_cosim.sv   tune_ctrl with vector ports for ngspice d_cosim
// ============================================================================
`timescale 1ns/1ps

module tune_ctrl_cosim (
    input  wire [5:0] in,
    output wire [3:0] out
);

    // d_cosim joins the first node of a bracket to the top bit
    tune_ctrl core (
        .en      (in[5]),
        .rng     (in[4]),
        .ref_clk (in[3]),
        .mclk    (in[2]),
        .flo     (in[1]),
        .fhi     (in[0]),
        .pfdrst  (out[3]),
        .pre     (out[2]),
        .kick    (out[1]),
        .lock    (out[0])
    );

    // An unknown output voids the run; lock_post.py looks for this line.
    // The outputs are judged 1 ps after each change, so the zero-time steps
    // of the registers leaving reset at time 0 are not taken for a level.
    always @(out)
        #0.001 if ($isunknown(out))
            $display("tune_ctrl_cosim: unknown output %b at %t", out, $realtime);

endmodule

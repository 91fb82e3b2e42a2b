// ============================================================================
// tune_ctrl_cosim.sv   tune_ctrl with vector ports for ngspice d_cosim
// ============================================================================
`timescale 1ns/1ps

module tune_ctrl_cosim (
    input  wire [3:0] in,
    output wire [2:0] out
);

    // d_cosim joins the first node of a bracket to the top bit
    tune_ctrl core (
        .en      (in[3]),
        .rng     (in[2]),
        .ref_clk (in[1]),
        .mclk    (in[0]),
        .pfdrst  (out[2]),
        .pre     (out[1]),
        .kick    (out[0])
    );

    // an unknown output voids the run; lock_post.py looks for this line
    always @(out)
        if ($isunknown(out))
            $display("tune_ctrl_cosim: unknown output %b at %t", out, $realtime);

endmodule

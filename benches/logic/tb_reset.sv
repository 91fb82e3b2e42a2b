// ============================================================================
// tb_reset.sv   tune_ctrl outputs known after reset
// ============================================================================
`timescale 1ns/1ps

module tb_reset;

    localparam real FMCLK = 21.3e6;

    `include "dut.svh"

    // ------------------------------------------------------------------------
    // Master clock: +mclk=running, low or high
    // ------------------------------------------------------------------------
    string mode;
    logic  running = 1'b0;

    initial begin
        flo = 1'b0;
        fhi = 1'b0;
        if (!$value$plusargs("mclk=%s", mode))
            mode = "running";
        if (mode == "running") begin
            mclk    = 1'b0;
            running = 1'b1;
        end else if (mode == "low") begin
            mclk = 1'b0;
        end else if (mode == "high") begin
            mclk = 1'b1;
        end else begin
            $display("tb_reset: unknown mclk mode %s", mode);
            $fatal(1);
        end
    end

    always #(0.5e9 / FMCLK)
        if (running) mclk = !mclk;

    // ------------------------------------------------------------------------
    // Sampling at every ref and mclk edge once en has fallen
    // ------------------------------------------------------------------------
    int   samples = 0;
    int   unknown_outputs = 0;
    logic sampling = 1'b0;

    always @(ref_clk, mclk)
        if (sampling) begin
            samples++;
            unknown_outputs += $countbits({pfdrst, pre, kick, lock}, 1'bx, 1'bz);
        end

    initial begin
        #20 en = 1'b0;
        #1 sampling = 1'b1;
        #300 en = 1'b1;
        repeat (64 + 4 * 256) @(posedge ref_clk);
        $display("tb_reset: mclk = %s samples = %0d unknown_outputs = %0d",
                 mode, samples, unknown_outputs);
        $finish;
    end

endmodule

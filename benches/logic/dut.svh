// ============================================================================
// dut.svh   tune_ctrl instance, its nets and the reference clock
// ============================================================================
// en starts unknown, so the bench's first en = 0 is a falling edge that
// every asynchronous reset sees.
logic en;
logic rng     = 1'b1;
logic ref_clk = 1'b0;
logic mclk, flo, fhi;
wire  pfdrst, pre, kick, lock;
real  fref    = 21.4e6;

tune_ctrl dut (
    .en      (en),
    .rng     (rng),
    .ref_clk (ref_clk),
    .mclk    (mclk),
    .flo     (flo),
    .fhi     (fhi),
    .pfdrst  (pfdrst),
    .pre     (pre),
    .kick    (kick),
    .lock    (lock)
);

always #(0.5e9 / fref) ref_clk = !ref_clk;

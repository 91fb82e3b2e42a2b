// ============================================================================
// tune_ctrl.sv   Start-up sequencer: kick, PFD release, timeout, lock
// ============================================================================

module tune_ctrl (
    input  logic en,
    input  logic rng,
    input  logic ref_clk,
    input  logic mclk,
    input  logic flo,
    input  logic fhi,
    output logic pfdrst,
    output logic pre,
    output logic kick,
    output logic lock
);

    localparam int GRAY_BITS = 10;
    localparam int WINDOW    = 256;

    // ------------------------------------------------------------------------
    // Reset synchroniser and range sampling
    // ------------------------------------------------------------------------
    logic [1:0] rst_sync;
    logic [1:0] rng_sync;
    logic       rst_n;

    always_ff @(posedge ref_clk or negedge en) begin
        if (!en) begin
            rst_sync <= 2'b00;
            rng_sync <= 2'b00;
        end else begin
            rst_sync <= {rst_sync[0], 1'b1};
            rng_sync <= {rng_sync[0], rng};
        end
    end

    assign rst_n = rst_sync[1];

    // rng is static between restarts, so a change seen across rng_sync restarts
    // the sequence; both bits hold the pin by the time rst_n is released.
    logic restart;
    assign restart = rng_sync[1] ^ rng_sync[0];

    // ------------------------------------------------------------------------
    // Reference counter, kick and release
    // ------------------------------------------------------------------------
    // The counter starts at 2 to account for the two synchroniser edges, so it
    // equals the ref edges since en rose or since a new rng was first sampled.
    logic [5:0] count;
    logic       armed;
    logic       done;
    logic [1:0] flag_sync;
    logic       flag;
    logic [5:0] kick_at;

    // About 1.9 us after enable in both ranges: a kick into a core whose
    // common modes and tuning current are still settling decays.
    assign kick_at = rng_sync[1] ? 6'd40 : 6'd20;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 6'd2;
            kick      <= 1'b0;
            armed     <= 1'b0;
            done      <= 1'b0;
            flag_sync <= 2'b00;
        end else if (restart) begin
            count     <= 6'd2;
            kick      <= 1'b0;
            armed     <= 1'b0;
            done      <= 1'b0;
            flag_sync <= 2'b00;
        end else begin
            flag_sync <= {flag_sync[0], flag};
            if (!done)
                count <= count + 6'd1;
            kick  <= !armed && (count == kick_at - 6'd1);
            armed <= armed || (count == kick_at - 6'd1);
            done  <= done || flag_sync[1] || (count == 6'd63);
        end
    end

    assign pfdrst = !done;
    assign pre    = !done;

    // ------------------------------------------------------------------------
    // Master clock counter
    // ------------------------------------------------------------------------
    // Held in reset until the kick, then counts mclk edges up to 8.
    logic [3:0] mcount;

    always_ff @(posedge mclk or negedge armed) begin
        if (!armed)
            mcount <= 4'd0;
        else if (!mcount[3])
            mcount <= mcount + 4'd1;
    end

    assign flag = mcount[3];

    // ------------------------------------------------------------------------
    // Lock detector: Gray counter in the mclk domain
    // ------------------------------------------------------------------------
    logic [1:0]           mrst_sync;
    logic [GRAY_BITS-1:0] mbin;
    logic [GRAY_BITS-1:0] mbin_next;
    logic [GRAY_BITS-1:0] mgray;

    always_ff @(posedge mclk or negedge en) begin
        if (!en)
            mrst_sync <= 2'b00;
        else
            mrst_sync <= {mrst_sync[0], 1'b1};
    end

    assign mbin_next = mbin + 1'b1;

    // mgray is a register of its own, so only one bit of the crossing bus
    // moves on each mclk edge.
    always_ff @(posedge mclk or negedge mrst_sync[1]) begin
        if (!mrst_sync[1]) begin
            mbin  <= '0;
            mgray <= '0;
        end else begin
            mbin  <= mbin_next;
            mgray <= mbin_next ^ (mbin_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Lock detector: crossing and flag synchronisers
    // ------------------------------------------------------------------------
    logic [GRAY_BITS-1:0] gray_meta;
    logic [GRAY_BITS-1:0] gray_sync;
    logic [1:0]           flo_sync;
    logic [1:0]           fhi_sync;
    logic [GRAY_BITS-1:0] sample;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            flo_sync  <= 2'b00;
            fhi_sync  <= 2'b00;
        end else begin
            gray_meta <= mgray;
            gray_sync <= gray_meta;
            flo_sync  <= {flo_sync[0], flo};
            fhi_sync  <= {fhi_sync[0], fhi};
        end
    end

    always_comb
        for (int i = 0; i < GRAY_BITS; i++)
            sample[i] = ^(gray_sync >> i);

    // ------------------------------------------------------------------------
    // Lock detector: windows of 256 ref cycles
    // ------------------------------------------------------------------------
    logic [7:0]           window;
    logic [GRAY_BITS-1:0] previous;
    logic [GRAY_BITS-1:0] delta;
    logic                 rail;
    logic                 rail_seen;
    logic                 in_range;

    assign rail     = flo_sync[1] | fhi_sync[1];
    assign delta    = sample - previous;
    assign in_range = (delta >= GRAY_BITS'(WINDOW - 1)) && (delta <= GRAY_BITS'(WINDOW + 1));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            window    <= 8'd0;
            previous  <= '0;
            rail_seen <= 1'b0;
            lock      <= 1'b0;
        end else if (restart || !done) begin
            window    <= 8'd0;
            previous  <= sample;
            rail_seen <= 1'b0;
            lock      <= 1'b0;
        end else begin
            window <= window + 8'd1;
            if (window == 8'(WINDOW - 1)) begin
                previous  <= sample;
                rail_seen <= 1'b0;
                lock      <= in_range && !rail_seen && !rail;
            end else begin
                rail_seen <= rail_seen || rail;
            end
        end
    end

endmodule

// ============================================================================
// master_loop.sv   Behavioural master oscillator and tuning loop
// ============================================================================
`timescale 1ns/1ps

module master_loop (
    input  logic en,
    input  logic rng,
    input  logic ref_clk,
    input  logic pfdrst,
    input  logic pre,
    input  logic kick,
    output logic mclk,
    output logic flo,
    output logic fhi
);

    // ------------------------------------------------------------------------
    // Constants at tt
    // ------------------------------------------------------------------------
    localparam real ICGM       = 9.45e-6;
    localparam real SPAN_LOW   = 0.55;
    localparam real SPAN_HIGH  = 1.9;
    localparam real SPAN_MID   = (SPAN_LOW + SPAN_HIGH) / 2.0;
    localparam real FLAG_LOW   = 0.575;
    localparam real FLAG_HIGH  = 1.875;
    localparam real EXPONENT   = 0.4;
    localparam real KVCO       = 17e6;     // Hz/V at the span centre, 21.4 MHz range
    localparam real VDD        = 1.2;
    localparam real V_MID      = 0.6;
    localparam real ICP_UNIT   = 10e-6;
    localparam real C1         = 20e-12;
    localparam real C2         = 1e-12;
    localparam real PFD_RESET  = 0.1;      // ns

    // ------------------------------------------------------------------------
    // Test controls
    // ------------------------------------------------------------------------
    // pin_factor > 0 holds the V-to-I output at that multiple of icgm, so the
    // master runs open loop. floor_pulse and ceiling_pulse set flo and fhi
    // for as long as they are high, whatever the control voltage.
    logic silent        = 1'b0;
    real  pin_factor    = 0.0;
    logic floor_pulse   = 1'b0;
    logic ceiling_pulse = 1'b0;

    // ------------------------------------------------------------------------
    // Range
    // ------------------------------------------------------------------------
    function automatic real f_nominal();
        return rng ? 21.4e6 : 10.7e6;
    endfunction

    function automatic real i_lock();
        return rng ? 11.81e-6 : 11.30e-6;
    endfunction

    function automatic real r_series();
        return rng ? 25e3 : 50e3;
    endfunction

    // ------------------------------------------------------------------------
    // V-to-I converter and master
    // ------------------------------------------------------------------------
    // The slope is the one that gives KVCO at the span centre in the
    // 21.4 MHz range; the 10.7 MHz range then has about half of it.
    real vctl = V_MID;
    real vc1  = V_MID;

    function automatic real frequency_at(real factor);
        return f_nominal() * (factor * ICGM / i_lock()) ** EXPONENT;
    endfunction

    function automatic real slope();
        real f_mid;
        f_mid = 21.4e6 * (SPAN_MID * ICGM / 11.81e-6) ** EXPONENT;
        return KVCO * SPAN_MID / (EXPONENT * f_mid);
    endfunction

    function automatic real factor_raw();
        if (pin_factor > 0.0)
            return pin_factor;
        return SPAN_MID + slope() * (vctl - V_MID);
    endfunction

    function automatic real factor();
        real raw;
        raw = factor_raw();
        return raw < SPAN_LOW ? SPAN_LOW : raw > SPAN_HIGH ? SPAN_HIGH : raw;
    endfunction

    function automatic real frequency();
        return frequency_at(factor());
    endfunction

    function automatic real pump_current();
        return ICP_UNIT * (factor() * ICGM / i_lock()) * (rng ? 1.0 : 0.5);
    endfunction

    // ------------------------------------------------------------------------
    // Loop filter
    // ------------------------------------------------------------------------
    // Exact step of R + C1 in parallel with C2 under a constant pump current.
    // The pump saturates at the rails.
    int  pump   = 0;
    real t_last = 0.0;

    task automatic advance();
        real h, current, charge, tau, d, d_final;
        h      = ($realtime - t_last) * 1e-9;
        t_last = $realtime;
        if (pre) begin
            vctl = V_MID;
            vc1  = V_MID;
        end else if (h > 0.0) begin
            current = pump * pump_current();
            charge  = C1 * vc1 + C2 * vctl + current * h;
            tau     = r_series() * C1 * C2 / (C1 + C2);
            d_final = current * tau / C2;
            d       = d_final + (vctl - vc1 - d_final) * $exp(-h / tau);
            vc1     = (charge - C2 * d) / (C1 + C2);
            vctl    = vc1 + d;
            if (vctl > VDD) vctl = VDD;
            if (vctl < 0.0) vctl = 0.0;
            if (vc1 > VDD)  vc1  = VDD;
            if (vc1 < 0.0)  vc1  = 0.0;
        end
        flo = en && (factor_raw() < FLAG_LOW || floor_pulse);
        fhi = en && (factor_raw() > FLAG_HIGH || ceiling_pulse);
    endtask

    // ------------------------------------------------------------------------
    // Phase-frequency detector
    // ------------------------------------------------------------------------
    logic up = 1'b0;
    logic dn = 1'b0;

    always @(posedge ref_clk)
        if (!pfdrst) up = 1'b1;

    always @(posedge mclk)
        if (!pfdrst) dn = 1'b1;

    always @(posedge pfdrst) begin
        up = 1'b0;
        dn = 1'b0;
    end

    always @(up, dn)
        if (up && dn) begin
            #(PFD_RESET);
            up = 1'b0;
            dn = 1'b0;
        end

    always @(up, dn, pre, en, floor_pulse, ceiling_pulse, pin_factor) begin
        advance();
        pump = int'(up) - int'(dn);
    end

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------
    logic running = 1'b0;

    initial mclk = 1'b0;

    always @(posedge kick)
        if (en && !silent) running = 1'b1;

    always @(negedge en) begin
        running = 1'b0;
        mclk    = 1'b0;
    end

    always begin
        wait (running);
        advance();
        #(0.5e9 / frequency());
        if (running) mclk = !mclk;
    end

endmodule

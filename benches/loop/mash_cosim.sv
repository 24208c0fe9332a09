// ----------------------------------------------------------------------------
// mash_cosim.sv   MASH and excess count for the phase element
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module mash_cosim (
    input  logic        fb,
    output logic        ready,
    output logic [15:0] excess,
    output logic [4:0]  mod
);

    localparam longint ONE           = 64'd1 << 24;
    localparam int     FRACTION_BITS = 12;
    localparam longint LIMIT         = 7;
    localparam int     DEPTH         = 8;
    localparam real    RAMP          = 1000.0;
    localparam real    SETTLE        = 20.0;
    localparam real    RATE_MARGIN   = 0.8;

    // ---------------------------------------------------------------- settings
    int  n_int      = 16;
    int  fraction   = 0;
    int  latency    = 1;
    int  ref_period = 4000;
    int  trace      = 0;
    real ratio;

    logic        rstb       = 1'b0;
    logic        load       = 1'b0;
    logic        boot       = 1'b0;
    logic        fractional = 1'b0;
    logic        running    = 1'b0;
    logic [28:0] word       = '0;

    mash modulator (
        .fb         (fb | boot),
        .rstb       (rstb),
        .load       (load),
        .fractional (fractional),
        .ratio      (word),
        .mod        (mod)
    );

    // A fault stops fb, so a run that goes on cannot pass.
    task automatic fault(input string message);
        $display("Error: mash_cosim at %0d ps: %s", $time, message);
        ready = 1'b0;
    endtask

    // ---------------------------------------------------------------- start
    // One boot pulse takes the word before the first fb edge, so every modulus
    // from the first fb edge on comes from the loaded word.
    initial begin
        ready  = 1'b0;
        excess = '0;
        if ($test$plusargs("probe")) begin
            $display("mash_cosim probe");
            $finish(0);
        end
        void'($value$plusargs("n_int=%d", n_int));
        void'($value$plusargs("fraction=%d", fraction));
        void'($value$plusargs("latency=%d", latency));
        void'($value$plusargs("ref_period=%d", ref_period));
        if ($test$plusargs("trace"))
            trace = $fopen("mash_trace.txt", "w");
        ratio = n_int + real'(fraction) / ONE;

        if (n_int < 9 || n_int > 29 || fraction < 0 || fraction >= ONE || latency < 1 ||
            latency > DEPTH || ref_period < 100) begin
            fault($sformatf("N_int %0d, F %0d, latency %0d or reference period %0d ps out of range",
                            n_int, fraction, latency, ref_period));
        end else begin
            $display("mash_cosim: N0 = %0d + %0d/2^24, latency %0d", n_int, fraction, latency);
            word       = {n_int[4:0], fraction[23:0]};
            fractional = fraction != 0;
            #1 rstb = 1'b1;
            load = 1'b1;
            #1 boot = 1'b1;
            #1 boot = 1'b0;
            load    = 1'b0;
            running = 1'b1;
            ready   = 1'b1;
        end
    end

    // ---------------------------------------------------------------- excess count
    // E sums (m - N0) over the counts begun so far, in 2^-24 cycles. A mod
    // registered at fb edge j sets the count that begins at edge j + latency - 1.
    // The bridge ramps E over 1 ns from a quarter of the count on. theta keeps
    // rising because a step below 2 cycles is less than the 3.2 or more cycles
    // the oscillator makes in 1 ns, and the ramp is over by 0.25 + 0.25 +
    // 2/12.74 of the count, well before the next edge.
    longint history [DEPTH];
    longint excess_fine = 0;
    real    last_edge   = -1.0;
    real    ramp_end    = -1.0;
    real    count_step  = 0.0;
    real    period, oscillator;
    int     edges       = 0;

    initial
        foreach (history[k])
            history[k] = 0;

    always @(posedge fb) begin
        if (running) begin
            edges++;
            if (ramp_end >= 0.0 && $realtime <= ramp_end)
                fault($sformatf("E still ramping at fb edge %0d", edges));
            if (last_edge >= 0.0) begin
                period     = $realtime - last_edge;
                oscillator = (ratio + count_step) / period;
            end else begin
                period     = ref_period;
                oscillator = ratio / period;
            end
            last_edge = $realtime;

            #(0.25 * period);

            // modulus of the count in progress
            for (int k = DEPTH - 1; k > 0; k--)
                history[k] = history[k - 1];
            history[0] = (longint'(mod) - n_int) * ONE - (fractional ? fraction : 0);
            excess_fine += history[latency - 1];
            count_step   = real'(history[latency - 1]) / ONE;
            if (trace != 0)
                $fdisplay(trace, "%0d %0d %0d", edges, mod, $rtoi(last_edge));

            if (count_step > RATE_MARGIN * RAMP * oscillator)
                fault($sformatf("E step of %0.3f cycles over %0.0f ps would stop theta", count_step, RAMP));
            if (excess_fine >= LIMIT * ONE || excess_fine <= -LIMIT * ONE)
                fault($sformatf("E = %0.3f cycles is outside the bridge range", real'(excess_fine) / ONE));
            excess   = 16'((excess_fine + (64'sd1 <<< (24 - FRACTION_BITS - 1))) >>> (24 - FRACTION_BITS));
            ramp_end = $realtime + RAMP + SETTLE;
        end
    end

endmodule

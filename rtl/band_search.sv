// ----------------------------------------------------------------------------
// band_search.sv   band register, binary search and final compare
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module band_search #(
    parameter int WIDTH         = 16,
    parameter int START_CYCLES  = 64,
    parameter int SETTLE_CYCLES = 8,
    parameter int TRIAL_CYCLES  = 256,
    parameter int FINAL_CYCLES  = 1024,
    parameter int TOLERANCE     = 12,
    parameter int SWEEP_STEP    = 16
) (
    input  logic             clk,
    input  logic             rstb,

    input  logic             start,
    input  logic             run,
    input  logic             override,
    input  logic [7:0]       override_band,
    input  logic             step_up,
    input  logic             step_down,
    input  logic [WIDTH-1:0] count,

    output logic [7:0]       band,
    output logic             done,
    output logic             outside,
    output logic             miss
);

    localparam int LONGEST     = START_CYCLES > FINAL_CYCLES ? START_CYCLES : FINAL_CYCLES;
    localparam int TIMER_WIDTH = $clog2(LONGEST + 1);

    localparam logic [TIMER_WIDTH-1:0] START_LAST  = TIMER_WIDTH'(START_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] SETTLE_LAST = TIMER_WIDTH'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] TRIAL_LAST  = TIMER_WIDTH'(TRIAL_CYCLES - 1);
    localparam logic [TIMER_WIDTH-1:0] FINAL_LAST  = TIMER_WIDTH'(FINAL_CYCLES - 1);

    localparam logic [WIDTH-1:0]        TRIAL_TARGET = WIDTH'(TRIAL_CYCLES);
    localparam logic signed [WIDTH:0]   FINAL_TARGET = (WIDTH+1)'(FINAL_CYCLES);
    localparam logic signed [WIDTH:0]   LIMIT        = (WIDTH+1)'(TOLERANCE);

    typedef enum logic [1:0] {IDLE, PRESET, SETTLE, COUNT} phase_t;
    typedef enum logic [1:0] {TRIAL, LOW, HIGH, SWEEP} stage_t;

    phase_t                 phase;
    stage_t                 stage;
    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0]             bit_index;
    logic [7:0]             result;
    logic [WIDTH-1:0]       start_count, low_count, measured, final_count;

    assign measured = count - start_count;

    // ---------------------------------------------------------------- trial
    // A trial that counts more than its target is too fast and loses its bit.
    logic [7:0] kept;

    assign kept = measured > TRIAL_TARGET ? result : band;

    // ---------------------------------------------------------------- final compare
    // Bands k and k+1 are counted in turn and the nearer kept. A band that
    // still misses by more than the tolerance is a target outside the bands
    // when it is band 255 reading slow or band 0 reading fast, and otherwise
    // a count that cannot be trusted (a divider dropping edges reads slow).
    // The tolerance of 12 counts in 1024 (1.2 %) passes the nearer band at a
    // carry of two steps at ff_cold (0.9 % away at worst) and stays inside
    // half the fine range less the down-spread (1.9 % at ff_cold).
    logic signed [WIDTH:0] low_error, high_error, chosen_error;
    logic [WIDTH:0]        low_distance, high_distance;
    logic                  take_low, last_band;
    logic [7:0]            chosen;
    logic                  too_far, beyond_ends;

    assign last_band     = band == 8'hFF;
    assign low_error     = $signed({1'b0, stage == LOW ? measured : low_count}) - FINAL_TARGET;
    assign high_error    = $signed({1'b0, measured}) - FINAL_TARGET;
    assign low_distance  = low_error < 0 ? -low_error : low_error;
    assign high_distance = high_error < 0 ? -high_error : high_error;
    assign take_low      = stage == LOW || low_distance <= high_distance;
    assign chosen        = stage == HIGH && take_low ? band - 1'b1 : band;
    assign chosen_error  = take_low ? low_error : high_error;
    assign too_far       = chosen_error > LIMIT || chosen_error < -LIMIT;
    assign beyond_ends   = (chosen == 8'hFF && chosen_error < 0) || (chosen == 8'h00 && chosen_error > 0);

    // ---------------------------------------------------------------- sweep
    // A divider that loses a share of its edges above some frequency can
    // read a band far too fast as the target, and then its final count looks
    // right too. Bands 0, SWEEP_STEP, 2 SWEEP_STEP and so on up to the chosen
    // one must therefore count strictly more each, and no more than the
    // chosen band (two counts are allowed for the reads). SWEEP_STEP bands
    // add at most about 15 % of frequency, so a loss of a quarter of the
    // edges or more shows as a fall.
    localparam logic [8:0] SWEEP_INCREMENT = 9'(SWEEP_STEP);

    logic [WIDTH-1:0] previous_count;
    logic [8:0]       sweep_next;
    logic             sweep_fall, sweep_last, sweep_above_final;

    assign sweep_next        = {1'b0, band} + SWEEP_INCREMENT;
    assign sweep_fall        = band != 8'h00 && measured <= previous_count;
    assign sweep_last        = sweep_next > {1'b0, result};
    assign sweep_above_final = measured > (final_count >> 2) + WIDTH'(2);

    // ---------------------------------------------------------------- sequence
    // The final compare ends the search unless its band passes, in which
    // case the sweep follows from band 0.
    task automatic finish();
        result      <= chosen;
        final_count <= take_low ? (stage == LOW ? measured : low_count) : measured;
        if (too_far) begin
            band    <= chosen;
            done    <= 1'b1;
            outside <= beyond_ends;
            miss    <= !beyond_ends;
            phase   <= IDLE;
        end else begin
            band  <= 8'h00;
            stage <= SWEEP;
        end
    endtask

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            phase          <= IDLE;
            stage          <= TRIAL;
            timer          <= '0;
            bit_index      <= '0;
            result         <= '0;
            band           <= '0;
            start_count    <= '0;
            low_count      <= '0;
            final_count    <= '0;
            previous_count <= '0;
            done           <= 1'b0;
            outside        <= 1'b0;
            miss           <= 1'b0;
        end else begin
            done    <= 1'b0;
            outside <= 1'b0;
            miss    <= 1'b0;

            if (start) begin
                // the band holds until the preset has settled
                phase     <= PRESET;
                stage     <= TRIAL;
                timer     <= START_LAST;
                bit_index <= 3'd7;
                result    <= '0;
            end else if (!run) begin
                phase <= IDLE;
                if (step_up && band != 8'hFF)
                    band <= band + 1'b1;
                else if (step_down && band != 8'h00)
                    band <= band - 1'b1;
            end else begin
                case (phase)
                    IDLE: ;

                    PRESET:
                        if (timer != '0)
                            timer <= timer - 1'b1;
                        else if (override) begin
                            band  <= override_band;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end else begin
                            band  <= 8'h80;
                            timer <= SETTLE_LAST;
                            phase <= SETTLE;
                        end

                    SETTLE:
                        if (timer != '0)
                            timer <= timer - 1'b1;
                        else begin
                            start_count <= count;
                            timer       <= stage == LOW || stage == HIGH ? FINAL_LAST : TRIAL_LAST;
                            phase       <= COUNT;
                        end

                    COUNT:
                        if (timer != '0)
                            timer <= timer - 1'b1;
                        else begin
                            timer <= SETTLE_LAST;
                            phase <= SETTLE;
                            case (stage)
                                TRIAL: begin
                                    result <= kept;
                                    if (bit_index != 3'd0) begin
                                        band      <= kept | (8'h01 << (bit_index - 1'b1));
                                        bit_index <= bit_index - 1'b1;
                                    end else begin
                                        band  <= kept;
                                        stage <= LOW;
                                    end
                                end

                                LOW:
                                    if (!last_band) begin
                                        low_count <= measured;
                                        band      <= band + 1'b1;
                                        stage     <= HIGH;
                                    end else
                                        finish();

                                HIGH:
                                    finish();

                                default:
                                    if (sweep_fall || (sweep_last && sweep_above_final)) begin
                                        band  <= result;
                                        done  <= 1'b1;
                                        miss  <= 1'b1;
                                        phase <= IDLE;
                                    end else if (sweep_last) begin
                                        band  <= result;
                                        done  <= 1'b1;
                                        phase <= IDLE;
                                    end else begin
                                        previous_count <= measured;
                                        band           <= sweep_next[7:0];
                                        timer          <= SETTLE_LAST;
                                        phase          <= SETTLE;
                                    end
                            endcase
                        end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule

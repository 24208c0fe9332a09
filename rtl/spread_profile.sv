// ----------------------------------------------------------------------------
// spread_profile.sv   triangular down-spread of the ratio word
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module spread_profile (
    input  logic        fb,
    input  logic        rstb,
    input  logic        parked,

    // word from the reference domain, held while load_toggle and load_ack differ
    input  logic        load_toggle,
    input  logic [28:0] ratio,
    input  logic        fractional,
    input  logic [19:0] step,
    input  logic [12:0] half_period,
    input  logic [3:0]  wake_trim,
    input  logic        run,
    input  logic        drain,
    input  logic        arm,
    output logic        load_ack,

    // to the MASH
    output logic [28:0] word,
    output logic        word_fractional,
    output logic        hold,
    output logic [4:0]  hold_mod,
    output logic        active
);

    localparam logic [5:0] MOD_MIN = 6'd8;

    // ---------------------------------------------------------------- load
    logic toggle_seen, load;

    synchroniser toggle_sync (
        .clk  (fb),
        .rstb (rstb),
        .d    (load_toggle),
        .q    (toggle_seen)
    );

    assign load = toggle_seen != load_ack;

    logic [28:0] ratio_taken;
    logic        fractional_taken, run_taken, drain_taken;
    logic [19:0] step_taken;
    logic [12:0] half_taken;

    // The first modulus after wake is N_int less the trim, no less than the
    // divider's shortest modulus.
    logic [5:0] trimmed;

    assign trimmed = {1'b0, ratio[28:24]} - {2'b00, wake_trim};

    always_ff @(posedge fb or negedge rstb) begin
        if (!rstb) begin
            load_ack         <= 1'b0;
            ratio_taken      <= {5'd16, 24'd0};
            fractional_taken <= 1'b0;
            run_taken        <= 1'b0;
            drain_taken      <= 1'b0;
            step_taken       <= '0;
            half_taken       <= '0;
            hold_mod         <= 5'd16;
        end else if (load) begin
            load_ack         <= toggle_seen;
            ratio_taken      <= ratio;
            fractional_taken <= fractional;
            run_taken        <= run;
            drain_taken      <= drain;
            step_taken       <= step;
            half_taken       <= half_period;
            hold_mod         <= trimmed[5] || trimmed < MOD_MIN ? MOD_MIN[4:0] : trimmed[4:0];
        end
    end

    // ---------------------------------------------------------------- wake hold
    // hold is raised by an armed word before the divider stops and cleared
    // while the divider is parked, so the first fb edge after wake already
    // runs the MASH. parked is also high through reset. It falls while fb is
    // stopped, and with hold low, so its release cannot upset hold.
    always_ff @(posedge fb or posedge parked) begin
        if (parked)
            hold <= 1'b0;
        else if (load)
            hold <= arm;
    end

    // ---------------------------------------------------------------- triangle
    // offset climbs by step for half_period cycles and falls back to zero
    // over as many, so its mean over a period is step x half_period / 2.
    // Without run a drain finishes the falling side and stops at zero, and
    // no drain clears the offset on the next cycle.
    logic [28:0] offset, offset_next;
    logic [12:0] position, position_next;
    logic        rising, rising_next, climbing;

    assign climbing = rising && run_taken && half_taken != '0;

    always_comb begin
        offset_next   = offset;
        position_next = position;
        rising_next   = rising;
        if (!run_taken && !drain_taken) begin
            offset_next   = '0;
            position_next = '0;
            rising_next   = 1'b1;
        end else if (climbing) begin
            offset_next   = offset + {9'd0, step_taken};
            position_next = position + 1'b1;
            rising_next   = position_next < half_taken;
        end else if (position != '0) begin
            offset_next   = position == 13'd1 ? '0 : offset - {9'd0, step_taken};
            position_next = position - 1'b1;
            rising_next   = position == 13'd1;
        end else begin
            offset_next = '0;
            rising_next = 1'b1;
        end
    end

    always_ff @(posedge fb or negedge rstb) begin
        if (!rstb) begin
            offset          <= '0;
            position        <= '0;
            rising          <= 1'b1;
            active          <= 1'b0;
            word            <= {5'd16, 24'd0};
            word_fractional <= 1'b0;
        end else begin
            offset          <= offset_next;
            position        <= position_next;
            rising          <= rising_next;
            active          <= run_taken || position_next != '0;
            word            <= ratio_taken - offset;
            word_fractional <= fractional_taken || run_taken || position != '0;
        end
    end

endmodule

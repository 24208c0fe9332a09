// ----------------------------------------------------------------------------
// step_size.sv   neutral point and learned size of a band step
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module step_size (
    input  logic       clk,
    input  logic       rstb,

    // register fields, in vset codes
    input  logic [7:0] up_start,
    input  logic [7:0] down_start,
    input  logic [7:0] up_bound,
    input  logic [7:0] down_bound,
    input  logic [7:0] carry_up_bound,
    input  logic [7:0] carry_down_bound,
    input  logic [3:0] carry_bit,
    input  logic [3:0] up_guard,
    input  logic [3:0] down_guard,
    input  logic [3:0] pull,

    // one step
    input  logic       restart,
    input  logic       up,
    input  logic [7:0] band,
    input  logic [7:0] c1,
    input  logic       take_before,
    input  logic       take_after,
    input  logic       take_drift,
    input  logic [2:0] decay,

    output logic [7:0] neutral,
    output logic [7:0] learned_up,
    output logic [7:0] learned_down
);

    // ---------------------------------------------------------------- carry
    // A step whose changing band bits reach carry_bit is a carry, sized from
    // its own bounds. Carry bit 8 makes every step a plain one.
    logic [7:0] neighbour, changed;
    logic       carry_now, carry, going_up;

    assign neighbour = up ? band + 1'b1 : band - 1'b1;
    assign changed   = band ^ neighbour;
    assign carry_now = carry_bit < 4'd8 && (changed >> carry_bit) != 8'd0;

    // ---------------------------------------------------------------- neutral point
    // The bounds are the least and the most that vctrl must move for a step
    // of each kind. A plain step up moves it by the learned up step plus the
    // up guard, no more than the up bound, and a plain step down by the
    // learned down step less the down guard, no less than the down bound. A
    // carry moves by its own bound. Neither direction then raises the output.
    // Each direction learns its own step, because a step up starts from the
    // upper threshold and a step down from the lower, where the fine gain
    // differs.
    //
    // While the preset holds vctrl, C1 still pulls it back through R1 by
    // pull/64 of the move when the band bits change, so a step up goes that
    // much further at first. The pull halves with C1's distance from vset,
    // and decay counts those halvings.
    logic [7:0]  plain_up, plain_down, size, target;
    logic [8:0]  guarded_up, guarded_down, moved, lowered;
    logic [11:0] product;
    logic [5:0]  pulled, pull_left;

    assign guarded_up   = {1'b0, learned_up} + {5'd0, up_guard};
    assign guarded_down = {1'b0, learned_down} - {5'd0, down_guard};
    assign plain_up     = guarded_up > {1'b0, up_bound} ? up_bound : guarded_up[7:0];
    assign plain_down   = guarded_down[8] || guarded_down < {1'b0, down_bound} ? down_bound : guarded_down[7:0];
    assign size         = up ? (carry_now ? carry_up_bound : plain_up) : (carry_now ? carry_down_bound : plain_down);

    assign product = size * pull;
    assign moved   = up ? {1'b0, c1} - {1'b0, size} : {1'b0, c1} + {1'b0, size};

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            target <= '0;
            pulled <= '0;
        end else if (take_before) begin
            target <= up ? (moved[8] ? 8'h00 : moved[7:0]) : (moved[8] ? 8'hFF : moved[7:0]);
            pulled <= up ? product[11:6] + {5'd0, product[5:0] != 6'd0} : 6'd0;
        end
    end

    assign pull_left = pulled >> decay;
    assign lowered   = {1'b0, target} - {3'd0, pull_left};
    assign neutral   = lowered[8] ? 8'h00 : lowered[7:0];

    // ---------------------------------------------------------------- learned step
    // C1 is measured before the step, after it, and again as long after that.
    // The second difference takes out a drift that is linear over the three:
    // B + D - 2C for a step up, 2C - B - D for a step down.
    logic [7:0]         c1_before, c1_after;
    logic signed [10:0] difference, measured;
    logic [7:0]         bounded, learned, mean;

    assign difference = $signed({3'b000, c1_before}) + $signed({3'b000, c1}) - $signed({2'b00, c1_after, 1'b0});
    assign measured   = going_up ? difference : -difference;

    assign bounded = measured < $signed({3'b000, down_bound}) ? down_bound :
                     measured > $signed({3'b000, up_bound})   ? up_bound   : measured[7:0];

    // (learned + bounded + 1) / 2 without a ninth bit
    assign learned = going_up ? learned_up : learned_down;
    assign mean    = (learned >> 1) + (bounded >> 1) + {7'd0, learned[0] | bounded[0]};

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            c1_before    <= '0;
            c1_after     <= '0;
            carry        <= 1'b0;
            going_up     <= 1'b0;
            learned_up   <= '0;
            learned_down <= '0;
        end else begin
            if (take_before) begin
                c1_before <= c1;
                carry     <= carry_now;
                going_up  <= up;
            end
            if (take_after)
                c1_after <= c1;

            // a carry's own size says nothing of the plain steps
            if (restart) begin
                learned_up   <= up_start;
                learned_down <= down_start;
            end else if (take_drift && !carry && measured > 11'sd0) begin
                if (going_up)
                    learned_up <= mean;
                else
                    learned_down <= mean;
            end
        end
    end

endmodule

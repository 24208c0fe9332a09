// ----------------------------------------------------------------------------
// filter_code.sv   vset code and comparator searches against C1
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module filter_code #(
    parameter int VSET_SETTLE = 4
) (
    input  logic       clk,
    input  logic       rstb,

    input  logic       enable,
    input  logic       measure,
    input  logic       compare,
    input  logic [7:0] compare_code,
    input  logic [7:0] idle_code,

    input  logic       above,
    output logic       vcomp_clk,
    output logic       vcomp_swap,
    output logic [7:0] vset_code,

    output logic       done,
    output logic [7:0] result,
    output logic       c1_above
);

    localparam int STEP_WIDTH = $clog2(VSET_SETTLE + 3);

    localparam logic [STEP_WIDTH-1:0] FIRE   = STEP_WIDTH'(VSET_SETTLE - 1);
    localparam logic [STEP_WIDTH-1:0] DECIDE = STEP_WIDTH'(VSET_SETTLE + 2);

    // ---------------------------------------------------------------- comparator output
    // above passes two flops. The first takes it on the edge where vcomp_clk
    // falls, and the second gives a comparator near metastability a further
    // cycle to resolve.
    logic above_sampled;

    synchroniser above_sync (
        .clk  (clk),
        .rstb (rstb),
        .d    (above),
        .q    (above_sampled)
    );

    // With the inputs exchanged the comparator answers the opposite question.
    logic c1_high;

    assign c1_high = above_sampled ^ vcomp_swap;

    // ---------------------------------------------------------------- one comparison
    // vset_code and vcomp_swap change on the edge where step is cleared,
    // vcomp_clk is high for the cycle after VSET_SETTLE cycles, and the
    // decision is read when step reaches DECIDE.
    typedef enum logic [1:0] {IDLE, SEARCH, SINGLE} mode_t;

    mode_t                 mode;
    logic [STEP_WIDTH-1:0] step;
    logic [2:0]            bit_index;
    logic [7:0]            partial, first_code, kept, mean;

    // (first_code + kept + 1) / 2 without a ninth bit
    assign kept = c1_high ? vset_code : partial;
    assign mean = (first_code >> 1) + (kept >> 1) + {7'd0, first_code[0] | kept[0]};

    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            mode       <= IDLE;
            step       <= '0;
            bit_index  <= '0;
            partial    <= '0;
            first_code <= '0;
            vset_code  <= '0;
            vcomp_swap <= 1'b0;
            vcomp_clk  <= 1'b0;
            done       <= 1'b0;
            result     <= '0;
            c1_above   <= 1'b0;
        end else begin
            done      <= 1'b0;
            vcomp_clk <= mode != IDLE && enable && step == FIRE;
            step      <= step + 1'b1;

            if (!enable || mode == IDLE) begin
                mode       <= IDLE;
                vset_code  <= idle_code;
                vcomp_swap <= 1'b0;
                step       <= '0;
                if (enable && measure) begin
                    // swap = 0 pass, from the MSB
                    mode      <= SEARCH;
                    bit_index <= 3'd7;
                    partial   <= '0;
                    vset_code <= 8'h80;
                end else if (enable && compare) begin
                    mode      <= SINGLE;
                    vset_code <= compare_code;
                end
            end else if (step == DECIDE) begin
                step <= '0;
                if (mode == SINGLE) begin
                    c1_above <= c1_high;
                    done     <= 1'b1;
                    mode     <= IDLE;
                end else if (bit_index != 3'd0) begin
                    partial   <= kept;
                    vset_code <= kept | (8'h01 << (bit_index - 1'b1));
                    bit_index <= bit_index - 1'b1;
                end else if (!vcomp_swap) begin
                    // swap = 1 pass, offset of the other sign
                    first_code <= kept;
                    partial    <= '0;
                    vset_code  <= 8'h80;
                    vcomp_swap <= 1'b1;
                    bit_index  <= 3'd7;
                end else begin
                    // rounded mean of the two codes
                    result <= mean;
                    done   <= 1'b1;
                    mode   <= IDLE;
                end
            end
        end
    end

endmodule

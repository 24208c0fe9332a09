// ----------------------------------------------------------------------------
// registers.sv   register bus of the reference domain
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module registers (
    input  logic        clk,
    input  logic        rstb,

    input  logic        write,
    input  logic [3:0]  address,
    input  logic [31:0] write_data,
    output logic [31:0] read_data,

    // control
    output logic        enable,
    output logic        standby,
    output logic        fractional,
    output logic        spread_en,
    output logic        track_en,
    output logic        band_override,
    output logic        recalibrate,

    // words
    output logic [28:0] ratio,
    output logic [19:0] spread_step,
    output logic [12:0] half_period,
    output logic [3:0]  icp,
    output logic [3:0]  wake_trim,
    output logic [7:0]  upper_code,
    output logic [7:0]  lower_code,
    output logic [7:0]  band_step,
    output logic [7:0]  mid_code,
    output logic [7:0]  override_band,
    output logic [7:0]  up_bound,
    output logic [7:0]  down_bound,
    output logic [7:0]  carry_up_bound,
    output logic [7:0]  carry_down_bound,
    output logic [7:0]  down_start,
    output logic [3:0]  carry_bit,
    output logic [3:0]  up_guard,
    output logic [3:0]  down_guard,
    output logic [3:0]  pull,
    output logic [7:0]  preset_cycles,
    output logic [3:0]  halving_cycles,
    output logic [3:0]  lead_cycles,

    // status
    input  logic [7:0]  band,
    input  logic [7:0]  filter_code,
    input  logic        locked,
    input  logic        calibration_failed,
    input  logic        track_bottom,
    input  logic        track_top,
    input  logic        lock_lost_seen,
    input  logic [3:0]  state,
    input  logic [7:0]  learned_step,
    input  logic [15:0] steps_taken,
    input  logic [7:0]  learned_down
);

    // ---------------------------------------------------------------- map
    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] RATIO   = 4'h1;
    localparam logic [3:0] SPREAD  = 4'h2;
    localparam logic [3:0] PROFILE = 4'h3;
    localparam logic [3:0] LOOP    = 4'h4;
    localparam logic [3:0] WINDOW  = 4'h5;
    localparam logic [3:0] BAND    = 4'h6;
    localparam logic [3:0] STATUS  = 4'h7;
    localparam logic [3:0] LEARNED = 4'h8;
    localparam logic [3:0] BOUNDS  = 4'h9;
    localparam logic [3:0] STEP    = 4'hA;
    localparam logic [3:0] PRESET  = 4'hB;
    localparam logic [3:0] DOWN    = 4'hC;

    localparam logic [28:0] RATIO_RESET   = {5'd16, 24'd0};
    localparam logic [12:0] PROFILE_RESET = 13'd3906;
    localparam logic [3:0]  ICP_RESET     = 4'd8;
    localparam logic [7:0]  MID_RESET     = 8'd128;

    // bounds wide open and no carry until software writes the band table's
    localparam logic [7:0]  UP_RESET      = 8'hFF;
    localparam logic [3:0]  CARRY_RESET   = 4'd8;
    localparam logic [7:0]  PRESET_RESET  = 8'd32;
    localparam logic [3:0]  LEAD_RESET    = 4'd1;

    // ---------------------------------------------------------------- writes
    always_ff @(posedge clk or negedge rstb) begin
        if (!rstb) begin
            enable        <= 1'b0;
            standby       <= 1'b0;
            fractional    <= 1'b0;
            spread_en     <= 1'b0;
            track_en      <= 1'b0;
            band_override <= 1'b0;
            recalibrate   <= 1'b0;
            ratio         <= RATIO_RESET;
            spread_step   <= '0;
            half_period   <= PROFILE_RESET;
            icp           <= ICP_RESET;
            wake_trim     <= '0;
            upper_code    <= '0;
            lower_code    <= '0;
            band_step     <= '0;
            mid_code      <= MID_RESET;
            override_band <= '0;
            up_bound         <= UP_RESET;
            down_bound       <= '0;
            carry_up_bound   <= UP_RESET;
            carry_down_bound <= '0;
            down_start       <= '0;
            carry_bit        <= CARRY_RESET;
            up_guard         <= '0;
            down_guard       <= '0;
            pull             <= '0;
            preset_cycles    <= PRESET_RESET;
            halving_cycles   <= '0;
            lead_cycles      <= LEAD_RESET;
        end else begin
            recalibrate <= write && address == CONTROL && write_data[8];
            if (write) begin
                case (address)
                    CONTROL: begin
                        enable        <= write_data[0];
                        standby       <= write_data[1];
                        fractional    <= write_data[2];
                        spread_en     <= write_data[3];
                        track_en      <= write_data[4];
                        band_override <= write_data[5];
                    end
                    RATIO:   ratio       <= write_data[28:0];
                    SPREAD:  spread_step <= write_data[19:0];
                    PROFILE: half_period <= write_data[12:0];
                    LOOP: begin
                        icp       <= write_data[3:0];
                        wake_trim <= write_data[7:4];
                    end
                    WINDOW: begin
                        upper_code <= write_data[7:0];
                        lower_code <= write_data[15:8];
                        band_step  <= write_data[23:16];
                        mid_code   <= write_data[31:24];
                    end
                    BAND:    override_band <= write_data[7:0];
                    BOUNDS: begin
                        up_bound         <= write_data[7:0];
                        down_bound       <= write_data[15:8];
                        carry_up_bound   <= write_data[23:16];
                        carry_down_bound <= write_data[31:24];
                    end
                    STEP: begin
                        down_start <= write_data[7:0];
                        carry_bit  <= write_data[11:8];
                        up_guard   <= write_data[15:12];
                        down_guard <= write_data[19:16];
                        pull       <= write_data[23:20];
                    end
                    PRESET: begin
                        preset_cycles  <= write_data[7:0];
                        halving_cycles <= write_data[11:8];
                        lead_cycles    <= write_data[15:12];
                    end
                    default: ;
                endcase
            end
        end
    end

    // ---------------------------------------------------------------- reads
    always_comb begin
        read_data = '0;
        case (address)
            CONTROL: read_data[8:0] = {recalibrate, 2'b00, band_override, track_en, spread_en,
                                       fractional, standby, enable};
            RATIO:   read_data[28:0] = ratio;
            SPREAD:  read_data[19:0] = spread_step;
            PROFILE: read_data[12:0] = half_period;
            LOOP:    read_data[7:0]  = {wake_trim, icp};
            WINDOW:  read_data       = {mid_code, band_step, lower_code, upper_code};
            BAND:    read_data[7:0]  = override_band;
            STATUS:  read_data[27:0] = {state, 3'b000, lock_lost_seen, track_top, track_bottom,
                                        calibration_failed, locked, filter_code, band};
            LEARNED: read_data       = {steps_taken, 8'd0, learned_step};
            BOUNDS:  read_data       = {carry_down_bound, carry_up_bound, down_bound, up_bound};
            STEP:    read_data[23:0] = {pull, down_guard, up_guard, carry_bit, down_start};
            PRESET:  read_data[15:0] = {lead_cycles, halving_cycles, preset_cycles};
            DOWN:    read_data[7:0]  = learned_down;
            default: ;
        endcase
    end

endmodule

// ----------------------------------------------------------------------------
// beatspread_logic.sv   control logic of the clock generator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module beatspread_logic #(
    parameter int VSET_SETTLE = 4
) (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        rstb,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,

    input  logic        above,
    output logic        vcomp_clk,
    output logic        vcomp_swap,

    output logic        bias_en,
    output logic        dco_en,
    output logic [7:0]  band,
    output logic        divider_rstb,
    output logic [4:0]  mod,
    output logic        pump_en,
    output logic [3:0]  icp,
    output logic        preset,
    output logic        vset_en,
    output logic [7:0]  vset_code,
    output logic        buffer_en,
    output logic        dcc_en,

    output logic        locked,
    output logic        alarm
);

    localparam int COUNT_WIDTH = 16;

    // ---------------------------------------------------------------- resets
    // The reference domain leaves reset on its own clock. The fb domain takes
    // rstb directly, since a synchroniser clocked by fb would hold it in
    // reset through the first fb edges after the divider starts. divider_rstb
    // falls with rstb and stays low through the bias wait, so fb has stopped
    // when rstb rises, provided rstb stays low for longer than one fb period.
    logic ref_rstb;

    synchroniser ref_reset_sync (
        .clk  (ref_clk),
        .rstb (rstb),
        .d    (1'b1),
        .q    (ref_rstb)
    );

    // ---------------------------------------------------------------- registers
    logic        enable, standby, fractional, spread_en, track_en, band_override, recalibrate;
    logic [28:0] ratio;
    logic [19:0] spread_step;
    logic [12:0] half_period;
    logic [3:0]  wake_trim;
    logic [7:0]  upper_code, lower_code, band_step, mid_code, override_band;
    logic [7:0]  up_bound, down_bound, carry_up_bound, carry_down_bound, down_start, learned_down;
    logic [3:0]  carry_bit, up_guard, down_guard, pull;
    logic [7:0]  preset_cycles;
    logic [3:0]  icp_code;
    logic [3:0]  halving_cycles, lead_cycles;

    logic        calibration_failed, track_bottom, track_top, lock_lost_seen;
    logic [3:0]  state_code;
    logic [7:0]  filter_code_held, learned_step;
    logic [15:0] steps_taken;

    registers registers (
        .clk                (ref_clk),
        .rstb               (ref_rstb),
        .write              (reg_write),
        .address            (reg_address),
        .write_data         (reg_write_data),
        .read_data          (reg_read_data),
        .enable             (enable),
        .standby            (standby),
        .fractional         (fractional),
        .spread_en          (spread_en),
        .track_en           (track_en),
        .band_override      (band_override),
        .recalibrate        (recalibrate),
        .ratio              (ratio),
        .spread_step        (spread_step),
        .half_period        (half_period),
        .icp                (icp_code),
        .wake_trim          (wake_trim),
        .upper_code         (upper_code),
        .lower_code         (lower_code),
        .band_step          (band_step),
        .mid_code           (mid_code),
        .override_band      (override_band),
        .up_bound           (up_bound),
        .down_bound         (down_bound),
        .carry_up_bound     (carry_up_bound),
        .carry_down_bound   (carry_down_bound),
        .down_start         (down_start),
        .carry_bit          (carry_bit),
        .up_guard           (up_guard),
        .down_guard         (down_guard),
        .pull               (pull),
        .preset_cycles      (preset_cycles),
        .halving_cycles     (halving_cycles),
        .lead_cycles        (lead_cycles),
        .band               (band),
        .filter_code        (filter_code_held),
        .locked             (locked),
        .calibration_failed (calibration_failed),
        .track_bottom       (track_bottom),
        .track_top          (track_top),
        .lock_lost_seen     (lock_lost_seen),
        .state              (state_code),
        .learned_step       (learned_step),
        .steps_taken        (steps_taken),
        .learned_down       (learned_down)
    );

    // ---------------------------------------------------------------- fb count
    logic [COUNT_WIDTH-1:0] count;

    fb_counter #(.WIDTH(COUNT_WIDTH)) fb_counter (
        .fb       (fb),
        .fb_rstb  (rstb),
        .ref_clk  (ref_clk),
        .ref_rstb (ref_rstb),
        .count    (count)
    );

    // ---------------------------------------------------------------- band
    logic search_start, search_run, step_up, step_down;
    logic search_done, search_outside, search_miss;

    band_search #(.WIDTH(COUNT_WIDTH)) band_search (
        .clk           (ref_clk),
        .rstb          (ref_rstb),
        .start         (search_start),
        .run           (search_run),
        .override      (band_override),
        .override_band (override_band),
        .step_up       (step_up),
        .step_down     (step_down),
        .count         (count),
        .band          (band),
        .done          (search_done),
        .outside       (search_outside),
        .miss          (search_miss)
    );

    // ---------------------------------------------------------------- lock
    logic lock_run, lock_found, lock_lost;

    lock_detect #(.WIDTH(COUNT_WIDTH)) lock_detect (
        .clk    (ref_clk),
        .rstb   (ref_rstb),
        .run    (lock_run),
        .count  (count),
        .locked (lock_found),
        .lost   (lock_lost)
    );

    // ---------------------------------------------------------------- comparator
    logic       comparator_enable, measure, compare, comparator_done, c1_above;
    logic [7:0] compare_code, idle_code, comparator_result;

    filter_code #(.VSET_SETTLE(VSET_SETTLE)) filter_code (
        .clk          (ref_clk),
        .rstb         (ref_rstb),
        .enable       (comparator_enable),
        .measure      (measure),
        .compare      (compare),
        .compare_code (compare_code),
        .idle_code    (idle_code),
        .above        (above),
        .vcomp_clk    (vcomp_clk),
        .vcomp_swap   (vcomp_swap),
        .vset_code    (vset_code),
        .done         (comparator_done),
        .result       (comparator_result),
        .c1_above     (c1_above)
    );

    // ---------------------------------------------------------------- sequencer
    logic        word_toggle, word_fractional, word_run, word_drain, word_arm;
    logic [28:0] word_ratio;
    logic [19:0] word_step;
    logic [12:0] word_half_period;
    logic [3:0]  word_trim;
    logic        word_ack, word_ack_ref, profile_active, profile_active_ref, parked;

    sequencer #(.VSET_SETTLE(VSET_SETTLE)) sequencer (
        .clk                (ref_clk),
        .rstb               (ref_rstb),
        .enable             (enable),
        .standby            (standby),
        .fractional         (fractional),
        .spread_en          (spread_en),
        .track_en           (track_en),
        .recalibrate        (recalibrate),
        .ratio              (ratio),
        .spread_step        (spread_step),
        .half_period        (half_period),
        .wake_trim          (wake_trim),
        .icp_code           (icp_code),
        .upper_code         (upper_code),
        .lower_code         (lower_code),
        .band_step          (band_step),
        .mid_code           (mid_code),
        .up_bound           (up_bound),
        .down_bound         (down_bound),
        .carry_up_bound     (carry_up_bound),
        .carry_down_bound   (carry_down_bound),
        .down_start         (down_start),
        .carry_bit          (carry_bit),
        .up_guard           (up_guard),
        .down_guard         (down_guard),
        .pull               (pull),
        .preset_cycles      (preset_cycles),
        .halving_cycles     (halving_cycles),
        .lead_cycles        (lead_cycles),
        .band               (band),
        .search_start       (search_start),
        .search_run         (search_run),
        .step_up            (step_up),
        .step_down          (step_down),
        .search_done        (search_done),
        .search_outside     (search_outside),
        .search_miss        (search_miss),
        .lock_run           (lock_run),
        .lock_found         (lock_found),
        .lock_lost          (lock_lost),
        .comparator_enable  (comparator_enable),
        .measure            (measure),
        .compare            (compare),
        .compare_code       (compare_code),
        .idle_code          (idle_code),
        .comparator_done    (comparator_done),
        .comparator_result  (comparator_result),
        .c1_above           (c1_above),
        .word_toggle        (word_toggle),
        .word_ratio         (word_ratio),
        .word_fractional    (word_fractional),
        .word_step          (word_step),
        .word_half_period   (word_half_period),
        .word_trim          (word_trim),
        .word_run           (word_run),
        .word_drain         (word_drain),
        .word_arm           (word_arm),
        .word_ack           (word_ack_ref),
        .profile_active     (profile_active_ref),
        .parked             (parked),
        .bias_en            (bias_en),
        .vset_en            (vset_en),
        .dco_en             (dco_en),
        .divider_rstb       (divider_rstb),
        .pump_en            (pump_en),
        .icp                (icp),
        .preset             (preset),
        .buffer_en          (buffer_en),
        .dcc_en             (dcc_en),
        .locked             (locked),
        .alarm              (alarm),
        .state_code         (state_code),
        .calibration_failed (calibration_failed),
        .track_bottom       (track_bottom),
        .track_top          (track_top),
        .lock_lost_seen     (lock_lost_seen),
        .filter_code        (filter_code_held),
        .learned_step       (learned_step),
        .steps_taken        (steps_taken),
        .learned_down       (learned_down)
    );

    synchroniser #(.WIDTH(2)) fb_status_sync (
        .clk  (ref_clk),
        .rstb (ref_rstb),
        .d    ({word_ack, profile_active}),
        .q    ({word_ack_ref, profile_active_ref})
    );

    // ---------------------------------------------------------------- fb domain
    logic [28:0] mash_word;
    logic        mash_fractional, hold;
    logic [4:0]  hold_mod;

    spread_profile spread_profile (
        .fb              (fb),
        .rstb            (rstb),
        .parked          (parked),
        .load_toggle     (word_toggle),
        .ratio           (word_ratio),
        .fractional      (word_fractional),
        .step            (word_step),
        .half_period     (word_half_period),
        .wake_trim       (word_trim),
        .run             (word_run),
        .drain           (word_drain),
        .arm             (word_arm),
        .load_ack        (word_ack),
        .word            (mash_word),
        .word_fractional (mash_fractional),
        .hold            (hold),
        .hold_mod        (hold_mod),
        .active          (profile_active)
    );

    mash mash (
        .fb         (fb),
        .rstb       (rstb),
        .load       (1'b1),
        .fractional (mash_fractional),
        .ratio      (mash_word),
        .hold       (hold),
        .hold_mod   (hold_mod),
        .mod        (mod)
    );

endmodule

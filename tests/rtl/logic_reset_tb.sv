// ----------------------------------------------------------------------------
// logic_reset_tb.sv   unknown outputs of the logic after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int    RUN_CYCLES    = 8;
    localparam int    RESET_CYCLES  = 16;
    localparam int    SAMPLE_CYCLES = 256;
    localparam int    OUTPUT_BITS   = 69;
    localparam real   REF_HALF      = 2.0;
    localparam real   FB_HALF       = 2.13;

    logic        ref_clk = 1'b0;
    logic        fb      = 1'b0;
    logic        rstb    = 1'b1;
    logic        reg_write      = 1'b0;
    logic [3:0]  reg_address    = 4'h0;
    logic [31:0] reg_write_data = 32'h0;
    logic        above          = 1'b0;

    logic [31:0] reg_read_data;
    logic        vcomp_clk, vcomp_swap, bias_en, dco_en, divider_rstb, pump_en;
    logic        preset, vset_en, buffer_en, dcc_en, locked, alarm;
    logic [7:0]  band, vset_code;
    logic [4:0]  mod;
    logic [3:0]  icp;

    beatspread_logic dut (
        .ref_clk        (ref_clk),
        .fb             (fb),
        .rstb           (rstb),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .above          (above),
        .vcomp_clk      (vcomp_clk),
        .vcomp_swap     (vcomp_swap),
        .bias_en        (bias_en),
        .dco_en         (dco_en),
        .band           (band),
        .divider_rstb   (divider_rstb),
        .mod            (mod),
        .pump_en        (pump_en),
        .icp            (icp),
        .preset         (preset),
        .vset_en        (vset_en),
        .vset_code      (vset_code),
        .buffer_en      (buffer_en),
        .dcc_en         (dcc_en),
        .locked         (locked),
        .alarm          (alarm)
    );

    // fb runs unrelated to ref_clk, even while the divider would be stopped
    always #(REF_HALF) ref_clk = ~ref_clk;
    always #(FB_HALF)  fb      = ~fb;

    // ---------------------------------------------------------------- outputs
    logic [OUTPUT_BITS-1:0] outputs, unknown;

    assign outputs = {reg_read_data, vcomp_clk, vcomp_swap, bias_en, dco_en, band,
                      divider_rstb, mod, pump_en, icp, preset, vset_en, vset_code,
                      buffer_en, dcc_en, locked, alarm};

    // fields from bit 0 up, in the order of outputs
    localparam int FIELDS = 17;

    function automatic string bit_name(input int index);
        string name;
        int    width, low;

        low = 0;
        for (int k = 0; k < FIELDS; k++) begin
            case (k)
                0:  begin name = "alarm";         width = 1;  end
                1:  begin name = "locked";        width = 1;  end
                2:  begin name = "dcc_en";        width = 1;  end
                3:  begin name = "buffer_en";     width = 1;  end
                4:  begin name = "vset_code";     width = 8;  end
                5:  begin name = "vset_en";       width = 1;  end
                6:  begin name = "preset";        width = 1;  end
                7:  begin name = "icp";           width = 4;  end
                8:  begin name = "pump_en";       width = 1;  end
                9:  begin name = "mod";           width = 5;  end
                10: begin name = "divider_rstb";  width = 1;  end
                11: begin name = "band";          width = 8;  end
                12: begin name = "dco_en";        width = 1;  end
                13: begin name = "bias_en";       width = 1;  end
                14: begin name = "vcomp_swap";    width = 1;  end
                15: begin name = "vcomp_clk";     width = 1;  end
                default: begin name = "reg_read_data"; width = 32; end
            endcase
            // a string ?: returns an empty string in Icarus 13
            if (index < low + width) begin
                if (width == 1)
                    return name;
                return $sformatf("%s[%0d]", name, index - low);
            end
            low += width;
        end
        return "beyond the outputs";
    endfunction

    task automatic sample();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    // ---------------------------------------------------------------- run
    // Reset is asserted and released away from the clock edges, every input
    // held. Each register is read over the sampled cycles, since the read is
    // combinational on the address.
    initial begin
        int count;

        unknown = '0;
        repeat (RUN_CYCLES) @(posedge ref_clk);
        #1 rstb = 1'b0;
        repeat (RESET_CYCLES) @(posedge ref_clk);
        #1 rstb = 1'b1;

        for (int cycle = 0; cycle < SAMPLE_CYCLES; cycle++) begin
            @(negedge ref_clk);
            reg_address = 4'(cycle);
            #0.5 sample();
            @(posedge ref_clk);
            #0.5 sample();
        end

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i]) begin
                $display("unknown %s", bit_name(i));
                count++;
            end
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule

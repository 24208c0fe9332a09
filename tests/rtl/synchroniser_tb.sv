// ----------------------------------------------------------------------------
// synchroniser_tb.sv   self-checking testbench of the synchroniser
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module synchroniser_tb;

    logic       clk  = 1'b0;
    logic       rstb = 1'b1;
    logic [2:0] d    = 3'b000;
    logic [2:0] q;

    synchroniser #(.WIDTH(3), .RESET(3'b101)) dut (
        .clk  (clk),
        .rstb (rstb),
        .d    (d),
        .q    (q)
    );

    always #2 clk = ~clk;

    `include "tb_checks.svh"

    initial begin
        // reset value, with the clock stopped and running
        #1 rstb = 1'b0;
        #0.1;
        if (q !== 3'b101)
            fail($sformatf("reset gives %b", q));
        @(negedge clk);
        @(negedge clk);
        if (q !== 3'b101)
            fail($sformatf("reset with clock gives %b", q));
        rstb = 1'b1;
        cases++;

        // each word reaches q on the second edge after it is taken
        for (int k = 0; k < 16; k++) begin
            logic [2:0] word;
            word = 3'(k * 5 + 3);
            @(negedge clk);
            d = word;
            @(negedge clk);
            if (k > 0 && q === word)
                fail($sformatf("word %b through after one edge", word));
            @(negedge clk);
            if (q !== word)
                fail($sformatf("word %b gives %b after two edges", word, q));
            cases++;
        end

        verdict("synchroniser_tb");
    end

endmodule

// ----------------------------------------------------------------------------
// loop_mash.sv   modulator for the transistor divider
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module loop_mash (
    input  logic [1:0] pins,
    output logic [4:0] mod
);

    int          n_int    = 16;
    logic        power_on = 1'b1;
    logic [28:0] word;

    // The bench holds rstb low from the start, which gives the simulator no
    // falling edge, so a 1 ps power-on pulse makes one and mod starts at its
    // reset value instead of unknown.
    initial begin
        void'($value$plusargs("n_int=%d", n_int));
        #1 power_on = 1'b0;
    end

    assign word = {n_int[4:0], 24'd0};

    mash modulator (
        .fb         (pins[0]),
        .rstb       (pins[1] | power_on),
        .load       (1'b1),
        .fractional (1'b0),
        .ratio      (word),
        .mod        (mod)
    );

endmodule

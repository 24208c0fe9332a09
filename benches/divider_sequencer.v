// ----------------------------------------------------------------------------
// divider_sequencer.v   modulus words stepped by fb for the divider testbench
// ----------------------------------------------------------------------------
`timescale 1ps / 1ps

module divider_sequencer (
    input  wire       fb,
    output reg  [5:0] word
);
    // The testbench writes the words into the run folder, one hex word a line,
    // and sets the delay from fb to the outputs on the co-simulation model.
    // Bit 5 marks the end of the run, bits 4 to 0 are mod.
    reg [5:0] words [0:1023];
    integer   index;

    initial begin
        $readmemh("divider_sequence.hex", words);
        index = 0;
        word  = words[0];
    end

    always @(posedge fb) begin
        index = index + 1;
        word  = words[index];
    end
endmodule

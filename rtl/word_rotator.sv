module word_rotator (
    input  logic        clk,
    input  logic [15:0] word_in,
    input  logic        valid_in,
    input  logic [3:0]  slip,
    output logic [15:0] word_out
);

    logic [15:0] previous;
    logic [31:0] pair;

    // older word in the low half, so bit order stays time order
    assign pair = {word_in, previous};
    assign word_out = pair[{1'b0, slip} +: 16];

    always_ff @(posedge clk)
        if (valid_in)
            previous <= word_in;

endmodule

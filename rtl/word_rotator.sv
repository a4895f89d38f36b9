module word_rotator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [15:0] word_in,
    input  logic        valid_in,
    input  logic [3:0]  slip,
    output logic [15:0] word_out,
    output logic        valid_out
);

    logic [15:0] previous;
    logic [31:0] pair;

    // older word in the low half, so bit order stays time order
    assign pair = {word_in, previous};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            previous <= '0;
            word_out <= '0;
            valid_out <= 1'b0;
        end else begin
            valid_out <= valid_in;
            if (valid_in) begin
                previous <= word_in;
                word_out <= pair[{1'b0, slip} +: 16];
            end
        end
    end

endmodule

module prbs7_generator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    output logic [15:0] word,
    output logic        valid
);

    logic [22:0] stream;
    logic [6:0]  history;

    // x^7 + x^6 + 1, bit n = bit n-6 xor bit n-7, word[0] first in time
    always_comb begin
        stream = {16'd0, history};
        for (int bit_index = 7; bit_index < 23; bit_index++)
            stream[bit_index] = stream[bit_index-6] ^ stream[bit_index-7];
    end

    assign word = stream[22:7];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history <= 7'h7f;
            valid <= 1'b0;
        end else begin
            valid <= enable;
            if (enable)
                history <= stream[22:16];
        end
    end

endmodule

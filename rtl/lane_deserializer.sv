module lane_deserializer (
    input  logic        clk_div,
    input  logic        reset_n,
    input  logic [7:0]  data,
    output logic [15:0] word,
    output logic        word_strobe
);

    logic       second;
    logic [7:0] early;

    always_ff @(posedge clk_div or negedge reset_n) begin
        if (!reset_n) begin
            second <= 1'b0;
            word_strobe <= 1'b0;
        end else begin
            second <= !second;
            word_strobe <= second;
        end
    end

    // data[0] is the earliest bit and word[0] the earliest of the pair
    always_ff @(posedge clk_div) begin
        if (second)
            word <= {data, early};
        else
            early <= data;
    end

endmodule

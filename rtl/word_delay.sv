module word_delay #(
    parameter int DEPTH = 7
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [15:0] word_in,
    input  logic        valid_in,
    input  logic [2:0]  delay,
    output logic [15:0] word_out,
    output logic        valid_out
);

    logic [15:0] words  [0:DEPTH-1];
    logic        valids [0:DEPTH-1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int stage = 0; stage < DEPTH; stage++) begin
                words[stage] <= '0;
                valids[stage] <= 1'b0;
            end
            word_out <= '0;
            valid_out <= 1'b0;
        end else begin
            words[0] <= word_in;
            valids[0] <= valid_in;
            for (int stage = 1; stage < DEPTH; stage++) begin
                words[stage] <= words[stage-1];
                valids[stage] <= valids[stage-1];
            end
            if (delay == 3'd0) begin
                word_out <= word_in;
                valid_out <= valid_in;
            end else begin
                word_out <= words[delay-1];
                valid_out <= valids[delay-1];
            end
        end
    end

endmodule

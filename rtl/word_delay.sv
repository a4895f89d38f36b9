module word_delay #(
    parameter int DEPTH = 3
) (
    input  logic                     clk,
    input  logic [15:0]              word_in,
    input  logic                     valid_in,
    input  logic [$clog2(DEPTH+1)-1:0] delay,
    output logic [15:0]              word_out,
    output logic                     valid_out
);

    logic [15:0] words  [0:DEPTH-1];
    logic        valids [0:DEPTH-1];

    always_ff @(posedge clk) begin
        words[0] <= word_in;
        valids[0] <= valid_in;
        for (int stage = 1; stage < DEPTH; stage++) begin
            words[stage] <= words[stage-1];
            valids[stage] <= valids[stage-1];
        end
    end

    always_comb begin
        word_out = word_in;
        valid_out = valid_in;
        for (int stage = 0; stage < DEPTH; stage++)
            if (delay == stage + 1) begin
                word_out = words[stage];
                valid_out = valids[stage];
            end
    end

endmodule

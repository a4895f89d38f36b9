module prbs7_checker #(
    parameter bit COUNT = 1'b0
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [15:0] word,
    input  logic        valid,
    output logic        error,
    output logic [5:0]  errors,
    output logic        errors_valid
);

    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatches;
    logic [15:0] zero_runs;

    // adder tree, so the count stays shallow at the byte clock
    function automatic logic [4:0] count_ones(input logic [15:0] value);
        logic [1:0] pairs [0:7];
        logic [2:0] quads [0:3];
        logic [3:0] halves [0:1];
        for (int index = 0; index < 8; index++)
            pairs[index] = {1'b0, value[2*index]} + {1'b0, value[2*index+1]};
        for (int index = 0; index < 4; index++)
            quads[index] = {1'b0, pairs[2*index]} + {1'b0, pairs[2*index+1]};
        for (int index = 0; index < 2; index++)
            halves[index] = {1'b0, quads[2*index]} + {1'b0, quads[2*index+1]};
        count_ones = {1'b0, halves[0]} + {1'b0, halves[1]};
    endfunction

    assign stream = {word, history};

    // besides the recurrence, every run of seven zeros counts as an error, because PRBS7 never
    // holds one and an all-zero stream satisfies the recurrence
    always_comb begin
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            mismatches[bit_index] = stream[bit_index+7] ^ stream[bit_index+1] ^ stream[bit_index];
            zero_runs[bit_index] = stream[bit_index+7 -: 7] == 7'd0;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            errors_valid <= 1'b0;
        else
            errors_valid <= valid;
    end

    always_ff @(posedge clk) begin
        if (valid) begin
            history <= word[15:9];
            error <= |{mismatches, zero_runs};
        end
    end

    if (COUNT) begin : counted
        always_ff @(posedge clk)
            if (valid)
                errors <= {1'b0, count_ones(mismatches)} + {1'b0, count_ones(zero_runs)};
    end else begin : uncounted
        assign errors = '0;
    end

endmodule

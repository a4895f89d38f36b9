module reset_sync (
    input  logic clk,
    input  logic reset_n,
    output logic synced_reset_n
);

    logic first;

    // asserts at once, releases two clock edges later
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first <= 1'b0;
            synced_reset_n <= 1'b0;
        end else begin
            first <= 1'b1;
            synced_reset_n <= first;
        end
    end

endmodule

module bit_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] async_in,
    output logic [WIDTH-1:0] synced
);

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            first <= '0;
            synced <= '0;
        end else begin
            first <= async_in;
            synced <= first;
        end
    end

endmodule

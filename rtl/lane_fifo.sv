module lane_fifo (
    input  logic        clk_div,
    input  logic        write_reset_n,
    input  logic [15:0] write_word,
    input  logic        write_strobe,

    input  logic        clk,
    input  logic        read_reset_n,
    output logic [15:0] read_word,
    output logic        read_valid
);

    localparam logic [2:0] START_FILL = 3'd2;

    logic [15:0] entries [0:3];
    logic [2:0]  write_pointer;
    logic [2:0]  write_gray;
    logic [2:0]  write_gray_synced;
    logic [2:0]  write_synced;
    logic [2:0]  read_pointer;
    logic [2:0]  fill;
    logic        started;

    // write side on the lane clock
    always_ff @(posedge clk_div or negedge write_reset_n) begin
        if (!write_reset_n) begin
            for (int index = 0; index < 4; index++)
                entries[index] <= '0;
            write_pointer <= '0;
            write_gray <= '0;
        end else if (write_strobe) begin
            entries[write_pointer[1:0]] <= write_word;
            write_pointer <= write_pointer + 3'd1;
            write_gray <= (write_pointer + 3'd1) ^ ((write_pointer + 3'd1) >> 1);
        end
    end

    bit_sync #(.WIDTH(3)) pointer_sync (
        .clk(clk),
        .reset_n(read_reset_n),
        .async_in(write_gray),
        .synced(write_gray_synced)
    );

    // read side on the byte clock
    assign write_synced = {write_gray_synced[2],
                           write_gray_synced[2] ^ write_gray_synced[1],
                           write_gray_synced[2] ^ write_gray_synced[1] ^ write_gray_synced[0]};
    assign fill = write_synced - read_pointer;

    // reading starts once two entries are seen, so the pointers stay two words apart and the
    // lane's latency is fixed from then on whatever the phase of its clock
    always_ff @(posedge clk or negedge read_reset_n) begin
        if (!read_reset_n) begin
            read_pointer <= '0;
            started <= 1'b0;
            read_word <= '0;
            read_valid <= 1'b0;
        end else begin
            if (fill >= START_FILL)
                started <= 1'b1;
            if ((started || fill >= START_FILL) && fill != 3'd0) begin
                read_word <= entries[read_pointer[1:0]];
                read_pointer <= read_pointer + 3'd1;
                read_valid <= 1'b1;
            end else begin
                read_valid <= 1'b0;
            end
        end
    end

endmodule

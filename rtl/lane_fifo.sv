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

    // reading starts at the first entry seen, and the two synchroniser stages put two more words
    // between the pointers, so the reader sees three entries full. An entry is then rewritten a
    // whole word period less any drift of clk_div after it is read.
    localparam logic [2:0] START_FILL = 3'd1;

    logic [15:0] entries [0:3];
    logic [2:0]  write_pointer;
    logic [2:0]  write_gray;
    logic [2:0]  write_gray_synced;
    logic [2:0]  write_synced;
    logic [2:0]  read_pointer;
    logic [2:0]  fill;
    logic        started;

    // entries
    always_ff @(posedge clk_div)
        if (write_strobe)
            entries[write_pointer[1:0]] <= write_word;

    // write pointer on the lane clock
    always_ff @(posedge clk_div or negedge write_reset_n) begin
        if (!write_reset_n) begin
            write_pointer <= '0;
            write_gray <= '0;
        end else if (write_strobe) begin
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

    always_ff @(posedge clk or negedge read_reset_n) begin
        if (!read_reset_n) begin
            read_pointer <= '0;
            started <= 1'b0;
            read_valid <= 1'b0;
        end else begin
            if (fill >= START_FILL)
                started <= 1'b1;
            read_valid <= (started || fill >= START_FILL) && fill != 3'd0;
            if ((started || fill >= START_FILL) && fill != 3'd0)
                read_pointer <= read_pointer + 3'd1;
        end
    end

    always_ff @(posedge clk)
        if ((started || fill >= START_FILL) && fill != 3'd0)
            read_word <= entries[read_pointer[1:0]];

endmodule

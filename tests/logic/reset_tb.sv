`timescale 1ps/1fs

module reset_tb;

    localparam int SAMPLES = 400;

    logic         clk = 1'b0;
    logic         reset_n = 1'b0;
    logic [7:0]   lane_clk_div = '0;
    logic [63:0]  lane_data = '0;
    logic         reg_write = 1'b0;
    logic         reg_read = 1'b0;
    logic [7:0]   reg_address = '0;
    logic [15:0]  reg_write_data = '0;
    logic         locked = 1'b0;

    logic [15:0]  reg_read_data;
    logic         reset_dll;
    logic [39:0]  pi_code;
    logic [47:0]  trim_even;
    logic [47:0]  trim_odd;
    logic [47:0]  ctle_offset;
    logic         cal_en;
    logic [1:0]   ctle_code;
    logic [3:0]   dfe_code;
    logic         pattern_select;
    logic [127:0] byte_words;
    logic         byte_valid;

    integer unknown_outputs = 0;
    integer samples = 0;

    byte_receiver dut (.*);

    always #666.666 clk = !clk;

    // lane clocks at 1.5 GHz, each with its own phase
    for (genvar lane = 0; lane < 8; lane++) begin : lane_clocks
        initial begin
            #(37.0 + 71.3 * lane);
            forever #333.333 lane_clk_div[lane] = !lane_clk_div[lane];
        end
        always @(negedge lane_clk_div[lane])
            lane_data[8*lane +: 8] <= #40 8'h5a ^ lane_data[8*lane +: 8];
    end

    task automatic check(input string name, input logic unknown);
        if (unknown) begin
            unknown_outputs = unknown_outputs + 1;
            if (unknown_outputs <= 10)
                $display("unknown %s at %0t", name, $time);
        end
    endtask

    initial begin
        repeat (4) @(posedge clk);
        reset_n = 1'b1;
        repeat (SAMPLES) begin
            @(posedge clk);
            #100;
            samples = samples + 1;
            check("reg_read_data", $isunknown(reg_read_data));
            check("reset_dll", $isunknown(reset_dll));
            check("pi_code", $isunknown(pi_code));
            check("trim_even", $isunknown(trim_even));
            check("trim_odd", $isunknown(trim_odd));
            check("ctle_offset", $isunknown(ctle_offset));
            check("cal_en", $isunknown(cal_en));
            check("ctle_code", $isunknown(ctle_code));
            check("dfe_code", $isunknown(dfe_code));
            check("pattern_select", $isunknown(pattern_select));
            check("byte_words", $isunknown(byte_words));
            check("byte_valid", $isunknown(byte_valid));
        end
        $display("reset_samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // reads of every register while sampling, so the read path is covered too
    always @(posedge clk) begin
        if (reset_n) begin
            reg_read <= 1'b1;
            reg_address <= reg_address + 8'd1;
        end
    end

endmodule

module byte_receiver #(
    parameter logic [5:0] CTLE_OFFSET_RESET = 6'd0
) (
    input  logic         clk,
    input  logic         reset_n,

    input  logic [7:0]   lane_clk_div,
    input  logic [63:0]  lane_data,

    input  logic         reg_write,
    input  logic         reg_read,
    input  logic [7:0]   reg_address,
    input  logic [15:0]  reg_write_data,
    output logic [15:0]  reg_read_data,

    output logic [39:0]  pi_code,
    output logic [47:0]  trim_even,
    output logic [47:0]  trim_odd,
    output logic [47:0]  ctle_offset,
    output logic         cal_en,
    output logic [1:0]   ctle_code,
    output logic [3:0]   dfe_code,
    output logic         pattern_select,

    output logic [127:0] byte_words,
    output logic         byte_valid
);

    localparam int LANES = 8;

    logic         core_reset_n;

    logic [3:0]   dfe_register;
    logic         start;
    logic [3:0]   skip;
    logic         prbs_loopback;
    logic [15:0]  timeout;
    logic [39:0]  pi_register;
    logic [47:0]  trim_even_register;
    logic [47:0]  trim_odd_register;
    logic [47:0]  ctle_offset_register;
    logic [31:0]  slip_register;
    logic [23:0]  delay_register;

    logic         busy;
    logic         done;
    logic         timed_out;
    logic [3:0]   step_timed_out;
    logic [2:0]   step;
    logic [15:0]  failed_slicers;
    logic [7:0]   failed_lanes;
    logic         drive_thresholds;
    logic         drive_pi;
    logic         drive_slip;
    logic [47:0]  trained_trim_even;
    logic [47:0]  trained_trim_odd;
    logic [47:0]  trained_ctle_offset;
    logic [39:0]  trained_pi;
    logic [31:0]  trained_slip;
    logic [23:0]  trained_delay;
    logic         commit_thresholds;
    logic         commit_pi;
    logic         commit_slip;
    logic         sequencer_cal_en;
    logic         sequencer_pattern;

    logic [31:0]  word_slip;
    logic [127:0] aligned_words;
    logic [7:0]   aligned_valid;
    logic [127:0] checked_words;
    logic [7:0]   checked_valid;
    logic [47:0]  lane_errors;
    logic [7:0]   lane_errors_valid;
    logic [7:0]   delayed_valid;
    logic [15:0]  generator_word;
    logic         generator_valid;

    reset_sync core_reset (
        .clk(clk),
        .reset_n(reset_n),
        .synced_reset_n(core_reset_n)
    );

    // the sequencer's codes stay selected through the commit cycle, until the registers hold them
    assign word_slip = drive_slip || commit_slip ? trained_slip : slip_register;

    // lanes
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic        lane_reset_n;
        logic [15:0] lane_word;
        logic        lane_strobe;
        logic [15:0] crossed_word;
        logic        crossed_valid;

        reset_sync lane_reset (
            .clk(lane_clk_div[lane]),
            .reset_n(reset_n),
            .synced_reset_n(lane_reset_n)
        );

        lane_deserializer deserializer (
            .clk_div(lane_clk_div[lane]),
            .reset_n(lane_reset_n),
            .data(lane_data[8*lane +: 8]),
            .word(lane_word),
            .word_strobe(lane_strobe)
        );

        lane_fifo fifo (
            .clk_div(lane_clk_div[lane]),
            .write_reset_n(lane_reset_n),
            .write_word(lane_word),
            .write_strobe(lane_strobe),
            .clk(clk),
            .read_reset_n(core_reset_n),
            .read_word(crossed_word),
            .read_valid(crossed_valid)
        );

        word_rotator rotator (
            .clk(clk),
            .reset_n(core_reset_n),
            .word_in(crossed_word),
            .valid_in(crossed_valid),
            .slip(word_slip[4*lane +: 4]),
            .word_out(aligned_words[16*lane +: 16]),
            .valid_out(aligned_valid[lane])
        );

        word_delay delay_line (
            .clk(clk),
            .reset_n(core_reset_n),
            .word_in(aligned_words[16*lane +: 16]),
            .valid_in(aligned_valid[lane]),
            .delay(delay_register[3*lane +: 3]),
            .word_out(byte_words[16*lane +: 16]),
            .valid_out(delayed_valid[lane])
        );

        assign checked_words[16*lane +: 16] = prbs_loopback ? generator_word : aligned_words[16*lane +: 16];
        assign checked_valid[lane] = prbs_loopback ? generator_valid : aligned_valid[lane];

        prbs7_checker error_checker (
            .clk(clk),
            .reset_n(core_reset_n),
            .word(checked_words[16*lane +: 16]),
            .valid(checked_valid[lane]),
            .errors(lane_errors[6*lane +: 6]),
            .errors_valid(lane_errors_valid[lane])
        );
    end

    assign byte_valid = &delayed_valid;

    prbs7_generator generator (
        .clk(clk),
        .reset_n(core_reset_n),
        .enable(prbs_loopback),
        .word(generator_word),
        .valid(generator_valid)
    );

    register_block #(
        .CTLE_OFFSET_RESET(CTLE_OFFSET_RESET)
    ) registers (
        .clk(clk),
        .reset_n(core_reset_n),
        .reg_write(reg_write),
        .reg_read(reg_read),
        .reg_address(reg_address),
        .reg_write_data(reg_write_data),
        .reg_read_data(reg_read_data),
        .ctle_code(ctle_code),
        .dfe_code(dfe_register),
        .start(start),
        .skip(skip),
        .prbs_loopback(prbs_loopback),
        .timeout(timeout),
        .pi_register(pi_register),
        .trim_even_register(trim_even_register),
        .trim_odd_register(trim_odd_register),
        .ctle_offset_register(ctle_offset_register),
        .slip_register(slip_register),
        .delay_register(delay_register),
        .busy(busy),
        .done(done),
        .timed_out(timed_out),
        .step_timed_out(step_timed_out),
        .step(step),
        .failed_slicers(failed_slicers),
        .failed_lanes(failed_lanes),
        .commit_thresholds(commit_thresholds),
        .commit_pi(commit_pi),
        .commit_slip(commit_slip),
        .trained_trim_even(trained_trim_even),
        .trained_trim_odd(trained_trim_odd),
        .trained_ctle_offset(trained_ctle_offset),
        .trained_pi(trained_pi),
        .trained_slip(trained_slip),
        .trained_delay(trained_delay),
        .lane_errors(lane_errors),
        .lane_errors_valid(lane_errors_valid)
    );

    training_sequencer sequencer (
        .clk(clk),
        .reset_n(core_reset_n),
        .start(start),
        .skip(skip),
        .timeout(timeout),
        .words(aligned_words),
        .words_valid(aligned_valid),
        .errors(lane_errors),
        .errors_valid(lane_errors_valid),
        .trim_even_register(trim_even_register),
        .trim_odd_register(trim_odd_register),
        .ctle_offset_register(ctle_offset_register),
        .pi_register(pi_register),
        .slip_register(slip_register),
        .delay_register(delay_register),
        .busy(busy),
        .done(done),
        .timed_out(timed_out),
        .step_timed_out(step_timed_out),
        .step(step),
        .failed_slicers(failed_slicers),
        .failed_lanes(failed_lanes),
        .cal_en(sequencer_cal_en),
        .pattern_select(sequencer_pattern),
        .drive_thresholds(drive_thresholds),
        .drive_pi(drive_pi),
        .drive_slip(drive_slip),
        .trim_even(trained_trim_even),
        .trim_odd(trained_trim_odd),
        .ctle_offset(trained_ctle_offset),
        .pi_code(trained_pi),
        .word_slip(trained_slip),
        .word_delay(trained_delay),
        .commit_thresholds(commit_thresholds),
        .commit_pi(commit_pi),
        .commit_slip(commit_slip)
    );

    // lane codes leave on registers, and the tap is off for as long as cal_en is asserted
    always_ff @(posedge clk or negedge core_reset_n) begin
        if (!core_reset_n) begin
            pi_code <= '0;
            trim_even <= {8{6'd32}};
            trim_odd <= {8{6'd32}};
            ctle_offset <= {8{CTLE_OFFSET_RESET}};
            cal_en <= 1'b0;
            dfe_code <= '0;
            pattern_select <= 1'b0;
        end else begin
            pi_code <= drive_pi || commit_pi ? trained_pi : pi_register;
            trim_even <= drive_thresholds || commit_thresholds ? trained_trim_even : trim_even_register;
            trim_odd <= drive_thresholds || commit_thresholds ? trained_trim_odd : trim_odd_register;
            ctle_offset <= drive_thresholds || commit_thresholds ? trained_ctle_offset : ctle_offset_register;
            cal_en <= sequencer_cal_en;
            dfe_code <= sequencer_cal_en ? 4'd0 : dfe_register;
            pattern_select <= sequencer_pattern;
        end
    end

endmodule

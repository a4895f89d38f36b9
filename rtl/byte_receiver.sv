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

    input  logic         locked,
    output logic         reset_dll,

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
    // the byte's skew after word alignment spans at most three words: the crossing's one-word
    // step, half a word of clk_div phase and pairing, and up to a word of rotation
    localparam int DELAY_DEPTH = 3;
    localparam int DELAY_BITS = $clog2(DELAY_DEPTH + 1);
    localparam logic [2:0] FLUSH_CYCLES = 3'(DELAY_DEPTH + 2);

    logic         core_reset_n;

    logic [3:0]   dfe_register;
    logic         start;
    logic [3:0]   skip;
    logic         prbs_loopback;
    logic [15:0]  timeout;
    logic [2:0]   prbs_select;
    logic [39:0]  pi_register;
    logic [47:0]  trim_even_register;
    logic [47:0]  trim_odd_register;
    logic [47:0]  ctle_offset_register;
    logic [31:0]  slip_register;
    logic [8*DELAY_BITS-1:0] delay_register;

    logic [7:0]   pi_write;
    logic [4:0]   pi_value;
    logic [7:0]   trim_even_write;
    logic [5:0]   trim_even_value;
    logic [7:0]   trim_odd_write;
    logic [5:0]   trim_odd_value;
    logic [7:0]   ctle_offset_write;
    logic [5:0]   ctle_offset_value;
    logic [7:0]   slip_write;
    logic [3:0]   slip_value;
    logic [7:0]   delay_write;
    logic [DELAY_BITS-1:0] delay_value;

    logic         busy;
    logic         done;
    logic         timed_out;
    logic [3:0]   step_timed_out;
    logic [2:0]   step;
    logic [15:0]  failed_slicers;
    logic [7:0]   failed_lanes;
    logic         dll_locked;
    logic         dll_timed_out;
    logic         dll_failed;
    logic         dll_lost;
    logic         sequencer_cal_en;

    logic [31:0]  word_slip;
    logic [127:0] aligned_words;
    logic [7:0]   aligned_valid;
    logic [127:0] checked_words;
    logic [7:0]   checked_valid;
    logic [7:0]   lane_errors;
    logic [7:0]   lane_errors_valid;
    logic [15:0]  selected_word;
    logic         selected_word_valid;
    logic [5:0]   selected_errors;
    logic         selected_valid;
    logic [127:0] delayed_words;
    logic [7:0]   delayed_valid;
    logic [15:0]  generator_word;
    logic         generator_valid;
    logic [2:0]   flush_count;
    logic         words_ready;

    reset_sync core_reset (
        .clk(clk),
        .reset_n(reset_n),
        .synced_reset_n(core_reset_n)
    );

    // lanes
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic        lane_reset_n;
        logic [15:0] lane_word;
        logic        lane_strobe;
        logic [15:0] crossed_word;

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
            .read_valid(aligned_valid[lane])
        );

        word_rotator rotator (
            .clk(clk),
            .word_in(crossed_word),
            .valid_in(aligned_valid[lane]),
            .slip(word_slip[4*lane +: 4]),
            .word_out(aligned_words[16*lane +: 16])
        );

        word_delay #(.DEPTH(DELAY_DEPTH)) delay_line (
            .clk(clk),
            .word_in(aligned_words[16*lane +: 16]),
            .valid_in(aligned_valid[lane]),
            .delay(delay_register[DELAY_BITS*lane +: DELAY_BITS]),
            .word_out(delayed_words[16*lane +: 16]),
            .valid_out(delayed_valid[lane])
        );

        assign checked_words[16*lane +: 16] = prbs_loopback ? generator_word : aligned_words[16*lane +: 16];
        assign checked_valid[lane] = prbs_loopback ? generator_valid : aligned_valid[lane];

        prbs7_checker error_checker (
            .clk(clk),
            .reset_n(core_reset_n),
            .word(checked_words[16*lane +: 16]),
            .valid(checked_valid[lane]),
            .error(lane_errors[lane]),
            .errors(),
            .errors_valid(lane_errors_valid[lane])
        );
    end

    // one counting checker on the lane that prbs_select names, a register behind the lane select
    always_ff @(posedge clk)
        selected_word <= checked_words[16*prbs_select +: 16];

    always_ff @(posedge clk or negedge core_reset_n) begin
        if (!core_reset_n)
            selected_word_valid <= 1'b0;
        else
            selected_word_valid <= checked_valid[prbs_select];
    end

    prbs7_checker #(.COUNT(1'b1)) selected_checker (
        .clk(clk),
        .reset_n(core_reset_n),
        .word(selected_word),
        .valid(selected_word_valid),
        .error(),
        .errors(selected_errors),
        .errors_valid(selected_valid)
    );

    // data registers have no reset, so the byte's words stay gated until every lane's FIFO, rotator
    // and delay line hold words that came through them
    always_ff @(posedge clk or negedge core_reset_n) begin
        if (!core_reset_n) begin
            flush_count <= '0;
            words_ready <= 1'b0;
        end else if (&aligned_valid && !words_ready) begin
            flush_count <= flush_count + 3'd1;
            words_ready <= flush_count == FLUSH_CYCLES - 3'd1;
        end
    end

    assign byte_words = words_ready ? delayed_words : '0;
    assign byte_valid = words_ready && &delayed_valid;

    prbs7_generator generator (
        .clk(clk),
        .reset_n(core_reset_n),
        .enable(prbs_loopback),
        .word(generator_word),
        .valid(generator_valid)
    );

    register_block #(
        .CTLE_OFFSET_RESET(CTLE_OFFSET_RESET),
        .DELAY_BITS(DELAY_BITS)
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
        .prbs_select(prbs_select),
        .pi_register(pi_register),
        .trim_even_register(trim_even_register),
        .trim_odd_register(trim_odd_register),
        .ctle_offset_register(ctle_offset_register),
        .slip_register(slip_register),
        .delay_register(delay_register),
        .pi_write(pi_write),
        .pi_value(pi_value),
        .trim_even_write(trim_even_write),
        .trim_even_value(trim_even_value),
        .trim_odd_write(trim_odd_write),
        .trim_odd_value(trim_odd_value),
        .ctle_offset_write(ctle_offset_write),
        .ctle_offset_value(ctle_offset_value),
        .slip_write(slip_write),
        .slip_value(slip_value),
        .delay_write(delay_write),
        .delay_value(delay_value),
        .busy(busy),
        .done(done),
        .timed_out(timed_out),
        .step_timed_out(step_timed_out),
        .step(step),
        .failed_slicers(failed_slicers),
        .failed_lanes(failed_lanes),
        .dll_locked(dll_locked),
        .dll_timed_out(dll_timed_out),
        .dll_failed(dll_failed),
        .dll_lost(dll_lost),
        .lane_errors(lane_errors),
        .lane_errors_valid(lane_errors_valid),
        .selected_errors(selected_errors),
        .selected_valid(selected_valid)
    );

    training_sequencer #(
        .DELAY_DEPTH(DELAY_DEPTH)
    ) sequencer (
        .clk(clk),
        .reset_n(core_reset_n),
        .start(start),
        .skip(skip),
        .timeout(timeout),
        .locked(locked),
        .reset_dll(reset_dll),
        .words(aligned_words),
        .words_valid(aligned_valid),
        .errors(lane_errors),
        .errors_valid(lane_errors_valid),
        .pi_register(pi_register),
        .trim_even_register(trim_even_register),
        .trim_odd_register(trim_odd_register),
        .ctle_offset_register(ctle_offset_register),
        .slip_register(slip_register),
        .pi_write(pi_write),
        .pi_value(pi_value),
        .trim_even_write(trim_even_write),
        .trim_even_value(trim_even_value),
        .trim_odd_write(trim_odd_write),
        .trim_odd_value(trim_odd_value),
        .ctle_offset_write(ctle_offset_write),
        .ctle_offset_value(ctle_offset_value),
        .slip_write(slip_write),
        .slip_value(slip_value),
        .delay_write(delay_write),
        .delay_value(delay_value),
        .busy(busy),
        .done(done),
        .timed_out(timed_out),
        .step_timed_out(step_timed_out),
        .step(step),
        .failed_slicers(failed_slicers),
        .failed_lanes(failed_lanes),
        .dll_locked(dll_locked),
        .dll_timed_out(dll_timed_out),
        .dll_failed(dll_failed),
        .dll_lost(dll_lost),
        .cal_en(sequencer_cal_en),
        .pattern_select(pattern_select),
        .pi_code(pi_code),
        .ctle_offset(ctle_offset),
        .word_slip(word_slip)
    );

    // the lane codes leave straight from their one register each; the tap is off for as long as
    // cal_en is asserted
    assign trim_even = trim_even_register;
    assign trim_odd = trim_odd_register;

    always_ff @(posedge clk or negedge core_reset_n) begin
        if (!core_reset_n) begin
            cal_en <= 1'b0;
            dfe_code <= '0;
        end else begin
            cal_en <= sequencer_cal_en;
            dfe_code <= sequencer_cal_en ? 4'd0 : dfe_register;
        end
    end

endmodule

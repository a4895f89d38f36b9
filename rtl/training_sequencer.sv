module training_sequencer #(
    parameter int SETTLE_CYCLES  = 16,
    parameter int CAL_WORDS      = 8,
    parameter int READ_WORDS     = 16,
    parameter int VERTICAL_WORDS = 16,
    parameter int ALIGN_WORDS    = 8
) (
    input  logic         clk,
    input  logic         reset_n,

    input  logic         start,
    input  logic [3:0]   skip,
    input  logic [15:0]  timeout,

    input  logic [127:0] words,
    input  logic [7:0]   words_valid,
    input  logic [47:0]  errors,
    input  logic [7:0]   errors_valid,

    input  logic [47:0]  trim_even_register,
    input  logic [47:0]  trim_odd_register,
    input  logic [47:0]  ctle_offset_register,
    input  logic [39:0]  pi_register,
    input  logic [31:0]  slip_register,
    input  logic [23:0]  delay_register,

    output logic         busy,
    output logic         done,
    output logic         timed_out,
    output logic [3:0]   step_timed_out,
    output logic [2:0]   step,
    output logic [15:0]  failed_slicers,
    output logic [7:0]   failed_lanes,

    output logic         cal_en,
    output logic         pattern_select,
    output logic         drive_thresholds,
    output logic         drive_pi,
    output logic         drive_slip,
    output logic [47:0]  trim_even,
    output logic [47:0]  trim_odd,
    output logic [47:0]  ctle_offset,
    output logic [39:0]  pi_code,
    output logic [31:0]  word_slip,
    output logic [23:0]  word_delay,
    output logic         commit_thresholds,
    output logic         commit_pi,
    output logic         commit_slip
);

    `include "ctle_offset_table.svh"

    localparam int LANES = 8;

    localparam logic [2:0] STEP_IDLE   = 3'd0;
    localparam logic [2:0] STEP_OFFSET = 3'd1;
    localparam logic [2:0] STEP_COARSE = 3'd2;
    localparam logic [2:0] STEP_READ   = 3'd3;
    localparam logic [2:0] STEP_FINE   = 3'd4;
    localparam logic [2:0] STEP_WORD   = 3'd5;

    localparam logic [2:0] PHASE_APPLY    = 3'd0;
    localparam logic [2:0] PHASE_SETTLE   = 3'd1;
    localparam logic [2:0] PHASE_MEASURE  = 3'd2;
    localparam logic [2:0] PHASE_EVALUATE = 3'd3;
    localparam logic [2:0] PHASE_SCAN     = 3'd4;
    localparam logic [2:0] PHASE_FINISH   = 3'd5;
    localparam logic [2:0] PHASE_VOLTS    = 3'd6;

    localparam logic [5:0] TRIM_TOP = 6'd63;
    localparam logic [5:0] TRIM_MID = 6'd32;
    // the DAC is searched by index, value + 31, so that index order is value order
    localparam logic [5:0] DAC_ZERO = 6'd31;
    localparam logic [5:0] DAC_TOP  = 6'd62;

    // 254 bits, two whole PRBS7 periods, hold exactly 128 ones
    localparam logic [4:0] STREAM_WORDS = 5'd16;
    localparam logic [7:0] STREAM_ONES  = 8'd128;

    localparam logic [6:0] TABLE_SIZE = 7'd63;
    localparam logic [6:0] VOLTS_LAST = 7'd126;

    function automatic logic [15:0] pattern_word(input logic [2:0] index);
        case (index)
            3'd0: pattern_word = 16'hb13a;
            3'd1: pattern_word = 16'h8a6e;
            3'd2: pattern_word = 16'h2aae;
            3'd3: pattern_word = 16'h92ba;
            3'd4: pattern_word = 16'hb598;
            3'd5: pattern_word = 16'hca5c;
            3'd6: pattern_word = 16'h4a6d;
            default: pattern_word = 16'h74e4;
        endcase
    endfunction

    function automatic logic [3:0] count_ones(input logic [7:0] value);
        count_ones = '0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            count_ones = count_ones + {3'd0, value[bit_index]};
    endfunction

    // one slicer's eight decisions of a word; word bit j came from the even slicer when slip + j is even
    function automatic logic [7:0] slicer_bits(input logic [15:0] word, input logic slip_odd,
                                               input logic odd);
        for (int pair = 0; pair < 8; pair++)
            slicer_bits[pair] = slip_odd ^ odd ? word[2*pair + 1] : word[2*pair];
    endfunction

    function automatic logic [7:0] distance_to_half(input logic [6:0] ones, input logic [6:0] decisions);
        logic [7:0] doubled;
        doubled = {ones, 1'b0};
        distance_to_half = doubled >= {1'b0, decisions} ? doubled - {1'b0, decisions}
                                                       : {1'b0, decisions} - doubled;
    endfunction

    // both vertical centrings share one skip bit
    function automatic logic [1:0] skip_bit(input logic [2:0] index);
        case (index)
            STEP_OFFSET: skip_bit = 2'd0;
            STEP_READ:   skip_bit = 2'd1;
            STEP_WORD:   skip_bit = 2'd3;
            default:     skip_bit = 2'd2;
        endcase
    endfunction

    function automatic logic [5:0] index_of(input logic [5:0] code);
        index_of = code[5] ? DAC_ZERO - {1'b0, code[4:0]} : DAC_ZERO + {1'b0, code[4:0]};
    endfunction

    function automatic logic [5:0] code_of(input logic [5:0] index);
        code_of = index < DAC_ZERO ? {1'b1, 5'(DAC_ZERO - index)} : {1'b0, 5'(index - DAC_ZERO)};
    endfunction

    // binary steps on trials 0 to 5, then the result c and c + 1 for the nearer of the two to half
    function automatic logic [5:0] search_code(input logic [5:0] sar, input logic [5:0] trial,
                                               input logic [5:0] top);
        logic [5:0] raised;
        raised = sar | (6'd32 >> trial);
        if (trial < 6'd6)
            search_code = raised > top ? top : raised;
        else if (trial == 6'd6 || sar >= top)
            search_code = sar;
        else
            search_code = sar + 6'd1;
    endfunction

    // sequencing
    logic [2:0]  phase;
    logic [7:0]  wait_count;
    logic [15:0] step_cycles;
    logic [5:0]  trial;
    logic [1:0]  stage;
    logic [1:0]  pi_step;
    logic [6:0]  scan_index;
    logic [2:0]  cycle_phase;

    // per-lane measurement
    logic [6:0]  ones_even [0:LANES-1];
    logic [6:0]  ones_odd [0:LANES-1];
    logic [6:0]  decisions [0:LANES-1];
    logic [7:0]  stream_ones [0:LANES-1];
    logic [4:0]  stream_words [0:LANES-1];
    logic [15:0] error_sum [0:LANES-1];
    logic [5:0]  words_seen [0:LANES-1];

    // two searches a lane, even or down in the low half, odd or up in the high half
    logic [11:0] sar [0:LANES-1];
    logic [11:0] trial_code [0:LANES-1];
    logic [13:0] ones_at_code [0:LANES-1];
    logic [6:0]  decisions_at_code [0:LANES-1];
    logic [1:0]  saw_low [0:LANES-1];
    logic [1:0]  saw_high [0:LANES-1];

    // DAC codes to volts and back
    logic [5:0]         null_even [0:LANES-1];
    logic [5:0]         null_odd [0:LANES-1];
    logic signed [15:0] volts_low [0:LANES-1];
    logic signed [15:0] volts_high [0:LANES-1];
    logic [17:0]        best_distance [0:LANES-1];
    logic [5:0]         nearest [0:LANES-1];
    logic signed [15:0] table_entry;
    logic [5:0]         table_index;

    // vertical centring
    logic [5:0]         base_dac [0:LANES-1];
    logic signed [16:0] best_width [0:LANES-1];
    logic [5:0]         best_middle [0:LANES-1];

    // read centring
    logic [31:0] open_codes [0:LANES-1];
    logic [5:0]  run_length [0:LANES-1];
    logic [5:0]  best_length [0:LANES-1];
    logic [5:0]  best_end [0:LANES-1];

    // word alignment
    logic        found [0:LANES-1];
    logic [3:0]  found_slip [0:LANES-1];
    logic [2:0]  word_phase [0:LANES-1];
    logic [2:0]  trial_phase [0:LANES-1];
    logic [2:0]  expected_index [0:LANES-1];
    logic [4:0]  matched [0:LANES-1];
    logic        broken [0:LANES-1];

    // outputs held per lane
    logic [5:0]  out_trim_even [0:LANES-1];
    logic [5:0]  out_trim_odd [0:LANES-1];
    logic [5:0]  out_dac [0:LANES-1];
    logic [4:0]  out_pi [0:LANES-1];
    logic [3:0]  out_slip [0:LANES-1];
    logic [2:0]  out_delay [0:LANES-1];

    logic [2:0]  next_step;
    logic [5:0]  last_trial;
    logic [7:0]  measure_words;
    logic        step_expired;
    logic [2:0]  target_phase;
    logic [2:0]  candidate;
    logic [2:0]  candidate_worst;
    logic [3:0]  best_worst;

    always_comb begin
        for (int lane = 0; lane < LANES; lane++) begin
            trim_even[6*lane +: 6] = out_trim_even[lane];
            trim_odd[6*lane +: 6] = out_trim_odd[lane];
            ctle_offset[6*lane +: 6] = code_of(out_dac[lane]);
            pi_code[5*lane +: 5] = out_pi[lane];
            word_slip[4*lane +: 4] = out_slip[lane];
            word_delay[3*lane +: 3] = out_delay[lane];
        end
    end

    // next step after the current one, skipping those asked to be skipped
    always_comb begin
        next_step = STEP_IDLE;
        for (int following = 5; following >= 1; following--)
            if (following > step && !skip[skip_bit(3'(following))])
                next_step = 3'(following);
    end

    always_comb begin
        case (step)
            STEP_OFFSET: begin measure_words = CAL_WORDS[7:0];      last_trial = 6'd7; end
            STEP_READ:   begin measure_words = READ_WORDS[7:0];     last_trial = 6'd31; end
            STEP_COARSE,
            STEP_FINE:   begin measure_words = VERTICAL_WORDS[7:0]; last_trial = 6'd5; end
            default:     begin measure_words = ALIGN_WORDS[7:0];    last_trial = 6'd15; end
        endcase
    end

    assign step_expired = step != STEP_IDLE && step_cycles >= timeout;

    assign candidate = scan_index[2:0];

    // one table read a cycle serves every lane, codes to volts on the first pass and back on the second
    assign table_index = scan_index < TABLE_SIZE ? scan_index[5:0] : 6'(scan_index - TABLE_SIZE);
    assign table_entry = ctle_offset_shift(table_index);

    // largest delay that the scanned target asks of a lane, as a balanced maximum
    always_comb begin
        logic [2:0] needed [0:LANES-1];
        logic [2:0] pairs [0:3];
        logic [2:0] quads [0:1];
        for (int lane = 0; lane < LANES; lane++)
            needed[lane] = found[lane] ? word_phase[lane] - candidate : 3'd0;
        for (int index = 0; index < 4; index++)
            pairs[index] = needed[2*index] > needed[2*index+1] ? needed[2*index] : needed[2*index+1];
        for (int index = 0; index < 2; index++)
            quads[index] = pairs[2*index] > pairs[2*index+1] ? pairs[2*index] : pairs[2*index+1];
        candidate_worst = quads[0] > quads[1] ? quads[0] : quads[1];
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step <= STEP_IDLE;
            phase <= PHASE_APPLY;
            wait_count <= '0;
            step_cycles <= '0;
            trial <= '0;
            stage <= '0;
            pi_step <= '0;
            scan_index <= '0;
            target_phase <= '0;
            best_worst <= '0;
            cycle_phase <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            timed_out <= 1'b0;
            step_timed_out <= '0;
            failed_slicers <= '0;
            failed_lanes <= '0;
            cal_en <= 1'b0;
            pattern_select <= 1'b0;
            drive_thresholds <= 1'b0;
            drive_pi <= 1'b0;
            drive_slip <= 1'b0;
            commit_thresholds <= 1'b0;
            commit_pi <= 1'b0;
            commit_slip <= 1'b0;
            for (int lane = 0; lane < LANES; lane++) begin
                ones_even[lane] <= '0;
                ones_odd[lane] <= '0;
                decisions[lane] <= '0;
                stream_ones[lane] <= '0;
                stream_words[lane] <= '0;
                error_sum[lane] <= '0;
                words_seen[lane] <= '0;
                sar[lane] <= '0;
                trial_code[lane] <= '0;
                ones_at_code[lane] <= '0;
                decisions_at_code[lane] <= '0;
                saw_low[lane] <= '0;
                saw_high[lane] <= '0;
                null_even[lane] <= '0;
                null_odd[lane] <= '0;
                volts_low[lane] <= '0;
                volts_high[lane] <= '0;
                best_distance[lane] <= '0;
                nearest[lane] <= '0;
                base_dac[lane] <= '0;
                best_width[lane] <= '0;
                best_middle[lane] <= '0;
                open_codes[lane] <= '0;
                run_length[lane] <= '0;
                best_length[lane] <= '0;
                best_end[lane] <= '0;
                found[lane] <= 1'b0;
                found_slip[lane] <= '0;
                word_phase[lane] <= '0;
                trial_phase[lane] <= '0;
                expected_index[lane] <= '0;
                matched[lane] <= '0;
                broken[lane] <= 1'b0;
                out_trim_even[lane] <= '0;
                out_trim_odd[lane] <= '0;
                out_dac[lane] <= DAC_ZERO;
                out_pi[lane] <= '0;
                out_slip[lane] <= '0;
                out_delay[lane] <= '0;
            end
        end else begin
            cycle_phase <= cycle_phase + 3'd1;
            commit_thresholds <= 1'b0;
            commit_pi <= 1'b0;
            commit_slip <= 1'b0;

            if (step == STEP_IDLE) begin
                if (start && !busy) begin
                    busy <= 1'b1;
                    done <= 1'b0;
                    timed_out <= 1'b0;
                    step_timed_out <= '0;
                    failed_slicers <= '0;
                    failed_lanes <= '0;
                    step_cycles <= '0;
                    phase <= PHASE_APPLY;
                    trial <= '0;
                    stage <= '0;
                    pi_step <= '0;
                    for (int lane = 0; lane < LANES; lane++) begin
                        out_trim_even[lane] <= trim_even_register[6*lane +: 6];
                        out_trim_odd[lane] <= trim_odd_register[6*lane +: 6];
                        out_dac[lane] <= index_of(ctle_offset_register[6*lane +: 6]);
                        out_pi[lane] <= pi_register[5*lane +: 5];
                        out_slip[lane] <= slip_register[4*lane +: 4];
                        out_delay[lane] <= delay_register[3*lane +: 3];
                        sar[lane] <= '0;
                        saw_low[lane] <= '0;
                        saw_high[lane] <= '0;
                        best_width[lane] <= -17'sd1;
                        found[lane] <= 1'b0;
                    end
                    step <= next_step;
                    if (next_step == STEP_OFFSET)
                        cal_en <= 1'b1;
                    if (next_step == STEP_IDLE) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end else if (step_expired) begin
                // abandon the step and keep the registers as they were before it
                step_timed_out[skip_bit(step)] <= 1'b1;
                timed_out <= 1'b1;
                failed_lanes <= 8'hff;
                if (step == STEP_OFFSET)
                    failed_slicers <= 16'hffff;
                for (int lane = 0; lane < LANES; lane++) begin
                    out_trim_even[lane] <= trim_even_register[6*lane +: 6];
                    out_trim_odd[lane] <= trim_odd_register[6*lane +: 6];
                    out_dac[lane] <= index_of(ctle_offset_register[6*lane +: 6]);
                    out_pi[lane] <= pi_register[5*lane +: 5];
                    out_slip[lane] <= slip_register[4*lane +: 4];
                    out_delay[lane] <= delay_register[3*lane +: 3];
                    sar[lane] <= '0;
                    saw_low[lane] <= '0;
                    saw_high[lane] <= '0;
                end
                phase <= PHASE_APPLY;
                trial <= '0;
                stage <= '0;
                pi_step <= '0;
                step_cycles <= '0;
                step <= next_step;
                cal_en <= next_step == STEP_OFFSET;
                pattern_select <= 1'b0;
                drive_thresholds <= 1'b0;
                drive_pi <= 1'b0;
                drive_slip <= 1'b0;
                if (next_step == STEP_IDLE) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end else begin
                step_cycles <= step_cycles + 16'd1;

                case (phase)
                    PHASE_APPLY: begin
                        wait_count <= '0;
                        case (step)
                            // the DAC on each slicer's own votes with both trims at mid code, then both trims at once
                            STEP_OFFSET: begin
                                drive_thresholds <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    logic [5:0] even_code;
                                    logic [5:0] odd_code;
                                    if (stage == 2'd2) begin
                                        even_code = search_code(sar[lane][5:0], trial, TRIM_TOP);
                                        odd_code = search_code(sar[lane][11:6], trial, TRIM_TOP);
                                        out_trim_even[lane] <= even_code;
                                        out_trim_odd[lane] <= odd_code;
                                    end else begin
                                        even_code = search_code(stage[0] ? sar[lane][11:6] : sar[lane][5:0], trial, DAC_TOP);
                                        odd_code = even_code;
                                        out_dac[lane] <= even_code;
                                        out_trim_even[lane] <= TRIM_MID;
                                        out_trim_odd[lane] <= TRIM_MID;
                                    end
                                    trial_code[lane] <= {odd_code, even_code};
                                end
                            end
                            STEP_COARSE, STEP_FINE: begin
                                drive_thresholds <= 1'b1;
                                if (step == STEP_COARSE)
                                    drive_pi <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    logic [5:0] code;
                                    code = search_code(stage[0] ? sar[lane][11:6] : sar[lane][5:0], trial, DAC_TOP);
                                    if (trial == 6'd0 && stage == 2'd0 && pi_step == 2'd0)
                                        base_dac[lane] <= out_dac[lane];
                                    trial_code[lane] <= {code, code};
                                    out_dac[lane] <= code;
                                    if (step == STEP_COARSE)
                                        out_pi[lane] <= pi_register[5*lane +: 5] + {1'b0, pi_step, 2'b00};
                                end
                            end
                            STEP_READ: begin
                                drive_pi <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++)
                                    out_pi[lane] <= trial[4:0];
                            end
                            STEP_WORD: begin
                                drive_slip <= 1'b1;
                                pattern_select <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++)
                                    if (!found[lane])
                                        out_slip[lane] <= trial[3:0];
                            end
                            default: ;
                        endcase
                        phase <= PHASE_SETTLE;
                    end

                    PHASE_SETTLE: begin
                        wait_count <= wait_count + 8'd1;
                        for (int lane = 0; lane < LANES; lane++) begin
                            ones_even[lane] <= '0;
                            ones_odd[lane] <= '0;
                            decisions[lane] <= '0;
                            stream_ones[lane] <= '0;
                            stream_words[lane] <= '0;
                            error_sum[lane] <= '0;
                            words_seen[lane] <= '0;
                            matched[lane] <= '0;
                            broken[lane] <= 1'b0;
                        end
                        if (wait_count == SETTLE_CYCLES[7:0] - 8'd1) begin
                            wait_count <= '0;
                            phase <= PHASE_MEASURE;
                        end
                    end

                    // every cycle of the window counts, up to its last
                    PHASE_MEASURE: begin
                        wait_count <= wait_count + 8'd1;
                        for (int lane = 0; lane < LANES; lane++) begin
                            logic [15:0] word;
                            logic [15:0] counted;
                            word = words[16*lane +: 16];
                            if (words_valid[lane]) begin
                                ones_even[lane] <= ones_even[lane] + {3'd0, count_ones(slicer_bits(word, out_slip[lane][0], 1'b0))};
                                ones_odd[lane] <= ones_odd[lane] + {3'd0, count_ones(slicer_bits(word, out_slip[lane][0], 1'b1))};
                                decisions[lane] <= decisions[lane] + 7'd8;
                                if (stream_words[lane] != STREAM_WORDS) begin
                                    counted = stream_words[lane] == STREAM_WORDS - 5'd1 ? word & 16'h3fff : word;
                                    stream_ones[lane] <= stream_ones[lane] + {4'd0, count_ones(counted[7:0])}
                                                                           + {4'd0, count_ones(counted[15:8])};
                                    stream_words[lane] <= stream_words[lane] + 5'd1;
                                end
                                if (!found[lane]) begin
                                    logic       hit;
                                    logic [2:0] index;
                                    hit = 1'b0;
                                    index = '0;
                                    for (int entry = 0; entry < 8; entry++)
                                        if (word == pattern_word(entry[2:0])) begin
                                            hit = 1'b1;
                                            index = entry[2:0];
                                        end
                                    if (!hit || (matched[lane] != 5'd0 && index != expected_index[lane]))
                                        broken[lane] <= 1'b1;
                                    if (matched[lane] == 5'd0)
                                        trial_phase[lane] <= index - cycle_phase;
                                    expected_index[lane] <= index + 3'd1;
                                    matched[lane] <= matched[lane] + 5'd1;
                                end
                            end
                            if (errors_valid[lane]) begin
                                words_seen[lane] <= words_seen[lane] + 6'd1;
                                error_sum[lane] <= error_sum[lane] + {10'd0, errors[6*lane +: 6]};
                            end
                        end
                        if (wait_count == measure_words - 8'd1)
                            phase <= PHASE_EVALUATE;
                    end

                    PHASE_EVALUATE: begin
                        phase <= PHASE_APPLY;
                        trial <= trial + 6'd1;
                        case (step)
                            STEP_OFFSET: begin
                                for (int lane = 0; lane < LANES; lane++) begin
                                    for (int path = 0; path < 2; path++) begin
                                        logic [6:0] ones;
                                        logic       high;
                                        logic       low;
                                        logic [5:0] result;
                                        logic [5:0] tried;
                                        logic       stuck;
                                        ones = path == 1 ? ones_odd[lane] : ones_even[lane];
                                        high = decisions[lane] != 7'd0 && {ones, 1'b0} >= {1'b0, decisions[lane]};
                                        low = decisions[lane] != 7'd0 && !high;
                                        tried = trial_code[lane][6*path +: 6];
                                        if (stage == 2'd2 || stage[0] == path[0]) begin
                                            if (high)
                                                saw_high[lane][path] <= 1'b1;
                                            if (low)
                                                saw_low[lane][path] <= 1'b1;
                                            if (trial < 6'd6 && low)
                                                sar[lane][6*path +: 6] <= tried;
                                            if (trial == 6'd6) begin
                                                ones_at_code[lane][7*path +: 7] <= ones;
                                                decisions_at_code[lane] <= decisions[lane];
                                            end
                                            if (trial == 6'd7) begin
                                                // the nearer of c and c+1 to half
                                                if (tried != sar[lane][6*path +: 6]
                                                    && distance_to_half(ones, decisions[lane])
                                                       < distance_to_half(ones_at_code[lane][7*path +: 7], decisions_at_code[lane]))
                                                    result = tried;
                                                else
                                                    result = sar[lane][6*path +: 6];
                                                stuck = !((saw_low[lane][path] || low) && (saw_high[lane][path] || high));
                                                if (stage == 2'd2) begin
                                                    if (path == 1)
                                                        out_trim_odd[lane] <= result;
                                                    else
                                                        out_trim_even[lane] <= result;
                                                    if (stuck)
                                                        failed_slicers[2*lane + path] <= 1'b1;
                                                end else begin
                                                    if (path == 1)
                                                        null_odd[lane] <= result;
                                                    else
                                                        null_even[lane] <= result;
                                                    if (stuck)
                                                        failed_lanes[lane] <= 1'b1;
                                                end
                                                sar[lane][6*path +: 6] <= '0;
                                                saw_low[lane][path] <= 1'b0;
                                                saw_high[lane][path] <= 1'b0;
                                            end
                                        end
                                    end
                                end
                                if (trial == 6'd7) begin
                                    trial <= '0;
                                    stage <= stage + 2'd1;
                                    if (stage == 2'd1) begin
                                        phase <= PHASE_VOLTS;
                                        scan_index <= '0;
                                    end else if (stage == 2'd2)
                                        phase <= PHASE_FINISH;
                                end
                            end

                            // the direction of the errors comes from the ones in two whole PRBS7 periods,
                            // so that both searches stay monotonic from a DAC value outside the eye
                            STEP_COARSE, STEP_FINE: begin
                                for (int lane = 0; lane < LANES; lane++) begin
                                    logic clean;
                                    logic complete;
                                    logic below;
                                    logic above;
                                    logic holds;
                                    clean = error_sum[lane] == 16'd0 && words_seen[lane] >= VERTICAL_WORDS[5:0] / 2;
                                    complete = stream_words[lane] == STREAM_WORDS;
                                    below = !clean && (!complete || stream_ones[lane] <= STREAM_ONES);
                                    above = !clean && (!complete || stream_ones[lane] >= STREAM_ONES);
                                    holds = stage[0] ? !above : below;
                                    if (holds) begin
                                        saw_low[lane][stage[0]] <= 1'b1;
                                        if (stage[0])
                                            sar[lane][11:6] <= trial_code[lane][11:6];
                                        else
                                            sar[lane][5:0] <= trial_code[lane][5:0];
                                    end else
                                        saw_high[lane][stage[0]] <= 1'b1;
                                end
                                if (trial == last_trial) begin
                                    trial <= '0;
                                    if (stage[0]) begin
                                        stage <= '0;
                                        phase <= PHASE_VOLTS;
                                        scan_index <= '0;
                                    end else
                                        stage <= 2'd1;
                                end
                            end

                            STEP_READ: begin
                                for (int lane = 0; lane < LANES; lane++)
                                    open_codes[lane][trial[4:0]] <= error_sum[lane] == 16'd0
                                                                    && words_seen[lane] >= READ_WORDS[5:0] / 2;
                                if (trial == 6'd31) begin
                                    phase <= PHASE_SCAN;
                                    scan_index <= '0;
                                    for (int lane = 0; lane < LANES; lane++) begin
                                        run_length[lane] <= '0;
                                        best_length[lane] <= '0;
                                        best_end[lane] <= '0;
                                    end
                                end
                            end

                            STEP_WORD: begin
                                for (int lane = 0; lane < LANES; lane++)
                                    if (!found[lane] && !broken[lane] && matched[lane] >= ALIGN_WORDS[4:0] / 2) begin
                                        found[lane] <= 1'b1;
                                        found_slip[lane] <= out_slip[lane];
                                        word_phase[lane] <= trial_phase[lane];
                                    end
                                if (trial == last_trial) begin
                                    phase <= PHASE_SCAN;
                                    scan_index <= '0;
                                    best_worst <= 4'd8;
                                end
                            end

                            default: ;
                        endcase
                    end

                    // the middle of two DAC codes in volts, the first pass reading both ends from the
                    // table, the second finding the index nearest their mean and the last cycle using it
                    PHASE_VOLTS: begin
                        scan_index <= scan_index + 7'd1;
                        for (int lane = 0; lane < LANES; lane++) begin
                            logic [5:0]         low_end;
                            logic [5:0]         high_end;
                            logic               empty;
                            logic signed [16:0] target;
                            logic signed [16:0] twice;
                            logic [17:0]        distance;
                            logic signed [16:0] width;
                            low_end = step == STEP_OFFSET ? null_even[lane] : sar[lane][5:0] + 6'd1;
                            high_end = step == STEP_OFFSET ? null_odd[lane] : sar[lane][11:6];
                            empty = step != STEP_OFFSET && low_end > high_end;
                            target = 17'(volts_low[lane]) + 17'(volts_high[lane]);
                            twice = {table_entry, 1'b0};
                            distance = twice >= target ? 18'(twice - target) : 18'(target - twice);
                            width = 17'(volts_high[lane]) - 17'(volts_low[lane]);
                            if (scan_index < TABLE_SIZE) begin
                                if (table_index == low_end)
                                    volts_low[lane] <= table_entry;
                                if (table_index == high_end)
                                    volts_high[lane] <= table_entry;
                            end else if (scan_index < VOLTS_LAST) begin
                                if (scan_index == TABLE_SIZE || distance < best_distance[lane]) begin
                                    best_distance[lane] <= distance;
                                    nearest[lane] <= table_index;
                                end
                            end else begin
                                case (step)
                                    STEP_OFFSET: out_dac[lane] <= nearest[lane];
                                    STEP_COARSE:
                                        if (!empty && width > best_width[lane]) begin
                                            best_width[lane] <= width;
                                            best_middle[lane] <= nearest[lane];
                                        end
                                    default: begin
                                        out_dac[lane] <= empty ? base_dac[lane] : nearest[lane];
                                        if (empty || saw_low[lane] != 2'b11 || saw_high[lane] != 2'b11)
                                            failed_lanes[lane] <= 1'b1;
                                    end
                                endcase
                                if (step != STEP_OFFSET) begin
                                    sar[lane] <= '0;
                                    saw_low[lane] <= '0;
                                    saw_high[lane] <= '0;
                                end
                            end
                        end
                        if (scan_index == VOLTS_LAST) begin
                            scan_index <= '0;
                            trial <= '0;
                            pi_step <= pi_step + 2'd1;
                            if (step == STEP_OFFSET || (step == STEP_COARSE && pi_step != 2'd3))
                                phase <= PHASE_APPLY;
                            else
                                phase <= PHASE_FINISH;
                        end
                    end

                    // the alignment target is the latest lane, so that no lane needs more than 7 words
                    PHASE_SCAN: if (step == STEP_WORD) begin
                        scan_index <= scan_index + 7'd1;
                        if ({1'b0, candidate_worst} < best_worst) begin
                            best_worst <= {1'b0, candidate_worst};
                            target_phase <= candidate;
                        end
                        if (scan_index == 7'd7)
                            phase <= PHASE_FINISH;
                    end else begin
                        // a code counts as open only when code + 16, one UI later, is open too,
                        // because a marginal code missed at one UI boundary would join the two runs
                        // and put the centre of the joined run on the other boundary
                        scan_index <= scan_index + 7'd1;
                        for (int lane = 0; lane < LANES; lane++) begin
                            logic [5:0] length;
                            logic       open;
                            open = open_codes[lane][{1'b0, scan_index[3:0]}] && open_codes[lane][{1'b1, scan_index[3:0]}];
                            length = open ? (run_length[lane] == 6'd16 ? 6'd16 : run_length[lane] + 6'd1) : 6'd0;
                            run_length[lane] <= length;
                            if (length > best_length[lane]) begin
                                best_length[lane] <= length;
                                best_end[lane] <= scan_index[5:0];
                            end
                        end
                        if (scan_index == 7'd31)
                            phase <= PHASE_FINISH;
                    end

                    PHASE_FINISH: begin
                        phase <= PHASE_APPLY;
                        trial <= '0;
                        stage <= '0;
                        pi_step <= '0;
                        step_cycles <= '0;
                        drive_thresholds <= 1'b0;
                        drive_pi <= 1'b0;
                        drive_slip <= 1'b0;
                        pattern_select <= 1'b0;
                        cal_en <= next_step == STEP_OFFSET;
                        step <= next_step;
                        if (next_step == STEP_IDLE) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                        end
                        case (step)
                            STEP_OFFSET, STEP_FINE:
                                commit_thresholds <= 1'b1;
                            STEP_COARSE: begin
                                commit_thresholds <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    out_pi[lane] <= pi_register[5*lane +: 5];
                                    if (best_width[lane] < 0) begin
                                        failed_lanes[lane] <= 1'b1;
                                        out_dac[lane] <= base_dac[lane];
                                    end else
                                        out_dac[lane] <= best_middle[lane];
                                end
                            end
                            STEP_READ: begin
                                commit_pi <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    if (best_length[lane] == 6'd0) begin
                                        failed_lanes[lane] <= 1'b1;
                                        out_pi[lane] <= pi_register[5*lane +: 5];
                                    end else
                                        out_pi[lane] <= {1'b0, best_end[lane][3:0] - ((best_length[lane][3:0] - 4'd1) >> 1)};
                                end
                            end
                            STEP_WORD: begin
                                commit_slip <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    if (found[lane]) begin
                                        out_slip[lane] <= found_slip[lane];
                                        out_delay[lane] <= word_phase[lane] - target_phase;
                                    end else begin
                                        failed_lanes[lane] <= 1'b1;
                                        out_slip[lane] <= slip_register[4*lane +: 4];
                                        out_delay[lane] <= delay_register[3*lane +: 3];
                                    end
                                end
                            end
                            default: ;
                        endcase
                    end

                    default: phase <= PHASE_APPLY;
                endcase
            end
        end
    end

endmodule

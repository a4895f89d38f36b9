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
    output logic         drive_trims,
    output logic         drive_pi,
    output logic         drive_slip,
    output logic [47:0]  trim_even,
    output logic [47:0]  trim_odd,
    output logic [39:0]  pi_code,
    output logic [31:0]  word_slip,
    output logic [23:0]  word_delay,
    output logic         commit_trims,
    output logic         commit_pi,
    output logic         commit_slip
);

    localparam int LANES = 8;

    localparam logic [2:0] STEP_IDLE     = 3'd0;
    localparam logic [2:0] STEP_OFFSET   = 3'd1;
    localparam logic [2:0] STEP_READ     = 3'd2;
    localparam logic [2:0] STEP_VERTICAL = 3'd3;
    localparam logic [2:0] STEP_WORD     = 3'd4;

    localparam logic [2:0] PHASE_APPLY    = 3'd0;
    localparam logic [2:0] PHASE_SETTLE   = 3'd1;
    localparam logic [2:0] PHASE_MEASURE  = 3'd2;
    localparam logic [2:0] PHASE_EVALUATE = 3'd3;
    localparam logic [2:0] PHASE_SCAN     = 3'd4;
    localparam logic [2:0] PHASE_FINISH   = 3'd5;

    localparam logic [5:0] TRIM_TOP = 6'd63;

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

    // sequencing
    logic [2:0]  phase;
    logic [7:0]  wait_count;
    logic [15:0] step_cycles;
    logic [5:0]  trial;
    logic        offset_slicer;
    logic        offset_hold;
    logic        vertical_down;
    logic [6:0]  scan_index;
    logic [2:0]  cycle_phase;

    // per-lane measurement
    logic [6:0]  ones [0:LANES-1];
    logic [6:0]  decisions [0:LANES-1];
    logic [15:0] error_sum [0:LANES-1];
    logic [5:0]  words_seen [0:LANES-1];

    // offset calibration
    logic [5:0]  sar [0:LANES-1];
    logic [5:0]  trial_code [0:LANES-1];
    logic [6:0]  ones_at_code [0:LANES-1];
    logic [6:0]  decisions_at_code [0:LANES-1];
    logic [5:0]  first_null [0:LANES-1];
    logic        saw_low [0:LANES-1];
    logic        saw_high [0:LANES-1];
    logic [5:0]  cal_even [0:LANES-1];
    logic [5:0]  cal_odd [0:LANES-1];

    // read centring
    logic [31:0] open_codes [0:LANES-1];
    logic [5:0]  run_length [0:LANES-1];
    logic [5:0]  best_length [0:LANES-1];
    logic [5:0]  best_end [0:LANES-1];

    // vertical centring
    logic [6:0]  good_step [0:LANES-1];
    logic [6:0]  bad_step [0:LANES-1];
    logic [6:0]  trial_step [0:LANES-1];
    logic [6:0]  up_edge [0:LANES-1];
    logic [5:0]  base_even [0:LANES-1];
    logic [5:0]  base_odd [0:LANES-1];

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
            pi_code[5*lane +: 5] = out_pi[lane];
            word_slip[4*lane +: 4] = out_slip[lane];
            word_delay[3*lane +: 3] = out_delay[lane];
        end
    end

    // next step after the current one, skipping those asked to be skipped
    always_comb begin
        next_step = STEP_IDLE;
        for (int following = 4; following >= 1; following--)
            if (following > step && !skip[following-1])
                next_step = 3'(following);
    end

    always_comb begin
        case (step)
            STEP_OFFSET:   begin measure_words = CAL_WORDS[7:0];      last_trial = 6'd7; end
            STEP_READ:     begin measure_words = READ_WORDS[7:0];     last_trial = 6'd31; end
            STEP_VERTICAL: begin measure_words = VERTICAL_WORDS[7:0]; last_trial = 6'd6; end
            default:       begin measure_words = ALIGN_WORDS[7:0];    last_trial = 6'd15; end
        endcase
    end

    assign step_expired = step != STEP_IDLE && step_cycles >= timeout;

    assign candidate = scan_index[2:0];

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
            offset_slicer <= 1'b0;
            offset_hold <= 1'b0;
            vertical_down <= 1'b0;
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
            drive_trims <= 1'b0;
            drive_pi <= 1'b0;
            drive_slip <= 1'b0;
            commit_trims <= 1'b0;
            commit_pi <= 1'b0;
            commit_slip <= 1'b0;
            for (int lane = 0; lane < LANES; lane++) begin
                ones[lane] <= '0;
                decisions[lane] <= '0;
                error_sum[lane] <= '0;
                words_seen[lane] <= '0;
                sar[lane] <= '0;
                trial_code[lane] <= '0;
                ones_at_code[lane] <= '0;
                decisions_at_code[lane] <= '0;
                first_null[lane] <= '0;
                saw_low[lane] <= 1'b0;
                saw_high[lane] <= 1'b0;
                cal_even[lane] <= '0;
                cal_odd[lane] <= '0;
                open_codes[lane] <= '0;
                run_length[lane] <= '0;
                best_length[lane] <= '0;
                best_end[lane] <= '0;
                good_step[lane] <= '0;
                bad_step[lane] <= '0;
                trial_step[lane] <= '0;
                up_edge[lane] <= '0;
                base_even[lane] <= '0;
                base_odd[lane] <= '0;
                found[lane] <= 1'b0;
                found_slip[lane] <= '0;
                word_phase[lane] <= '0;
                trial_phase[lane] <= '0;
                expected_index[lane] <= '0;
                matched[lane] <= '0;
                broken[lane] <= 1'b0;
                out_trim_even[lane] <= '0;
                out_trim_odd[lane] <= '0;
                out_pi[lane] <= '0;
                out_slip[lane] <= '0;
                out_delay[lane] <= '0;
            end
        end else begin
            cycle_phase <= cycle_phase + 3'd1;
            commit_trims <= 1'b0;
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
                    offset_slicer <= 1'b0;
                    offset_hold <= 1'b0;
                    vertical_down <= 1'b0;
                    for (int lane = 0; lane < LANES; lane++) begin
                        out_trim_even[lane] <= trim_even_register[6*lane +: 6];
                        out_trim_odd[lane] <= trim_odd_register[6*lane +: 6];
                        out_pi[lane] <= pi_register[5*lane +: 5];
                        out_slip[lane] <= slip_register[4*lane +: 4];
                        out_delay[lane] <= delay_register[3*lane +: 3];
                        sar[lane] <= '0;
                        saw_low[lane] <= 1'b0;
                        saw_high[lane] <= 1'b0;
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
                step_timed_out[2'(step - 3'd1)] <= 1'b1;
                timed_out <= 1'b1;
                failed_lanes <= 8'hff;
                if (step == STEP_OFFSET)
                    failed_slicers <= 16'hffff;
                for (int lane = 0; lane < LANES; lane++) begin
                    out_trim_even[lane] <= trim_even_register[6*lane +: 6];
                    out_trim_odd[lane] <= trim_odd_register[6*lane +: 6];
                    out_pi[lane] <= pi_register[5*lane +: 5];
                    out_slip[lane] <= slip_register[4*lane +: 4];
                    out_delay[lane] <= delay_register[3*lane +: 3];
                    sar[lane] <= '0;
                    saw_low[lane] <= 1'b0;
                    saw_high[lane] <= 1'b0;
                end
                phase <= PHASE_APPLY;
                trial <= '0;
                step_cycles <= '0;
                step <= next_step;
                cal_en <= next_step == STEP_OFFSET;
                pattern_select <= 1'b0;
                drive_trims <= 1'b0;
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
                            STEP_OFFSET: begin
                                drive_trims <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    logic [5:0] code;
                                    if (trial < 6'd6)
                                        code = sar[lane] | (6'd32 >> trial);
                                    else if (trial == 6'd6 || sar[lane] == TRIM_TOP)
                                        code = sar[lane];
                                    else
                                        code = sar[lane] + 6'd1;
                                    trial_code[lane] <= code;
                                    // the other slicer is held at one end, so it holds the tap one way
                                    if (offset_slicer) begin
                                        out_trim_odd[lane] <= code;
                                        out_trim_even[lane] <= offset_hold ? TRIM_TOP : 6'd0;
                                    end else begin
                                        out_trim_even[lane] <= code;
                                        out_trim_odd[lane] <= offset_hold ? TRIM_TOP : 6'd0;
                                    end
                                end
                            end
                            STEP_READ: begin
                                drive_pi <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++)
                                    out_pi[lane] <= trial[4:0];
                            end
                            STEP_VERTICAL: begin
                                drive_trims <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    logic [5:0] even_base;
                                    logic [5:0] odd_base;
                                    logic [6:0] amount;
                                    even_base = trial == 6'd0 && !vertical_down ? trim_even_register[6*lane +: 6] : base_even[lane];
                                    odd_base = trial == 6'd0 && !vertical_down ? trim_odd_register[6*lane +: 6] : base_odd[lane];
                                    if (trial == 6'd0 && !vertical_down) begin
                                        base_even[lane] <= even_base;
                                        base_odd[lane] <= odd_base;
                                        good_step[lane] <= '0;
                                        bad_step[lane] <= 7'd63 - {1'b0, (even_base > odd_base ? even_base : odd_base)} + 7'd1;
                                    end
                                    if (trial == 6'd0 || bad_step[lane] - good_step[lane] <= 7'd1)
                                        amount = trial == 6'd0 ? 7'd0 : good_step[lane];
                                    else
                                        amount = (good_step[lane] + bad_step[lane]) >> 1;
                                    trial_step[lane] <= amount;
                                    if (vertical_down) begin
                                        out_trim_even[lane] <= even_base - amount[5:0];
                                        out_trim_odd[lane] <= odd_base - amount[5:0];
                                    end else begin
                                        out_trim_even[lane] <= even_base + amount[5:0];
                                        out_trim_odd[lane] <= odd_base + amount[5:0];
                                    end
                                end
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
                            ones[lane] <= '0;
                            decisions[lane] <= '0;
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
                            word = words[16*lane +: 16];
                            if (words_valid[lane]) begin
                                ones[lane] <= ones[lane] + {3'd0, count_ones(slicer_bits(word, out_slip[lane][0], offset_slicer))};
                                decisions[lane] <= decisions[lane] + 7'd8;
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
                                    logic high;
                                    logic low;
                                    logic [5:0] nearest;
                                    logic [5:0] null_code;
                                    logic [6:0] midpoint;
                                    logic       lane_failed;
                                    high = decisions[lane] != 7'd0 && {ones[lane], 1'b0} >= {1'b0, decisions[lane]};
                                    low = decisions[lane] != 7'd0 && !high;
                                    lane_failed = 1'b0;
                                    if (high)
                                        saw_high[lane] <= 1'b1;
                                    if (low)
                                        saw_low[lane] <= 1'b1;
                                    if (trial < 6'd6 && low)
                                        sar[lane] <= trial_code[lane];
                                    if (trial == 6'd6) begin
                                        ones_at_code[lane] <= ones[lane];
                                        decisions_at_code[lane] <= decisions[lane];
                                    end
                                    if (trial == 6'd7) begin
                                        // the nearer of c and c+1 to half
                                        if (trial_code[lane] != sar[lane]
                                            && distance_to_half(ones[lane], decisions[lane])
                                               < distance_to_half(ones_at_code[lane], decisions_at_code[lane]))
                                            nearest = trial_code[lane];
                                        else
                                            nearest = sar[lane];
                                        midpoint = ({1'b0, first_null[lane]} + {1'b0, nearest} + 7'd1) >> 1;
                                        null_code = offset_hold ? midpoint[5:0] : nearest;
                                        lane_failed = !((saw_low[lane] || low) && (saw_high[lane] || high));
                                        if (!offset_hold)
                                            first_null[lane] <= nearest;
                                        else if (offset_slicer)
                                            cal_odd[lane] <= null_code;
                                        else
                                            cal_even[lane] <= null_code;
                                        if (lane_failed)
                                            failed_slicers[2*lane + offset_slicer] <= 1'b1;
                                        sar[lane] <= '0;
                                        saw_low[lane] <= 1'b0;
                                        saw_high[lane] <= 1'b0;
                                    end
                                end
                                if (trial == 6'd7) begin
                                    trial <= '0;
                                    offset_hold <= !offset_hold;
                                    if (offset_hold) begin
                                        offset_slicer <= !offset_slicer;
                                        if (offset_slicer)
                                            phase <= PHASE_FINISH;
                                    end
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

                            STEP_VERTICAL: begin
                                for (int lane = 0; lane < LANES; lane++) begin
                                    logic clean;
                                    clean = error_sum[lane] == 16'd0 && words_seen[lane] >= VERTICAL_WORDS[5:0] / 2;
                                    if (trial == 6'd0 && !clean)
                                        failed_lanes[lane] <= 1'b1;
                                    else if (trial != 6'd0 && bad_step[lane] - good_step[lane] > 7'd1) begin
                                        if (clean)
                                            good_step[lane] <= trial_step[lane];
                                        else
                                            bad_step[lane] <= trial_step[lane];
                                    end
                                end
                                if (trial == last_trial) begin
                                    trial <= 6'd1;
                                    if (vertical_down)
                                        phase <= PHASE_FINISH;
                                    else begin
                                        vertical_down <= 1'b1;
                                        for (int lane = 0; lane < LANES; lane++) begin
                                            logic clean;
                                            logic [6:0] final_good;
                                            clean = error_sum[lane] == 16'd0 && words_seen[lane] >= VERTICAL_WORDS[5:0] / 2;
                                            final_good = bad_step[lane] - good_step[lane] > 7'd1 && clean ? trial_step[lane] : good_step[lane];
                                            up_edge[lane] <= final_good;
                                            good_step[lane] <= '0;
                                            bad_step[lane] <= {1'b0, (base_even[lane] < base_odd[lane] ? base_even[lane] : base_odd[lane])} + 7'd1;
                                        end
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
                        step_cycles <= '0;
                        offset_slicer <= 1'b0;
                        offset_hold <= 1'b0;
                        vertical_down <= 1'b0;
                        drive_trims <= 1'b0;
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
                            STEP_OFFSET: begin
                                commit_trims <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    out_trim_even[lane] <= cal_even[lane];
                                    out_trim_odd[lane] <= cal_odd[lane];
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
                            STEP_VERTICAL: begin
                                commit_trims <= 1'b1;
                                for (int lane = 0; lane < LANES; lane++) begin
                                    logic [7:0] shift;
                                    shift = ({1'b0, up_edge[lane]} - {1'b0, good_step[lane]});
                                    shift = {shift[7], shift[7:1]};
                                    if (failed_lanes[lane]) begin
                                        out_trim_even[lane] <= base_even[lane];
                                        out_trim_odd[lane] <= base_odd[lane];
                                    end else begin
                                        out_trim_even[lane] <= base_even[lane] + shift[5:0];
                                        out_trim_odd[lane] <= base_odd[lane] + shift[5:0];
                                    end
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

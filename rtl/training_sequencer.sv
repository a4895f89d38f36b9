module training_sequencer #(
    parameter int SETTLE_CYCLES    = 16,
    parameter int CAL_WORDS        = 8,
    parameter int READ_WORDS       = 16,
    parameter int VERTICAL_WORDS   = 16,
    parameter int ALIGN_WORDS      = 4,
    parameter int ALIGN_SETTLE     = 4,
    parameter int DELAY_DEPTH      = 3,
    parameter int DLL_RESET_CYCLES = 16,
    parameter int DLL_RESTARTS     = 3
) (
    input  logic         clk,
    input  logic         reset_n,

    input  logic         start,
    input  logic [3:0]   skip,
    input  logic [15:0]  timeout,

    input  logic         locked,
    output logic         reset_dll,

    input  logic [127:0] words,
    input  logic [7:0]   words_valid,
    input  logic [7:0]   errors,
    input  logic [7:0]   errors_valid,

    input  logic [39:0]  pi_register,
    input  logic [47:0]  trim_even_register,
    input  logic [47:0]  trim_odd_register,
    input  logic [47:0]  ctle_offset_register,
    input  logic [31:0]  slip_register,

    output logic [7:0]   pi_write,
    output logic [4:0]   pi_value,
    output logic [7:0]   trim_even_write,
    output logic [5:0]   trim_even_value,
    output logic [7:0]   trim_odd_write,
    output logic [5:0]   trim_odd_value,
    output logic [7:0]   ctle_offset_write,
    output logic [5:0]   ctle_offset_value,
    output logic [7:0]   slip_write,
    output logic [3:0]   slip_value,
    output logic [7:0]   delay_write,
    output logic [$clog2(DELAY_DEPTH+1)-1:0] delay_value,

    output logic         busy,
    output logic         done,
    output logic         timed_out,
    output logic [3:0]   step_timed_out,
    output logic [2:0]   step,
    output logic [15:0]  failed_slicers,
    output logic [7:0]   failed_lanes,
    output logic         dll_locked,
    output logic         dll_timed_out,
    output logic         dll_failed,
    output logic         dll_lost,

    output logic         cal_en,
    output logic         pattern_select,
    output logic [39:0]  pi_code,
    output logic [47:0]  ctle_offset,
    output logic [31:0]  word_slip
);

    `include "ctle_offset_table.svh"

    localparam int LANES = 8;
    localparam int DELAY_BITS = $clog2(DELAY_DEPTH + 1);
    localparam int ALIGN_BITS = $clog2(ALIGN_WORDS);

    localparam logic [2:0] STEP_IDLE   = 3'd0;
    localparam logic [2:0] STEP_OFFSET = 3'd1;
    localparam logic [2:0] STEP_COARSE = 3'd2;
    localparam logic [2:0] STEP_READ   = 3'd3;
    localparam logic [2:0] STEP_FINE   = 3'd4;
    localparam logic [2:0] STEP_WORD   = 3'd5;
    localparam logic [2:0] STEP_DLL    = 3'd6;

    localparam logic [2:0] PHASE_START    = 3'd0;
    localparam logic [2:0] PHASE_SETTLE   = 3'd1;
    localparam logic [2:0] PHASE_MEASURE  = 3'd2;
    localparam logic [2:0] PHASE_EVALUATE = 3'd3;
    localparam logic [2:0] PHASE_SCAN     = 3'd4;
    localparam logic [2:0] PHASE_FINISH   = 3'd5;
    localparam logic [2:0] PHASE_VOLTS    = 3'd6;
    localparam logic [2:0] PHASE_LOCK     = 3'd7;

    localparam logic [5:0] TRIM_TOP = 6'd63;
    localparam logic [5:0] TRIM_MID = 6'd32;
    // the DAC is searched by index, value + 31, so that index order is value order
    localparam logic [5:0] DAC_ZERO = 6'd31;
    localparam logic [5:0] DAC_TOP  = 6'd62;
    localparam logic [5:0] FIRST_TRIAL = 6'd32;

    // a calibration trial takes 8 decisions a word from each slicer
    localparam logic [7:0] HALF_VOTES = 8'(4 * CAL_WORDS);
    localparam logic [7:0] ALL_VOTES  = 8'(8 * CAL_WORDS);

    // 254 bits, two whole PRBS7 periods, hold exactly 128 ones
    localparam logic [7:0] STREAM_WORDS = 8'd16;
    localparam logic [7:0] STREAM_ONES  = 8'd128;

    localparam logic [3:0] VOLTS_LAST = 4'd9;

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

    // bits 1, 4 and 7 tell the eight pattern words apart, so a lane's first word needs one compare
    function automatic logic [2:0] pattern_guess(input logic [15:0] word);
        pattern_guess = '0;
        for (int entry = 0; entry < 8; entry++) begin
            logic [15:0] candidate;
            candidate = pattern_word(entry[2:0]);
            if (word[1] == candidate[1] && word[4] == candidate[4] && word[7] == candidate[7])
                pattern_guess = entry[2:0];
        end
    endfunction

    // ones among the word bits of one parity, as an adder tree
    function automatic logic [3:0] count_ones(input logic [15:0] word, input logic odd);
        logic [1:0] pairs [0:3];
        logic [2:0] halves [0:1];
        for (int index = 0; index < 4; index++)
            pairs[index] = {1'b0, word[4*index + odd]} + {1'b0, word[4*index + 2 + odd]};
        for (int index = 0; index < 2; index++)
            halves[index] = {1'b0, pairs[2*index]} + {1'b0, pairs[2*index + 1]};
        count_ones = {1'b0, halves[0]} + {1'b0, halves[1]};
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

    function automatic logic [5:0] trial_bit(input logic [5:0] trial);
        trial_bit = trial < 6'd6 ? 6'd32 >> trial : 6'd0;
    endfunction

    // a successive-approximation search held in the code it drives: trials 0 to 5 keep their bit when
    // the slicer reads low, trial 6 repeats the result c and trial 7 tries c + 1. Votes are not cleared
    // between trials 6 and 7, so their sum below all the votes of one trial means c + 1 is nearer half.
    function automatic logic [5:0] searched(input logic [5:0] code, input logic low, input logic [7:0] sum,
                                            input logic [5:0] trial, input logic [5:0] top);
        logic [5:0] kept;
        logic [5:0] raised;
        kept = low ? code : code & ~trial_bit(trial);
        raised = kept | trial_bit(trial + 6'd1);
        if (trial < 6'd6)
            searched = raised > top ? top : raised;
        else if (trial == 6'd6)
            searched = code < top ? code + 6'd1 : code;
        else
            searched = sum < ALL_VOTES ? code : code - 6'd1;
    endfunction

    // sequencing
    logic [2:0]  phase;
    logic [7:0]  wait_count;
    logic [15:0] step_cycles;
    logic [5:0]  trial;
    logic [1:0]  stage;
    logic [1:0]  pi_step;
    logic [2:0]  lane;
    logic [3:0]  substep;
    logic [5:0]  scan_index;
    logic [2:0]  cycle_phase;
    logic [1:0]  restarts;
    logic        locked_before;
    logic        drive_search;
    logic        drive_coarse;
    logic        drive_read;
    logic        drive_slip;

    // per-lane measurement, none of it reset because every step clears it before use
    logic [7:0]       ones_even [0:LANES-1];
    logic [7:0]       ones_odd [0:LANES-1];
    logic [LANES-1:0] gap;
    logic [LANES-1:0] errored;

    // per-lane search state
    logic [1:0]       saw_low [0:LANES-1];
    logic [1:0]       saw_high [0:LANES-1];
    logic [5:0]       search [0:LANES-1];
    logic [5:0]       low_edge [0:LANES-1];
    logic [13:0]      best_width [0:LANES-1];
    logic [15:0]      open_codes [0:LANES-1];
    logic [LANES-1:0] found;
    logic [2:0]       word_phase [0:LANES-1];

    // the read-training pattern, checked on one lane at a time
    logic             broken;
    logic [2:0]       trial_phase;
    logic [2:0]       expected_index;

    // the evaluation datapath, shared by the lanes in turn and set up by each step before use
    logic [5:0]         table_index;
    logic signed [16:0] volts_low;
    logic signed [17:0] volts_target;
    logic [13:0]        volts_span;
    logic [17:0]        distance;
    logic [5:0]         nearest;
    logic [4:0]         run_length;
    logic [4:0]         best_length;
    logic [3:0]         best_end;
    logic [2:0]         target_phase;
    logic [3:0]         best_worst;

    logic [2:0]  next_step;
    logic [5:0]  last_trial;
    logic [7:0]  measure_words;
    logic        step_expired;
    logic        lock_lost;
    logic        vertical;
    logic [2:0]  candidate;
    logic [2:0]  candidate_worst;

    // lane codes as the lanes receive them
    always_comb begin
        for (int index = 0; index < LANES; index++) begin
            pi_code[5*index +: 5] = drive_read ? trial[4:0]
                                  : pi_register[5*index +: 5] + (drive_coarse ? {1'b0, pi_step, 2'b00} : 5'd0);
            ctle_offset[6*index +: 6] = drive_search ? code_of(search[index]) : ctle_offset_register[6*index +: 6];
            word_slip[4*index +: 4] = drive_slip && !found[index] ? trial[3:0] : slip_register[4*index +: 4];
        end
    end

    // next step after the current one, skipping those asked to be skipped; the DLL comes first
    always_comb begin
        logic [2:0] current;
        current = step == STEP_DLL ? STEP_IDLE : step;
        next_step = STEP_IDLE;
        for (int following = 5; following >= 1; following--)
            if (3'(following) > current && !skip[skip_bit(3'(following))])
                next_step = 3'(following);
    end

    always_comb begin
        case (step)
            STEP_OFFSET: begin measure_words = CAL_WORDS[7:0];      last_trial = 6'd7; end
            STEP_READ:   begin measure_words = READ_WORDS[7:0];     last_trial = 6'd31; end
            STEP_COARSE,
            STEP_FINE:   begin measure_words = VERTICAL_WORDS[7:0]; last_trial = 6'd5; end
            default:     begin measure_words = 8'(ALIGN_WORDS * LANES); last_trial = 6'd15; end
        endcase
    end

    assign vertical = step == STEP_COARSE || step == STEP_FINE;
    assign step_expired = step != STEP_IDLE && step_cycles >= timeout;
    assign lock_lost = step != STEP_IDLE && step != STEP_DLL && !dll_locked;

    bit_sync lock_sync (
        .clk(clk),
        .reset_n(reset_n),
        .async_in(locked),
        .synced(dll_locked)
    );

    // largest delay that the scanned target asks of a lane, as a balanced maximum
    assign candidate = scan_index[2:0];
    always_comb begin
        logic [2:0] needed [0:LANES-1];
        logic [2:0] pairs [0:3];
        logic [2:0] quads [0:1];
        for (int index = 0; index < LANES; index++)
            needed[index] = found[index] ? word_phase[index] - candidate : 3'd0;
        for (int index = 0; index < 4; index++)
            pairs[index] = needed[2*index] > needed[2*index+1] ? needed[2*index] : needed[2*index+1];
        for (int index = 0; index < 2; index++)
            quads[index] = pairs[2*index] > pairs[2*index+1] ? pairs[2*index] : pairs[2*index+1];
        candidate_worst = quads[0] > quads[1] ? quads[0] : quads[1];
    end

    // the pattern check on the lane whose turn it is
    logic [15:0] word_in_turn;
    logic [2:0]  word_expected;
    logic        word_broken;
    logic        word_found;

    always_comb begin
        logic [2:0] turn;
        turn = wait_count[ALIGN_BITS +: 3];
        word_in_turn = words[16*turn +: 16];
        word_expected = wait_count[ALIGN_BITS-1:0] == '0 ? pattern_guess(word_in_turn) : expected_index;
        word_broken = (wait_count[ALIGN_BITS-1:0] != '0 && broken) || word_in_turn != pattern_word(word_expected);
        word_found = !found[turn] && !word_broken && !gap[turn] && words_valid[turn];
    end

    // evaluation of the lane in turn
    logic        lane_gap;
    logic [7:0]  lane_even;
    logic [7:0]  lane_odd;
    logic [7:0]  lane_stream;
    logic        high_even;
    logic        high_odd;
    logic        stuck_even;
    logic        stuck_odd;
    logic [5:0]  searched_even;
    logic [5:0]  searched_odd;
    logic [5:0]  searched_dac;
    logic        holds;
    logic [5:0]  held;
    logic [5:0]  vertical_next;

    always_comb begin
        logic clean;
        logic below;
        logic above;
        lane_gap = gap[lane];
        lane_even = slip_register[4*lane] ? ones_odd[lane] : ones_even[lane];
        lane_odd = slip_register[4*lane] ? ones_even[lane] : ones_odd[lane];
        lane_stream = ones_even[lane] + ones_odd[lane];
        high_even = !lane_gap && lane_even >= HALF_VOTES;
        high_odd = !lane_gap && lane_odd >= HALF_VOTES;
        stuck_even = !(saw_low[lane][0] && saw_high[lane][0]);
        stuck_odd = !(saw_low[lane][1] && saw_high[lane][1]);
        searched_even = searched(trim_even_register[6*lane +: 6], !lane_gap && !high_even, lane_even, trial, TRIM_TOP);
        searched_odd = searched(trim_odd_register[6*lane +: 6], !lane_gap && !high_odd, lane_odd, trial, TRIM_TOP);
        searched_dac = stage[0] ? searched(search[lane], !lane_gap && !high_odd, lane_odd, trial, DAC_TOP)
                                : searched(search[lane], !lane_gap && !high_even, lane_even, trial, DAC_TOP);

        // the direction of the errors comes from the ones in two whole PRBS7 periods, so that both
        // vertical searches stay monotonic from a DAC value outside the eye
        clean = !errored[lane] && !lane_gap;
        below = !clean && (lane_gap || lane_stream <= STREAM_ONES);
        above = !clean && (lane_gap || lane_stream >= STREAM_ONES);
        holds = stage[0] ? !above : below;
        held = holds ? search[lane] : search[lane] & ~trial_bit(trial);
        vertical_next = (held | trial_bit(trial + 6'd1)) > DAC_TOP ? DAC_TOP : held | trial_bit(trial + 6'd1);
    end

    // codes to volts and back, one registered table read a cycle
    logic [5:0]         next_low_index;
    logic               volts_empty;
    logic signed [15:0] table_entry;
    logic signed [17:0] twice_entry;
    logic signed [17:0] offset_from_middle;
    logic               probe_kept;
    logic [5:0]         probe_result;
    logic [5:0]         volts_code;

    always_comb begin
        logic [2:0] following;
        logic [6:0] low_end;
        following = lane + 3'd1;
        next_low_index = step == STEP_OFFSET ? index_of(ctle_offset_register[6*following +: 6])
                                             : low_edge[following] + 6'd1;
        low_end = {1'b0, low_edge[lane]} + 7'd1;
        volts_empty = step != STEP_OFFSET && low_end > {1'b0, search[lane]};

        table_entry = ctle_offset_shift(table_index);
        twice_entry = {table_entry[15], table_entry, 1'b0};
        offset_from_middle = twice_entry - volts_target;
        probe_kept = table_index <= DAC_TOP && (offset_from_middle[17] || offset_from_middle == '0);
        probe_result = probe_kept ? table_index : nearest;

        // the nearer of the largest index at or below the middle and the next one, the lower on a tie
        if (nearest < DAC_TOP && offset_from_middle < signed'({1'b0, distance}))
            volts_code = code_of(nearest + 6'd1);
        else
            volts_code = code_of(nearest);
    end

    // the widest circular run of open codes, and each lane's word delay
    logic [4:0] scan_length;
    logic [4:0] scan_longest;
    logic [3:0] scan_end;
    logic [2:0] delay_needed;

    always_comb begin
        scan_length = open_codes[lane][0] ? (run_length == 5'd16 ? 5'd16 : run_length + 5'd1) : 5'd0;
        scan_longest = scan_length > best_length ? scan_length : best_length;
        scan_end = scan_length > best_length ? scan_index[3:0] : best_end;
        delay_needed = word_phase[scan_index[2:0]] - target_phase;
    end

    // writes to the lane code registers
    always_comb begin
        pi_write = '0;
        pi_value = '0;
        trim_even_write = '0;
        trim_even_value = TRIM_MID;
        trim_odd_write = '0;
        trim_odd_value = TRIM_MID;
        ctle_offset_write = '0;
        ctle_offset_value = '0;
        slip_write = '0;
        slip_value = trial[3:0];
        delay_write = '0;
        delay_value = '0;

        if (step != STEP_IDLE && !lock_lost) begin
            if (step_expired) begin
                // a calibration that runs out of time leaves the trims at mid code and the DAC at zero
                if (step == STEP_OFFSET) begin
                    trim_even_write = '1;
                    trim_odd_write = '1;
                    ctle_offset_write = '1;
                end
            end else begin
                case (phase)
                    PHASE_START:
                        if (step == STEP_OFFSET) begin
                            trim_even_write = '1;
                            trim_odd_write = '1;
                        end

                    PHASE_EVALUATE:
                        case (step)
                            STEP_OFFSET:
                                if (stage == 2'd2) begin
                                    trim_even_write[lane] = 1'b1;
                                    trim_even_value = searched_even;
                                    trim_odd_write[lane] = 1'b1;
                                    trim_odd_value = searched_odd;
                                end else if (stage == 2'd0 && trial == 6'd7) begin
                                    ctle_offset_write[lane] = 1'b1;
                                    ctle_offset_value = code_of(searched_dac);
                                end
                            default: ;
                        endcase

                    PHASE_MEASURE:
                        if (step == STEP_WORD && wait_count[ALIGN_BITS-1:0] == ALIGN_BITS'(ALIGN_WORDS - 1))
                            slip_write[wait_count[ALIGN_BITS +: 3]] = word_found;

                    PHASE_VOLTS:
                        if (substep == VOLTS_LAST) begin
                            ctle_offset_value = volts_code;
                            case (step)
                                STEP_OFFSET: ctle_offset_write[lane] = 1'b1;
                                STEP_COARSE: ctle_offset_write[lane] = !volts_empty && volts_span > best_width[lane];
                                default:     ctle_offset_write[lane] = !volts_empty;
                            endcase
                        end

                    PHASE_SCAN:
                        if (step == STEP_READ) begin
                            pi_value = {1'b0, scan_end - ((scan_longest[3:0] - 4'd1) >> 1)};
                            pi_write[lane] = scan_index == 6'd31 && scan_longest != 5'd0;
                        end else if (scan_index[3]) begin
                            delay_value = DELAY_BITS'(delay_needed);
                            delay_write[scan_index[2:0]] = found[scan_index[2:0]] && delay_needed <= 3'(DELAY_DEPTH);
                        end

                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            step <= STEP_IDLE;
            phase <= PHASE_START;
            wait_count <= '0;
            step_cycles <= '0;
            trial <= '0;
            stage <= '0;
            pi_step <= '0;
            lane <= '0;
            substep <= '0;
            scan_index <= '0;
            cycle_phase <= '0;
            restarts <= '0;
            locked_before <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            timed_out <= 1'b0;
            step_timed_out <= '0;
            failed_slicers <= '0;
            failed_lanes <= '0;
            dll_timed_out <= 1'b0;
            dll_failed <= 1'b0;
            dll_lost <= 1'b0;
            reset_dll <= 1'b0;
            cal_en <= 1'b0;
            pattern_select <= 1'b0;
            drive_search <= 1'b0;
            drive_coarse <= 1'b0;
            drive_read <= 1'b0;
            drive_slip <= 1'b0;
        end else begin
            cycle_phase <= cycle_phase + 3'd1;
            locked_before <= dll_locked;

            if (step == STEP_IDLE) begin
                // after training a loss of lock is only reported
                if (locked_before && !dll_locked)
                    dll_lost <= 1'b1;
                if (start && !busy) begin
                    busy <= 1'b1;
                    done <= 1'b0;
                    timed_out <= 1'b0;
                    step_timed_out <= '0;
                    failed_slicers <= '0;
                    failed_lanes <= '0;
                    dll_timed_out <= 1'b0;
                    dll_failed <= 1'b0;
                    dll_lost <= 1'b0;
                    restarts <= '0;
                    step_cycles <= '0;
                    phase <= PHASE_START;
                    step <= STEP_DLL;
                end
            end else if (lock_lost) begin
                // restart from the DLL, at most DLL_RESTARTS times
                drive_search <= 1'b0;
                drive_coarse <= 1'b0;
                drive_read <= 1'b0;
                drive_slip <= 1'b0;
                cal_en <= 1'b0;
                pattern_select <= 1'b0;
                step_cycles <= '0;
                phase <= PHASE_START;
                if (restarts == 2'(DLL_RESTARTS)) begin
                    dll_failed <= 1'b1;
                    failed_lanes <= '1;
                    step <= STEP_IDLE;
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    restarts <= restarts + 2'd1;
                    timed_out <= 1'b0;
                    step_timed_out <= '0;
                    failed_slicers <= '0;
                    failed_lanes <= '0;
                    step <= STEP_DLL;
                end
            end else if (step_expired) begin
                // abandon the step; a DLL that never locks ends training
                timed_out <= 1'b1;
                failed_lanes <= '1;
                if (step == STEP_OFFSET)
                    failed_slicers <= '1;
                if (step == STEP_DLL)
                    dll_timed_out <= 1'b1;
                else
                    step_timed_out[skip_bit(step)] <= 1'b1;
                drive_search <= 1'b0;
                drive_coarse <= 1'b0;
                drive_read <= 1'b0;
                drive_slip <= 1'b0;
                pattern_select <= 1'b0;
                reset_dll <= 1'b0;
                step_cycles <= '0;
                phase <= PHASE_START;
                if (step == STEP_DLL || next_step == STEP_IDLE) begin
                    cal_en <= 1'b0;
                    step <= STEP_IDLE;
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    cal_en <= next_step == STEP_OFFSET;
                    step <= next_step;
                end
            end else begin
                step_cycles <= step_cycles + 16'd1;

                case (phase)
                    PHASE_START: begin
                        wait_count <= '0;
                        trial <= '0;
                        stage <= '0;
                        pi_step <= '0;
                        lane <= '0;
                        substep <= '0;
                        phase <= PHASE_SETTLE;
                        for (int index = 0; index < LANES; index++) begin
                            search[index] <= FIRST_TRIAL;
                            saw_low[index] <= '0;
                            saw_high[index] <= '0;
                            best_width[index] <= '0;
                            found[index] <= 1'b0;
                        end
                        case (step)
                            STEP_DLL: begin
                                reset_dll <= 1'b1;
                                phase <= PHASE_LOCK;
                            end
                            STEP_OFFSET: drive_search <= 1'b1;
                            STEP_COARSE: begin
                                drive_search <= 1'b1;
                                drive_coarse <= 1'b1;
                            end
                            STEP_READ: drive_read <= 1'b1;
                            STEP_FINE: drive_search <= 1'b1;
                            STEP_WORD: begin
                                drive_slip <= 1'b1;
                                pattern_select <= 1'b1;
                            end
                            default: ;
                        endcase
                    end

                    // reset_dll for DLL_RESET_CYCLES, then the synchronised lock flag
                    PHASE_LOCK:
                        if (wait_count != DLL_RESET_CYCLES[7:0])
                            wait_count <= wait_count + 8'd1;
                        else begin
                            reset_dll <= 1'b0;
                            if (dll_locked && !reset_dll)
                                phase <= PHASE_FINISH;
                        end

                    // the votes of trial 6 stay for the sum with trial 7
                    PHASE_SETTLE: begin
                        wait_count <= wait_count + 8'd1;
                        if (!(step == STEP_OFFSET && trial == 6'd7)) begin
                            for (int index = 0; index < LANES; index++) begin
                                ones_even[index] <= '0;
                                ones_odd[index] <= '0;
                                gap[index] <= 1'b0;
                            end
                        end
                        for (int index = 0; index < LANES; index++)
                            errored[index] <= 1'b0;
                        // a new rotation only needs the words through the rotator to change
                        if (wait_count == (step == STEP_WORD && trial != '0 ? ALIGN_SETTLE[7:0] : SETTLE_CYCLES[7:0]) - 8'd1) begin
                            wait_count <= '0;
                            phase <= PHASE_MEASURE;
                        end
                    end

                    // every cycle of the window counts, up to its last
                    PHASE_MEASURE: begin
                        wait_count <= wait_count + 8'd1;
                        for (int index = 0; index < LANES; index++) begin
                            logic [15:0] word;
                            word = words[16*index +: 16];
                            if (vertical && wait_count == STREAM_WORDS - 8'd1)
                                word = word & 16'h3fff;
                            if (!words_valid[index])
                                gap[index] <= 1'b1;
                            else if (!vertical || wait_count < STREAM_WORDS) begin
                                ones_even[index] <= ones_even[index] + {4'd0, count_ones(word, 1'b0)};
                                ones_odd[index] <= ones_odd[index] + {4'd0, count_ones(word, 1'b1)};
                            end
                            if (errors_valid[index] && errors[index])
                                errored[index] <= 1'b1;
                        end

                        // the read-training pattern, ALIGN_WORDS words of each lane in turn, from
                        // whichever of its words comes first
                        if (wait_count[ALIGN_BITS-1:0] == '0)
                            trial_phase <= word_expected - cycle_phase;
                        expected_index <= word_expected + 3'd1;
                        broken <= word_broken;
                        if (step == STEP_WORD && wait_count[ALIGN_BITS-1:0] == ALIGN_BITS'(ALIGN_WORDS - 1) && word_found) begin
                            found[wait_count[ALIGN_BITS +: 3]] <= 1'b1;
                            word_phase[wait_count[ALIGN_BITS +: 3]] <= trial_phase;
                        end
                        if (wait_count == measure_words - 8'd1) begin
                            wait_count <= '0;
                            lane <= '0;
                            phase <= PHASE_EVALUATE;
                        end
                    end

                    PHASE_EVALUATE:
                        case (step)
                            // one lane a cycle
                            STEP_OFFSET: begin
                                lane <= lane + 3'd1;
                                if (trial < 6'd7) begin
                                    if (stage == 2'd2 || stage == 2'd0) begin
                                        saw_low[lane][0] <= saw_low[lane][0] || (!lane_gap && !high_even);
                                        saw_high[lane][0] <= saw_high[lane][0] || high_even;
                                    end
                                    if (stage == 2'd2 || stage == 2'd1) begin
                                        saw_low[lane][1] <= saw_low[lane][1] || (!lane_gap && !high_odd);
                                        saw_high[lane][1] <= saw_high[lane][1] || high_odd;
                                    end
                                end
                                if (stage != 2'd2)
                                    search[lane] <= trial == 6'd7 && stage == 2'd0 ? FIRST_TRIAL : searched_dac;
                                if (trial == 6'd7) begin
                                    case (stage)
                                        2'd0: failed_lanes[lane] <= failed_lanes[lane] || stuck_even;
                                        2'd1: begin
                                            failed_lanes[lane] <= failed_lanes[lane] || stuck_odd;
                                            saw_low[lane] <= '0;
                                            saw_high[lane] <= '0;
                                        end
                                        default: begin
                                            failed_slicers[2*lane] <= failed_slicers[2*lane] || stuck_even;
                                            failed_slicers[2*lane + 1] <= failed_slicers[2*lane + 1] || stuck_odd;
                                        end
                                    endcase
                                end
                                if (lane == 3'(LANES - 1)) begin
                                    trial <= trial + 6'd1;
                                    phase <= PHASE_SETTLE;
                                    if (trial == 6'd7) begin
                                        trial <= '0;
                                        stage <= stage + 2'd1;
                                        if (stage == 2'd1) begin
                                            phase <= PHASE_VOLTS;
                                            table_index <= next_low_index;
                                        end
                                        else if (stage == 2'd2)
                                            phase <= PHASE_FINISH;
                                    end
                                end
                            end

                            STEP_COARSE, STEP_FINE: begin
                                lane <= lane + 3'd1;
                                saw_low[lane][stage[0]] <= saw_low[lane][stage[0]] || holds;
                                saw_high[lane][stage[0]] <= saw_high[lane][stage[0]] || !holds;
                                search[lane] <= vertical_next;
                                if (trial == 6'd5 && !stage[0]) begin
                                    low_edge[lane] <= held;
                                    search[lane] <= FIRST_TRIAL;
                                end
                                if (lane == 3'(LANES - 1)) begin
                                    trial <= trial + 6'd1;
                                    phase <= PHASE_SETTLE;
                                    if (trial == 6'd5) begin
                                        trial <= '0;
                                        stage <= stage[0] ? 2'd0 : 2'd1;
                                        if (stage[0]) begin
                                            phase <= PHASE_VOLTS;
                                            table_index <= next_low_index;
                                        end
                                    end
                                end
                            end

                            // a code counts as open only when code + 16, one UI later, is open too,
                            // because a marginal code missed at one UI boundary would join the two runs
                            // and put the centre of the joined run on the other boundary. Each lane's
                            // codes rotate through bit 0, so code trial - 16 is there when code trial comes.
                            STEP_READ: begin
                                for (int index = 0; index < LANES; index++)
                                    open_codes[index] <= {!errored[index] && !gap[index] && (!trial[4] || open_codes[index][0]),
                                                          open_codes[index][15:1]};
                                trial <= trial + 6'd1;
                                phase <= PHASE_SETTLE;
                                if (trial == last_trial) begin
                                    drive_read <= 1'b0;
                                    lane <= '0;
                                    scan_index <= '0;
                                    run_length <= '0;
                                    best_length <= '0;
                                    best_end <= '0;
                                    phase <= PHASE_SCAN;
                                end
                            end

                            STEP_WORD: begin
                                trial <= trial + 6'd1;
                                phase <= PHASE_SETTLE;
                                if (trial == last_trial) begin
                                    scan_index <= '0;
                                    best_worst <= 4'd8;
                                    phase <= PHASE_SCAN;
                                end
                            end

                            default: phase <= PHASE_FINISH;
                        endcase

                    // the middle of two DAC codes in volts, for one lane at a time: both ends from the
                    // table, a binary search for the largest index at or below their mean, then the
                    // nearer of it and the next index. The table index is registered, so each step
                    // sets the index that the next one reads.
                    PHASE_VOLTS: begin
                        substep <= substep + 4'd1;
                        case (substep)
                            4'd0: begin
                                volts_low <= 17'(table_entry);
                                table_index <= search[lane];
                            end
                            4'd1: begin
                                volts_target <= 18'(volts_low) + 18'(table_entry);
                                volts_span <= 14'(17'(table_entry) - volts_low + 17'sd1);
                                nearest <= '0;
                                table_index <= FIRST_TRIAL;
                            end
                            4'd7: begin
                                nearest <= probe_result;
                                table_index <= probe_result;
                            end
                            4'd8: begin
                                distance <= offset_from_middle[17] ? 18'(-offset_from_middle) : 18'(offset_from_middle);
                                table_index <= nearest + 6'd1;
                            end
                            VOLTS_LAST: begin
                                substep <= '0;
                                lane <= lane + 3'd1;
                                table_index <= next_low_index;
                                case (step)
                                    STEP_COARSE: begin
                                        if (!volts_empty && volts_span > best_width[lane])
                                            best_width[lane] <= volts_span;
                                        search[lane] <= FIRST_TRIAL;
                                        saw_low[lane] <= '0;
                                        saw_high[lane] <= '0;
                                    end
                                    STEP_FINE:
                                        if (volts_empty || saw_low[lane] != 2'b11 || saw_high[lane] != 2'b11)
                                            failed_lanes[lane] <= 1'b1;
                                    default: ;
                                endcase
                                if (lane == 3'(LANES - 1)) begin
                                    pi_step <= pi_step + 2'd1;
                                    phase <= PHASE_SETTLE;
                                    if (step == STEP_OFFSET)
                                        drive_search <= 1'b0;
                                    else if (step == STEP_FINE || pi_step == 2'd3)
                                        phase <= PHASE_FINISH;
                                end
                            end
                            default: begin
                                nearest <= probe_result;
                                table_index <= probe_result | (6'd32 >> (substep - 4'd1));
                            end
                        endcase
                    end

                    PHASE_SCAN:
                        if (step == STEP_READ) begin
                            // two turns of the lane's codes through bit 0 close a run across code 0
                            scan_index <= scan_index + 6'd1;
                            open_codes[lane] <= {open_codes[lane][0], open_codes[lane][15:1]};
                            run_length <= scan_length;
                            best_length <= scan_longest;
                            best_end <= scan_end;
                            if (scan_index == 6'd31) begin
                                if (scan_longest == 5'd0)
                                    failed_lanes[lane] <= 1'b1;
                                run_length <= '0;
                                best_length <= '0;
                                best_end <= '0;
                                lane <= lane + 3'd1;
                                if (lane == 3'(LANES - 1))
                                    phase <= PHASE_FINISH;
                            end
                        end else begin
                            // the alignment target is the latest lane, so that no lane needs more than
                            // DELAY_DEPTH words, then each lane's delay
                            scan_index <= scan_index + 6'd1;
                            if (!scan_index[3] && {1'b0, candidate_worst} < best_worst) begin
                                best_worst <= {1'b0, candidate_worst};
                                target_phase <= candidate;
                            end
                            if (scan_index[3] && (!found[scan_index[2:0]] || delay_needed > 3'(DELAY_DEPTH)))
                                failed_lanes[scan_index[2:0]] <= 1'b1;
                            if (scan_index == 6'd15)
                                phase <= PHASE_FINISH;
                        end

                    PHASE_FINISH: begin
                        phase <= PHASE_START;
                        step_cycles <= '0;
                        drive_search <= 1'b0;
                        drive_coarse <= 1'b0;
                        drive_read <= 1'b0;
                        drive_slip <= 1'b0;
                        pattern_select <= 1'b0;
                        cal_en <= next_step == STEP_OFFSET;
                        step <= next_step;
                        if (next_step == STEP_IDLE) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                        end
                        if (step == STEP_COARSE)
                            for (int index = 0; index < LANES; index++)
                                if (best_width[index] == '0)
                                    failed_lanes[index] <= 1'b1;
                    end

                    default: phase <= PHASE_START;
                endcase
            end
        end
    end

endmodule

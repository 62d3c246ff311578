// Bring-up sequencer and margin scan. Every step is a series of scan points: set the codes,
// wait settle words, count errors over a window of words, then decide. ZQ calibration uses the
// same points, but each one is a single comparator clock instead of a count. PRBS lock counts
// with a self-synchronising check and seeds the expected sequence at its best point; after that
// the expected sequence runs in lockstep and is never re-seeded, and delay centring may only view
// it one bit advanced or delayed. The time-out of each step counts its scan points.
//
// In PAM3 we lock exactly so on a two-level PRBS7, then let the transmitter move to 3b2s and
// pick the pair phase at the lock point. From there every count compares the upper and lower
// decisions with an expected symbol stream, which delay centring may move by one symbol.
//
// With FFE training on, the retrained codes are followed by a scan of the FFE weight, which keeps
// the first weight with the widest opening of the worse slicer, and in PAM3 by a walk of the mid
// share to where the upper and lower openings cross. Thresholds and delay are then trained again.
module training_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        scan_start,
    input  logic [1:0]  scan_slicer,
    input  logic        zq_bypass,
    input  logic [11:0] zq_settle,
    input  logic        zq_strong,
    input  logic [11:0] settle,
    input  logic [11:0] dwell,
    input  logic [11:0] lock_dwell,
    input  logic [11:0] final_length,
    input  logic [62:0] timeouts,
    input  logic        rx_running,
    input  logic [15:0] received,
    input  logic [15:0] received_lower,
    input  logic        pam3,
    input  logic        coded,
    input  logic        ffe_train,
    input  logic [4:0]  weight_start,
    input  logic [6:0]  share_start,
    input  logic        ffe_clipped,

    output logic [23:0] thr_codes,
    output logic [6:0]  dly_code,
    output logic [1:0]  dfe_mode,
    output logic [4:0]  ffe_weight,
    output logic [6:0]  mid_share,
    output logic        two_level,
    output logic        pair_phase,
    output logic [3:0]  state,
    output logic [3:0]  cause,
    output logic [1:0]  failed_slicer,
    output logic [1:0]  shift,
    output logic        zq_bypassed,
    output logic        scan_done,
    output logic        training,
    output logic        enable_all,
    output logic [23:0] train_time,
    output logic [6:0]  lock_dly_code,
    output logic [5:0]  lock_thr_code,
    output logic [15:0] lock_errors,
    output logic [6:0]  run_low,
    output logic [6:0]  run_high,
    output logic [62:0] points,

    output logic        zq_active,
    output logic [1:0]  zq_sel,
    output logic        zq_swap,
    output logic [7:0]  zq_code,
    output logic        zq_clock,
    output logic [3:0]  zq_found,
    output logic [53:0] zq_boundaries,
    output logic [5:0]  zpu_units,
    output logic [7:0]  ztt_units,
    output logic [5:0]  zpd_units,
    output logic [4:0]  slew_units,

    output logic        map_write,
    output logic [3:0]  map_row,
    output logic [3:0]  map_column,
    output logic [3:0]  map_value
);

    // Steps, as STATUS.state reads them
    localparam logic [3:0] IDLE = 4'd0, ENABLE = 4'd1, ZQ = 4'd2, LOCK = 4'd3,
                           THRESHOLD = 4'd4, DELAY = 4'd5, RETRAIN = 4'd6, FINAL = 4'd7,
                           READY = 4'd8, FAILED = 4'd9, SCAN = 4'd10, WEIGHT = 4'd11,
                           SHARE = 4'd12;

    // Causes
    localparam logic [3:0] LOCK_NO_POINT = 4'd4, LOCK_NO_SEED = 4'd5,
                           THRESHOLD_CLOSED = 4'd7, DELAY_NO_RUN = 4'd9,
                           RETRAIN_CLOSED = 4'd11, FINAL_ERRORS = 4'd13, ZQ_NO_CODE = 4'd14,
                           PAIR_TIE = 4'd15;

    // Scan point phases
    localparam logic [2:0] P_IDLE = 3'd0, P_START = 3'd1, P_SETTLE = 3'd2, P_SEED = 3'd3,
                           P_COUNT = 3'd4, P_FLUSH = 3'd5, P_DONE = 3'd6, P_CLOCK = 3'd7;

    // Threshold search phases
    localparam logic [1:0] COARSE = 2'd0, DOWN = 2'd1, UP = 2'd2;

    localparam logic [1:0] NORMAL = 2'd0, FORCE_PLUS = 2'd1, FORCE_MINUS = 2'd2;

    // ZQ search phases and replicas, in zq_sel order
    localparam logic [1:0] Z_LOW = 2'd0, Z_HIGH = 2'd1, Z_BISECT = 2'd2;
    localparam logic [1:0] PULL_UP = 2'd0, TERMINATION = 2'd1, PULL_DOWN = 2'd2, SLEW = 2'd3;

    // Word clocks of zq_clock high
    localparam logic [11:0] ZQ_HIGH = 12'd8;
    // a driver leg's units and the word clocks from new units to settled leg codes (the applied
    // register and the seven-clock split), with a clock to spare
    localparam logic [5:0]  LEG_UNITS = 6'd46;
    localparam logic [11:0] LEG_LATENCY = 12'd10;

    // The counts settle three clocks after the last counted word, and each decision then passes
    // two register stages so that no path at 1 GHz holds a count, a comparison and an adder at
    // once. P_FLUSH waits for all five.
    localparam logic [2:0] FLUSH = 3'd4;

    logic [3:0]  step;
    logic [2:0]  phase;
    logic [11:0] timer;
    logic [2:0]  flush;
    logic        seeding;
    logic        pairing;
    logic        centring;
    logic        settled;

    logic [1:0]  scan_slicer_q;
    logic [3:0]  scan_row;
    logic [3:0]  scan_column;

    logic [5:0]  thr [4];
    logic [5:0]  trained_thr [4];
    logic [6:0]  trained_dly;
    logic [8:0]  step_points [7];

    // Expected sequence
    logic [30:0] candidate_next;
    logic [15:0] candidate_word;
    logic [15:0] kept_word;
    logic        kept_lookahead;
    logic        seed_load;
    logic        keep_load;
    logic [30:0] seed_history;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [30:0] kept_next;
    /* verilator lint_on UNUSEDSIGNAL */

    always_comb begin
        seed_history = '0;
        for (int i = 0; i < 7; i++) seed_history[i] = received[15 - i];
    end

    // Only the kept sequence is ever viewed one bit ahead
    /* verilator lint_off PINCONNECTEMPTY */
    prbs_generator candidate (
        .clk(clk), .rst_n(rst_n), .order(2'd0), .load(seed_load), .load_history(seed_history),
        .word(candidate_word), .lookahead(), .next_history(candidate_next)
    );

    prbs_generator kept (
        .clk(clk), .rst_n(rst_n), .order(2'd0), .load(keep_load), .load_history(candidate_next),
        .word(kept_word), .lookahead(kept_lookahead), .next_history(kept_next)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    logic        kept_last;
    logic        view_last;
    logic [15:0] view;
    logic [15:0] view_previous;
    logic [15:0] view_advanced;
    logic [15:0] view_delayed;

    assign view_advanced = {kept_lookahead, kept_word[15:1]};
    assign view_delayed  = {kept_word[14:0], kept_last};
    assign view          = (shift == 2'b01) ? view_advanced
                         : (shift == 2'b11) ? view_delayed : kept_word;
    assign view_previous = {view[14:0], view_last};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            kept_last <= 1'b0;
            view_last <= 1'b0;
        end else begin
            kept_last <= kept_word[15];
            view_last <= view[15];
        end
    end

    // PAM3 expected symbols. The transmitter starts 3b2s at a word that begins from the PRBS7
    // seed, and every 127 words the kept sequence reaches the seed at a word boundary too. Both
    // patterns are loaded there: the first from the seed, for pairs that start on even symbols,
    // and the second from the seed advanced by 65 bits and viewed one symbol late, for pairs that
    // start on odd ones. Only one of them matches the line, and a reload in lockstep changes
    // nothing, because 127 words are 3048 bits, 24 PRBS7 periods.
    localparam logic [30:0] ODD_PAIRS_HISTORY = 31'd36;

    logic pattern_hit;
    logic pattern_loaded;
    logic pick;
    logic two_level_q;

    assign pattern_hit = kept_next[6:0] == 7'd1 && !keep_load;

    logic [18:0] even_a;
    logic [18:0] even_b;
    logic [18:0] odd_a;
    logic [18:0] odd_b;

    pam3_pattern even_pattern (
        .clk(clk), .rst_n(rst_n), .load(pattern_hit), .load_history(31'd1),
        .line_a(even_a), .line_b(even_b)
    );

    pam3_pattern odd_pattern (
        .clk(clk), .rst_n(rst_n), .load(pattern_hit), .load_history(ODD_PAIRS_HISTORY),
        .line_a(odd_a), .line_b(odd_b)
    );

    // Symbol j of the previous word sits at line index j + 2 - delay, where the delay in symbols
    // is the pick's own (0 or 1) less the shift, so -1 to 2
    logic [1:0]  view_select;
    logic [18:0] picked_a;
    logic [18:0] picked_b;
    logic [15:0] expected_a;
    logic [15:0] expected_b;
    logic [15:0] odd_view_a;
    logic [15:0] odd_view_b;
    logic [15:0] upper_q;
    logic [15:0] lower_q;

    assign view_select = pairing ? 2'd1 : 2'd1 + 2'(pick) + 2'(shift == 2'b11) - 2'(shift == 2'b01);
    assign picked_a    = (pick && !pairing) ? odd_a : even_a;
    assign picked_b    = (pick && !pairing) ? odd_b : even_b;
    assign odd_view_a  = odd_a[16:1];
    assign odd_view_b  = odd_b[16:1];
    assign pair_phase  = pick ^ shift[0];

    assign expected_a = (view_select == 2'd0) ? picked_a[18:3] : (view_select == 2'd1) ? picked_a[17:2]
                      : (view_select == 2'd2) ? picked_a[16:1] : picked_a[15:0];
    assign expected_b = (view_select == 2'd0) ? picked_b[18:3] : (view_select == 2'd1) ? picked_b[17:2]
                      : (view_select == 2'd2) ? picked_b[16:1] : picked_b[15:0];

    always_ff @(posedge clk) begin
        upper_q <= received;
        lower_q <= received_lower;
    end

    // Each slicer counts on the symbols that its eye separates, the upper on high against mid
    // and the lower on mid against low. The pair check counts the upper decisions on high and
    // low symbols alone, which the lock point's single threshold slices right.
    logic [15:0] upper_errors;
    logic [15:0] lower_errors;
    logic [15:0] symbol_errors;
    logic [15:0] pair_errors;
    logic [15:0] odd_pair_errors;

    assign upper_errors    = expected_a & (upper_q ^ expected_b);
    assign lower_errors    = ~expected_b & (lower_q ^ expected_a);
    assign symbol_errors   = (upper_q ^ expected_b) | ((upper_q | lower_q) ^ expected_a);
    assign pair_errors     = ~(expected_a ^ expected_b) & (upper_q ^ expected_b);
    assign odd_pair_errors = ~(odd_view_a ^ odd_view_b) & (upper_q ^ odd_view_b);

    // Error bits of the current word
    logic [6:0]  received_last;
    logic [22:0] received_line;
    logic [15:0] self_check;
    logic [1:0]  slicer;
    logic [1:0]  mask_slicer;
    logic [15:0] slicer_mask;
    logic [15:0] error_bits;
    logic        counting;

    assign received_line = {received, received_last};

    logic phase_odd;
    logic speculation;

    assign mask_slicer = (step == SCAN) ? scan_slicer_q : slicer;
    assign phase_odd   = mask_slicer[1];
    assign speculation = !mask_slicer[0];

    for (genvar j = 0; j < 16; j++) begin : bits
        assign self_check[j]  = received_line[7 + j] ^ received_line[1 + j] ^ received_line[j];
        assign slicer_mask[j] = ((j % 2 == 1) == phase_odd) && view_previous[j] == speculation;
    end

    logic forced;

    logic ffe_step;

    assign ffe_step = step == WEIGHT || step == SHARE;
    assign forced   = step == THRESHOLD || step == RETRAIN || step == SCAN || ffe_step;

    logic [15:0] phase_mask;
    logic [15:0] pam3_slicer_errors;
    logic        paired;

    assign paired = pairing || centring;

    assign phase_mask         = phase_odd ? 16'hAAAA : 16'h5555;
    assign pam3_slicer_errors = (speculation ? upper_errors : lower_errors) & phase_mask;

    always_comb begin
        if (step == LOCK && seeding)      error_bits = received ^ candidate_word;
        else if (step == LOCK && paired)  error_bits = pair_errors;
        else if (step == LOCK)            error_bits = self_check;
        else if (pam3 && forced)          error_bits = pam3_slicer_errors;
        else if (pam3 && step == DELAY)   error_bits = upper_errors | lower_errors;
        else if (pam3)                    error_bits = symbol_errors;
        else if (forced)                  error_bits = (received ^ view) & slicer_mask;
        else                              error_bits = received ^ view;
    end

    logic [15:0] error_flags;
    logic [15:0] one_flags;
    logic        counted;
    logic        clear_counts;
    logic [15:0] errors;
    logic [15:0] ones;

    // The received words and the flags have no reset, because a count starts only at a scan
    // point long after reset and every flag is rewritten each clock
    always_ff @(posedge clk) begin
        received_last <= received[15:9];
        error_flags   <= error_bits;
        one_flags     <= pairing ? odd_pair_errors : received;
    end

    always_ff @(posedge clk) begin
        if (!rst_n) counted <= 1'b0;
        else        counted <= counting;
    end

    error_accumulator error_count (
        .clk(clk), .rst_n(rst_n), .clear(clear_counts), .enable(counted), .bits(error_flags),
        .total(errors)
    );

    error_accumulator one_count (
        .clk(clk), .rst_n(rst_n), .clear(clear_counts), .enable(counted), .bits(one_flags),
        .total(ones)
    );

    // Lock bookkeeping

    logic [3:0]  lock_dly_index;
    logic [3:0]  lock_thr_index;
    logic        best_valid;
    logic [15:0] best_errors;
    logic [3:0]  best_dly_index;
    logic [3:0]  best_thr_index;
    logic [1:0]  attempt;
    logic        seed_ok;
    logic        kept_valid;
    logic [15:0] kept_errors;
    logic [15:0] ones_low;
    logic [15:0] ones_high;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            ones_low  <= '0;
            ones_high <= '0;
        end else begin
            ones_low  <= {2'b00, lock_dwell, 2'b00};
            ones_high <= {1'b0, lock_dwell, 3'b000} + {2'b00, lock_dwell, 2'b00};
        end
    end

    logic balanced;
    logic lock_take;
    logic lock_last;
    logic lock_found;
    logic seed_take;

    logic        open_now;
    logic        below_best;
    logic        below_kept;
    logic [15:0] errors_q;
    logic [3:0]  map_count;
    logic        odd_pairs_fewer;
    logic        pairs_tied;

    // Counts compared
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            open_now   <= 1'b0;
            balanced   <= 1'b0;
            below_best <= 1'b0;
            below_kept <= 1'b0;
            errors_q   <= '0;
            map_count  <= '0;
            odd_pairs_fewer <= 1'b0;
            pairs_tied      <= 1'b0;
        end else begin
            open_now   <= errors == 16'd0;
            balanced   <= ones >= ones_low && ones <= ones_high;
            below_best <= errors < best_errors;
            below_kept <= errors < kept_errors;
            errors_q   <= errors;
            map_count  <= (errors > 16'd15) ? 4'd15 : errors[3:0];
            odd_pairs_fewer <= ones < errors;
            pairs_tied      <= ones == errors;
        end
    end

    assign lock_take  = balanced && (!best_valid || below_best);
    assign lock_last  = lock_dly_index == 4'd15 && lock_thr_index == 4'd15;
    assign lock_found = best_valid || lock_take;
    assign seed_take  = seed_ok && (!kept_valid || below_kept);

    logic [3:0] next_dly_index;
    logic [3:0] next_thr_index;
    logic [3:0] chosen_dly_index;
    logic [3:0] chosen_thr_index;

    assign next_thr_index   = lock_thr_index + 4'd1;
    assign next_dly_index   = (lock_thr_index == 4'd15) ? lock_dly_index + 4'd1 : lock_dly_index;
    assign chosen_dly_index = lock_take ? lock_dly_index : best_dly_index;
    assign chosen_thr_index = lock_take ? lock_thr_index : best_thr_index;

    // Run bookkeeping, shared by the coarse threshold sweep and delay centring

    logic [6:0]  code;
    logic        in_run;
    logic [6:0]  run_start;
    logic        run_found;
    logic [6:0]  best_low;
    logic [6:0]  best_high;
    logic [6:0]  left_length;
    logic [1:0]  search;
    logic [5:0]  low_code;
    logic [5:0]  high_code;

    // The run that ends at this point, if any: a closing run ends at code - 1, and an open
    // last code ends one at code itself
    logic [6:0] last_code;
    logic       ends_run;
    logic [6:0] end_start;
    logic [6:0] end_stop;
    logic       end_bounded;
    logic       end_better;

    assign last_code = (step == DELAY) ? 7'd127 : 7'd15;

    // Lengths compared ahead of the count, for a run that closes here and for one still open
    logic [6:0] code_before;
    logic       at_last;
    logic       longer_closed;
    logic       longer_open;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            code_before   <= '0;
            at_last       <= 1'b0;
            longer_closed <= 1'b0;
            longer_open   <= 1'b0;
        end else begin
            code_before   <= code - 7'd1;
            at_last       <= code == last_code;
            longer_closed <= !run_found || (code - 7'd1 - run_start) > (best_high - best_low);
            longer_open   <= !run_found || (in_run ? code - run_start : 7'd0) > (best_high - best_low);
        end
    end

    always_comb begin
        ends_run  = 1'b0;
        end_start = in_run ? run_start : code;
        end_stop  = code;
        if (in_run && !open_now) begin
            ends_run = 1'b1;
            end_stop = code_before;
        end else if (open_now && at_last) begin
            ends_run = 1'b1;
        end
        end_bounded = end_start != 7'd0 && !(open_now && at_last);
        end_better  = (in_run && !open_now) ? longer_closed : longer_open;
    end

    logic       take_run;
    logic [6:0] final_low;
    logic [6:0] final_high;
    logic       final_found;

    assign take_run    = ends_run && end_better && (step != DELAY || end_bounded);
    assign final_found = run_found || take_run;
    assign final_low   = take_run ? end_start : best_low;
    assign final_high  = take_run ? end_stop : best_high;

    // Remnants of an eye at either end of the delay range
    logic [6:0] left_final;
    logic [7:0] right_final;
    logic       all_open;

    assign left_final  = (ends_run && end_start == 7'd0 && !open_now) ? code : left_length;
    assign right_final = (open_now && end_start != 7'd0) ? 8'd128 - {1'b0, end_start} : 8'd0;
    assign all_open    = open_now && end_start == 7'd0;

    // Threshold search bookkeeping
    logic [5:0] search_low;
    logic [5:0] search_high;
    logic [5:0] middle;

    assign search_low  = (search == DOWN && open_now) ? code[5:0] : low_code;
    assign search_high = (search == UP && open_now) ? code[5:0] : high_code;
    assign middle      = 6'(({1'b0, search_low} + {1'b0, search_high}) >> 1);

    // ZQ search bookkeeping. Each replica's boundary is the smallest strong code, found by
    // bisection after both ends have been tried, once with the comparator straight and once
    // swapped.
    logic [1:0] zq_search;
    logic [7:0] zq_weak;
    logic [7:0] zq_enough;
    logic [7:0] zq_top;
    logic [7:0] next_weak;
    logic [7:0] next_enough;
    logic       zq_bounded;
    logic       zq_no_code;

    logic [6:0] pull_up_bound [2];
    logic [7:0] termination_bound [2];
    logic [6:0] pull_down_bound [2];
    logic [4:0] slew_bound [2];

    always_comb begin
        case (zq_sel)
            PULL_UP, PULL_DOWN: zq_top = 8'd95;
            TERMINATION:        zq_top = 8'd255;
            default:            zq_top = 8'd31;
        endcase
    end

    // a strong top code opens the bisection over the whole range
    assign next_weak   = (zq_search != Z_BISECT) ? 8'd0 : zq_strong ? zq_weak : zq_code;
    assign next_enough = (zq_search != Z_BISECT) ? zq_top : zq_strong ? zq_code : zq_enough;
    assign zq_bounded  = zq_search == Z_BISECT && next_enough - next_weak <= 8'd1;
    assign zq_no_code  = (zq_search == Z_LOW && zq_strong) || (zq_search == Z_HIGH && !zq_strong);

    // Units from the two boundaries. The driver replicas count half units, and their mean is
    // rounded to the nearer whole unit, a half unit rounding down. Boundaries of at most 95 give
    // up to 47 units, but a leg of the driver holds 46 on its two main groups, so we clamp there.
    logic [5:0] zpu_mean, zpd_mean;
    assign zpu_mean   = 6'(({1'b0, pull_up_bound[0]} + {1'b0, pull_up_bound[1]} + 8'd1) >> 2);
    assign zpd_mean   = 6'(({1'b0, pull_down_bound[0]} + {1'b0, pull_down_bound[1]} + 8'd1) >> 2);
    assign zpu_units  = (zpu_mean > LEG_UNITS) ? LEG_UNITS : zpu_mean;
    assign ztt_units  = 8'(({1'b0, termination_bound[0]} + {1'b0, termination_bound[1]}) >> 1);
    assign zpd_units  = (zpd_mean > LEG_UNITS) ? LEG_UNITS : zpd_mean;
    assign slew_units = 5'(({1'b0, slew_bound[0]} + {1'b0, slew_bound[1]}) >> 1);
    assign zq_boundaries = {slew_bound[1], slew_bound[0], pull_down_bound[1], pull_down_bound[0],
                            termination_bound[1], termination_bound[0], pull_up_bound[1],
                            pull_up_bound[0]};
    assign zq_active     = step == ZQ;

    // Decisions registered
    logic        take_run_q;
    logic [6:0]  end_start_q;
    logic [6:0]  end_stop_q;
    logic        final_found_q;
    logic [6:0]  final_low_q;
    logic [6:0]  final_high_q;
    logic        ends_run_q;
    logic [6:0]  left_final_q;
    logic [7:0]  right_final_q;
    logic        all_open_q;
    logic [5:0]  middle_q;
    logic [6:0]  opening_q;
    logic [7:0]  next_weak_q;
    logic [7:0]  next_enough_q;
    logic        zq_bounded_q;
    logic        zq_no_code_q;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            take_run_q    <= '0;
            end_start_q   <= '0;
            end_stop_q    <= '0;
            final_found_q <= '0;
            final_low_q   <= '0;
            final_high_q  <= '0;
            ends_run_q    <= '0;
            left_final_q  <= '0;
            right_final_q <= '0;
            all_open_q    <= '0;
            middle_q      <= '0;
            opening_q     <= '0;
            next_weak_q   <= '0;
            next_enough_q <= '0;
            zq_bounded_q  <= '0;
            zq_no_code_q  <= '0;
        end else begin
            take_run_q    <= take_run;
            end_start_q   <= end_start;
            end_stop_q    <= end_stop;
            final_found_q <= final_found;
            final_low_q   <= final_low;
            final_high_q  <= final_high;
            ends_run_q    <= ends_run;
            left_final_q  <= left_final;
            right_final_q <= right_final;
            all_open_q    <= all_open;
            middle_q      <= middle;
            opening_q     <= 7'({1'b0, search_high} - {1'b0, search_low}) + 7'd1;
            next_weak_q   <= next_weak;
            next_enough_q <= next_enough;
            zq_bounded_q  <= zq_bounded;
            zq_no_code_q  <= zq_no_code;
        end
    end

    // Middle of the PAM3 pair count's run of coarse delays
    logic [6:0] lock_middle;

    assign lock_middle = 7'({3'd0, final_low_q[3:0]} + {3'd0, final_high_q[3:0]}) << 2;

    // FFE bookkeeping. A search ends at a closed coarse pass (width 0) or at the last point of
    // its upward walk.
    logic        second_pass;
    logic        ffe_first;
    logic [6:0]  worse;
    logic        best_valid_weight;
    logic [4:0]  best_weight;
    logic [6:0]  best_opening;
    logic [6:0]  upper_open;
    logic        share_started;
    logic        share_up;
    logic [6:0]  last_size;
    logic [6:0]  last_share;
    // The weight and share decisions take the clock after their last point, because the
    // opening's subtraction and comparisons did not fit behind the scan in one word clock
    logic        ffe_decide;

    logic        ffe_end;
    logic [6:0]  ffe_width;
    logic [6:0]  worse_now;
    logic        upper_wider;
    logic        openings_equal;
    logic [6:0]  difference_size;
    logic        weight_better;
    logic        keep_later;

    always_comb begin
        ffe_end   = 1'b0;
        ffe_width = '0;
        if (ffe_step && phase == P_DONE) begin
            if (search == COARSE && code == 7'd15 && !final_found_q) begin
                ffe_end = 1'b1;
            end else if (search == UP && !(open_now && code != 7'd63)) begin
                ffe_end   = 1'b1;
                ffe_width = opening_q;
            end
        end
    end

    assign worse_now       = (slicer == 2'd0 || ffe_width < worse) ? ffe_width : worse;
    // both differences side by side, so that the size needs no negation after the subtraction
    assign upper_wider     = upper_open > worse;
    assign openings_equal  = upper_open == worse;
    assign difference_size = upper_wider ? upper_open - worse : worse - upper_open;
    assign weight_better   = !best_valid_weight || worse > best_opening;
    // Within a walk mid_share is always last_share plus or minus one, so the direction bit stands
    // in for a 7-bit comparison of the two on this path, which missed setup at the slow corner.
    assign keep_later      = difference_size < last_size
                             || (difference_size == last_size && !share_up);

    function automatic logic [1:0] forced_mode(input logic minus);
        return minus ? FORCE_MINUS : FORCE_PLUS;
    endfunction

    function automatic logic [3:0] timeout_cause(input logic [3:0] which);
        case (which)
            ENABLE:    return 4'd1;
            ZQ:        return 4'd2;
            LOCK:      return 4'd3;
            THRESHOLD: return 4'd6;
            DELAY:     return 4'd8;
            RETRAIN:   return 4'd10;
            default:   return 4'd12;
        endcase
    endfunction

    logic [2:0] step_slot;
    logic [8:0] step_limit;

    always_comb begin
        case (step)
            ENABLE:    step_slot = 3'd0;
            ZQ:        step_slot = 3'd1;
            LOCK:      step_slot = 3'd2;
            THRESHOLD: step_slot = 3'd3;
            DELAY:     step_slot = 3'd4;
            RETRAIN:   step_slot = 3'd5;
            FINAL:     step_slot = 3'd6;
            default:   step_slot = 3'd0;
        endcase
        step_limit = '0;
        for (int i = 0; i < 7; i++)
            if (step_slot == 3'(i)) step_limit = timeouts[9 * i +: 9];
    end

    // The count's last timer value, ready a clock after the step changes and used no sooner
    // than P_SETTLE. Each window is decremented ahead in its own register, so that the step
    // decode only drives a multiplexer here.
    function automatic logic [11:0] last_word(input logic [11:0] words);
        return (words == 12'd0) ? 12'd0 : words - 12'd1;
    endfunction

    logic [11:0] dwell_last;
    logic [11:0] lock_dwell_last;
    logic [11:0] final_last;
    logic [11:0] window_last;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            dwell_last      <= '0;
            lock_dwell_last <= '0;
            final_last      <= '0;
            window_last     <= '0;
        end else begin
            dwell_last      <= last_word(dwell);
            lock_dwell_last <= last_word(lock_dwell);
            final_last      <= last_word(final_length);
            if (step == LOCK && !seeding && !pairing && !centring) window_last <= lock_dwell_last;
            else if (step == FINAL)                   window_last <= final_last;
            else                                      window_last <= dwell_last;
        end
    end

    assign counting     = phase == P_COUNT;
    assign seed_load    = phase == P_SEED;
    assign keep_load    = phase == P_DONE && step == LOCK && seeding && seed_take;
    assign clear_counts = phase == P_START;

    // FFE step changes, called from the sequencer's decisions

    task automatic first_slicer();
        slicer    <= '0;
        search    <= COARSE;
        code      <= '0;
        in_run    <= 1'b0;
        run_found <= 1'b0;
        thr[0]    <= 6'd0;
        dfe_mode  <= FORCE_PLUS;
    endtask

    // Each pass counts its own points
    task automatic second_training();
        step           <= THRESHOLD;
        second_pass    <= 1'b1;
        step_points[3] <= '0;
        step_points[4] <= '0;
        step_points[5] <= '0;
        first_slicer();
    endtask

    task automatic end_weight(input logic [4:0] chosen);
        ffe_weight <= chosen;
        if (pam3) begin
            step          <= SHARE;
            mid_share     <= share_start;
            share_started <= 1'b0;
            ffe_first     <= 1'b1;
            first_slicer();
        end else begin
            second_training();
        end
    endtask

    task automatic end_share(input logic [6:0] chosen);
        mid_share <= chosen;
        second_training();
    endtask

    task automatic walk_share(input logic up);
        if ((up && mid_share == 7'd64) || (!up && mid_share == 7'd0)) begin
            end_share(mid_share);
        end else begin
            share_up        <= up;
            share_started   <= 1'b1;
            last_share      <= mid_share;
            last_size       <= difference_size;
            mid_share       <= up ? mid_share + 7'd1 : mid_share - 7'd1;
            ffe_first       <= 1'b1;
            first_slicer();
        end
    endtask

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            step           <= IDLE;
            phase          <= P_IDLE;
            ffe_decide     <= 1'b0;
            timer          <= '0;
            flush          <= '0;
            seeding        <= 1'b0;
            pairing        <= 1'b0;
            pick           <= 1'b0;
            pattern_loaded <= 1'b0;
            two_level_q    <= 1'b0;
            centring       <= 1'b0;
            settled        <= 1'b0;
            for (int i = 0; i < 4; i++) begin
                thr[i]         <= 6'd32;
                trained_thr[i] <= 6'd32;
            end
            for (int i = 0; i < 7; i++) step_points[i] <= '0;
            trained_dly    <= '0;
            dly_code       <= '0;
            ffe_weight     <= '0;
            mid_share      <= 7'd32;
            second_pass    <= 1'b0;
            ffe_first      <= 1'b0;
            worse          <= '0;
            best_valid_weight <= 1'b0;
            best_weight    <= '0;
            best_opening   <= '0;
            upper_open     <= '0;
            share_started  <= 1'b0;
            share_up       <= 1'b0;
            last_size      <= '0;
            last_share     <= '0;
            dfe_mode       <= NORMAL;
            cause          <= '0;
            failed_slicer  <= '0;
            shift          <= '0;
            zq_bypassed    <= 1'b0;
            scan_done      <= 1'b0;
            enable_all     <= 1'b0;
            lock_dly_index <= '0;
            lock_thr_index <= '0;
            best_valid     <= 1'b0;
            best_errors    <= '0;
            best_dly_index <= '0;
            best_thr_index <= '0;
            attempt        <= '0;
            seed_ok        <= 1'b0;
            kept_valid     <= 1'b0;
            kept_errors    <= '0;
            lock_dly_code  <= '0;
            lock_thr_code  <= '0;
            lock_errors    <= '0;
            code           <= '0;
            in_run         <= 1'b0;
            run_start      <= '0;
            run_found      <= 1'b0;
            best_low       <= '0;
            best_high      <= '0;
            left_length    <= '0;
            search         <= COARSE;
            low_code       <= '0;
            high_code      <= '0;
            slicer         <= '0;
            run_low        <= '0;
            run_high       <= '0;
            scan_slicer_q  <= '0;
            scan_row       <= '0;
            scan_column    <= '0;
            map_write      <= 1'b0;
            map_row        <= '0;
            map_column     <= '0;
            map_value      <= '0;
            zq_sel         <= PULL_UP;
            zq_swap        <= 1'b0;
            zq_code        <= '0;
            zq_clock       <= 1'b0;
            zq_found       <= '0;
            zq_search      <= Z_LOW;
            zq_weak        <= '0;
            zq_enough      <= '0;
            for (int i = 0; i < 2; i++) begin
                pull_up_bound[i]     <= '0;
                termination_bound[i] <= '0;
                pull_down_bound[i]   <= '0;
                slew_bound[i]        <= '0;
            end
        end else begin
            enable_all <= 1'b0;
            map_write  <= 1'b0;
            if (pattern_hit) pattern_loaded <= 1'b1;

            // Scan point
            case (phase)
                P_START: begin
                    if (step != SCAN && !ffe_step && step_points[step_slot] >= step_limit) begin
                        step     <= FAILED;
                        cause    <= timeout_cause(step);
                        dfe_mode <= NORMAL;
                        phase    <= P_IDLE;
                    end else begin
                        if (step != SCAN && !ffe_step) step_points[step_slot] <= step_points[step_slot] + 9'd1;
                        // a ZQ point waits at least LEG_LATENCY, more than the two clocks from new
                        // pull-up units to the ZQ cell's copy (ZQ_APPLIED, then zq_zpu), so that the
                        // copy holds still through a comparison; the driver's leg codes follow new
                        // units LEG_LATENCY clocks later, and the FFE steps read the split's clip
                        // flag at their first point, so they wait too
                        if (step == ZQ)
                            timer <= (zq_settle < LEG_LATENCY) ? LEG_LATENCY : zq_settle;
                        else if (ffe_step)
                            timer <= (settle < LEG_LATENCY) ? LEG_LATENCY : settle;
                        else
                            timer <= settle;
                        phase <= settled ? P_SEED : P_SETTLE;
                    end
                end
                P_SETTLE: begin
                    // the pair check waits for 3b2s on the line and in the patterns
                    if (pairing && !(coded && pattern_loaded)) begin
                        timer <= timer;
                    end else if (timer == 12'd0 && step == ZQ) begin
                        timer    <= ZQ_HIGH - 12'd1;
                        zq_clock <= 1'b1;
                        phase    <= P_CLOCK;
                    end else if (timer == 12'd0) begin
                        timer <= window_last;
                        phase <= seeding ? P_SEED : P_COUNT;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end
                P_SEED: begin
                    seed_ok <= received[15:9] != 7'd0;
                    timer   <= window_last;
                    phase   <= P_COUNT;
                end
                P_COUNT: begin
                    if (timer == 12'd0) begin
                        flush <= FLUSH;
                        phase <= P_FLUSH;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end
                P_FLUSH: begin
                    if (flush == 3'd0) phase <= P_DONE;
                    else               flush <= flush - 3'd1;
                end
                // The latch holds its result until the next rising edge, so we let the
                // synchroniser take it only after the falling edge, when even a slow
                // resolution is over.
                P_CLOCK: begin
                    if (timer == 12'd0) begin
                        zq_clock <= 1'b0;
                        flush    <= FLUSH;
                        phase    <= P_FLUSH;
                    end else begin
                        timer <= timer - 12'd1;
                    end
                end
                P_DONE:  phase <= P_IDLE;
                default: phase <= P_IDLE;
            endcase

            // FFE decisions, a clock after the last point
            if (ffe_decide) begin
                ffe_decide <= 1'b0;
                phase      <= P_START;
                if (step == WEIGHT) begin
                    if (weight_better) begin
                        best_valid_weight <= 1'b1;
                        best_weight       <= ffe_weight;
                        best_opening      <= worse;
                    end
                    if (ffe_weight == 5'd31) begin
                        end_weight(weight_better ? ffe_weight : best_weight);
                    end else begin
                        ffe_weight <= ffe_weight + 5'd1;
                        ffe_first  <= 1'b1;
                        first_slicer();
                    end
                end else begin
                    // a wider upper eye wants a higher mid
                    if (!share_started && openings_equal)
                        end_share(mid_share);
                    else if (!share_started || (!openings_equal && upper_wider == share_up))
                        walk_share(share_started ? share_up : upper_wider);
                    else
                        end_share(keep_later ? mid_share : last_share);
                end
            end

            // Start of a training run or a margin scan
            if (start && (step == IDLE || step == READY || step == FAILED)) begin
                step        <= ENABLE;
                phase       <= P_START;
                ffe_decide  <= 1'b0;
                settled     <= 1'b0;
                seeding     <= 1'b0;
                pairing     <= 1'b0;
                pick        <= 1'b0;
                two_level_q <= pam3;
                centring    <= 1'b0;
                for (int i = 0; i < 4; i++) thr[i] <= 6'd32;
                for (int i = 0; i < 7; i++) step_points[i] <= '0;
                dly_code    <= '0;
                dfe_mode    <= NORMAL;
                cause       <= '0;
                failed_slicer <= '0;
                shift       <= '0;
                zq_bypassed <= 1'b0;
                zq_found    <= '0;
                zq_clock    <= 1'b0;
                scan_done   <= 1'b0;
                run_low     <= '0;
                run_high    <= '0;
                lock_dly_code <= '0;
                lock_thr_code <= '0;
                lock_errors <= '0;
                enable_all  <= 1'b1;
                second_pass <= 1'b0;
                if (ffe_train) begin
                    ffe_weight <= weight_start;
                    mid_share  <= 7'd32;
                end
            end else if (scan_start && step == READY) begin
                step          <= SCAN;
                phase         <= P_START;
                settled       <= 1'b0;
                scan_slicer_q <= scan_slicer;
                scan_done     <= 1'b0;
                scan_row      <= '0;
                scan_column   <= '0;
                thr[scan_slicer] <= 6'd0;
                dly_code      <= '0;
                dfe_mode      <= forced_mode(scan_slicer[0]);
            end

            // Decisions at the end of each scan point
            if (phase == P_DONE) begin
                phase <= P_START;
                case (step)
                    ENABLE: begin
                        if (rx_running) begin
                            if (zq_bypass) begin
                                zq_bypassed    <= 1'b1;
                                step           <= LOCK;
                                lock_dly_index <= '0;
                                lock_thr_index <= '0;
                                best_valid     <= 1'b0;
                                for (int i = 0; i < 4; i++) thr[i] <= 6'd0;
                                dly_code       <= '0;
                            end else begin
                                step      <= ZQ;
                                zq_sel    <= PULL_UP;
                                zq_swap   <= 1'b0;
                                zq_search <= Z_LOW;
                                zq_code   <= '0;
                            end
                        end
                    end

                    ZQ: begin
                        if (zq_no_code_q) begin
                            step  <= FAILED;
                            cause <= ZQ_NO_CODE;
                            phase <= P_IDLE;
                        end else if (zq_search == Z_LOW) begin
                            zq_search <= Z_HIGH;
                            zq_code   <= zq_top;
                        end else if (!zq_bounded_q) begin
                            zq_search <= Z_BISECT;
                            zq_weak   <= next_weak_q;
                            zq_enough <= next_enough_q;
                            zq_code   <= 8'(({1'b0, next_weak_q} + {1'b0, next_enough_q}) >> 1);
                        end else begin
                            case (zq_sel)
                                PULL_UP:     pull_up_bound[zq_swap]     <= next_enough_q[6:0];
                                TERMINATION: termination_bound[zq_swap] <= next_enough_q;
                                PULL_DOWN:   pull_down_bound[zq_swap]   <= next_enough_q[6:0];
                                default:     slew_bound[zq_swap]        <= next_enough_q[4:0];
                            endcase
                            zq_search <= Z_LOW;
                            zq_code   <= '0;
                            zq_swap   <= !zq_swap;
                            if (zq_swap) begin
                                zq_found[zq_sel] <= 1'b1;
                                zq_sel           <= zq_sel + 2'd1;
                            end
                            if (zq_swap && zq_sel == SLEW) begin
                                step           <= LOCK;
                                lock_dly_index <= '0;
                                lock_thr_index <= '0;
                                best_valid     <= 1'b0;
                                for (int i = 0; i < 4; i++) thr[i] <= 6'd0;
                                dly_code       <= '0;
                            end
                        end
                    end

                    LOCK: begin
                        if (pairing) begin
                            if (pairs_tied) begin
                                step  <= FAILED;
                                cause <= PAIR_TIE;
                                phase <= P_IDLE;
                            end else begin
                                pick      <= odd_pairs_fewer;
                                pairing   <= 1'b0;
                                centring  <= 1'b1;
                                code      <= '0;
                                in_run    <= 1'b0;
                                run_found <= 1'b0;
                                dly_code  <= '0;
                            end
                        end else if (centring) begin
                            if (take_run_q) begin
                                run_found <= 1'b1;
                                best_low  <= end_start_q;
                                best_high <= end_stop_q;
                            end
                            if (open_now && !in_run) run_start <= code;
                            in_run <= open_now;
                            if (code != 7'd15) begin
                                code     <= code + 7'd1;
                                dly_code <= {code[3:0] + 4'd1, 3'b000};
                            end else begin
                                centring  <= 1'b0;
                                dly_code  <= final_found_q ? lock_middle : lock_dly_code;
                                step      <= THRESHOLD;
                                slicer    <= '0;
                                search    <= COARSE;
                                code      <= '0;
                                in_run    <= 1'b0;
                                run_found <= 1'b0;
                                thr[0]    <= 6'd0;
                                dfe_mode  <= FORCE_PLUS;
                            end
                        end else if (!seeding) begin
                            if (lock_take) begin
                                best_valid     <= 1'b1;
                                best_errors    <= errors_q;
                                best_dly_index <= lock_dly_index;
                                best_thr_index <= lock_thr_index;
                            end
                            if (!lock_last) begin
                                lock_thr_index <= next_thr_index;
                                lock_dly_index <= next_dly_index;
                                for (int i = 0; i < 4; i++) thr[i] <= {next_thr_index, 2'b00};
                                dly_code <= {next_dly_index, 3'b000};
                            end else if (!lock_found) begin
                                step  <= FAILED;
                                cause <= LOCK_NO_POINT;
                                phase <= P_IDLE;
                            end else begin
                                seeding    <= 1'b1;
                                attempt    <= '0;
                                kept_valid <= 1'b0;
                                lock_dly_code <= {chosen_dly_index, 3'b000};
                                lock_thr_code <= {chosen_thr_index, 2'b00};
                                lock_errors   <= lock_take ? errors_q : best_errors;
                                for (int i = 0; i < 4; i++) thr[i] <= {chosen_thr_index, 2'b00};
                                dly_code      <= {chosen_dly_index, 3'b000};
                            end
                        end else begin
                            if (seed_take) begin
                                kept_valid  <= 1'b1;
                                kept_errors <= errors_q;
                            end
                            if (attempt != 2'd3) begin
                                attempt <= attempt + 2'd1;
                                settled <= 1'b1;
                            end else if (!(kept_valid || seed_take)) begin
                                step  <= FAILED;
                                cause <= LOCK_NO_SEED;
                                phase <= P_IDLE;
                            end else if (pam3) begin
                                seeding        <= 1'b0;
                                settled        <= 1'b0;
                                pairing        <= 1'b1;
                                pattern_loaded <= 1'b0;
                                two_level_q    <= 1'b0;
                            end else begin
                                seeding   <= 1'b0;
                                settled   <= 1'b0;
                                step      <= THRESHOLD;
                                slicer    <= '0;
                                search    <= COARSE;
                                code      <= '0;
                                in_run    <= 1'b0;
                                run_found <= 1'b0;
                                thr[0]    <= 6'd0;
                                dfe_mode  <= FORCE_PLUS;
                            end
                        end
                    end

                    THRESHOLD, RETRAIN, WEIGHT, SHARE: begin
                        ffe_first <= 1'b0;
                        case (search)
                            COARSE: begin
                                if (take_run_q) begin
                                    run_found <= 1'b1;
                                    best_low  <= end_start_q;
                                    best_high <= end_stop_q;
                                end
                                if (open_now && !in_run) run_start <= code;
                                in_run <= open_now;
                                if (code != 7'd15) begin
                                    code        <= code + 7'd1;
                                    thr[slicer] <= {code[3:0] + 4'd1, 2'b00};
                                end else if (!final_found_q) begin
                                    if (!ffe_step) begin
                                        step          <= FAILED;
                                        cause         <= (step == THRESHOLD) ? THRESHOLD_CLOSED
                                                                             : RETRAIN_CLOSED;
                                        failed_slicer <= slicer;
                                        dfe_mode      <= NORMAL;
                                        phase         <= P_IDLE;
                                    end
                                end else begin
                                    low_code  <= {final_low_q[3:0], 2'b00};
                                    high_code <= {final_high_q[3:0], 2'b00};
                                    if (final_low_q == 7'd0) begin
                                        search      <= UP;
                                        code        <= {final_high_q[4:0], 2'b01};
                                        thr[slicer] <= {final_high_q[3:0], 2'b01};
                                    end else begin
                                        search      <= DOWN;
                                        code        <= {final_low_q[4:0], 2'b00} - 7'd1;
                                        thr[slicer] <= {final_low_q[3:0], 2'b00} - 6'd1;
                                    end
                                end
                            end

                            DOWN: begin
                                if (open_now) low_code <= code[5:0];
                                if (open_now && code != 7'd0) begin
                                    code        <= code - 7'd1;
                                    thr[slicer] <= code[5:0] - 6'd1;
                                end else begin
                                    search      <= UP;
                                    code        <= {1'b0, high_code} + 7'd1;
                                    thr[slicer] <= high_code + 6'd1;
                                end
                            end

                            default: begin
                                if (open_now) high_code <= code[5:0];
                                if (open_now && code != 7'd63) begin
                                    code        <= code + 7'd1;
                                    thr[slicer] <= code[5:0] + 6'd1;
                                end else begin
                                    thr[slicer] <= middle_q;
                                    search      <= COARSE;
                                    code        <= '0;
                                    in_run      <= 1'b0;
                                    run_found   <= 1'b0;
                                    if (slicer != 2'd3) begin
                                        slicer           <= slicer + 2'd1;
                                        thr[slicer + 2'd1] <= 6'd0;
                                        dfe_mode         <= forced_mode(!slicer[0]);
                                    end else if (step == THRESHOLD) begin
                                        step        <= DELAY;
                                        dfe_mode    <= NORMAL;
                                        dly_code    <= '0;
                                        left_length <= '0;
                                    end else if (step == RETRAIN && ffe_train && !second_pass) begin
                                        step              <= WEIGHT;
                                        ffe_weight        <= '0;
                                        ffe_first         <= 1'b1;
                                        best_valid_weight <= 1'b0;
                                        first_slicer();
                                    end else if (step == RETRAIN) begin
                                        step     <= FINAL;
                                        dfe_mode <= NORMAL;
                                    end
                                end
                            end
                        endcase

                        if (ffe_step && ffe_first && ffe_clipped) begin
                            // the driver's groups can't hold this setting, so the scan or walk ends
                            if (step == WEIGHT) end_weight(best_weight);
                            else                end_share(share_started ? last_share : 7'd32);
                        end else if (ffe_end && step == WEIGHT) begin
                            worse <= worse_now;
                            if (slicer == 2'd3 || ffe_width == 7'd0) begin
                                ffe_decide <= 1'b1;
                                phase      <= P_IDLE;
                            end
                        end else if (ffe_end) begin
                            if (slicer == 2'd0)      upper_open <= ffe_width;
                            else if (slicer == 2'd1) worse <= ffe_width;
                            else if (slicer == 2'd2) upper_open <= (ffe_width < upper_open) ? ffe_width : upper_open;
                            if (slicer != 2'd3 && ffe_width == 7'd0) begin
                                slicer             <= slicer + 2'd1;
                                search             <= COARSE;
                                code               <= '0;
                                in_run             <= 1'b0;
                                run_found          <= 1'b0;
                                thr[slicer + 2'd1] <= 6'd0;
                                dfe_mode           <= forced_mode(!slicer[0]);
                            end else if (slicer == 2'd3) begin
                                worse      <= worse_now;
                                ffe_decide <= 1'b1;
                                phase      <= P_IDLE;
                            end
                        end
                    end

                    DELAY: begin
                        if (take_run_q) begin
                            run_found <= 1'b1;
                            best_low  <= end_start_q;
                            best_high <= end_stop_q;
                        end
                        if (ends_run_q && end_start_q == 7'd0 && !open_now) left_length <= code;
                        if (open_now && !in_run) run_start <= code;
                        in_run <= open_now;
                        if (code != 7'd127) begin
                            code     <= code + 7'd1;
                            dly_code <= code + 7'd1;
                        end else if (final_found_q) begin
                            run_low  <= final_low_q;
                            run_high <= final_high_q;
                            dly_code <= 7'(({1'b0, final_low_q} + {1'b0, final_high_q}) >> 1);
                            step     <= RETRAIN;
                            slicer   <= '0;
                            search   <= COARSE;
                            code     <= '0;
                            in_run   <= 1'b0;
                            run_found <= 1'b0;
                            thr[0]   <= 6'd0;
                            dfe_mode <= FORCE_PLUS;
                        end else if (shift != 2'b00 || all_open_q
                                     || (left_final_q == 7'd0 && right_final_q == 8'd0)) begin
                            step  <= FAILED;
                            cause <= DELAY_NO_RUN;
                            phase <= P_IDLE;
                        end else begin
                            // a later sampling instant sees a later bit
                            shift       <= ({1'b0, left_final_q} >= right_final_q) ? 2'b01 : 2'b11;
                            code        <= '0;
                            dly_code    <= '0;
                            in_run      <= 1'b0;
                            left_length <= '0;
                        end
                    end

                    FINAL: begin
                        phase <= P_IDLE;
                        if (open_now) begin
                            step        <= READY;
                            trained_dly <= dly_code;
                            for (int i = 0; i < 4; i++) trained_thr[i] <= thr[i];
                        end else begin
                            step  <= FAILED;
                            cause <= FINAL_ERRORS;
                        end
                    end

                    SCAN: begin
                        map_write  <= 1'b1;
                        map_row    <= scan_row;
                        map_column <= scan_column;
                        map_value  <= map_count;
                        if (scan_row != 4'd15) begin
                            scan_row            <= scan_row + 4'd1;
                            thr[scan_slicer_q]  <= {scan_row + 4'd1, 2'b00};
                        end else if (scan_column != 4'd15) begin
                            scan_row            <= '0;
                            scan_column         <= scan_column + 4'd1;
                            thr[scan_slicer_q]  <= 6'd0;
                            dly_code            <= {scan_column + 4'd1, 3'b000};
                        end else begin
                            step      <= READY;
                            phase     <= P_IDLE;
                            scan_done <= 1'b1;
                            dfe_mode  <= NORMAL;
                            dly_code  <= trained_dly;
                            for (int i = 0; i < 4; i++) thr[i] <= trained_thr[i];
                        end
                    end

                    default: phase <= P_IDLE;
                endcase
            end
        end
    end

    // Training time, split so that no path holds a 24-bit incrementer
    logic [7:0]  time_low;
    logic [15:0] time_high;
    logic        time_carry;

    assign training = (step >= ENABLE && step <= FINAL) || ffe_step;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            time_low   <= '0;
            time_high  <= '0;
            time_carry <= 1'b0;
        end else if (start && !training && step != SCAN) begin
            time_low   <= '0;
            time_high  <= '0;
            time_carry <= 1'b0;
        end else begin
            if (training) time_low <= time_low + 8'd1;
            time_carry <= training && time_low == 8'hFF;
            if (time_carry) time_high <= time_high + 16'd1;
        end
    end

    assign train_time = {time_high, time_low};
    assign two_level  = two_level_q && training;

    assign state      = step;

    always_comb begin
        for (int i = 0; i < 4; i++) thr_codes[6 * i +: 6] = thr[i];
        for (int i = 0; i < 7; i++) points[9 * i +: 9] = step_points[i];
    end

endmodule

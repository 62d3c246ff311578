// Digital half of one DQ bit. Words of 16 bits (NRZ) or 24 bits in 16 symbols (PAM3) at clk_word
// go out as four streams of bytes at clk_ser, and received bytes of upper and lower decisions cross
// from the WCK-side rx_clk through a small FIFO and come back as words.
// The training sequencer owns the four thresholds, the delay code and dfe_mode unless the
// register block switches them to manual values. It also runs the ZQ cell's replicas, and the
// driver, termination and slew codes that it finds replace the register-held ones unless ZQ is
// bypassed. The APB registers hold everything else that faces the analog slice.
module dq_logic (
    input  logic        clk_word,
    input  logic        clk_ser,
    input  logic        rx_clk,
    input  logic        rst_n,

    input  logic [23:0] tx_word,
    output logic [23:0] rx_word,
    output logic [31:0] tx_data,
    input  logic [7:0]  rx_data,
    input  logic [7:0]  rx_lower,

    output logic [5:0]  thr_code0,
    output logic [5:0]  thr_code1,
    output logic [5:0]  thr_code2,
    output logic [5:0]  thr_code3,
    output logic [6:0]  dly_code,
    output logic [1:0]  dfe_mode,
    output logic [15:0] zpd,
    output logic [15:0] zpu,
    output logic [7:0]  ztt,
    output logic [1:0]  slew,
    output logic [7:0]  zq_rpu,
    output logic        zq_rpu_half,
    output logic [7:0]  zq_rtt,
    output logic [7:0]  zq_rpd,
    output logic        zq_rpd_half,
    output logic [7:0]  zq_zpu,
    output logic [4:0]  zq_rsl,
    output logic [1:0]  zq_sel,
    output logic        zq_swap,
    output logic        zq_clk,
    output logic        tx_en,
    output logic        rx_en,
    output logic        term_en,
    output logic        wck_en,
    input  logic        zq_cmp,
    output logic        ready,
    output logic        failed,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [9:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic [7:0]  dbi_data_in,
    output logic [7:0]  dbi_dq_out,
    output logic        dbi_n_out,
    input  logic [7:0]  dbi_dq_in,
    input  logic        dbi_n_in,
    output logic [7:0]  dbi_data_out
);

    // Resets. The registers that face the pad and the ZQ cell and the 8:16 stage take them
    // asynchronously, every other register with a reset synchronously, so both uses are allowed.
    /* verilator lint_off SYNCASYNCNET */
    logic rst_word_n;
    logic rst_ser_n;
    /* verilator lint_on SYNCASYNCNET */
    logic rst_rx_n;

    reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_n_sync(rst_word_n));
    reset_sync ser_reset  (.clk(clk_ser),  .rst_n(rst_n), .rst_n_sync(rst_ser_n));
    reset_sync rx_reset   (.clk(rx_clk),   .rst_n(rst_n), .rst_n_sync(rst_rx_n));

    // Registers
    logic        start;
    logic        manual;
    logic        zq_bypass;
    logic        scan_start;
    logic [1:0]  scan_slicer;
    logic [3:0]  enables;
    logic [11:0] settle;
    logic [11:0] dwell;
    logic [11:0] lock_dwell;
    logic [11:0] final_length;
    logic [25:0] zq_codes;
    logic [11:0] zq_settle;
    logic [14:0] slew_limits;
    logic [62:0] timeouts;
    logic [23:0] thr_override;
    logic [8:0]  dly_override;
    logic [1:0]  prbs_order;
    logic        tx_user;
    logic        check_enable;
    logic        check_clear;
    logic        order_changed;
    logic        enable_all;
    logic [23:0] status;
    logic [15:0] error_count;
    logic [23:0] train_time;
    logic [6:0]  lock_dly_code;
    logic [5:0]  lock_thr_code;
    logic [15:0] lock_errors;
    logic [6:0]  run_low;
    logic [6:0]  run_high;
    logic [62:0] points;
    logic [4:0]  map_word;
    logic [31:0] map_data;
    logic [23:0] thr_applied;
    logic [8:0]  dly_applied;
    logic [25:0] zq_applied;
    logic [5:0]  zpu_units;
    logic [7:0]  ztt_units;
    logic [5:0]  zpd_units;
    logic [4:0]  slew_units;
    logic [53:0] zq_boundaries;
    logic        pam3;
    logic [4:0]  ffe_weight;
    logic [6:0]  mid_share;
    logic        ffe_train;
    logic [4:0]  applied_weight;
    logic [6:0]  applied_share;
    logic [15:0] invalid_pairs;
    logic [3:0]  pam3_status;
    logic [31:0] zq_legs;

    apb_registers registers (
        .clk(clk_word), .rst_n(rst_word_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .start(start), .manual(manual), .zq_bypass(zq_bypass), .scan_start(scan_start),
        .scan_slicer(scan_slicer), .enables(enables), .settle(settle), .dwell(dwell),
        .lock_dwell(lock_dwell), .final_length(final_length), .zq_codes(zq_codes),
        .zq_settle(zq_settle), .slew_limits(slew_limits), .timeouts(timeouts), .thr_override(thr_override), .dly_override(dly_override),
        .prbs_order(prbs_order), .tx_user(tx_user), .check_enable(check_enable),
        .check_clear(check_clear), .order_changed(order_changed), .enable_all(enable_all),
        .status(status),
        .thr_applied(thr_applied), .dly_applied(dly_applied), .error_count(error_count),
        .train_time(train_time), .lock_dly_code(lock_dly_code), .lock_thr_code(lock_thr_code),
        .lock_errors(lock_errors), .run_low(run_low), .run_high(run_high), .points(points),
        .zq_applied(zq_applied), .zpu_units(zpu_units), .ztt_units(ztt_units),
        .zpd_units(zpd_units), .slew_units(slew_units), .zq_boundaries(zq_boundaries),
        .map_word(map_word), .map_data(map_data),
        .pam3(pam3), .ffe_weight(ffe_weight), .mid_share(mid_share), .invalid_pairs(invalid_pairs),
        .pam3_status(pam3_status), .zq_legs(zq_legs), .ffe_train(ffe_train),
        .weight_applied(applied_weight), .share_applied(applied_share)
    );

    // Transmit path
    logic        training;
    logic [1:0]  tx_order;
    logic [15:0] prbs_word;
    logic [23:0] prbs_wide;
    // only the PRBS7 part of the history is compared
    /* verilator lint_off UNUSEDSIGNAL */
    logic [30:0] tx_next_history;
    /* verilator lint_on UNUSEDSIGNAL */
    logic        seq_two_level;
    logic        two_level;
    logic        switching;
    logic        coded_next;
    logic [23:0] word_out;
    logic        word_coded;

    assign tx_order = training ? 2'd0 : prbs_order;

    // PAM3 training locks on the two-level stream and moves to 3b2s at the first word that starts
    // from the PRBS7 seed after the sequencer lets go of two_level. The wide generator starts
    // from the same seed there, so the receiver can find that word in its own expected sequence.
    assign switching  = two_level && !seq_two_level && tx_next_history[6:0] == 7'd1;
    assign coded_next = pam3 && !two_level;

    always_ff @(posedge clk_word) begin
        if (!rst_word_n)                 two_level <= 1'b0;
        else if (pam3 && seq_two_level)  two_level <= 1'b1;
        else if (switching || !pam3)     two_level <= 1'b0;
    end

    // Reseed on a change of order and when training starts, because a PRBS31 history can
    // end in seven zeros, which would stop PRBS7
    /* verilator lint_off PINCONNECTEMPTY */
    prbs_generator tx_generator (
        .clk(clk_word), .rst_n(rst_word_n), .order(tx_order), .load(order_changed || enable_all),
        .load_history(31'd1),
        .word(prbs_word), .lookahead(), .next_history(tx_next_history)
    );

    prbs_generator #(.WIDTH(24)) tx_wide_generator (
        .clk(clk_word), .rst_n(rst_word_n), .order(tx_order),
        .load(order_changed || enable_all || switching), .load_history(31'd1),
        .word(prbs_wide), .lookahead(), .next_history()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) begin
            word_out   <= '0;
            word_coded <= 1'b0;
        end else begin
            if (tx_user && !training) word_out <= coded_next ? tx_word : {8'd0, tx_word[15:0]};
            else                      word_out <= coded_next ? prbs_wide : {8'd0, prbs_word};
            word_coded <= coded_next;
        end
    end

    // Streams a, b, a_post and b_post, the post pair running on across words
    logic [63:0] streams;
    logic        last_a;
    logic        last_b;

    pam3_encoder symbol_encoder (
        .word(word_out), .coded(word_coded), .previous_a(last_a), .previous_b(last_b),
        .streams(streams)
    );

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) begin
            last_a <= 1'b0;
            last_b <= 1'b0;
        end else begin
            last_a <= streams[15];
            last_b <= streams[31];
        end
    end

    ser16to8 #(.LANES(4)) serialiser (
        .clk_word(clk_word), .rst_word_n(rst_word_n), .clk_ser(clk_ser), .rst_ser_n(rst_ser_n),
        .word(streams), .tx_data(tx_data)
    );

    // Receive path
    logic [15:0] rx_bytes;
    logic [15:0] upper_word;
    logic [15:0] lower_word;
    logic        rx_running_ser;
    logic        rx_running;

    rx_fifo #(.WIDTH(16)) fifo (
        .rx_clk(rx_clk), .rst_rx_n(rst_rx_n), .rx_data({rx_lower, rx_data}), .clk_ser(clk_ser),
        .rst_ser_n(rst_ser_n), .byte_out(rx_bytes), .running(rx_running_ser)
    );

    deser8to16 upper_deserialiser (
        .clk_ser(clk_ser), .rst_ser_n(rst_ser_n), .clk_word(clk_word), .rst_word_n(rst_word_n),
        .byte_in(rx_bytes[7:0]), .word(upper_word)
    );

    deser8to16 lower_deserialiser (
        .clk_ser(clk_ser), .rst_ser_n(rst_ser_n), .clk_word(clk_word), .rst_word_n(rst_word_n),
        .byte_in(rx_bytes[15:8]), .word(lower_word)
    );

    bit_sync running_sync (
        .clk(clk_word), .rst_n(rst_word_n), .in(rx_running_ser), .out(rx_running)
    );

    // PAM3 decoding, one clock behind the symbols. NRZ words pass straight from the 8:16 stage
    // as before, so only the PAM3 words are one clock later.
    logic        pair_phase;
    logic        last_upper;
    logic        last_lower;
    logic [23:0] decoded_bits;
    logic [7:0]  invalid;
    logic [23:0] decoded_word;
    logic [7:0]  invalid_flags;

    pam3_decoder symbol_decoder (
        .upper(upper_word), .lower(lower_word), .previous_upper(last_upper),
        .previous_lower(last_lower), .pair_phase(pair_phase), .bits(decoded_bits), .invalid(invalid)
    );

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) begin
            last_upper    <= 1'b0;
            last_lower    <= 1'b0;
            decoded_word  <= '0;
            invalid_flags <= '0;
        end else begin
            last_upper    <= upper_word[15];
            last_lower    <= lower_word[15];
            decoded_word  <= decoded_bits;
            invalid_flags <= invalid;
        end
    end

    assign rx_word = pam3 ? decoded_word : {8'd0, upper_word};

    // Mission checks. The sequencer runs its own PRBS7 check, so the per-bit flags stay unused.
    logic [15:0] nrz_error_count;
    logic [15:0] pam3_error_count;
    logic        invalid_counting;

    /* verilator lint_off PINCONNECTEMPTY */
    prbs_checker mission_checker (
        .clk(clk_word), .rst_n(rst_word_n), .order(prbs_order), .received(upper_word),
        .enable(check_enable), .clear(check_clear), .errors(), .count(nrz_error_count)
    );

    prbs_checker #(.WIDTH(24)) pam3_checker (
        .clk(clk_word), .rst_n(rst_word_n), .order(prbs_order), .received(decoded_word),
        .enable(check_enable), .clear(check_clear), .errors(), .count(pam3_error_count)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) invalid_counting <= 1'b0;
        else             invalid_counting <= check_enable && pam3;
    end

    error_accumulator #(.WIDTH(8)) invalid_count (
        .clk(clk_word), .rst_n(rst_word_n), .clear(check_clear), .enable(invalid_counting),
        .bits(invalid_flags), .total(invalid_pairs)
    );

    assign error_count = pam3 ? pam3_error_count : nrz_error_count;

    // Training
    logic [23:0] seq_thr;
    logic [6:0]  seq_dly;
    logic [1:0]  seq_mode;
    logic [4:0]  seq_weight;
    logic [6:0]  seq_share;
    logic        zpd_clipped;
    logic        zpu_clipped;
    logic [3:0]  seq_state;
    logic [3:0]  seq_cause;
    logic [1:0]  failed_slicer;
    logic [1:0]  shift;
    logic        zq_bypassed;
    logic        scan_done;
    logic        map_write;
    logic [3:0]  map_row;
    logic [3:0]  map_column;
    logic [3:0]  map_value;
    logic        zq_seen;
    logic        zq_active;
    logic [1:0]  seq_zq_sel;
    logic        seq_zq_swap;
    logic [7:0]  zq_code;
    logic        zq_clock;
    logic [3:0]  zq_found;

    bit_sync zq_sync (.clk(clk_word), .rst_n(rst_word_n), .in(zq_cmp), .out(zq_seen));

    training_sequencer sequencer (
        .clk(clk_word), .rst_n(rst_word_n),
        .start(start), .scan_start(scan_start), .scan_slicer(scan_slicer),
        .zq_bypass(zq_bypass), .zq_settle(zq_settle), .zq_strong(zq_seen),
        .settle(settle), .dwell(dwell), .lock_dwell(lock_dwell),
        .final_length(final_length), .timeouts(timeouts), .rx_running(rx_running),
        .received(upper_word), .received_lower(lower_word), .pam3(pam3), .coded(!two_level),
        .ffe_train(ffe_train), .weight_start(ffe_weight), .share_start(mid_share),
        .ffe_clipped(zpd_clipped || zpu_clipped), .ffe_weight(seq_weight), .mid_share(seq_share),
        .two_level(seq_two_level), .pair_phase(pair_phase),
        .thr_codes(seq_thr), .dly_code(seq_dly), .dfe_mode(seq_mode), .state(seq_state),
        .cause(seq_cause), .failed_slicer(failed_slicer), .shift(shift),
        .zq_bypassed(zq_bypassed), .scan_done(scan_done), .training(training),
        .enable_all(enable_all), .train_time(train_time), .lock_dly_code(lock_dly_code),
        .lock_thr_code(lock_thr_code), .lock_errors(lock_errors), .run_low(run_low),
        .run_high(run_high), .points(points),
        .zq_active(zq_active), .zq_sel(seq_zq_sel), .zq_swap(seq_zq_swap), .zq_code(zq_code),
        .zq_clock(zq_clock), .zq_found(zq_found), .zq_boundaries(zq_boundaries),
        .zpu_units(zpu_units), .ztt_units(ztt_units), .zpd_units(zpd_units),
        .slew_units(slew_units),
        .map_write(map_write), .map_row(map_row), .map_column(map_column),
        .map_value(map_value)
    );

    margin_map map (
        .clk(clk_word), .write(map_write), .row(map_row),
        .column(map_column), .value(map_value), .read_word(map_word), .read_data(map_data)
    );

    // Analog-facing codes, each straight from a flop

    // The driver legs weigh their bits 1, 2, 4 and then five segments of 8 units, so a unit count
    // is encoded, never stepped as a binary number.
    function automatic logic [7:0] driver_code(input logic [5:0] units);
        logic [4:0] segments;
        for (int k = 0; k < 5; k++) segments[k] = units[5:3] > 3'(k);
        return {segments, units[2:0]};
    endfunction

    logic [1:0] slew_setting;

    assign slew_setting = 2'(slew_units >= slew_limits[4:0]) + 2'(slew_units >= slew_limits[9:5])
                        + 2'(slew_units >= slew_limits[14:10]);

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) begin
            thr_applied <= {4{6'd32}};
            dly_applied <= '0;
            zq_applied  <= {2'd1, 8'd96, 8'b0011_1000, 8'b0011_1000};
            ready       <= 1'b0;
            failed      <= 1'b0;
        end else begin
            thr_applied <= manual ? thr_override : seq_thr;
            dly_applied <= manual ? dly_override : {pam3 ? 2'b11 : seq_mode, seq_dly};
            zq_applied[7:0]   <= (zq_found[2] && !zq_bypass) ? driver_code(zpd_units) : zq_codes[7:0];
            zq_applied[15:8]  <= (zq_found[0] && !zq_bypass) ? driver_code(zpu_units) : zq_codes[15:8];
            zq_applied[23:16] <= (zq_found[1] && !zq_bypass) ? ztt_units : zq_codes[23:16];
            zq_applied[25:24] <= (zq_found[3] && !zq_bypass) ? slew_setting : zq_codes[25:24];
            ready       <= seq_state == 4'd8;
            failed      <= seq_state == 4'd9;
        end
    end

    // ZQ cell, only the selected replica driven. Its replicas draw current from VDDQ, so these
    // pins keep an asynchronous reset and every replica is off while rst_n is low. The pull-down
    // replica pulls against the cell's copy of the pull-up leg, which takes the pull-up code that
    // the driver applies, in the replicas' coding, on zq_zpu.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            zq_rpu      <= '0;
            zq_rpu_half <= 1'b0;
            zq_rtt      <= '0;
            zq_rpd      <= '0;
            zq_rpd_half <= 1'b0;
            zq_zpu      <= '0;
            zq_rsl      <= '0;
            zq_sel      <= '0;
            zq_swap     <= 1'b0;
            zq_clk      <= 1'b0;
        end else begin
            zq_rpu      <= (zq_active && seq_zq_sel == 2'd0) ? driver_code(zq_code[6:1]) : '0;
            zq_rpu_half <= zq_active && seq_zq_sel == 2'd0 && zq_code[0];
            zq_rtt      <= (zq_active && seq_zq_sel == 2'd1) ? zq_code : '0;
            zq_rpd      <= (zq_active && seq_zq_sel == 2'd2) ? driver_code(zq_code[6:1]) : '0;
            zq_rpd_half <= zq_active && seq_zq_sel == 2'd2 && zq_code[0];
            zq_zpu      <= (zq_active && seq_zq_sel == 2'd2) ? zq_applied[15:8] : '0;
            zq_rsl      <= (zq_active && seq_zq_sel == 2'd3) ? zq_code[4:0] : '0;
            zq_sel      <= zq_active ? seq_zq_sel : 2'd0;
            zq_swap     <= zq_active && seq_zq_swap;
            zq_clk      <= zq_clock;
        end
    end

    assign thr_code0 = thr_applied[5:0];
    assign thr_code1 = thr_applied[11:6];
    assign thr_code2 = thr_applied[17:12];
    assign thr_code3 = thr_applied[23:18];
    assign dly_code  = dly_applied[6:0];
    assign dfe_mode  = dly_applied[8:7];
    assign ztt       = zq_applied[23:16];
    assign slew      = zq_applied[25:24];
    assign tx_en     = enables[0];
    assign rx_en     = enables[1];
    assign term_en   = enables[2];
    assign wck_en    = enables[3];

    // Driver legs split into their groups, a few clocks behind ZQ_APPLIED. With FFE training on,
    // the sequencer's weight drives both modes and its share PAM3; NRZ keeps the middle share.
    assign applied_weight = ffe_train ? seq_weight : pam3 ? ffe_weight : 5'd0;
    assign applied_share  = !pam3 ? 7'd32 : ffe_train ? seq_share : mid_share;

    leg_split #(.PULL_UP(1'b0)) pull_down_split (
        .clk(clk_word), .rst_n(rst_word_n), .code(zq_applied[7:0]), .weight(applied_weight),
        .share(applied_share), .leg(zpd), .clipped(zpd_clipped)
    );

    leg_split #(.PULL_UP(1'b1)) pull_up_split (
        .clk(clk_word), .rst_n(rst_word_n), .code(zq_applied[15:8]), .weight(applied_weight),
        .share(applied_share), .leg(zpu), .clipped(zpu_clipped)
    );

    assign zq_legs     = {zpu, zpd};
    assign pam3_status = {zpu_clipped, zpd_clipped, pair_phase, word_coded};

    assign status = {zq_found, shift, failed_slicer, zq_seen, rx_running, scan_done, zq_bypassed,
                     seq_cause, 2'b00, failed, ready, seq_state};

    // Bus inversion on the byte port
    logic [7:0] encode_in;
    logic [7:0] encoded;
    logic       encoded_dbi_n;
    logic [7:0] decode_in;
    logic       decode_dbi_n;
    logic [7:0] decoded;

    dbi_encoder encoder (.data(encode_in), .dq(encoded), .dbi_n(encoded_dbi_n));
    dbi_decoder decoder (.dq(decode_in), .dbi_n(decode_dbi_n), .data(decoded));

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) begin
            encode_in    <= '0;
            dbi_dq_out   <= '0;
            dbi_n_out    <= 1'b1;
            decode_in    <= '0;
            decode_dbi_n <= 1'b1;
            dbi_data_out <= '0;
        end else begin
            encode_in    <= dbi_data_in;
            dbi_dq_out   <= encoded;
            dbi_n_out    <= encoded_dbi_n;
            decode_in    <= dbi_dq_in;
            decode_dbi_n <= dbi_n_in;
            dbi_data_out <= decoded;
        end
    end

endmodule

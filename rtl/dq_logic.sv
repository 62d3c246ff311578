// Digital half of one DQ bit. Words of 16 bits at clk_word go out as bytes at clk_ser, and
// received bytes cross from the WCK-side rx_clk through a small FIFO and come back as words.
// The training sequencer owns the four thresholds, the delay code and dfe_mode unless the
// register block switches them to manual values, and the APB registers hold everything else
// that faces the analog slice.
module dq_logic (
    input  logic        clk_word,
    input  logic        clk_ser,
    input  logic        rx_clk,
    input  logic        rst_n,

    input  logic [15:0] tx_word,
    output logic [15:0] rx_word,
    output logic [7:0]  tx_data,
    input  logic [7:0]  rx_data,

    output logic [5:0]  thr_code0,
    output logic [5:0]  thr_code1,
    output logic [5:0]  thr_code2,
    output logic [5:0]  thr_code3,
    output logic [6:0]  dly_code,
    output logic [1:0]  dfe_mode,
    output logic [7:0]  zpd,
    output logic [7:0]  zpu,
    output logic [7:0]  ztt,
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

    // Resets
    logic rst_word_n;
    logic rst_ser_n;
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
    logic [23:0] zq_codes;
    logic [62:0] timeouts;
    logic [23:0] thr_override;
    logic [8:0]  dly_override;
    logic [1:0]  prbs_order;
    logic        tx_user;
    logic        check_enable;
    logic        check_clear;
    logic        order_changed;
    logic        enable_all;
    logic [19:0] status;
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

    apb_registers registers (
        .clk(clk_word), .rst_n(rst_word_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .start(start), .manual(manual), .zq_bypass(zq_bypass), .scan_start(scan_start),
        .scan_slicer(scan_slicer), .enables(enables), .settle(settle), .dwell(dwell),
        .lock_dwell(lock_dwell), .final_length(final_length), .zq_codes(zq_codes),
        .timeouts(timeouts), .thr_override(thr_override), .dly_override(dly_override),
        .prbs_order(prbs_order), .tx_user(tx_user), .check_enable(check_enable),
        .check_clear(check_clear), .order_changed(order_changed), .enable_all(enable_all),
        .status(status),
        .thr_applied(thr_applied), .dly_applied(dly_applied), .error_count(error_count),
        .train_time(train_time), .lock_dly_code(lock_dly_code), .lock_thr_code(lock_thr_code),
        .lock_errors(lock_errors), .run_low(run_low), .run_high(run_high), .points(points),
        .map_word(map_word), .map_data(map_data)
    );

    // Transmit path
    logic        training;
    logic [1:0]  tx_order;
    logic [15:0] prbs_word;
    logic [15:0] word_out;

    assign tx_order = training ? 2'd0 : prbs_order;

    // Reseed on a change of order and when training starts, because a PRBS31 history can
    // end in seven zeros, which would stop PRBS7
    /* verilator lint_off PINCONNECTEMPTY */
    prbs_generator tx_generator (
        .clk(clk_word), .rst_n(rst_word_n), .order(tx_order), .load(order_changed || enable_all),
        .load_history(31'd1),
        .word(prbs_word), .lookahead(), .next_history()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) word_out <= '0;
        else             word_out <= (tx_user && !training) ? tx_word : prbs_word;
    end

    ser16to8 serialiser (
        .clk_word(clk_word), .rst_word_n(rst_word_n), .clk_ser(clk_ser), .rst_ser_n(rst_ser_n),
        .word(word_out), .tx_data(tx_data)
    );

    // Receive path
    logic [7:0] rx_byte;
    logic       rx_running_ser;
    logic       rx_running;

    rx_fifo fifo (
        .rx_clk(rx_clk), .rst_rx_n(rst_rx_n), .rx_data(rx_data), .clk_ser(clk_ser),
        .rst_ser_n(rst_ser_n), .byte_out(rx_byte), .running(rx_running_ser)
    );

    deser8to16 deserialiser (
        .clk_ser(clk_ser), .rst_ser_n(rst_ser_n), .clk_word(clk_word), .rst_word_n(rst_word_n),
        .byte_in(rx_byte), .word(rx_word)
    );

    bit_sync running_sync (
        .clk(clk_word), .rst_n(rst_word_n), .in(rx_running_ser), .out(rx_running)
    );

    // The sequencer runs its own PRBS7 check, so the per-bit flags stay unused
    /* verilator lint_off PINCONNECTEMPTY */
    prbs_checker mission_checker (
        .clk(clk_word), .rst_n(rst_word_n), .order(prbs_order), .received(rx_word),
        .enable(check_enable), .clear(check_clear), .errors(), .count(error_count)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // Training
    logic [23:0] seq_thr;
    logic [6:0]  seq_dly;
    logic [1:0]  seq_mode;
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

    training_sequencer sequencer (
        .clk(clk_word), .rst_n(rst_word_n),
        .start(start), .scan_start(scan_start), .scan_slicer(scan_slicer),
        .zq_bypass(zq_bypass), .settle(settle), .dwell(dwell), .lock_dwell(lock_dwell),
        .final_length(final_length), .timeouts(timeouts), .rx_running(rx_running),
        .received(rx_word),
        .thr_codes(seq_thr), .dly_code(seq_dly), .dfe_mode(seq_mode), .state(seq_state),
        .cause(seq_cause), .failed_slicer(failed_slicer), .shift(shift),
        .zq_bypassed(zq_bypassed), .scan_done(scan_done), .training(training),
        .enable_all(enable_all), .train_time(train_time), .lock_dly_code(lock_dly_code),
        .lock_thr_code(lock_thr_code), .lock_errors(lock_errors), .run_low(run_low),
        .run_high(run_high), .points(points),
        .map_write(map_write), .map_row(map_row), .map_column(map_column),
        .map_value(map_value)
    );

    margin_map map (
        .clk(clk_word), .rst_n(rst_word_n), .write(map_write), .row(map_row),
        .column(map_column), .value(map_value), .read_word(map_word), .read_data(map_data)
    );

    // Analog-facing codes, each straight from a flop
    logic zq_seen;

    bit_sync zq_sync (.clk(clk_word), .rst_n(rst_word_n), .in(zq_cmp), .out(zq_seen));

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            thr_applied <= {4{6'd32}};
            dly_applied <= '0;
            ready       <= 1'b0;
            failed      <= 1'b0;
        end else begin
            thr_applied <= manual ? thr_override : seq_thr;
            dly_applied <= manual ? dly_override : {seq_mode, seq_dly};
            ready       <= seq_state == 4'd8;
            failed      <= seq_state == 4'd9;
        end
    end

    assign thr_code0 = thr_applied[5:0];
    assign thr_code1 = thr_applied[11:6];
    assign thr_code2 = thr_applied[17:12];
    assign thr_code3 = thr_applied[23:18];
    assign dly_code  = dly_applied[6:0];
    assign dfe_mode  = dly_applied[8:7];
    assign zpd       = zq_codes[7:0];
    assign zpu       = zq_codes[15:8];
    assign ztt       = zq_codes[23:16];
    assign tx_en     = enables[0];
    assign rx_en     = enables[1];
    assign term_en   = enables[2];
    assign wck_en    = enables[3];

    assign status = {shift, failed_slicer, zq_seen, rx_running, scan_done, zq_bypassed,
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

    always_ff @(posedge clk_word or negedge rst_word_n) begin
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

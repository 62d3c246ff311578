// APB register block in clk_word. Read data is taken in the setup phase and held for the
// access phase, so prdata comes straight from a flop. Self-clearing bits pulse for one clock.
module apb_registers (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    // Registers are word-aligned and no field reaches bits 31:30
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [9:0]  paddr,
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        start,
    output logic        manual,
    output logic        zq_bypass,
    output logic        scan_start,
    output logic [1:0]  scan_slicer,
    output logic [3:0]  enables,
    output logic [11:0] settle,
    output logic [11:0] dwell,
    output logic [11:0] lock_dwell,
    output logic [11:0] final_length,
    output logic [25:0] zq_codes,
    output logic [11:0] zq_settle,
    output logic [14:0] slew_limits,
    output logic [62:0] timeouts,
    output logic [23:0] thr_override,
    output logic [8:0]  dly_override,
    output logic [1:0]  prbs_order,
    output logic        tx_user,
    output logic        check_enable,
    output logic        check_clear,
    output logic        order_changed,
    output logic        pam3,
    output logic [4:0]  ffe_weight,
    output logic [6:0]  mid_share,
    output logic        ffe_train,

    input  logic        enable_all,
    input  logic [23:0] status,
    input  logic [23:0] thr_applied,
    input  logic [8:0]  dly_applied,
    input  logic [15:0] error_count,
    input  logic [23:0] train_time,
    input  logic [6:0]  lock_dly_code,
    input  logic [5:0]  lock_thr_code,
    input  logic [15:0] lock_errors,
    input  logic [6:0]  run_low,
    input  logic [6:0]  run_high,
    input  logic [62:0] points,
    input  logic [25:0] zq_applied,
    input  logic [5:0]  zpu_units,
    input  logic [7:0]  ztt_units,
    input  logic [5:0]  zpd_units,
    input  logic [4:0]  slew_units,
    input  logic [53:0] zq_boundaries,
    input  logic [15:0] invalid_pairs,
    input  logic [3:0]  pam3_status,
    input  logic [31:0] zq_legs,
    input  logic [4:0]  weight_applied,
    input  logic [6:0]  share_applied,
    output logic [4:0]  map_word,
    input  logic [31:0] map_data
);

    localparam logic [62:0] TIMEOUT_RESET = {9'd2, 9'd104, 9'd264, 9'd104, 9'd280, 9'd80, 9'd4};
    localparam logic [14:0] SLEW_LIMITS_RESET = {5'd22, 5'd18, 5'd14};

    logic       write;
    logic [7:0] index;

    assign write    = psel && penable && pwrite;
    assign index    = paddr[9:2];
    assign map_word = paddr[6:2];
    assign pready   = 1'b1;
    assign pslverr  = 1'b0;

    // The enables reach the pad, termination and WCK receiver, so they keep an asynchronous reset
    // and stay off from the moment rst_n falls, before any clock runs.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                         enables <= '0;
        else if (write && index == 8'h02)   enables <= pwdata[3:0];
        else if (enable_all)                enables <= 4'hF;
    end

    // Writes
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            start        <= 1'b0;
            manual       <= 1'b0;
            zq_bypass    <= 1'b1;
            scan_start   <= 1'b0;
            scan_slicer  <= '0;
            settle       <= 12'd64;
            dwell        <= 12'd16;
            lock_dwell   <= 12'd127;
            final_length <= 12'd256;
            zq_codes     <= {2'd1, 8'd96, 8'b0011_1000, 8'b0011_1000};
            zq_settle    <= 12'd64;
            slew_limits  <= SLEW_LIMITS_RESET;
            timeouts     <= TIMEOUT_RESET;
            thr_override <= {4{6'd32}};
            dly_override <= '0;
            prbs_order   <= '0;
            tx_user      <= 1'b0;
            check_enable <= 1'b0;
            check_clear  <= 1'b0;
            order_changed <= 1'b0;
            pam3         <= 1'b0;
            ffe_weight   <= '0;
            mid_share    <= 7'd32;
            ffe_train    <= 1'b0;
        end else begin
            start        <= 1'b0;
            scan_start   <= 1'b0;
            check_clear  <= 1'b0;
            order_changed <= 1'b0;
            if (write) begin
                case (index)
                    8'h00: begin
                        start       <= pwdata[0];
                        manual      <= pwdata[1];
                        zq_bypass   <= pwdata[2];
                        scan_start  <= pwdata[4];
                        scan_slicer <= pwdata[9:8];
                    end
                    8'h03: settle       <= pwdata[11:0];
                    8'h04: dwell        <= pwdata[11:0];
                    8'h05: lock_dwell   <= pwdata[11:0];
                    8'h06: final_length <= pwdata[11:0];
                    8'h07: zq_codes     <= pwdata[25:0];
                    8'h08, 8'h09, 8'h0A, 8'h0B, 8'h0C, 8'h0D, 8'h0E:
                        for (int i = 0; i < 7; i++)
                            if (index[2:0] == 3'(i)) timeouts[9 * i +: 9] <= pwdata[8:0];
                    8'h12: thr_override <= {pwdata[29:24], pwdata[21:16], pwdata[13:8],
                                            pwdata[5:0]};
                    8'h13: dly_override <= {pwdata[9:8], pwdata[6:0]};
                    8'h14: begin
                        prbs_order   <= pwdata[1:0];
                        tx_user      <= pwdata[4];
                        check_enable <= pwdata[5];
                        check_clear  <= pwdata[6];
                        order_changed <= pwdata[1:0] != prbs_order;
                    end
                    8'h40: zq_settle    <= pwdata[11:0];
                    8'h41: slew_limits  <= {pwdata[20:16], pwdata[12:8], pwdata[4:0]};
                    8'h48: begin
                        pam3       <= pwdata[0];
                        ffe_train  <= pwdata[1];
                        ffe_weight <= pwdata[12:8];
                        mid_share  <= (pwdata[22:16] > 7'd64) ? 7'd64 : pwdata[22:16];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Read words
    logic [31:0] ctrl_word, thr_word, dly_word, thr_override_word, dly_override_word;
    logic [31:0] prbs_word, lock_word, run_word, timeout_word;
    logic [31:0] slew_limits_word, zq_units_word, zq_bounds_word [2];
    logic [31:0] points_word [4];
    logic        map_access;

    always_comb begin
        timeout_word = '0;
        for (int i = 0; i < 7; i++)
            if (index[2:0] == 3'(i)) timeout_word = {23'd0, timeouts[9 * i +: 9]};
    end

    assign ctrl_word         = {22'd0, scan_slicer, 5'd0, zq_bypass, manual, 1'b0};
    assign thr_word          = {2'b00, thr_applied[23:18], 2'b00, thr_applied[17:12],
                                2'b00, thr_applied[11:6], 2'b00, thr_applied[5:0]};
    assign dly_word          = {22'd0, dly_applied[8:7], 1'b0, dly_applied[6:0]};
    assign thr_override_word = {2'b00, thr_override[23:18], 2'b00, thr_override[17:12],
                                2'b00, thr_override[11:6], 2'b00, thr_override[5:0]};
    assign dly_override_word = {22'd0, dly_override[8:7], 1'b0, dly_override[6:0]};
    assign prbs_word         = {26'd0, check_enable, tx_user, 2'd0, prbs_order};
    assign lock_word         = {lock_errors, 2'd0, lock_thr_code, 1'b0, lock_dly_code};
    assign run_word          = {17'd0, run_high, 1'b0, run_low};
    assign points_word[0]    = {7'd0, points[17:9], 7'd0, points[8:0]};
    assign points_word[1]    = {7'd0, points[35:27], 7'd0, points[26:18]};
    assign points_word[2]    = {7'd0, points[53:45], 7'd0, points[44:36]};
    assign points_word[3]    = {23'd0, points[62:54]};
    assign slew_limits_word  = {11'd0, slew_limits[14:10], 3'd0, slew_limits[9:5], 3'd0,
                                slew_limits[4:0]};
    assign zq_units_word     = {3'd0, slew_units, ztt_units, 2'd0, zpd_units, 2'd0, zpu_units};
    assign zq_bounds_word[0] = {zq_boundaries[29:14], 1'b0, zq_boundaries[13:7], 1'b0,
                                zq_boundaries[6:0]};
    assign zq_bounds_word[1] = {3'd0, zq_boundaries[53:49], 3'd0, zq_boundaries[48:44], 1'b0,
                                zq_boundaries[43:37], 1'b0, zq_boundaries[36:30]};
    assign map_access        = index[7:5] == 3'b001;

    logic [31:0] read_value;

    always_comb begin
        read_value = '0;
        if (map_access) begin
            read_value = map_data;
        end else begin
            case (index)
                8'h00: read_value = ctrl_word;
                8'h01: read_value = {8'd0, status};
                8'h02: read_value = {28'd0, enables};
                8'h03: read_value = {20'd0, settle};
                8'h04: read_value = {20'd0, dwell};
                8'h05: read_value = {20'd0, lock_dwell};
                8'h06: read_value = {20'd0, final_length};
                8'h07: read_value = {6'd0, zq_codes};
                8'h08, 8'h09, 8'h0A, 8'h0B, 8'h0C, 8'h0D, 8'h0E: read_value = timeout_word;
                8'h10: read_value = thr_word;
                8'h11: read_value = dly_word;
                8'h12: read_value = thr_override_word;
                8'h13: read_value = dly_override_word;
                8'h14: read_value = prbs_word;
                8'h15: read_value = {16'd0, error_count};
                8'h16: read_value = {8'd0, train_time};
                8'h17: read_value = lock_word;
                8'h18: read_value = run_word;
                8'h19: read_value = points_word[0];
                8'h1A: read_value = points_word[1];
                8'h1B: read_value = points_word[2];
                8'h1C: read_value = points_word[3];
                8'h40: read_value = {20'd0, zq_settle};
                8'h41: read_value = slew_limits_word;
                8'h42: read_value = {6'd0, zq_applied};
                8'h43: read_value = zq_units_word;
                8'h44: read_value = zq_bounds_word[0];
                8'h45: read_value = zq_bounds_word[1];
                8'h48: read_value = {9'd0, mid_share, 3'd0, ffe_weight, 6'd0, ffe_train, pam3};
                8'h49: read_value = {16'd0, invalid_pairs};
                8'h4A: read_value = {28'd0, pam3_status};
                8'h4B: read_value = zq_legs;
                8'h4C: read_value = {9'd0, share_applied, 3'd0, weight_applied, 8'd0};
                default: read_value = '0;
            endcase
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n)                 prdata <= '0;
        else if (psel && !penable)  prdata <= read_value;
    end

endmodule

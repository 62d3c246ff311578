// Closed-loop bench top: dq_logic with its clocks, and the hooks through which the plant
// model in Python reads tx_data and the codes and plays received byte pairs back on rx_clk. The
// plant reads the ZQ pins itself and answers on zq_cmp.
`timescale 1ps/1ps

module dq_bench #(
    parameter int BLOCK = 32,
    parameter int SLOTS = BLOCK + 4,
    parameter int HISTORY = 2 * BLOCK + 8
) (
    input  logic                  rst_n,
    input  logic                  psel,
    input  logic                  penable,
    input  logic                  pwrite,
    input  logic [9:0]            paddr,
    input  logic [31:0]           pwdata,
    output logic [31:0]           prdata,
    input  logic [23:0]           tx_word,
    input  logic                  zq_cmp,
    input  logic [7:0]            dbi_data_in,
    output logic [7:0]            dbi_dq_out,
    output logic                  dbi_n_out,
    input  logic [7:0]            dbi_dq_in,
    input  logic                  dbi_n_in,
    output logic [7:0]            dbi_data_out,
    output logic [23:0]           rx_word,
    input  logic [SLOTS*80+31:0]  rx_schedule,
    output logic [HISTORY*32+127:0] snapshot,
    output logic                  wake,
    output logic                  starved
);

    logic clk_word;
    logic clk_ser;
    logic rx_clk;
    logic [7:0] rx_data;
    logic [7:0] rx_lower;

    // clocks, clk_word rising at 0.5 ns + k ns and clk_ser every 0.5 ns
    initial begin
        clk_word = 1'b0;
        clk_ser  = 1'b1;
        rx_clk   = 1'b0;
        rx_data  = '0;
        rx_lower = '0;
    end
    always #250 clk_ser = ~clk_ser;
    always #500 clk_word = ~clk_word;

    logic [31:0] tx_data;
    logic [5:0]  thr_code0, thr_code1, thr_code2, thr_code3;
    logic [6:0]  dly_code;
    logic [1:0]  dfe_mode;
    logic [15:0] zpd, zpu;
    logic [7:0]  ztt;
    logic [1:0]  slew;
    logic [7:0]  zq_rpu, zq_rtt, zq_rpd, zq_zpu;
    logic        zq_rpu_half, zq_rpd_half;
    logic [4:0]  zq_rsl;
    logic [1:0]  zq_sel;
    logic        zq_swap, zq_clk;
    logic        tx_en, rx_en, term_en, wck_en;
    logic        ready, failed;
    logic        pready, pslverr;

    dq_logic dut (
        .clk_word, .clk_ser, .rx_clk, .rst_n,
        .tx_word, .tx_data, .rx_data, .rx_lower, .rx_word,
        .thr_code0, .thr_code1, .thr_code2, .thr_code3, .dly_code, .dfe_mode,
        .zpd, .zpu, .ztt, .slew, .zq_rpu, .zq_rpu_half, .zq_rtt, .zq_rpd, .zq_rpd_half, .zq_zpu, .zq_rsl,
        .zq_sel, .zq_swap, .zq_clk, .tx_en, .rx_en, .term_en, .wck_en, .zq_cmp,
        .ready, .failed,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .dbi_data_in, .dbi_dq_out, .dbi_n_out, .dbi_dq_in, .dbi_n_in, .dbi_data_out
    );

    // tx capture, the four stream bytes half a clk_ser cycle after the edge that launched them
    logic [31:0]           tx_count;
    logic [HISTORY*32-1:0] tx_history;

    initial begin
        tx_count   = '0;
        tx_history = '0;
    end
    always @(negedge clk_ser) begin
        tx_history <= {tx_history[HISTORY*32-33:0], tx_data};
        tx_count   <= tx_count + 32'd1;
    end

    // snapshot between clk_word edges, when every output of the last edge has settled
    logic [31:0] cycle;
    logic [63:0] codes;
    logic [63:0] codes_before;
    logic [63:0] codes_seen;
    logic [31:0] last_wake;

    // the driver's FFE weight and mid share as dq_logic applies them, for a plant that follows them
    assign codes = {16'd0, dut.applied_share, dut.applied_weight, starved, failed, ready, dfe_mode, dly_code,
                    thr_code3, thr_code2, thr_code1, thr_code0};

    initial begin
        cycle        = '0;
        snapshot     = '0;
        codes_seen   = '0;
        codes_before = '0;
        wake         = 1'b0;
        last_wake    = '0;
        starved      = 1'b0;
    end

    always @(negedge clk_word) begin
        snapshot     <= {tx_history, tx_count, codes, cycle - 32'd1};
        codes_before <= codes_seen;
        codes_seen   <= codes;
    end

    // Python wakes every BLOCK cycles and on every code change
    always @(posedge clk_word) begin
        cycle <= cycle + 32'd1;
        if (cycle - last_wake >= BLOCK || codes_seen[32:0] != codes_before[32:0]
            || codes_seen[46:36] != codes_before[46:36]) begin
            wake      <= ~wake;
            last_wake <= cycle;
        end
    end

    // Received bytes: slot j of rx_schedule covers clock cycle base + j and holds up to three
    // deliveries, each with the time in ps after that cycle's rising edge, less 1 ps, at which
    // rx_clk rises with it, then rx_data and rx_lower. Both change in the same step just before
    // the edge, which the FIFO's flops see as data set up ahead of their clock.
    always @(posedge clk_word) begin
        automatic int unsigned slot = cycle - rx_schedule[SLOTS*80 +: 32];
        if (!rst_n) begin
            starved <= 1'b0;
        end else if (slot >= SLOTS) begin
            starved <= 1'b1;
        end
        if (slot < SLOTS) begin
            for (int i = 0; i < 3; i++) begin
                if (i < int'(rx_schedule[slot*80 +: 2])) begin
                    automatic int unsigned at = {22'd0, rx_schedule[slot*80 + 2 + 26*i +: 10]} + 1;
                    automatic logic [7:0] upper = rx_schedule[slot*80 + 12 + 26*i +: 8];
                    automatic logic [7:0] lower = rx_schedule[slot*80 + 20 + 26*i +: 8];
                    fork
                        begin
                            #(at) rx_data = upper;
                            rx_lower = lower;
                            rx_clk = 1'b1;
                            #100 rx_clk = 1'b0;
                        end
                    join_none
                end
            end
        end
    end

endmodule

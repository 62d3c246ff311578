// Expected PAM3 symbols from a PRBS7 of 24 bits a clock in 3b2s, as thermometer lines of 19
// symbols: bits 0 and 1 are the last two symbols of the word before the previous one, bits 2 to
// 17 the previous word and bit 18 the first symbol of this word.
module pam3_pattern (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [30:0] load_history,
    output logic [18:0] line_a,
    output logic [18:0] line_b
);

    logic [23:0] bits;
    // the post streams stay unused
    /* verilator lint_off UNUSEDSIGNAL */
    logic [63:0] streams;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [15:0] last_a;
    logic [15:0] last_b;
    logic [1:0]  older_a;
    logic [1:0]  older_b;

    /* verilator lint_off PINCONNECTEMPTY */
    prbs_generator #(.WIDTH(24)) generator (
        .clk(clk), .rst_n(rst_n), .order(2'd0), .load(load), .load_history(load_history),
        .word(bits), .lookahead(), .next_history()
    );
    /* verilator lint_on PINCONNECTEMPTY */

    pam3_encoder encoder (
        .word(bits), .coded(1'b1), .previous_a(1'b0), .previous_b(1'b0), .streams(streams)
    );

    // No reset, because the lines follow the generator within two clocks
    always_ff @(posedge clk) begin
        last_a  <= streams[15:0];
        last_b  <= streams[31:16];
        older_a <= last_a[15:14];
        older_b <= last_b[15:14];
    end

    assign line_a = {streams[0], last_a, older_a};
    assign line_b = {streams[16], last_b, older_b};

endmodule

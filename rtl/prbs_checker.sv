// Self-synchronising PRBS check on received words: bit k is in error when
// r[k] xor r[k-n] xor r[k-m] is 1, so it needs no seed and no phase, and one flipped bit
// shows as three errors. errors is the check of the current word, and count accumulates
// it while enabled, saturating at 16'hFFFF.
module prbs_checker #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [1:0]       order,
    input  logic [WIDTH-1:0] received,
    input  logic             enable,
    input  logic             clear,
    output logic [WIDTH-1:0] errors,
    output logic [15:0]      count
);

    logic [30:0] history;
    logic [WIDTH+30:0] line;

    // line[i] is r[k-31+i]
    always_comb begin
        for (int i = 0; i < 31; i++) line[i] = history[30 - i];
        for (int j = 0; j < WIDTH; j++) line[31 + j] = received[j];
        for (int j = 0; j < WIDTH; j++) begin
            case (order)
                2'd1:    errors[j] = line[31 + j] ^ line[16 + j] ^ line[17 + j];
                2'd2:    errors[j] = line[31 + j] ^ line[j] ^ line[3 + j];
                default: errors[j] = line[31 + j] ^ line[24 + j] ^ line[25 + j];
            endcase
        end
    end

    // The history and the flags have no reset. Both hold received words alone after two clocks,
    // well before a register write can set enable, and nothing is counted until then.
    always_ff @(posedge clk) begin
        for (int i = 0; i < 31; i++) history[i] <= line[WIDTH + 30 - i];
    end

    // count, one register stage after the check
    logic [WIDTH-1:0] flagged;
    logic        counting;

    always_ff @(posedge clk) flagged <= errors;

    always_ff @(posedge clk) begin
        if (!rst_n) counting <= 1'b0;
        else        counting <= enable;
    end

    error_accumulator #(.WIDTH(WIDTH)) accumulator (
        .clk(clk), .rst_n(rst_n), .clear(clear), .enable(counting), .bits(flagged),
        .total(count)
    );

endmodule

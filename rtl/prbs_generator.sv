// Parallel PRBS7/15/31 source, WIDTH bits a clock with bit 0 first in time, by the recurrence
// b[k] = b[k-n] xor b[k-m]. history[i] holds b[k-1-i], so a history of 1 starts the same
// sequence as dilinkscan.prbs with its default seed. lookahead is the first bit of the next
// word, which lets a user of the word view it one bit advanced.
module prbs_generator #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [1:0]       order,
    input  logic             load,
    input  logic [30:0]      load_history,
    output logic [WIDTH-1:0] word,
    output logic             lookahead,
    output logic [30:0]      next_history
);

    logic [30:0] history;
    logic [WIDTH+31:0] line;

    // line[i] is b[k-31+i]
    always_comb begin
        line = '0;
        for (int i = 0; i < 31; i++) line[i] = history[30 - i];
        for (int j = 0; j <= WIDTH; j++) begin
            case (order)
                2'd1:    line[31 + j] = line[16 + j] ^ line[17 + j];
                2'd2:    line[31 + j] = line[j] ^ line[3 + j];
                default: line[31 + j] = line[24 + j] ^ line[25 + j];
            endcase
        end
    end

    assign word      = line[WIDTH+30:31];
    assign lookahead = line[WIDTH+31];

    always_comb begin
        for (int i = 0; i < 31; i++) next_history[i] = line[WIDTH + 30 - i];
    end

    always_ff @(posedge clk) begin
        if (!rst_n)    history <= 31'd1;
        else if (load) history <= load_history;
        else           history <= next_history;
    end

endmodule

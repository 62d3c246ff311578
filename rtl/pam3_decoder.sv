// 3b2s decoding of one received word of 16 symbols into 24 bits. A symbol is high when its upper
// decision is 1, mid when only the lower one is, and low otherwise. With pair_phase set the
// pairs start on the odd symbols, so the first pair takes its first symbol from the previous
// word. A low-low pair decodes as 000 and is flagged.
module pam3_decoder (
    input  logic [15:0] upper,
    input  logic [15:0] lower,
    input  logic        previous_upper,
    input  logic        previous_lower,
    input  logic        pair_phase,
    output logic [23:0] bits,
    output logic [7:0]  invalid
);

    function automatic logic [1:0] level(input logic up, input logic low);
        return up ? 2'd2 : low ? 2'd1 : 2'd0;
    endfunction

    logic [16:0] line_upper;
    logic [16:0] line_lower;
    logic [1:0]  first [8];
    logic [1:0]  second [8];
    logic [3:0]  index [8];

    assign line_upper = {upper, previous_upper};
    assign line_lower = {lower, previous_lower};

    always_comb begin
        for (int i = 0; i < 8; i++) begin
            if (pair_phase) begin
                first[i]  = level(line_upper[2 * i], line_lower[2 * i]);
                second[i] = level(line_upper[2 * i + 1], line_lower[2 * i + 1]);
            end else begin
                first[i]  = level(line_upper[2 * i + 1], line_lower[2 * i + 1]);
                second[i] = level(line_upper[2 * i + 2], line_lower[2 * i + 2]);
            end
            index[i]          = 4'd3 * {2'd0, first[i]} + {2'd0, second[i]};
            invalid[i]        = index[i] == 4'd0;
            bits[3 * i +: 3]  = invalid[i] ? 3'd0 : 3'(index[i] - 4'd1);
        end
    end

endmodule

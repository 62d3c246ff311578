// 3b2s coding of one word into the driver's four streams. In PAM3 each three bits, b0 first, form
// the value b0 + 2 b1 + 4 b2, which is sent as the symbol pair of index value + 1 (first symbol
// index / 3, second index mod 3), so the low-low pair never leaves. In NRZ a and b both carry the
// bit. The post streams are the previous symbol inverted and swapped, which keeps a previous mid
// at the post tap's own mid.
module pam3_encoder (
    input  logic [23:0] word,
    input  logic        coded,
    input  logic        previous_a,
    input  logic        previous_b,
    output logic [63:0] streams
);

    // Thermometer {b, a} of a symbol
    localparam logic [1:0] LOW = 2'b00, MID = 2'b01, HIGH = 2'b11;

    function automatic logic [3:0] pair(input logic [2:0] value);
        case (value)
            3'd0:    return {MID, LOW};
            3'd1:    return {HIGH, LOW};
            3'd2:    return {LOW, MID};
            3'd3:    return {MID, MID};
            3'd4:    return {HIGH, MID};
            3'd5:    return {LOW, HIGH};
            3'd6:    return {MID, HIGH};
            default: return {HIGH, HIGH};
        endcase
    endfunction

    logic [15:0] a;
    logic [15:0] b;

    for (genvar i = 0; i < 8; i++) begin : pairs
        logic [3:0] symbols;

        assign symbols = pair(word[3 * i +: 3]);
        assign {b[2 * i], a[2 * i]}         = coded ? symbols[1:0] : {2{word[2 * i]}};
        assign {b[2 * i + 1], a[2 * i + 1]} = coded ? symbols[3:2] : {2{word[2 * i + 1]}};
    end

    assign streams = {~{a[14:0], previous_a}, ~{b[14:0], previous_b}, b, a};

endmodule

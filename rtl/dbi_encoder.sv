// DC bus inversion: a byte with more than four zeros is sent inverted with dbi_n low, so the
// nine lines never carry more than four zeros in one UI.
module dbi_encoder (
    input  logic [7:0] data,
    output logic [7:0] dq,
    output logic       dbi_n
);

    logic [3:0] zeros;

    always_comb begin
        zeros = '0;
        for (int i = 0; i < 8; i++) zeros = zeros + 4'(~data[i]);
    end

    assign dbi_n = zeros <= 4'd4;
    assign dq    = dbi_n ? data : ~data;

endmodule

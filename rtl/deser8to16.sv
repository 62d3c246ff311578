module deser8to16 (
    input  logic        clk_ser,
    input  logic        rst_ser_n,
    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic [7:0]  byte_in,
    output logic [15:0] word
);

    logic [7:0] earlier;

    always_ff @(posedge clk_ser or negedge rst_ser_n) begin
        if (!rst_ser_n) earlier <= '0;
        else            earlier <= byte_in;
    end

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) word <= '0;
        else             word <= {byte_in, earlier};
    end

endmodule

// 16 x 16 cells of 4-bit counts, one written at a time and read as 32 words of eight cells.
// Cell (t, d) is threshold row t and delay column d, and word 2t + d / 8 holds it at
// bits 4 (d mod 8) + 3 to 4 (d mod 8). The cells have no reset, like a memory: every scan
// writes all 256 before it reports done, and the map reads undefined until the first scan.
module margin_map (
    input  logic        clk,
    input  logic        write,
    input  logic [3:0]  row,
    input  logic [3:0]  column,
    input  logic [3:0]  value,
    input  logic [4:0]  read_word,
    output logic [31:0] read_data
);

    logic [3:0] cells [256];

    always_ff @(posedge clk) begin
        if (write) cells[{row, column}] <= value;
    end

    always_comb begin
        for (int j = 0; j < 8; j++) read_data[4 * j +: 4] = cells[{read_word, 3'(j)}];
    end

endmodule

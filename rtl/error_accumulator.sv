// Saturating 16-bit count of the set bits of one word a clock, for words of up to 31 bits. The
// population count is registered, and the sum is split into two bytes with a registered carry,
// so that no path holds a 16-bit adder. total settles three clocks after the last enabled word,
// and four for words of more than 16 bits, whose two halves are counted apart first.
module error_accumulator #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             clear,
    input  logic             enable,
    input  logic [WIDTH-1:0] bits,
    output logic [15:0]      total
);

    logic [4:0] population;
    logic       counting;
    logic       adding;
    logic [7:0] low;
    logic [7:0] high;
    logic       carry;
    logic       full;

    function automatic logic [4:0] ones_in(input logic [15:0] word);
        logic [4:0] sum;
        sum = '0;
        for (int i = 0; i < 16; i++) sum = sum + 5'(word[i]);
        return sum;
    endfunction

    if (WIDTH > 16) begin : halves
        logic [4:0] first;
        logic [4:0] second;
        logic       enabled;

        always_ff @(posedge clk) begin
            if (!rst_n) begin
                first   <= '0;
                second  <= '0;
                enabled <= 1'b0;
            end else if (clear) begin
                first   <= '0;
                second  <= '0;
                enabled <= 1'b0;
            end else begin
                first   <= ones_in(bits[15:0]);
                second  <= ones_in(16'(bits[WIDTH-1:16]));
                enabled <= enable;
            end
        end

        assign population = first + second;
        assign counting   = enabled;
    end else begin : whole
        assign population = ones_in(16'(bits));
        assign counting   = enable;
    end

    logic [4:0] population_q;
    logic [8:0] low_sum;

    assign low_sum = {1'b0, low} + {4'd0, population_q};

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            population_q <= '0;
            adding       <= 1'b0;
            low          <= '0;
            high         <= '0;
            carry        <= 1'b0;
            full         <= 1'b0;
        end else if (clear) begin
            population_q <= '0;
            adding       <= 1'b0;
            low          <= '0;
            high         <= '0;
            carry        <= 1'b0;
            full         <= 1'b0;
        end else begin
            population_q <= counting ? population : 5'd0;
            adding       <= counting;
            if (adding) low <= low_sum[7:0];
            carry <= adding & low_sum[8];
            if (carry) begin
                if (high == 8'hFF) full <= 1'b1;
                else               high <= high + 8'd1;
            end
        end
    end

    assign total = full ? 16'hFFFF : {high, low};

endmodule

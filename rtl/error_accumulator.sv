// Saturating 16-bit count of the set bits of one word a clock, for words of up to 31 bits. The
// population count is registered, and the sum is split into two bytes with a registered carry,
// so that no path holds a 16-bit adder. total settles three clocks after the last enabled word.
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
    logic       adding;
    logic [7:0] low;
    logic [7:0] high;
    logic       carry;
    logic       full;

    always_comb begin
        population = '0;
        for (int i = 0; i < WIDTH; i++) population = population + 5'(bits[i]);
    end

    logic [4:0] population_q;
    logic [8:0] low_sum;

    assign low_sum = {1'b0, low} + {4'd0, population_q};

    always_ff @(posedge clk or negedge rst_n) begin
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
            population_q <= enable ? population : 5'd0;
            adding       <= enable;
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

// round(units * part / 32), rounding half up, two clocks after its inputs. The two partial
// products are registered apart, so that no path at 1 GHz holds a whole 6 x 6 multiplier and
// its adder. part stops at 32 in use, so the result fits six bits.
module scaled_share (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [5:0] units,
    input  logic [5:0] part,
    output logic [5:0] result
);

    logic [8:0] high;
    logic [8:0] low;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            high   <= '0;
            low    <= '0;
            result <= '0;
        end else begin
            high   <= 9'(units) * 9'(part[5:3]);
            low    <= 9'(units) * 9'(part[2:0]);
            result <= 6'(({high, 3'b000} + {3'b000, low} + 12'd16) >> 5);
        end
    end

endmodule

// Splits one driver leg's units among its four groups and encodes them as the leg's 16-bit code.
// The post tap takes round(units * weight / 32) units and the main tap the rest, and each tap's a
// group takes round(tap * share / 32) with the rest on its b group, rounding half up. The input is
// a code in the 8-bit driver format (bits 0 to 2 binary, 8 units for each of bits 3 to 7), and
// a group that would need more units than it has is held at its size with clipped set.
module leg_split (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic [4:0]  weight,
    input  logic [5:0]  share,
    output logic [15:0] leg,
    output logic        clipped
);

    function automatic logic [4:0] main_code(input logic [5:0] units);
        logic [4:0] held;
        held = (units > 6'd23) ? 5'd23 : units[4:0];
        return {held[4:3] == 2'd2, held[4:3] != 2'd0, held[2:0]};
    endfunction

    function automatic logic [5:0] share_of(input logic [5:0] units, input logic [5:0] part);
        return 6'((11'(units) * 11'(part) + 11'd16) >> 5);
    endfunction

    // Every stage carries its operands along, so that a change of the inputs never mixes two
    // splits. The share register stops at 32, so no product below reaches 2048.

    // Units
    logic [2:0] segments;

    always_comb begin
        segments = '0;
        for (int i = 3; i < 8; i++) segments = segments + 3'(code[i]);
    end

    logic [5:0] units;
    logic [4:0] weight_q;
    logic [5:0] share_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            units    <= '0;
            weight_q <= '0;
            share_q  <= '0;
        end else begin
            units    <= {segments, 3'b000} + {3'b000, code[2:0]};
            weight_q <= weight;
            share_q  <= share;
        end
    end

    // Tap units
    logic [5:0] post;
    logic [5:0] main;
    logic [5:0] share_taps;
    logic [5:0] post_units;

    assign post_units = share_of(units, {1'b0, weight_q});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            post       <= '0;
            main       <= '0;
            share_taps <= '0;
        end else begin
            post       <= post_units;
            main       <= units - post_units;
            share_taps <= share_q;
        end
    end

    // Group units
    logic [5:0] main_a;
    logic [5:0] post_a;
    logic [5:0] main_total;
    logic [5:0] post_total;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            main_a     <= '0;
            post_a     <= '0;
            main_total <= '0;
            post_total <= '0;
        end else begin
            main_a     <= share_of(main, share_taps);
            post_a     <= share_of(post, share_taps);
            main_total <= main;
            post_total <= post;
        end
    end

    // Codes
    logic [5:0] main_b;
    logic [5:0] post_b;

    assign main_b = main_total - main_a;
    assign post_b = post_total - post_a;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            leg     <= '0;
            clipped <= 1'b0;
        end else begin
            leg     <= {(post_b > 6'd7) ? 3'd7 : post_b[2:0], (post_a > 6'd7) ? 3'd7 : post_a[2:0],
                        main_code(main_b), main_code(main_a)};
            clipped <= main_a > 6'd23 || main_b > 6'd23 || post_a > 6'd7 || post_b > 6'd7;
        end
    end

endmodule

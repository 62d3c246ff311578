// Splits one driver leg's units among its four groups and encodes them as the leg's 16-bit code.
// The post tap takes round(units * weight / 32) units and the main tap the rest, and each tap's a
// group takes round(tap * part / 32) with the rest on its b group, rounding half up. part is the
// leg's own share in 32nds, taken from the mid share in 64ths: half of it when it is even, and at
// an odd share the step above for the pull-down and the step below for the pull-up. The input is
// a code in the 8-bit driver format (bits 0 to 2 binary, 8 units for each of bits 3 to 7), and
// a group that would need more units than it has is held at its size with clipped set. The code
// follows a change of the inputs seven clocks later.
module leg_split #(
    parameter bit PULL_UP = 1'b0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    input  logic [4:0]  weight,
    input  logic [6:0]  share,
    output logic [15:0] leg,
    output logic        clipped
);

    function automatic logic [4:0] main_code(input logic [5:0] units);
        logic [4:0] held;
        held = (units > 6'd23) ? 5'd23 : units[4:0];
        return {held[4:3] == 2'd2, held[4:3] != 2'd0, held[2:0]};
    endfunction

    // Every stage carries its operands along, so that a change of the inputs never mixes two
    // splits. The share register stops at 64, so part stops at 32.

    // Units and part
    logic [2:0] segments;
    logic [5:0] part;
    logic [5:0] units;
    logic [4:0] weight_q;
    logic [5:0] part_q;

    always_comb begin
        segments = '0;
        for (int i = 3; i < 8; i++) segments = segments + 3'(code[i]);
    end

    logic [5:0] half;
    assign half = share[6:1];
    assign part = !share[0] ? half : !PULL_UP ? half + 6'd1 : (half == 6'd0) ? half : half - 6'd1;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            units    <= '0;
            weight_q <= '0;
            part_q  <= '0;
        end else begin
            units    <= {segments, 3'b000} + {3'b000, code[2:0]};
            weight_q <= weight;
            part_q  <= part;
        end
    end

    // Post tap, two clocks
    logic [5:0] post_units;
    logic [5:0] units_held [2];
    logic [5:0] part_held [3];

    scaled_share post_share (
        .clk(clk), .rst_n(rst_n), .units(units), .part({1'b0, weight_q}), .result(post_units)
    );

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            for (int i = 0; i < 2; i++) units_held[i] <= '0;
            for (int i = 0; i < 3; i++) part_held[i] <= '0;
        end else begin
            units_held[0] <= units;
            units_held[1] <= units_held[0];
            part_held[0] <= part_q;
            part_held[1] <= part_held[0];
            part_held[2] <= part_held[1];
        end
    end

    // Main tap
    logic [5:0] main;
    logic [5:0] post;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            main <= '0;
            post <= '0;
        end else begin
            main <= units_held[1] - post_units;
            post <= post_units;
        end
    end

    // a groups, two clocks
    logic [5:0] main_a;
    logic [5:0] post_a;
    logic [5:0] main_held [2];
    logic [5:0] post_held [2];

    scaled_share main_share (
        .clk(clk), .rst_n(rst_n), .units(main), .part(part_held[2]), .result(main_a)
    );

    scaled_share post_a_share (
        .clk(clk), .rst_n(rst_n), .units(post), .part(part_held[2]), .result(post_a)
    );

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            for (int i = 0; i < 2; i++) begin
                main_held[i] <= '0;
                post_held[i] <= '0;
            end
        end else begin
            main_held[0] <= main;
            main_held[1] <= main_held[0];
            post_held[0] <= post;
            post_held[1] <= post_held[0];
        end
    end

    // Codes
    logic [5:0] main_b;
    logic [5:0] post_b;

    assign main_b = main_held[1] - main_a;
    assign post_b = post_held[1] - post_a;

    // The leg code drives the pad's segments directly, so it keeps an asynchronous reset and the
    // driver is off from the moment rst_n falls.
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

// Sends each lane's word[7:0] then word[15:8], one byte a lane a clk_ser cycle. The clk_ser side
// tells the mid-word edge from the word-aligned one by comparing a word-rate toggle with its
// own copy from the previous clk_ser edge, one edge ahead, and registers the choice, so that
// the clk_word-to-clk_ser path of the toggle ends in a single flop and not in every byte's
// multiplexer. A simulator that updates the clk_word flops before the clk_ser flops sample them
// at a shared edge sees the toggle and the word early together, so the byte order holds and the
// bytes only leave half a word sooner.
module ser16to8 #(
    parameter int LANES = 1
) (
    input  logic                 clk_word,
    input  logic                 rst_word_n,
    input  logic                 clk_ser,
    input  logic                 rst_ser_n,
    input  logic [16*LANES-1:0]  word,
    output logic [8*LANES-1:0]   tx_data
);

    logic [16*LANES-1:0] held;
    logic                toggle;
    logic                toggle_seen;
    logic                low_next;

    always_ff @(posedge clk_word) begin
        if (!rst_word_n) begin
            held   <= '0;
            toggle <= 1'b0;
        end else begin
            held   <= word;
            toggle <= ~toggle;
        end
    end

    always_ff @(posedge clk_ser) begin
        if (!rst_ser_n) begin
            toggle_seen <= 1'b0;
            low_next    <= 1'b0;
            tx_data     <= '0;
        end else begin
            toggle_seen <= toggle;
            low_next    <= toggle == toggle_seen;
            for (int i = 0; i < LANES; i++)
                tx_data[8 * i +: 8] <= low_next ? held[16 * i +: 8] : held[16 * i + 8 +: 8];
        end
    end

endmodule

// Four-slot FIFO from rx_clk into clk_ser. The write side starts on its first rx_clk edge
// after reset, and the read side starts once it sees that through a synchroniser, two slots
// behind. The pointers are never moved again. A slot is read one to three clk_ser cycles
// after it is written, so rx_clk can move 315 ps later (the delay range at ss) and still
// leave 185 ps of margin.
module rx_fifo #(
    parameter int WIDTH = 8
) (
    input  logic             rx_clk,
    input  logic             rst_rx_n,
    input  logic [WIDTH-1:0] rx_data,
    input  logic             clk_ser,
    input  logic             rst_ser_n,
    output logic [WIDTH-1:0] byte_out,
    output logic             running
);

    logic [WIDTH-1:0] slots [4];
    logic [1:0] write_pointer;
    logic       writing;

    always_ff @(posedge rx_clk) begin
        if (!rst_rx_n) begin
            write_pointer <= 2'd0;
            writing       <= 1'b0;
        end else begin
            write_pointer <= write_pointer + 2'd1;
            writing       <= 1'b1;
        end
    end

    // The slots have no reset, because none is read before it is written
    always_ff @(posedge rx_clk) slots[write_pointer] <= rx_data;

    logic       writing_seen;
    logic [1:0] read_pointer;

    bit_sync write_started (
        .clk(clk_ser), .rst_n(rst_ser_n), .in(writing), .out(writing_seen)
    );

    // Timing exception: slots and writing are read in clk_ser without a clock relation
    always_ff @(posedge clk_ser) begin
        if (!rst_ser_n) begin
            running      <= 1'b0;
            read_pointer <= 2'd2;
            byte_out     <= '0;
        end else begin
            if (writing_seen) running <= 1'b1;
            if (running) begin
                read_pointer <= read_pointer + 2'd1;
                byte_out     <= slots[read_pointer];
            end
        end
    end

endmodule

// Divider edges counted over back-to-back windows of reference cycles.
module edge_window #(
    parameter int WIDTH  = 10,
    parameter int LENGTH = 128
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] edges,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] base;
    logic [7:0]       elapsed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            base    <= '0;
            elapsed <= '0;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                base    <= edges;
                elapsed <= '0;
            end else if (elapsed == 8'(LENGTH - 1)) begin
                base    <= edges;
                elapsed <= '0;
                done    <= 1'b1;
                count   <= edges - base;
            end else begin
                elapsed <= elapsed + 1'b1;
            end
        end
    end

endmodule

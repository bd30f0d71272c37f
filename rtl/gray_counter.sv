// Free-running Gray-coded count of divider edges.
module gray_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] count;

    // rst_n is released while the divider is still held, so clk is quiet at the release.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count + 1'b1;
            gray  <= (count + 1'b1) ^ ((count + 1'b1) >> 1);
        end
    end

endmodule

// Lock flag and cycle-slip detection from exact windows and the slope decision.
module lock_detector #(
    parameter int WIDTH  = 10,
    parameter int WINDOW = 64
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             run,
    input  logic             check_slope,
    input  logic             slope,
    input  logic [WIDTH-1:0] edges,
    output logic             lock,
    output logic             slip
);

    logic             running;
    logic             slope_start;
    logic             exact_once;
    logic             done;
    logic [WIDTH-1:0] count;

    edge_window #(.WIDTH(WIDTH), .LENGTH(WINDOW)) u_window (
        .clk   (clk),
        .rst_n (rst_n),
        .start (run && !running),
        .edges (edges),
        .done  (done),
        .count (count)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            slope_start <= 1'b0;
            exact_once  <= 1'b0;
            lock        <= 1'b0;
            slip        <= 1'b0;
        end else begin
            running <= run;
            slip    <= 1'b0;

            if (!run) begin
                exact_once <= 1'b0;
                lock       <= 1'b0;
            end else if (!running) begin
                slope_start <= slope;
            end else if (check_slope && slope != slope_start) begin
                // half a cycle slipped, the other lock point
                exact_once <= 1'b0;
                lock       <= 1'b0;
                slip       <= 1'b1;
            end else if (done) begin
                if (count == WIDTH'(WINDOW)) begin
                    exact_once <= 1'b1;
                    lock       <= lock || exact_once;
                end else begin
                    exact_once <= 1'b0;
                    lock       <= 1'b0;
                    slip       <= 1'b1;
                end
            end
        end
    end

endmodule

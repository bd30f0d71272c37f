// Control logic of the Wanstep clock multiplier, top level.
module wanstep_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic [7:0] rdata,
    input  logic       div_clk,
    input  logic       wide,
    input  logic       late,
    input  logic       slope,
    output logic [4:0] bank,
    output logic [3:0] code,
    output logic       div_rst_n,
    output logic       preset,
    output logic       pfd_en,
    output logic       inj_en,
    output logic       trk,
    output logic       trk_en,
    output logic       lock,
    output logic       loss,
    output logic       cal_fail,
    output logic [2:0] state
);

    // A 10-bit count holds a 128-cycle window up to about 8 times the reference.
    localparam int WIDTH = 10;

    logic             enable;
    logic             inj_allowed;
    logic             bank_override;
    logic [3:0]       ratio;
    logic [4:0]       override_code;
    logic             loss_set;
    logic             detect_run;
    logic             detect_slope;
    logic             slip;
    logic [WIDTH-1:0] div_gray;
    logic [WIDTH-1:0] div_gray_ref;
    logic [WIDTH-1:0] div_gray_rise;
    logic [WIDTH-1:0] edges;

    // DIVIDER EDGE COUNT
    gray_counter #(.WIDTH(WIDTH)) u_gray (
        .clk   (div_clk),
        .rst_n (rst_n),
        .gray  (div_gray)
    );

    // The falling ref edge samples the count half a period from its change, where a locked divider edge is far off.
    sync2 #(.WIDTH(WIDTH)) u_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (div_gray),
        .q     (div_gray_ref)
    );

    // The Gray-to-binary chain and the window subtraction do not settle in the half period after the falling
    // edge, so the synchronised count is registered once more on the rising edge. Both ends of every window
    // move by one cycle, and the counts are unchanged.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) div_gray_rise <= '0;
        else        div_gray_rise <= div_gray_ref;
    end

    for (genvar i = 0; i < WIDTH; i++) begin : g_binary
        assign edges[i] = ^div_gray_rise[WIDTH-1:i];
    end

    // REGISTERS
    wanstep_regs u_regs (
        .clk           (clk),
        .rst_n         (rst_n),
        .addr          (addr),
        .wdata         (wdata),
        .write         (write),
        .rdata         (rdata),
        .bank          (bank),
        .lock          (lock),
        .loss_set      (loss_set),
        .cal_fail      (cal_fail),
        .state         (state),
        .enable        (enable),
        .inj_en        (inj_allowed),
        .bank_override (bank_override),
        .ratio         (ratio),
        .override_code (override_code),
        .loss          (loss)
    );

    // SEQUENCER
    wanstep_sequencer #(.WIDTH(WIDTH)) u_sequencer (
        .clk           (clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .inj_allowed   (inj_allowed),
        .bank_override (bank_override),
        .ratio         (ratio),
        .override_code (override_code),
        .wide          (wide),
        .late          (late),
        .edges         (edges),
        .slip          (slip),
        .state         (state),
        .bank          (bank),
        .code          (code),
        .div_rst_n     (div_rst_n),
        .preset        (preset),
        .pfd_en        (pfd_en),
        .inj_en        (inj_en),
        .trk           (trk),
        .trk_en        (trk_en),
        .cal_fail      (cal_fail),
        .detect_run    (detect_run),
        .detect_slope  (detect_slope),
        .loss_set      (loss_set)
    );

    // LOCK AND LOSS
    lock_detector #(.WIDTH(WIDTH), .WINDOW(64)) u_lock (
        .clk         (clk),
        .rst_n       (rst_n),
        .run         (detect_run),
        .check_slope (detect_slope),
        .slope       (slope),
        .edges       (edges),
        .lock        (lock),
        .slip        (slip)
    );

endmodule

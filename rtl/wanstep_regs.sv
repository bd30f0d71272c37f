// Register file on the synchronous bus, with combinational read data.
module wanstep_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic [7:0] rdata,

    input  logic [4:0] bank,
    input  logic       lock,
    input  logic       loss_set,
    input  logic       cal_fail,
    input  logic [2:0] state,

    output logic       enable,
    output logic       inj_en,
    output logic       bank_override,
    output logic [3:0] ratio,
    output logic [4:0] override_code,
    output logic       loss
);

    localparam logic [1:0] CTRL   = 2'd0;
    localparam logic [1:0] RATIO  = 2'd1;
    localparam logic [1:0] BANK   = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            inj_en        <= 1'b1;
            bank_override <= 1'b0;
            ratio         <= 4'd12;
            override_code <= 5'd16;
            loss          <= 1'b0;
        end else begin
            if (write && addr == CTRL) begin
                enable        <= wdata[0];
                inj_en        <= wdata[1];
                bank_override <= wdata[2];
            end

            // The counter divides only from code 3 upward, so a smaller code is stored as 3.
            if (write && addr == RATIO)
                ratio <= (wdata[3:0] < 4'd3) ? 4'd3 : wdata[3:0];

            if (write && addr == BANK)
                override_code <= wdata[4:0];

            if (loss_set)
                loss <= 1'b1;
            else if (write && addr == STATUS && wdata[1])
                loss <= 1'b0;
        end
    end

    // READS
    always_comb begin
        case (addr)
            CTRL:    rdata = {5'd0, bank_override, inj_en, enable};
            RATIO:   rdata = {4'd0, ratio};
            BANK:    rdata = {3'd0, bank};
            default: rdata = {1'b0, state, 1'b0, cal_fail, loss, lock};
        endcase
    end

endmodule

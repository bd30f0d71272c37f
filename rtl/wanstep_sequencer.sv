// Start-up sequence from bank search through acquisition to injection tracking.
module wanstep_sequencer #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             inj_allowed,    // CTRL inj_en
    input  logic             bank_override,
    input  logic [3:0]       ratio,
    input  logic [4:0]       override_code,
    input  logic             wide,
    input  logic             late,           // the wide pulse was up, the oscillator slow
    input  logic [WIDTH-1:0] edges,
    input  logic             slip,
    output logic [2:0]       state,
    output logic [4:0]       bank,
    output logic [3:0]       code,
    output logic             div_rst_n,
    output logic             preset,
    output logic             pfd_en,
    output logic             inj_en,
    output logic             trk,
    output logic             trk_en,
    output logic             cal_fail,
    output logic             detect_run,
    output logic             detect_slope,
    output logic             loss_set
);

    // STATES
    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] SEARCH   = 3'd1;
    localparam logic [2:0] ACQUIRE  = 3'd2;
    localparam logic [2:0] HANDOVER = 3'd3;
    localparam logic [2:0] TRACK    = 3'd4;
    localparam logic [2:0] FAIL     = 3'd5;

    // CYCLE COUNTS
    localparam int HOLD            = 2;      // divider held around a code change
    localparam int SETTLE          = 4;      // before each search window
    localparam int WINDOW          = 128;
    localparam int SHORT_RUN       = 256;
    localparam int TIMEOUT         = 800;
    localparam int ONE_SIDED       = 700;    // wide cycles of one sign that move the code on a time-out
    localparam int HANDOVER_CYCLES = 64;
    localparam int TIMER_MAX       = 1023;

    // The search compares against the target less half a bank step, about 0.4 counts. Counts are whole,
    // so a trial keeps its bit when the count reaches the target itself.
    localparam logic [WIDTH-1:0] TARGET = WIDTH'(WINDOW);

    logic [2:0]       state_d;
    logic [4:0]       bank_d;
    logic [3:0]       code_d;
    logic [2:0]       trial, trial_d;
    logic [9:0]       timer, timer_d;
    logic [8:0]       short_run, short_run_d;
    logic             settled, settled_d;
    logic             hold_d;
    logic             window_start, window_start_d;
    logic [9:0]       slow, slow_d;          // wide cycles with the oscillator slow, this time-out
    logic [9:0]       fast, fast_d;
    logic             loss_set_d;

    logic             window_done;
    logic [WIDTH-1:0] window_count;

    edge_window #(.WIDTH(WIDTH), .LENGTH(WINDOW)) u_window (
        .clk   (clk),
        .rst_n (rst_n),
        .start (window_start),
        .edges (edges),
        .done  (window_done),
        .count (window_count)
    );

    // NEXT STATE
    always_comb begin
        state_d        = state;
        bank_d         = bank;
        code_d         = code;
        trial_d        = trial;
        timer_d        = (timer == 10'(TIMER_MAX)) ? timer : timer + 1'b1;
        short_run_d    = short_run;
        settled_d      = settled;
        hold_d         = 1'b0;
        window_start_d = 1'b0;
        slow_d         = slow + 10'(wide && late);
        fast_d         = fast + 10'(wide && !late);
        loss_set_d     = 1'b0;

        case (state)
            RESET: begin
                code_d = ratio;
                hold_d = 1'b1;
                if (bank_override)
                    bank_d = override_code;
                // leave only once the code has stood for HOLD cycles with the divider held
                if (code != ratio)
                    timer_d = '0;
                if (enable && code == ratio && timer >= 10'(HOLD)) begin
                    timer_d = '0;
                    if (bank_override) begin
                        state_d        = ACQUIRE;
                        short_run_d    = '0;
                        settled_d      = 1'b0;
                    end else begin
                        state_d = SEARCH;
                        bank_d  = 5'b10000;
                        trial_d = 3'd4;
                        hold_d  = 1'b1;
                    end
                end
            end

            SEARCH: begin
                if (trial == 3'd4 && timer == '0)
                    code_d = ratio;
                hold_d = (trial == 3'd4) && (timer_d < 10'(HOLD));
                if (timer == 10'(SETTLE - 1))
                    window_start_d = 1'b1;
                if (window_done && timer > 10'(SETTLE)) begin
                    if (window_count < TARGET)
                        bank_d[trial] = 1'b0;
                    timer_d = '0;
                    if (trial == 3'd0) begin
                        state_d        = ACQUIRE;
                        short_run_d    = '0;
                        settled_d      = 1'b0;
                    end else begin
                        trial_d              = trial - 1'b1;
                        bank_d[trial - 1'b1] = 1'b1;
                    end
                end
            end

            ACQUIRE: begin
                short_run_d = wide ? '0 : (short_run == 9'(SHORT_RUN)) ? short_run : short_run + 1'b1;
                if (settled) begin
                    // plain PLL with the register's inj_en cleared, lock from the PFD
                    if (inj_allowed) begin
                        state_d = HANDOVER;
                        timer_d = '0;
                    end else if (slip) begin
                        loss_set_d     = 1'b1;
                        settled_d      = 1'b0;
                        short_run_d    = '0;
                        timer_d        = '0;
                    end
                end else if (short_run_d == 9'(SHORT_RUN)) begin
                    timer_d = '0;
                    if (inj_allowed)
                        state_d = HANDOVER;
                    else
                        settled_d = 1'b1;
                end else if (timer == 10'(TIMEOUT - 1)) begin
                    // A converging loop can still be on its way at the time-out, so the code moves only when
                    // the PFD has pushed one way for nearly the whole time-out and the last cycle was wide too,
                    // as with vtune held at the pump's limit. Otherwise the short run carries over.
                    timer_d = '0;
                    if (short_run == '0 && slow >= 10'(ONE_SIDED)) begin
                        short_run_d = '0;
                        if (bank == 5'd0)
                            state_d = FAIL;
                        else
                            bank_d = bank - 1'b1;
                    end else if (short_run == '0 && fast >= 10'(ONE_SIDED)) begin
                        short_run_d = '0;
                        if (bank == 5'd31)
                            state_d = FAIL;
                        else
                            bank_d = bank + 1'b1;
                    end
                end
            end

            HANDOVER: begin
                if (!inj_allowed) begin
                    state_d        = ACQUIRE;
                    timer_d        = '0;
                    short_run_d    = '0;
                    settled_d      = 1'b0;
                end else if (timer == 10'(HANDOVER_CYCLES - 1)) begin
                    state_d = TRACK;
                end
            end

            TRACK: begin
                if (!inj_allowed) begin
                    state_d        = ACQUIRE;
                    timer_d        = '0;
                    short_run_d    = '0;
                    settled_d      = 1'b0;
                end else if (slip) begin
                    loss_set_d = 1'b1;
                    timer_d    = '0;
                    hold_d     = 1'b1;
                    // with the bank overridden the search is skipped, so the new codes load in RESET
                    if (bank_override) begin
                        state_d = RESET;
                    end else begin
                        state_d = SEARCH;
                        bank_d  = 5'b10000;
                        trial_d = 3'd4;
                    end
                end
            end

            FAIL: ;   // waits for enable to clear

            default: begin
                state_d = RESET;
                timer_d = '0;
                hold_d  = 1'b1;
            end
        endcase

        if (!enable && state != RESET) begin
            state_d = RESET;
            timer_d = '0;
            hold_d  = 1'b1;
        end

        // pulse counts run with the time-out
        if (state_d != ACQUIRE || timer_d == '0) begin
            slow_d = '0;
            fast_d = '0;
        end
    end

    // REGISTERS AND OUTPUTS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            bank         <= 5'd16;
            code         <= 4'd12;
            trial        <= 3'd4;
            timer        <= '0;
            short_run    <= '0;
            settled      <= 1'b0;
            window_start <= 1'b0;
            slow         <= '0;
            fast         <= '0;
            loss_set     <= 1'b0;
            div_rst_n    <= 1'b0;
            preset       <= 1'b1;
            pfd_en       <= 1'b0;
            inj_en       <= 1'b0;
            trk          <= 1'b0;
            trk_en       <= 1'b0;
            cal_fail     <= 1'b0;
            detect_run   <= 1'b0;
            detect_slope <= 1'b0;
        end else begin
            state        <= state_d;
            bank         <= bank_d;
            code         <= code_d;
            trial        <= trial_d;
            timer        <= timer_d;
            short_run    <= short_run_d;
            settled      <= settled_d;
            window_start <= window_start_d;
            slow         <= slow_d;
            fast         <= fast_d;
            loss_set     <= loss_set_d;
            div_rst_n    <= !(state_d == RESET || state_d == FAIL || (state_d == SEARCH && hold_d));
            preset       <= state_d == RESET || state_d == SEARCH;
            pfd_en       <= state_d == ACQUIRE;
            inj_en       <= state_d == HANDOVER || state_d == TRACK;
            trk          <= state_d == HANDOVER || state_d == TRACK;
            trk_en       <= state_d == TRACK;
            cal_fail     <= state_d == FAIL;
            detect_run   <= state_d == TRACK || (state_d == ACQUIRE && settled_d);
            detect_slope <= state_d == TRACK;
        end
    end

endmodule

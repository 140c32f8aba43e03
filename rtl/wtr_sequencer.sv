// Start-up sequencer and band search
module wtr_sequencer
    import wtr_pkg::*;
(
    input  logic        clk_ref,
    input  logic [2:0]  rst_n,

    input  logic        enable,
    input  logic [1:0]  mode,
    input  logic        restart,
    input  logic        ndiv_written,
    input  logic        band_written,
    input  logic [3:0]  hold_a,
    input  logic [3:0]  hold_b,

    input  logic [3:0]  edges,
    input  logic        lock,
    input  logic        lost,
    input  logic        lost_slips,
    input  logic        missing,
    input  logic        step_faster,
    input  logic        step_slower,
    input  logic        follow,

    input  logic        bias_en,
    input  logic        vco_en,
    input  logic        pre,
    input  logic        pfd_en,
    input  logic        div_rst,
    input  logic        bypass,
    input  logic [3:0]  band_a,
    input  logic [3:0]  band_b,

    output logic        bias_en_next,
    output logic        vco_en_next,
    output logic        pre_next,
    output logic        pfd_en_next,
    output logic        div_rst_next,
    output logic        bypass_next,
    output logic [3:0]  band_a_next,
    output logic [3:0]  band_b_next,

    output logic [3:0]  state,
    output logic [1:0]  cal_end,
    output logic [11:0] last_count,
    output logic        loop_active,
    output logic        loop_clear,
    output logic        drift_enable
);

    logic [9:0] timer;
    logic [2:0] step;
    logic [3:0] code;
    logic [7:0] total;
    logic [3:0] trial;
    logic [7:0] trial_total;
    logic       second_attempt;
    logic       restarted;
    logic       recode;

    logic [3:0] state_next;
    logic [9:0] timer_next;
    logic [2:0] step_next;
    logic [3:0] code_next;
    logic [7:0] total_next;
    logic [3:0] trial_next;
    logic [7:0] trial_total_next;
    logic       second_attempt_next;
    logic       restarted_next;
    logic       recode_next;
    logic [1:0] cal_end_next;
    logic [11:0] last_count_next;

    logic [7:0] step_total;
    logic [7:0] trial_error;
    logic [7:0] neighbour_error;
    logic [3:0] chosen;
    logic [7:0] chosen_total;
    logic       band_hold;
    logic       handover;

    wtr_tmr #(.WIDTH(4), .RESET(STATE_RESET)) state_reg (.clk(clk_ref), .rst_n, .d(state_next), .q(state));
    wtr_tmr #(.WIDTH(10)) timer_reg (.clk(clk_ref), .rst_n, .d(timer_next), .q(timer));
    wtr_tmr #(.WIDTH(3)) step_reg (.clk(clk_ref), .rst_n, .d(step_next), .q(step));
    wtr_tmr #(.WIDTH(4)) code_reg (.clk(clk_ref), .rst_n, .d(code_next), .q(code));
    wtr_tmr #(.WIDTH(8)) total_reg (.clk(clk_ref), .rst_n, .d(total_next), .q(total));
    wtr_tmr #(.WIDTH(4)) trial_reg (.clk(clk_ref), .rst_n, .d(trial_next), .q(trial));
    wtr_tmr #(.WIDTH(8)) trial_total_reg (.clk(clk_ref), .rst_n, .d(trial_total_next), .q(trial_total));
    wtr_tmr #(.WIDTH(3)) attempt_reg (
        .clk(clk_ref), .rst_n, .d({second_attempt_next, restarted_next, recode_next}),
        .q({second_attempt, restarted, recode}));
    wtr_tmr #(.WIDTH(2)) end_reg (.clk(clk_ref), .rst_n, .d(cal_end_next), .q(cal_end));
    wtr_tmr #(.WIDTH(12)) count_reg (.clk(clk_ref), .rst_n, .d(last_count_next), .q(last_count));

    assign band_hold = mode == MODE_BAND_HOLD;
    assign loop_active = state == STATE_ACQUIRE || state == STATE_LOCKED;
    assign drift_enable = state == STATE_LOCKED && mode == MODE_NORMAL;
    assign loop_clear = loop_active && state_next != STATE_ACQUIRE && state_next != STATE_LOCKED;

    // count of the step now ending, saturated
    assign step_total = total + 8'(edges) < total ? 8'hFF : total + 8'(edges);

    // nearer of the last trial and its neighbour
    assign trial_error = trial_total >= 8'(TARGET_COUNT) ? trial_total - 8'(TARGET_COUNT)
                                                         : 8'(TARGET_COUNT) - trial_total;
    assign neighbour_error = step_total >= 8'(TARGET_COUNT) ? step_total - 8'(TARGET_COUNT)
                                                            : 8'(TARGET_COUNT) - step_total;
    assign chosen = neighbour_error < trial_error ? band_a : trial;
    assign chosen_total = neighbour_error < trial_error ? step_total : trial_total;

    // state transitions
    always_comb begin
        state_next = state;
        timer_next = timer == 10'h3FF ? timer : timer + 10'd1;
        step_next = step;
        code_next = code;
        total_next = total;
        trial_next = trial;
        trial_total_next = trial_total;
        second_attempt_next = second_attempt;
        restarted_next = restarted;
        recode_next = 1'b0;
        cal_end_next = cal_end;
        last_count_next = last_count;
        band_a_next = band_a;
        band_b_next = band_b;

        if (!enable) begin
            state_next = STATE_RESET;
            timer_next = '0;
        end else if (mode == MODE_BYPASS) begin
            if (state != STATE_BYPASS) begin
                state_next = STATE_BYPASS;
                timer_next = '0;
            end
        end else if (state == STATE_BYPASS || state == STATE_RESET || restart || ndiv_written) begin
            // cold start
            state_next = STATE_BIAS;
            timer_next = '0;
            second_attempt_next = 1'b0;
            restarted_next = 1'b0;
            cal_end_next = END_NONE;
        end else if (band_hold && band_written && loop_active) begin
            // Open the loop on the old codes, with bypass up, and change them after the handover.
            state_next = STATE_CLOSE;
            timer_next = '0;
            recode_next = 1'b1;
        end else begin
            case (state)
                STATE_BIAS:
                    if (timer == 10'(BIAS_CYCLES - 1)) begin
                        timer_next = '0;
                        if (band_hold) begin
                            state_next = STATE_CLOSE;
                        end else begin
                            state_next = STATE_SEARCH;
                            step_next = '0;
                            code_next = '0;
                            total_next = '0;
                            band_a_next = FIRST_TRIAL;
                            band_b_next = FIRST_TRIAL;
                        end
                    end

                STATE_SEARCH: begin
                    if (timer >= 10'(SETTLE_CYCLES)) total_next = step_total;
                    if (missing) begin
                        state_next = restarted ? STATE_CAL_FAIL : STATE_RESTART;
                        timer_next = '0;
                    end else if (timer == 10'(SETTLE_CYCLES + COUNT_CYCLES - 1)) begin
                        timer_next = '0;
                        total_next = '0;
                        step_next = step + 3'd1;
                        last_count_next = {band_a, step_total};
                        if (step != 3'(SEARCH_STEPS - 1)) begin
                            // binary step: keep the trial bit while the ring is at or above target
                            trial_next = band_a;
                            trial_total_next = step_total;
                            if (step_total >= 8'(TARGET_COUNT)) code_next = band_a;
                            if (step == 3'(SEARCH_STEPS - 2)) begin
                                if (step_total < 8'(TARGET_COUNT)) band_a_next = band_a - 4'd1;
                                else if (band_a == 4'd15) band_a_next = 4'd14;
                                else band_a_next = band_a + 4'd1;
                            end else begin
                                band_a_next = (step_total >= 8'(TARGET_COUNT) ? band_a : code) | (4'd4 >> step);
                            end
                            band_b_next = band_a_next;
                        end else begin
                            // neighbour counted: keep the nearer, fail only beyond an end code's reach
                            band_a_next = chosen;
                            band_b_next = chosen;
                            last_count_next = {chosen, chosen_total};
                            if (chosen == 4'd0 && chosen_total < 8'(TARGET_COUNT - REACH_FAST_COUNTS)) begin
                                state_next = STATE_CAL_FAIL;
                                cal_end_next = END_FAST;
                            end else if (chosen == 4'd15 && chosen_total > 8'(TARGET_COUNT + REACH_SLOW_COUNTS)) begin
                                state_next = STATE_CAL_FAIL;
                                cal_end_next = END_SLOW;
                            end else begin
                                state_next = STATE_CLOSE;
                            end
                        end
                    end
                end

                STATE_CLOSE:
                    if (recode) begin
                        recode_next = timer != 10'(HANDOVER_CYCLES - 1);
                        if (!recode_next) timer_next = '0;
                    end else if (timer == 10'(CLOSE_CYCLES - 1)) begin
                        state_next = STATE_ACQUIRE;
                        timer_next = '0;
                    end

                STATE_ACQUIRE:
                    if (missing) begin
                        state_next = restarted ? STATE_CAL_FAIL : STATE_RESTART;
                        timer_next = '0;
                    end else if (lock) begin
                        state_next = STATE_LOCKED;
                        restarted_next = 1'b0;
                        timer_next = '0;
                    end else if (timer == 10'(ACQUIRE_CYCLES - 1)) begin
                        state_next = second_attempt ? STATE_CAL_FAIL : STATE_BIAS;
                        second_attempt_next = 1'b1;
                        timer_next = '0;
                    end

                STATE_LOCKED: begin
                    // an attempt succeeds once lock has held 32 windows
                    if (timer == 10'(PROVEN_CYCLES - 1)) second_attempt_next = 1'b0;

                    if (lost_slips) begin
                        // A frequency error: these codes cannot hold the target, so the lock counts
                        // as a failed attempt and the next is a new search, or CAL_FAIL.
                        state_next = second_attempt ? STATE_CAL_FAIL : STATE_BIAS;
                        second_attempt_next = 1'b1;
                        timer_next = '0;
                    end else if (lost) begin
                        // re-acquire on the same codes, or restart a stopped ring
                        state_next = missing ? STATE_RESTART : STATE_ACQUIRE;
                        timer_next = '0;
                    end else if (step_faster) begin
                        band_a_next = band_a - 4'd1;
                    end else if (step_slower) begin
                        band_a_next = band_a + 4'd1;
                    end else if (follow) begin
                        band_b_next = band_a;
                    end
                end

                STATE_RESTART:
                    if (timer == 10'(RESTART_CYCLES - 1)) begin
                        state_next = STATE_BIAS;
                        restarted_next = 1'b1;
                        timer_next = '0;
                    end

                default: ;
            endcase
        end

        // band-hold takes its codes from BAND, once a handover is over
        if (band_hold && !recode_next) begin
            band_a_next = hold_a;
            band_b_next = hold_b;
        end
    end

    // macro controls
    assign handover = timer_next < 10'(HANDOVER_CYCLES) && !missing;

    always_comb begin
        bias_en_next = 1'b1;
        vco_en_next = 1'b1;
        pre_next = 1'b0;
        pfd_en_next = 1'b0;
        div_rst_next = 1'b1;
        bypass_next = 1'b1;

        case (state_next)
            STATE_RESET: begin
                bias_en_next = 1'b0;
                vco_en_next = 1'b0;
            end
            STATE_BIAS:     pre_next = 1'b1;
            STATE_SEARCH: begin
                pre_next = 1'b1;
                div_rst_next = 1'b0;
            end
            STATE_CLOSE:    ;
            STATE_ACQUIRE: begin
                pfd_en_next = 1'b1;
                div_rst_next = 1'b0;
            end
            STATE_LOCKED: begin
                pfd_en_next = 1'b1;
                div_rst_next = 1'b0;
                bypass_next = 1'b0;
            end
            STATE_BYPASS:
                if (handover) begin
                    bias_en_next = bias_en;
                    vco_en_next = vco_en;
                    pre_next = pre;
                    pfd_en_next = pfd_en;
                    div_rst_next = div_rst;
                end else begin
                    bias_en_next = 1'b0;
                    vco_en_next = 1'b0;
                end
            default: begin
                vco_en_next = 1'b0;
                pre_next = 1'b1;
            end
        endcase

        // Hold vco_en until bypass is up, so that no clk_out pulse is cut; only a disable drops both.
        if (vco_en && !vco_en_next && !bypass && state_next != STATE_RESET) begin
            vco_en_next = 1'b1;
            bias_en_next = bias_en;
        end
    end

endmodule

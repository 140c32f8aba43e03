// Lock detector
module wtr_lock
    import wtr_pkg::*;
(
    input  logic              clk_ref,
    input  logic [2:0]        rst_n,
    input  logic              active,
    input  logic              clear,
    input  logic              running,
    input  logic [3:0]        edges,
    output logic              lock,
    output logic              lost,
    output logic              lost_slips,
    output logic              slip,
    output logic              missing,
    output logic signed [4:0] error
);

    logic [4:0] window;
    logic [2:0] good;
    logic [4:0] idle;
    logic       window_end;
    logic [4:0] fast_age;
    logic [4:0] slow_age;

    logic [4:0]        window_next;
    logic [2:0]        good_next;
    logic [4:0]        idle_next;
    logic              lock_next;
    logic signed [4:0] error_next;
    logic signed [6:0] sum;
    logic signed [4:0] sum_low;
    logic              slow;
    logic [4:0]        fast_age_next;
    logic [4:0]        slow_age_next;

    wtr_tmr #(.WIDTH(5)) window_reg (.clk(clk_ref), .rst_n, .d(window_next), .q(window));
    wtr_tmr #(.WIDTH(5)) error_reg (.clk(clk_ref), .rst_n, .d(error_next), .q(error));
    wtr_tmr #(.WIDTH(3)) good_reg (.clk(clk_ref), .rst_n, .d(good_next), .q(good));
    wtr_tmr #(.WIDTH(1)) lock_reg (.clk(clk_ref), .rst_n, .d(lock_next), .q(lock));
    wtr_tmr #(.WIDTH(5)) idle_reg (.clk(clk_ref), .rst_n, .d(idle_next), .q(idle));
    wtr_tmr #(.WIDTH(10)) age_reg (
        .clk(clk_ref), .rst_n, .d({fast_age_next, slow_age_next}), .q({fast_age, slow_age}));

    // missing div_clk
    assign missing = idle >= 5'(MISSING_CYCLES);

    always_comb begin
        if (!running || edges != 4'd0) idle_next = 5'd0;
        else if (missing) idle_next = idle;
        else idle_next = idle + 5'd1;
    end

    // running count error, one expected edge a cycle
    assign window_end = active && window == 5'(WINDOW_CYCLES - 1);
    assign sum = {{2{error[4]}}, error} + {3'b000, edges} - 7'sd1;
    assign sum_low = sum[4:0];
    assign slow = sum < 7'sd0;

    always_comb begin
        window_next = window + 5'd1;
        good_next = good;
        lock_next = lock;
        fast_age_next = fast_age;
        slow_age_next = slow_age;
        lost = 1'b0;
        lost_slips = 1'b0;
        slip = 1'b0;

        if (sum > 7'sd15) error_next = 5'sd15;
        else if (sum < -7'sd15) error_next = -5'sd15;
        else error_next = sum_low;

        if (!active) begin
            window_next = 5'd0;
            error_next = 5'sd0;
            good_next = 3'd0;
            lock_next = 1'b0;
        end else if (lock && (sum >= 7'sd2 || sum <= -7'sd2 || missing)) begin
            lock_next = 1'b0;
            good_next = 3'd0;
            lost = 1'b1;
        end else if (window_end) begin
            if (lock) begin
                // A held error of one is a slip: count it and restart. A second slip of the same
                // sign within 16 windows is a frequency error that the count alone never sees.
                fast_age_next = fast_age == 5'd0 ? 5'd0 : fast_age - 5'd1;
                slow_age_next = slow_age == 5'd0 ? 5'd0 : slow_age - 5'd1;
                if (error_next != 5'sd0) begin
                    slip = 1'b1;
                    error_next = 5'sd0;
                    if (slow ? slow_age != 5'd0 : fast_age != 5'd0) begin
                        lock_next = 1'b0;
                        good_next = 3'd0;
                        lost = 1'b1;
                        lost_slips = 1'b1;
                    end else if (slow) begin
                        slow_age_next = 5'(SLIP_WINDOWS);
                    end else begin
                        fast_age_next = 5'(SLIP_WINDOWS);
                    end
                end
            end else if (error_next != 5'sd0) begin
                error_next = 5'sd0;
                good_next = 3'd0;
            end else if (good == 3'(LOCK_WINDOWS - 1)) begin
                lock_next = 1'b1;
                good_next = 3'd0;
            end else begin
                good_next = good + 3'd1;
            end
        end

        // restart on leaving the loop, in the same cycle as bypass rises
        if (clear) begin
            window_next = 5'd0;
            error_next = 5'sd0;
            good_next = 3'd0;
            lock_next = 1'b0;
        end
        if (!lock_next) begin
            fast_age_next = 5'd0;
            slow_age_next = 5'd0;
        end
    end

endmodule

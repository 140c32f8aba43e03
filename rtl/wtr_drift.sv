// Drift tracking
module wtr_drift
    import wtr_pkg::*;
(
    input  logic       clk_ref,
    input  logic [2:0] rst_n,
    input  logic       enable,
    input  logic       lock,
    input  logic [3:0] band_a,
    input  logic [3:0] band_b,
    input  logic       vhi,
    input  logic       vlo,
    input  logic       vmid,
    output logic       vwin_clk_next,
    output logic       window_high,
    output logic       window_low,
    output logic       step_faster,
    output logic       step_slower,
    output logic       follow,
    output logic       at_end,
    output logic       upper
);

    logic [3:0]  phase;
    logic [1:0]  high_sync;
    logic [1:0]  low_sync;
    logic [2:0]  outside;
    logic        outside_high;
    logic        pending;
    logic [6:0]  follow_cycles;
    logic [7:0]  holdoff;
    logic [12:0] reverse;
    logic        last_faster;
    logic [1:0]  mid_sync;
    logic [2:0]  other;

    logic [2:0]  outside_next;
    logic        outside_high_next;
    logic        pending_next;
    logic [6:0]  follow_cycles_next;
    logic [7:0]  holdoff_next;
    logic [12:0] reverse_next;
    logic        last_faster_next;
    logic [2:0]  other_next;
    logic        upper_next;
    logic        at_end_next;
    logic        sample;
    logic        want_faster;
    logic        end_code;

    // window comparator clock
    wtr_tmr #(.WIDTH(4)) phase_reg (.clk(clk_ref), .rst_n, .d(phase + 4'd1), .q(phase));
    assign vwin_clk_next = phase == 4'(VWIN_PERIOD - 1);
    assign sample = phase == 4'(VWIN_SAMPLE);

    // window flags through two flip-flops
    wtr_tmr #(.WIDTH(2)) high_reg (.clk(clk_ref), .rst_n, .d({high_sync[0], vhi}), .q(high_sync));
    wtr_tmr #(.WIDTH(2)) low_reg (.clk(clk_ref), .rst_n, .d({low_sync[0], vlo}), .q(low_sync));
    assign window_high = high_sync[1];
    assign window_low = low_sync[1];

    wtr_tmr #(.WIDTH(3)) outside_reg (.clk(clk_ref), .rst_n, .d(outside_next), .q(outside));
    wtr_tmr #(.WIDTH(1)) outside_high_reg (.clk(clk_ref), .rst_n, .d(outside_high_next), .q(outside_high));
    wtr_tmr #(.WIDTH(1)) pending_reg (.clk(clk_ref), .rst_n, .d(pending_next), .q(pending));
    wtr_tmr #(.WIDTH(7)) follow_reg (.clk(clk_ref), .rst_n, .d(follow_cycles_next), .q(follow_cycles));
    wtr_tmr #(.WIDTH(8)) holdoff_reg (.clk(clk_ref), .rst_n, .d(holdoff_next), .q(holdoff));
    wtr_tmr #(.WIDTH(13)) reverse_reg (.clk(clk_ref), .rst_n, .d(reverse_next), .q(reverse));
    wtr_tmr #(.WIDTH(1)) last_reg (.clk(clk_ref), .rst_n, .d(last_faster_next), .q(last_faster));
    wtr_tmr #(.WIDTH(1)) end_reg (.clk(clk_ref), .rst_n, .d(at_end_next), .q(at_end));

    // pump column: the control's half of the window, changed after four samples in the other half
    wtr_tmr #(.WIDTH(2)) mid_reg (.clk(clk_ref), .rst_n, .d({mid_sync[0], vmid}), .q(mid_sync));
    wtr_tmr #(.WIDTH(3)) other_reg (.clk(clk_ref), .rst_n, .d(other_next), .q(other));
    wtr_tmr #(.WIDTH(1)) upper_reg (.clk(clk_ref), .rst_n, .d(upper_next), .q(upper));

    always_comb begin
        other_next = other;
        upper_next = upper;
        if (sample) begin
            if (mid_sync[1] == upper) begin
                other_next = 3'd0;
            end else if (other == 3'(COLUMN_SAMPLES - 1)) begin
                upper_next = mid_sync[1];
                other_next = 3'd0;
            end else begin
                other_next = other + 3'd1;
            end
        end
    end

    // A control above the window means the band is too slow, so vhi asks for a lower code.
    assign want_faster = outside_high;
    assign end_code = want_faster ? band_a == 4'd0 : band_a == 4'd15;

    always_comb begin
        outside_next = outside;
        outside_high_next = outside_high;
        pending_next = pending;
        follow_cycles_next = 7'd0;
        holdoff_next = holdoff == 8'd0 ? 8'd0 : holdoff - 8'd1;
        reverse_next = reverse == 13'd0 ? 13'd0 : reverse - 13'd1;
        last_faster_next = last_faster;
        at_end_next = at_end;
        step_faster = 1'b0;
        step_slower = 1'b0;
        follow = 1'b0;

        // A follow ends only when the twins are equal, whether band_b followed or a search set both;
        // a follow lost to a loss of lock stays pending.
        if (pending && band_a == band_b) pending_next = 1'b0;

        if (!enable) begin
            outside_next = 3'd0;
        end else if (pending || band_a != band_b) begin
            // step band_b once lock has held two windows, before band_a moves again
            if (lock && follow_cycles == 7'(FOLLOW_WINDOWS * WINDOW_CYCLES - 1)) begin
                follow = 1'b1;
                holdoff_next = 8'(HOLDOFF_CYCLES);
            end else if (lock) begin
                follow_cycles_next = follow_cycles + 7'd1;
            end
        end else if (sample && holdoff == 8'd0) begin
            // count samples out of the window on one side
            if (window_high != window_low) begin
                outside_high_next = window_high;
                if (outside_high != window_high || outside == 3'd0) outside_next = 3'd1;
                else if (outside != 3'(OUTSIDE_SAMPLES)) outside_next = outside + 3'd1;
            end else begin
                outside_next = 3'd0;
                at_end_next = 1'b0;
            end
        end else if (outside == 3'(OUTSIDE_SAMPLES)) begin
            // step band_a toward the centre, holding at an end code and within the reverse time
            if (end_code) begin
                at_end_next = 1'b1;
            end else if (reverse == 13'd0 || last_faster == want_faster) begin
                step_faster = want_faster;
                step_slower = !want_faster;
                pending_next = 1'b1;
                last_faster_next = want_faster;
                reverse_next = 13'(REVERSE_CYCLES);
                outside_next = 3'd0;
                at_end_next = 1'b0;
            end
        end
    end

endmodule

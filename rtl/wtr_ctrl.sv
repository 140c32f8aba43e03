// wettwinring control logic
module wtr_ctrl
    import wtr_pkg::*;
(
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic [5:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        div_clk,
    input  logic        vhi,
    input  logic        vlo,
    input  logic        vmid,

    output logic [4:0]  n,
    output logic [3:0]  band_a,
    output logic [3:0]  band_b,
    output logic [3:0]  icp,
    output logic        bias_en,
    output logic        vco_en,
    output logic        pre,
    output logic        pfd_en,
    output logic        div_rst,
    output logic        bypass,
    output logic        vwin_clk,

    output logic        lock,
    output logic        lol,
    output logic        cal_fail
);

    logic [2:0]  reset_n;

    logic [3:0]  edges;
    logic        detector_lock;
    logic        lost;
    logic        slip;
    logic        missing;
    logic signed [4:0] error;

    logic        enable;
    logic [1:0]  mode;
    logic [4:0]  ndiv;
    logic [3:0]  hold_a;
    logic [3:0]  hold_b;
    logic        restart;
    logic        ndiv_written;
    logic        band_written;
    logic        lost_slips;
    logic        loop_clear;

    logic [3:0]  state;
    logic [1:0]  cal_end;
    logic [11:0] last_count;
    logic        loop_active;
    logic        drift_enable;

    logic        vwin_clk_next;
    logic        window_high;
    logic        window_low;
    logic        step_faster;
    logic        step_slower;
    logic        follow;
    logic        at_end;
    logic        upper;

    logic        bias_en_next;
    logic        vco_en_next;
    logic        pre_next;
    logic        pfd_en_next;
    logic        div_rst_next;
    logic        bypass_next;
    logic [3:0]  band_a_next;
    logic [3:0]  band_b_next;
    logic [3:0]  icp_next;
    logic [127:0] table_bits;
    logic        cal_fail_next;

    // Reset each copy through its own synchroniser, so that an upset on one clears one copy only.
    for (genvar i = 0; i < 3; i++) begin : reset_sync
        wtr_reset_sync synchroniser (.clk(clk_ref), .rst_n, .reset_n(reset_n[i]));
    end

    wtr_div_count div_count (.clk_ref, .rst_n(reset_n), .div_clk, .edges);

    wtr_lock lock_detector (
        .clk_ref, .rst_n(reset_n), .active(loop_active), .clear(loop_clear),
        .running(vco_en && bias_en && !div_rst), .edges,
        .lock(detector_lock), .lost, .lost_slips, .slip, .missing, .error);

    wtr_drift drift (
        .clk_ref, .rst_n(reset_n), .enable(drift_enable), .lock(detector_lock),
        .band_a, .band_b, .vhi, .vlo, .vmid, .vwin_clk_next, .window_high, .window_low,
        .step_faster, .step_slower, .follow, .at_end, .upper);

    wtr_regs registers (
        .clk_ref, .rst_n(reset_n), .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready,
        .pslverr, .state, .lock(detector_lock), .lost, .slip, .cal_end, .band_a, .band_b,
        .band_a_next, .band_b_next, .icp, .window_high, .window_low, .at_end, .upper, .table_bits,
        .last_count, .error, .enable, .mode, .ndiv, .hold_a, .hold_b, .restart, .ndiv_written,
        .band_written, .lol);

    wtr_sequencer sequencer (
        .clk_ref, .rst_n(reset_n), .enable, .mode, .restart, .ndiv_written, .band_written, .hold_a,
        .hold_b, .edges, .lock(detector_lock), .lost, .lost_slips, .missing, .step_faster,
        .step_slower, .follow,
        .bias_en, .vco_en, .pre, .pfd_en, .div_rst, .bypass, .band_a, .band_b,
        .bias_en_next, .vco_en_next, .pre_next, .pfd_en_next, .div_rst_next, .bypass_next,
        .band_a_next, .band_b_next, .state, .cal_end, .last_count, .loop_active, .loop_clear,
        .drift_enable);

    wtr_icp pump_table (.band_a(band_a_next), .band_b(band_b_next), .upper, .icp(icp_next), .table_bits);

    // macro pins, each voted last
    wtr_tmr #(.WIDTH(5), .RESET(5'd16)) n_reg (.clk(clk_ref), .rst_n(reset_n), .d(ndiv), .q(n));
    wtr_tmr #(.WIDTH(4), .RESET(FIRST_TRIAL)) band_a_reg (
        .clk(clk_ref), .rst_n(reset_n), .d(band_a_next), .q(band_a));
    wtr_tmr #(.WIDTH(4), .RESET(FIRST_TRIAL)) band_b_reg (
        .clk(clk_ref), .rst_n(reset_n), .d(band_b_next), .q(band_b));
    wtr_tmr #(.WIDTH(4)) icp_reg (.clk(clk_ref), .rst_n(reset_n), .d(icp_next), .q(icp));
    wtr_tmr #(.WIDTH(1)) bias_en_reg (.clk(clk_ref), .rst_n(reset_n), .d(bias_en_next), .q(bias_en));
    wtr_tmr #(.WIDTH(1)) vco_en_reg (.clk(clk_ref), .rst_n(reset_n), .d(vco_en_next), .q(vco_en));
    wtr_tmr #(.WIDTH(1)) pre_reg (.clk(clk_ref), .rst_n(reset_n), .d(pre_next), .q(pre));
    wtr_tmr #(.WIDTH(1)) pfd_en_reg (.clk(clk_ref), .rst_n(reset_n), .d(pfd_en_next), .q(pfd_en));
    wtr_tmr #(.WIDTH(1), .RESET(1'b1)) div_rst_reg (
        .clk(clk_ref), .rst_n(reset_n), .d(div_rst_next), .q(div_rst));
    wtr_tmr #(.WIDTH(1), .RESET(1'b1)) bypass_reg (
        .clk(clk_ref), .rst_n(reset_n), .d(bypass_next), .q(bypass));
    wtr_tmr #(.WIDTH(1)) vwin_clk_reg (.clk(clk_ref), .rst_n(reset_n), .d(vwin_clk_next), .q(vwin_clk));

    // status pins
    assign lock = detector_lock;
    assign cal_fail_next = state == STATE_CAL_FAIL;
    wtr_tmr #(.WIDTH(1)) cal_fail_reg (.clk(clk_ref), .rst_n(reset_n), .d(cal_fail_next), .q(cal_fail));

endmodule

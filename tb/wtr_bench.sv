// Co-simulation top: the logic and a shadow copy on the same inputs
`timescale 1ps / 1ps
module wtr_bench #(
    parameter bit SHADOW = 1'b1
);

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [31:0] pwdata = '0;
    logic        div_clk = 1'b0;
    logic        div_request = 1'b0;
    logic        vhi = 1'b0;
    logic        vlo = 1'b0;
    logic        vmid = 1'b0;

    logic [31:0] prdata, shadow_prdata;
    logic        pready, shadow_pready;
    logic        pslverr, shadow_pslverr;
    logic [4:0]  n, shadow_n;
    logic [3:0]  band_a, shadow_band_a;
    logic [3:0]  band_b, shadow_band_b;
    logic [3:0]  icp, shadow_icp;
    logic        bias_en, shadow_bias_en;
    logic        vco_en, shadow_vco_en;
    logic        pre, shadow_pre;
    logic        pfd_en, shadow_pfd_en;
    logic        div_rst, shadow_div_rst;
    logic        bypass, shadow_bypass;
    logic        vwin_clk, shadow_vwin_clk;
    logic        lock, shadow_lock;
    logic        lol, shadow_lol;
    logic        cal_fail, shadow_cal_fail;

    integer      mismatches = 0;
    logic [30:0] pins;

    wtr_ctrl dut (
        .clk_ref, .rst_n, .paddr, .psel, .penable, .pwrite, .pwdata, .prdata, .pready, .pslverr,
        .div_clk, .vhi, .vlo, .vmid, .n, .band_a, .band_b, .icp, .bias_en, .vco_en, .pre, .pfd_en,
        .div_rst, .bypass, .vwin_clk, .lock, .lol, .cal_fail);

    // div_clk pulse for each toggle of div_request
    always @(div_request) begin
        div_clk = 1'b1;
        div_clk <= #500 1'b0;
    end

    // one read a cycle for the bench
    assign pins = {dut.sequencer.state, n, band_a, band_b, icp, bias_en, vco_en, pre, pfd_en, div_rst,
                   bypass, vwin_clk, lock, lol, cal_fail};

    // The bench flips register copies in the shadow only.
    if (SHADOW) begin : with_shadow
        wtr_ctrl shadow (
            .clk_ref, .rst_n, .paddr, .psel, .penable, .pwrite, .pwdata, .prdata(shadow_prdata),
            .pready(shadow_pready), .pslverr(shadow_pslverr), .div_clk, .vhi, .vlo, .vmid, .n(shadow_n),
            .band_a(shadow_band_a), .band_b(shadow_band_b), .icp(shadow_icp),
            .bias_en(shadow_bias_en), .vco_en(shadow_vco_en), .pre(shadow_pre),
            .pfd_en(shadow_pfd_en), .div_rst(shadow_div_rst), .bypass(shadow_bypass),
            .vwin_clk(shadow_vwin_clk), .lock(shadow_lock), .lol(shadow_lol),
            .cal_fail(shadow_cal_fail));
    end else begin : without_shadow
        assign {shadow_prdata, shadow_pready, shadow_pslverr, shadow_n, shadow_band_a, shadow_band_b,
                shadow_icp, shadow_bias_en, shadow_vco_en, shadow_pre, shadow_pfd_en, shadow_div_rst,
                shadow_bypass, shadow_vwin_clk, shadow_lock, shadow_lol, shadow_cal_fail} =
               {prdata, pready, pslverr, n, band_a, band_b, icp, bias_en, vco_en, pre, pfd_en, div_rst,
                bypass, vwin_clk, lock, lol, cal_fail};
    end

    // compare every output on both clock edges
    always @(clk_ref)
        if ({prdata, pready, pslverr, n, band_a, band_b, icp, bias_en, vco_en, pre, pfd_en,
             div_rst, bypass, vwin_clk, lock, lol, cal_fail} !==
            {shadow_prdata, shadow_pready, shadow_pslverr, shadow_n, shadow_band_a,
             shadow_band_b, shadow_icp, shadow_bias_en, shadow_vco_en, shadow_pre,
             shadow_pfd_en, shadow_div_rst, shadow_bypass, shadow_vwin_clk, shadow_lock,
             shadow_lol, shadow_cal_fail})
            mismatches <= mismatches + 1;

endmodule

// Reset test: unknown outputs after rst_n
`timescale 1ps / 1ps
module wtr_reset_test;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [4:0]  n;
    logic [3:0]  band_a;
    logic [3:0]  band_b;
    logic [3:0]  icp;
    logic        bias_en, vco_en, pre, pfd_en, div_rst, bypass, vwin_clk;
    logic        lock, lol, cal_fail;
    logic [68:0] outputs;
    logic [68:0] unknown = '0;
    integer      count = 0;

    // inputs idle, macro outputs low
    wtr_ctrl dut (
        .clk_ref, .rst_n, .paddr(6'd0), .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .pwdata(32'd0),
        .prdata, .pready, .pslverr, .div_clk(1'b0), .vhi(1'b0), .vlo(1'b0), .n, .band_a, .band_b,
        .icp, .bias_en, .vco_en, .pre, .pfd_en, .div_rst, .bypass, .vwin_clk, .lock, .lol,
        .cal_fail);

    assign outputs = {prdata, pready, pslverr, n, band_a, band_b, icp, bias_en, vco_en, pre, pfd_en,
                      div_rst, bypass, vwin_clk, lock, lol, cal_fail};

    always #2000 clk_ref = !clk_ref;

    initial begin
        // hold reset for four cycles, then release between edges
        #16000 rst_n = 1'b1;
        $display("rst_n released at %0t ps", $time);

        // mark every bit that is X or Z on any of 32 falling edges
        repeat (32) begin
            @(negedge clk_ref);
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        end

        for (int i = 0; i < $bits(outputs); i++) count += unknown[i];
        $display("output bits checked = %0d", $bits(outputs));
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule

// Reset test: unknown outputs and register bits after rst_n
`timescale 1ps / 1ps
module wtr_reset_test;

    logic        clk_ref = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  paddr = '0;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [4:0]  n;
    logic [3:0]  band_a;
    logic [3:0]  band_b;
    logic [3:0]  icp;
    logic        bias_en, vco_en, pre, pfd_en, div_rst, bypass, vwin_clk;
    logic        lock, lol, cal_fail;

    localparam int OUTPUT_BITS = $bits({prdata, pready, pslverr, n, band_a, band_b, icp, bias_en, vco_en,
                                        pre, pfd_en, div_rst, bypass, vwin_clk, lock, lol, cal_fail});
    localparam int READ_BITS = $bits({prdata, pslverr});
    localparam int REGISTERS = 7;
    localparam logic [6*REGISTERS-1:0] ADDRESSES = {6'h18, 6'h14, 6'h10, 6'h0C, 6'h08, 6'h04, 6'h00};

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    logic [READ_BITS-1:0]   read;
    logic                   watching = 1'b0;
    integer                 count = 0;
    integer                 read_unknowns = 0;

    // inputs idle but for the reads, macro outputs low
    wtr_ctrl dut (
        .clk_ref, .rst_n, .paddr, .psel, .penable, .pwrite(1'b0), .pwdata(32'd0), .prdata, .pready,
        .pslverr, .div_clk(1'b0), .vhi(1'b0), .vlo(1'b0), .vmid(1'b0), .n, .band_a, .band_b, .icp, .bias_en, .vco_en,
        .pre, .pfd_en, .div_rst, .bypass, .vwin_clk, .lock, .lol, .cal_fail);

    assign outputs = {prdata, pready, pslverr, n, band_a, band_b, icp, bias_en, vco_en, pre, pfd_en,
                      div_rst, bypass, vwin_clk, lock, lol, cal_fail};

    always #2000 clk_ref = !clk_ref;

    // mark every output bit that is X or Z on a falling edge
    always @(negedge clk_ref)
        if (watching)
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;

    initial begin
        // hold reset for four cycles, then release between edges
        #16000 rst_n = 1'b1;
        watching = 1'b1;
        $display("rst_n released at %0t ps", $time);
        repeat (4) @(negedge clk_ref);

        // read every register over APB, counting unknown bits of prdata and pslverr
        for (int k = 0; k < REGISTERS; k++) begin
            @(negedge clk_ref);
            paddr = ADDRESSES[6*k +: 6];
            psel = 1'b1;
            @(negedge clk_ref);
            penable = 1'b1;
            #1000 read = {prdata, pslverr};
            for (int i = 0; i < READ_BITS; i++)
                if (read[i] !== 1'b0 && read[i] !== 1'b1) read_unknowns++;
            $display("register %02h reads %h, pslverr %b", paddr, prdata, pslverr);
            @(negedge clk_ref);
            psel = 1'b0;
            penable = 1'b0;
        end
        repeat (8) @(negedge clk_ref);

        for (int i = 0; i < OUTPUT_BITS; i++) count += unknown[i];
        $display("output bits checked = %0d on %0d falling edges", OUTPUT_BITS, 4 + 3 * REGISTERS + 8);
        $display("register bits read = %0d", READ_BITS * REGISTERS);
        $display("unknown output bits = %0d, unknown bits read = %0d", count, read_unknowns);
        $display("reset_unknowns = %0d", count + read_unknowns);
        $finish;
    end

endmodule

// Divided clock counter and crossing
module wtr_div_count
    import wtr_pkg::*;
(
    input  logic       clk_ref,
    input  logic [2:0] rst_n,
    input  logic       div_clk,
    output logic [3:0] edges
);

    logic [3:0] gray;
    logic [3:0] gray_next;
    logic [3:0] sampled;
    logic [3:0] synced;
    logic [3:0] binary;
    logic [3:0] previous;

    // Count div_clk in Gray code. Its reset is released while div_rst holds the divider, so div_clk
    // is quiet then.
    assign gray_next = binary_to_gray(gray_to_binary(gray) + 4'd1);
    wtr_tmr #(.WIDTH(4)) gray_reg (.clk(div_clk), .rst_n, .d(gray_next), .q(gray));

    // Sample on the falling edge of clk_ref, because in lock every div_clk edge sits on a rising edge.
    wtr_tmr #(.WIDTH(4), .FALLING(1'b1)) sample_reg (.clk(clk_ref), .rst_n, .d(gray), .q(sampled));
    wtr_tmr #(.WIDTH(4), .FALLING(1'b1)) sync_reg (.clk(clk_ref), .rst_n, .d(sampled), .q(synced));

    // edges per reference cycle
    assign binary = gray_to_binary(synced);
    wtr_tmr #(.WIDTH(4)) previous_reg (.clk(clk_ref), .rst_n, .d(binary), .q(previous));
    assign edges = binary - previous;

endmodule

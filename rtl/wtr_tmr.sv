// Triplicated register
module wtr_tmr #(
    parameter int WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0,
    parameter bit FALLING = 1'b0
) (
    input  logic             clk,
    input  logic [2:0]       rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] copy_a;
    logic [WIDTH-1:0] copy_b;
    logic [WIDTH-1:0] copy_c;

    // Keep each copy, since the three flip-flops share their input and would otherwise be merged.
    if (FALLING) begin : falling
        (* keep *) always_ff @(negedge clk or negedge rst_n[0])
            if (!rst_n[0]) copy_a <= RESET;
            else copy_a <= d;

        (* keep *) always_ff @(negedge clk or negedge rst_n[1])
            if (!rst_n[1]) copy_b <= RESET;
            else copy_b <= d;

        (* keep *) always_ff @(negedge clk or negedge rst_n[2])
            if (!rst_n[2]) copy_c <= RESET;
            else copy_c <= d;
    end else begin : rising
        (* keep *) always_ff @(posedge clk or negedge rst_n[0])
            if (!rst_n[0]) copy_a <= RESET;
            else copy_a <= d;

        (* keep *) always_ff @(posedge clk or negedge rst_n[1])
            if (!rst_n[1]) copy_b <= RESET;
            else copy_b <= d;

        (* keep *) always_ff @(posedge clk or negedge rst_n[2])
            if (!rst_n[2]) copy_c <= RESET;
            else copy_c <= d;
    end

    wtr_voter #(.WIDTH(WIDTH)) voter (.a(copy_a), .b(copy_b), .c(copy_c), .y(q));

endmodule

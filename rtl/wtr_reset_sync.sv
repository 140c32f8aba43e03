// Reset synchroniser
module wtr_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic reset_n
);

    logic [1:0] stages;

    // Keep each synchroniser, since the three share their inputs and would otherwise be merged.
    (* keep *) always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) stages <= 2'b00;
        else stages <= {stages[0], 1'b1};

    assign reset_n = stages[1];

endmodule

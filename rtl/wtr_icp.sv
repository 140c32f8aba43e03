// Pump current table
module wtr_icp (
    input  logic [3:0]   band_a,
    input  logic [3:0]   band_b,
    input  logic         upper,
    output logic [3:0]   icp,
    output logic [127:0] table_bits
);

    `include "wtr_icptab.svh"

    logic [3:0] mean;

    // mean of the twin codes, rounded up
    assign mean = 4'((5'(band_a) + 5'(band_b) + 5'd1) >> 1);
    assign icp = upper ? ICPTAB_UPPER[mean] : ICPTAB[mean];

    for (genvar code = 0; code < 16; code++) begin : entries
        assign table_bits[4*code +: 4] = ICPTAB[code];
        assign table_bits[64 + 4*code +: 4] = ICPTAB_UPPER[code];
    end

endmodule

// Pump-current table

// icp code for each band code, so that Icp Kvco stays at its value for band 2 with code 3
// (25 uA), the band that gives 4.0 GHz at tt. Kvco of each band is its mean gain over the
// control window (0.35 to 0.65 vdd, both controls together) from the osc bench at tt and 25 C
// (benches/osc.py --mid --temp 25). Each code is the one whose 6.25 uA x (1 + code) puts
// Icp Kvco nearest that value; every band lands within x0.90 to x1.10 of it.
localparam logic [3:0] ICPTAB [0:15] = '{
  4'd2, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4, 4'd4, 4'd5,
  4'd5, 4'd6, 4'd6, 4'd6, 4'd7, 4'd7, 4'd7, 4'd8
};

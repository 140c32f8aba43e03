// Pump-current table

// icp code for each band code, one column for each half of the control window. The ring's gain
// falls about three times from the bottom of the window to the top, and more from -40 to 125 C,
// and drift leaves the loop anywhere in the window, so the pump follows the control's half:
// ICPTAB below the mid comparator's level (0.545 vdd), ICPTAB_UPPER above it. The codes are the
// best for each band and column over every band pair, control and temperature that holds lock
// inside the window at tt, ss and ff, written by `python3 benches/icptab_fit.py --hold 0:lower:5
// --hold 1:lower:4 --hold 2:lower:4` on the model bench's parameter files at those corners (the
// least score is 1.004). The held codes are above the fit's 3 where a band step or a gained edge
// must be pulled back fast. Band 2's lower column holds code 4, where N = 16 locks at tt: with
// code 3 the lock detector counts a slip when a divider edge is gained and lost (logic case "one
// extra and one missing div_clk edge"). Bands 0 and 1 hold codes 5 and 4, where the slow corner's
// N = 16 steps from band 1 to band 0 as it warms: with code 3 the step lands low in band 0 and
// the temperature ramp counted three slips at ss. No window point of band 0 lies in the upper
// column, which takes band 1's code.
localparam logic [3:0] ICPTAB [0:15] = '{
  4'd5, 4'd4, 4'd4, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3,
  4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3
};
localparam logic [3:0] ICPTAB_UPPER [0:15] = '{
  4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd6,
  4'd6, 4'd5, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6
};

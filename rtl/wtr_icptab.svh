// Pump-current table

// icp code for each band code, one column for each half of the control window. The ring's gain
// falls about three times from the bottom of the window to the top, and more from -40 to 125 C,
// and drift leaves the loop anywhere in the window, so the pump follows the control's half:
// ICPTAB below the mid comparator's level (0.545 vdd), ICPTAB_UPPER above it. The codes are the
// best for each band and column over every band pair, control and temperature that holds lock
// inside the window at tt, ss and ff, from the model bench's parameter files at those corners
// (model/linear.py window_sweep); bands 0 and 1 serve only the slow corner's upper N.
localparam logic [3:0] ICPTAB [0:15] = '{
  4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3,
  4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3
};
localparam logic [3:0] ICPTAB_UPPER [0:15] = '{
  4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd5, 4'd6,
  4'd6, 4'd5, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6, 4'd6
};

// Pump-current table

// icp code for each band code. A band serves N = f / 250 MHz, and its gain Kvco grows with f,
// so Icp Kvco / N changes little from band to band. What moves the loop is where in the
// control window a target lands: the slow corner's coarse bands put N = 13 and 15 high in the
// window, where Kvco is half its value at the low end. Each code below keeps the model's
// closed-loop bandwidth nearest 10 MHz (the middle of 5 to 20 MHz on a log scale) at the N
// that the band serves at tt, ss and ff, from the model bench's oscillator tables at those
// corners; bands 0 and 1 serve only the slow corner's upper N. With it the model gives 9.4 to
// 15.2 MHz at tt, 6.5 to 13.4 MHz at ss and 10.8 to 15.2 MHz at ff, phase margin 60 deg or more.
localparam logic [3:0] ICPTAB [0:15] = '{
  4'd5, 4'd5, 4'd4, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3,
  4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3
};

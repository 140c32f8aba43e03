// Control logic constants
package wtr_pkg;

    // sequencer states
    localparam logic [3:0] STATE_RESET    = 4'd0;
    localparam logic [3:0] STATE_BIAS     = 4'd1;
    localparam logic [3:0] STATE_SEARCH   = 4'd2;
    localparam logic [3:0] STATE_CLOSE    = 4'd3;
    localparam logic [3:0] STATE_ACQUIRE  = 4'd4;
    localparam logic [3:0] STATE_LOCKED   = 4'd5;
    localparam logic [3:0] STATE_CAL_FAIL = 4'd6;
    localparam logic [3:0] STATE_RESTART  = 4'd7;
    localparam logic [3:0] STATE_BYPASS   = 4'd8;

    // modes
    localparam logic [1:0] MODE_NORMAL    = 2'd0;
    localparam logic [1:0] MODE_BAND_HOLD = 2'd1;
    localparam logic [1:0] MODE_BYPASS    = 2'd2;
    localparam logic [1:0] MODE_INVALID   = 2'd3;

    // calibration failure ends
    localparam logic [1:0] END_NONE = 2'd0;
    localparam logic [1:0] END_FAST = 2'd1;
    localparam logic [1:0] END_SLOW = 2'd2;

    // sequencer timing, in reference cycles
    localparam int BIAS_CYCLES     = 125;
    localparam int SETTLE_CYCLES   = 8;
    localparam int COUNT_CYCLES    = 64;
    localparam int CLOSE_CYCLES    = 4;
    localparam int ACQUIRE_CYCLES  = 500;
    localparam int RESTART_CYCLES  = 16;
    localparam int HANDOVER_CYCLES = 8;

    // band search
    localparam int TARGET_COUNT = COUNT_CYCLES;
    localparam int SEARCH_STEPS = 5;
    localparam logic [3:0] FIRST_TRIAL = 4'd8;

    // Reach of an end code from the preset, in counts of 64, beyond which the search fails at
    // once. The model bench's tables give up to 12 counts from the preset down to vlo (code 15 at
    // ff -40 C and tt -40 C) and up to 9 up to vhi (code 0 at ss -40 C); one figure of 8, from the
    // tt bands alone, failed a reachable N = 10 at ff -40 C. A target between the reach and these
    // limits ends in CAL_FAIL through the acquisition time-outs.
    localparam int REACH_FAST_COUNTS = 10;
    localparam int REACH_SLOW_COUNTS = 13;

    // lock detector
    localparam int WINDOW_CYCLES  = 32;
    localparam int LOCK_WINDOWS   = 4;
    localparam int MISSING_CYCLES = 16;
    localparam int SLIP_WINDOWS   = 16;
    localparam int PROVEN_CYCLES  = 1024;

    // drift tracking
    localparam int VWIN_PERIOD     = 16;
    localparam int VWIN_SAMPLE     = 8;
    localparam int OUTSIDE_SAMPLES = 4;
    localparam int COLUMN_SAMPLES  = 4;
    localparam int FOLLOW_WINDOWS  = 2;
    localparam int HOLDOFF_CYCLES  = 250;
    localparam int REVERSE_CYCLES  = 5000;

    // Gray code
    function automatic logic [3:0] gray_to_binary(input logic [3:0] code);
        gray_to_binary[3] = code[3];
        for (int i = 2; i >= 0; i--) gray_to_binary[i] = gray_to_binary[i+1] ^ code[i];
    endfunction

    function automatic logic [3:0] binary_to_gray(input logic [3:0] value);
        binary_to_gray = value ^ (value >> 1);
    endfunction

endpackage

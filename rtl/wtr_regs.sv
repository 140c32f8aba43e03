// APB registers
module wtr_regs
    import wtr_pkg::*;
(
    input  logic        clk_ref,
    input  logic [2:0]  rst_n,

    input  logic [5:0]  paddr,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lost,
    input  logic        slip,
    input  logic [1:0]  cal_end,
    input  logic [3:0]  band_a,
    input  logic [3:0]  band_b,
    input  logic [3:0]  band_a_next,
    input  logic [3:0]  band_b_next,
    input  logic [3:0]  icp,
    input  logic        window_high,
    input  logic        window_low,
    input  logic        at_end,
    input  logic        upper,
    input  logic [127:0] table_bits,
    input  logic [11:0] last_count,
    input  logic signed [4:0] error,

    output logic        enable,
    output logic [1:0]  mode,
    output logic [4:0]  ndiv,
    output logic [3:0]  hold_a,
    output logic [3:0]  hold_b,
    output logic        restart,
    output logic        ndiv_written,
    output logic        band_written,
    output logic        lol
);

    localparam logic [5:0] ADDR_CTRL    = 6'h00;
    localparam logic [5:0] ADDR_NDIV    = 6'h04;
    localparam logic [5:0] ADDR_STATUS  = 6'h08;
    localparam logic [5:0] ADDR_BAND    = 6'h0C;
    localparam logic [5:0] ADDR_ICPTAB0 = 6'h10;
    localparam logic [5:0] ADDR_ICPTAB1 = 6'h14;
    localparam logic [5:0] ADDR_COUNT   = 6'h18;
    localparam logic [5:0] ADDR_ICPTAB2 = 6'h1C;
    localparam logic [5:0] ADDR_ICPTAB3 = 6'h20;

    logic [2:0] control;
    logic [3:0] slips;
    logic [2:0] control_next;
    logic [4:0] ndiv_next;
    logic [7:0] hold_next;
    logic       lol_next;
    logic [3:0] slips_next;
    logic       access;
    logic       control_ok;
    logic       ndiv_ok;
    logic       band_ok;
    logic       write_ok;
    logic       read_ok;
    logic [31:0] status;
    logic [31:0] table_low;
    logic [31:0] table_high;
    logic [31:0] read_data;
    logic       clear;
    logic [4:0] code_gap;
    logic       write_control;
    logic       write_band;
    logic       hold_codes;

    wtr_tmr #(.WIDTH(3)) control_reg (.clk(clk_ref), .rst_n, .d(control_next), .q(control));
    wtr_tmr #(.WIDTH(5), .RESET(5'd16)) ndiv_reg (.clk(clk_ref), .rst_n, .d(ndiv_next), .q(ndiv));
    wtr_tmr #(.WIDTH(8), .RESET({FIRST_TRIAL, FIRST_TRIAL})) hold_reg (
        .clk(clk_ref), .rst_n, .d(hold_next), .q({hold_b, hold_a}));
    wtr_tmr #(.WIDTH(1)) lol_reg (.clk(clk_ref), .rst_n, .d(lol_next), .q(lol));
    wtr_tmr #(.WIDTH(4)) slips_reg (.clk(clk_ref), .rst_n, .d(slips_next), .q(slips));

    assign enable = control[0];
    assign mode = control[2:1];
    assign pready = 1'b1;
    assign access = psel && penable;

    // write checks
    assign control_ok = pwdata[31:5] == '0 && pwdata[2:1] != MODE_INVALID;
    assign ndiv_ok = pwdata >= 32'd10 && pwdata <= 32'd16;
    assign code_gap = pwdata[3:0] > pwdata[7:4] ? pwdata[3:0] - pwdata[7:4] : pwdata[7:4] - pwdata[3:0];
    assign band_ok = pwdata[31:8] == '0 && code_gap <= 5'd1;

    always_comb begin
        case (paddr)
            ADDR_CTRL: write_ok = control_ok;
            ADDR_NDIV: write_ok = ndiv_ok;
            ADDR_BAND: write_ok = band_ok;
            default:   write_ok = 1'b0;
        endcase
    end

    // reads
    assign status = {3'd0, upper, at_end, window_low, window_high, icp, band_b, band_a, slips, cal_end,
                     state == STATE_CAL_FAIL, lol, lock, state};
    assign table_low = table_bits[31:0];
    assign table_high = table_bits[63:32];

    always_comb begin
        read_ok = 1'b1;
        case (paddr)
            ADDR_CTRL:    read_data = {29'd0, control};
            ADDR_NDIV:    read_data = {27'd0, ndiv};
            ADDR_STATUS:  read_data = status;
            ADDR_BAND:    read_data = {24'd0, hold_b, hold_a};
            ADDR_ICPTAB0: read_data = table_low;
            ADDR_ICPTAB1: read_data = table_high;
            ADDR_COUNT:   read_data = {15'd0, error, last_count};
            ADDR_ICPTAB2: read_data = table_bits[95:64];
            ADDR_ICPTAB3: read_data = table_bits[127:96];
            default: begin
                read_data = '0;
                read_ok = 1'b0;
            end
        endcase
    end

    assign prdata = psel ? read_data : '0;
    assign pslverr = access && (pwrite ? !write_ok : !read_ok);

    // register updates
    assign write_control = access && pwrite && write_ok && paddr == ADDR_CTRL;
    assign write_band = access && pwrite && write_ok && paddr == ADDR_BAND;
    assign band_written = write_band;
    assign ndiv_written = access && pwrite && write_ok && paddr == ADDR_NDIV;
    assign restart = write_control && pwdata[3];
    assign clear = write_control && pwdata[4];

    assign control_next = write_control ? pwdata[2:0] : control;
    assign ndiv_next = ndiv_written ? pwdata[4:0] : ndiv;
    // Entering band-hold with the loop closed keeps the present codes; from reset or a search,
    // band-hold takes BAND as the host wrote it.
    assign hold_codes = write_control && pwdata[2:1] == MODE_BAND_HOLD && mode != MODE_BAND_HOLD
                        && (state == STATE_ACQUIRE || state == STATE_LOCKED);

    assign hold_next = write_band ? pwdata[7:0]
                     : hold_codes ? {band_b_next, band_a_next}
                     : {hold_b, hold_a};

    // sticky loss of lock and slip count
    always_comb begin
        lol_next = lol;
        slips_next = slips;
        if (clear) begin
            lol_next = 1'b0;
            slips_next = 4'd0;
        end
        if (lost) lol_next = 1'b1;
        if (slip && slips != 4'd15) slips_next = slips_next + 4'd1;
    end

endmodule

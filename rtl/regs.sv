// Control and status registers
module regs (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [3:0]        addr,
    input  logic [31:0]       wdata,
    input  logic              we,
    output logic [31:0]       rdata,

    input  logic              mode_apply,
    input  logic [3:0]        state,
    input  logic [3:0]        fault_step,
    input  logic [1:0]        fault_reason,
    input  logic [2:0]        fault_dac,
    input  logic [4:0]        cal_flags,
    input  logic [4:0]        cal_clipped,
    input  logic [7:0]        rdac_code,
    input  logic [7:0]        trim_d0,
    input  logic [7:0]        trim_d1,
    input  logic [7:0]        trim_e0,
    input  logic [7:0]        trim_e1,
    input  logic signed [6:0] tap,
    input  logic [6:0]        dlev,
    input  logic              prbs_seeded,
    input  logic [15:0]       prbs_errors,

    output logic              run,
    output logic              mode_change,
    output logic signed [6:0] tap_start,
    output logic [6:0]        dlev_start,
    output logic [3:0]        ctle,
    output logic [1:0]        sgain,
    output logic [1:0]        load,
    output logic [1:0]        divide,
    output logic [6:0]        tap_pins,
    output logic [7:0]        thr_d0,
    output logic [7:0]        thr_d1,
    output logic [7:0]        thr_e0,
    output logic [7:0]        thr_e1
);

    // Register map
    localparam logic [3:0] CTRL       = 4'd0;
    localparam logic [3:0] MODE_SHORT = 4'd1;
    localparam logic [3:0] MODE_LONG  = 4'd2;
    localparam logic [3:0] STATUS     = 4'd3;
    localparam logic [3:0] CODES      = 4'd4;
    localparam logic [3:0] TRIMS      = 4'd5;
    localparam logic [3:0] PRBS       = 4'd6;
    localparam logic [3:0] THRESHOLDS = 4'd7;

    // State codes of seq, where ADAPT, RECENTRE, READAPT, CHECK and READY run in order
    localparam logic [3:0] SETTLE = 4'd1;
    localparam logic [3:0] ADAPT  = 4'd5;
    localparam logic [3:0] READY  = 4'd9;
    localparam logic [3:0] FAULT  = 4'd10;

    // Codes of each mode after reset, those that the gain rule chooses at typical.
    // Gain, load and divide 0 are the lowest, and each divide step takes more of the
    // input current past the TIA (M1 keeps about 0.68, 0.35 and 0.30 at codes 1 to 3).
    localparam logic [1:0] SHORT_GAIN   = 2'd2;
    localparam logic [1:0] LONG_GAIN    = 2'd2;
    localparam logic [1:0] SHORT_LOAD   = 2'd2;
    localparam logic [1:0] LONG_LOAD    = 2'd2;
    localparam logic [1:0] SHORT_DIVIDE = 2'd2;
    localparam logic [1:0] LONG_DIVIDE  = 2'd1;

    // Mode fields on the bus: CTLE code [3:0], starting tap [14:8] in sign and magnitude,
    // starting dlev [22:16], summer gain [25:24], front-end load [27:26], TIA divider [29:28].
    // They are kept packed as {divide, load, gain, dlev, tap, ctle}.
    logic [1:0]  control;
    logic        long_fibre;
    logic [23:0] mode_short;
    logic [23:0] mode_long;
    logic [23:0] mode;
    logic [23:0] mode_written;
    logic        changes_mode;
    logic [5:0]  tap_magnitude;
    logic [5:0]  tap_magnitude_out;
    logic        saturated;
    logic        threshold_saturated;

    assign run = control[0];
    assign long_fibre = control[1];
    assign mode = long_fibre ? mode_long : mode_short;

    // Convert the starting tap from sign and magnitude
    assign tap_magnitude = mode[9:4];
    assign tap_start = mode[10] ? -$signed({1'b0, tap_magnitude}) : $signed({1'b0, tap_magnitude});
    assign dlev_start = mode[17:11];

    // Drive the tap pins in sign and magnitude, the sign set for a negative tap
    assign tap_magnitude_out = tap < 0 ? 6'(-tap) : 6'(tap);
    assign tap_pins = {tap < 0, tap_magnitude_out};

    // Convert loop codes for the slicers, error slicers offset by dlev
    function automatic logic signed [9:0] threshold_sum(input logic [7:0] code, input logic [6:0] level);
        return $signed({2'b00, code}) - 10'sd128 + $signed({3'b000, level});
    endfunction

    function automatic logic [7:0] threshold(input logic [7:0] code, input logic [6:0] level);
        logic signed [9:0] sum;
        sum = threshold_sum(code, level);
        if (sum > 10'sd127)
            return 8'h7f;
        else if (sum < -10'sd128)
            return 8'h80;
        else
            return sum[7:0];
    endfunction

    function automatic logic beyond_range(input logic [7:0] code, input logic [6:0] level);
        logic signed [9:0] sum;
        sum = threshold_sum(code, level);
        return sum > 10'sd127 || sum < -10'sd128;
    endfunction

    assign thr_d0 = threshold(trim_d0, 7'd0);
    assign thr_d1 = threshold(trim_d1, 7'd0);
    assign thr_e0 = threshold(trim_e0, dlev);
    assign thr_e1 = threshold(trim_e1, dlev);

    // Flag an error threshold held at a rail, from ADAPT to READY
    // The flag is kept until the next bring-up reaches SETTLE, so a saturation
    // that adaptation later leaves is still seen at READY or after run is cleared.
    assign saturated = beyond_range(trim_e0, dlev) || beyond_range(trim_e1, dlev);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            threshold_saturated <= 1'b0;
        else if (state == SETTLE)
            threshold_saturated <= 1'b0;
        else if (saturated && state >= ADAPT && state <= READY)
            threshold_saturated <= 1'b1;
    end

    // Find writes that change the selected channel mode while run stays set
    assign mode_written = {wdata[29:24], wdata[22:16], wdata[14:8], wdata[3:0]};

    always_comb begin
        changes_mode = 1'b0;
        if (we && run) begin
            case (addr)
                CTRL:       changes_mode = wdata[0] && wdata[1] != long_fibre;
                MODE_SHORT: changes_mode = !long_fibre && mode_written != mode_short;
                MODE_LONG:  changes_mode = long_fibre && mode_written != mode_long;
                default: ;
            endcase
        end
    end

    // Write port, and the codes that MODE applies
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control     <= 2'b10;
            mode_short  <= {SHORT_DIVIDE, SHORT_LOAD, SHORT_GAIN, 7'd47, 7'd6, 4'd0};
            mode_long   <= {LONG_DIVIDE, LONG_LOAD, LONG_GAIN, 7'd32, 7'd11, 4'd5};
            ctle        <= 4'd0;
            sgain       <= 2'd0;
            load        <= 2'd0;
            divide      <= 2'd0;
            mode_change <= 1'b0;
        end else begin
            mode_change <= changes_mode;
            if (we) begin
                case (addr)
                    CTRL:       control    <= wdata[1:0];
                    MODE_SHORT: mode_short <= mode_written;
                    MODE_LONG:  mode_long  <= mode_written;
                    default: ;
                endcase
            end
            if (mode_apply) begin
                ctle   <= mode[3:0];
                sgain  <= mode[19:18];
                load   <= mode[21:20];
                divide <= mode[23:22];
            end
        end
    end

    // Place a mode's fields on the bus
    function automatic logic [31:0] mode_fields(input logic [23:0] fields);
        return {2'd0, fields[23:18], 1'b0, fields[17:11], 1'b0, fields[10:4], 4'd0, fields[3:0]};
    endfunction

    // Read port, one cycle after the address
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= 32'd0;
        end else begin
            case (addr)
                CTRL:       rdata <= {30'd0, control};
                MODE_SHORT: rdata <= mode_fields(mode_short);
                MODE_LONG:  rdata <= mode_fields(mode_long);
                STATUS:     rdata <= {5'd0, threshold_saturated, cal_clipped, cal_flags, 1'b0, fault_dac,
                                      fault_reason, fault_step, state == FAULT, state == READY, state};
                CODES:      rdata <= {divide, dlev, tap_pins, load, sgain, ctle, rdac_code};
                TRIMS:      rdata <= {trim_e1, trim_e0, trim_d1, trim_d0};
                PRBS:       rdata <= {15'd0, prbs_seeded, prbs_errors};
                THRESHOLDS: rdata <= {thr_e1, thr_d1, thr_e0, thr_d0};
                default:    rdata <= 32'd0;
            endcase
        end
    end

endmodule

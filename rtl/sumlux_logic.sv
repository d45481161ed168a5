// Sumlux receive logic
module sumlux_logic (
    input  logic        ck200,
    input  logic        ck100,
    input  logic        rst_n,
    input  logic [7:0]  dq,
    input  logic [7:0]  eq,

    input  logic [3:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_we,
    output logic [31:0] reg_rdata,

    output logic [7:0]  rdac,
    output logic [3:0]  ctle,
    output logic [1:0]  sgain,
    output logic [1:0]  load,
    output logic [1:0]  divide,
    output logic [6:0]  tap,
    output logic        zero,
    output logic [7:0]  thr_d0,
    output logic [7:0]  thr_e0,
    output logic [7:0]  thr_d1,
    output logic [7:0]  thr_e1,
    output logic [6:0]  status
);

    logic              rst_logic_n;
    logic              rst_capture_n;

    logic [15:0]       data;
    logic [15:0]       error;

    logic              run;
    logic              mode_change;
    logic signed [6:0] tap_start;
    logic [6:0]        dlev_start;

    logic [3:0]        state;
    logic              mode_apply;
    logic              cal_start;
    logic              cal_abort;
    logic [2:0]        cal_select;
    logic              lms_clear;
    logic              lms_load;
    logic              lms_restart;
    logic              lms_adapt;
    logic              lms_coarse;
    logic              prbs_restart;
    logic              prbs_enable;
    logic [3:0]        fault_step;
    logic [1:0]        fault_reason;
    logic [2:0]        fault_dac;

    logic              cal_done;
    logic [7:0]        trim_d0;
    logic [7:0]        trim_d1;
    logic [7:0]        trim_e0;
    logic [7:0]        trim_e1;
    logic [4:0]        cal_flags;
    logic [4:0]        cal_clipped;

    logic signed [6:0] tap_code;
    logic [6:0]        dlev;
    logic [15:0]       lms_ones;

    logic              prbs_seeded;
    logic [15:0]       prbs_errors;
    logic [15:0]       prbs_words;

    // Synchronise the reset release to each clock edge in use
    reset_sync #(.FALLING(1'b0)) logic_reset (
        .clk        (ck100),
        .rst_n      (rst_n),
        .rst_sync_n (rst_logic_n)
    );

    reset_sync #(.FALLING(1'b1)) capture_reset (
        .clk        (ck200),
        .rst_n      (rst_n),
        .rst_sync_n (rst_capture_n)
    );

    // Words from the deserialisers
    word_align align (
        .ck200         (ck200),
        .ck100         (ck100),
        .rst_capture_n (rst_capture_n),
        .rst_n         (rst_logic_n),
        .dq            (dq),
        .eq            (eq),
        .data          (data),
        .error         (error)
    );

    // Bring-up
    seq sequencer (
        .clk          (ck100),
        .rst_n        (rst_logic_n),
        .run          (run),
        .mode_change  (mode_change),
        .cal_done     (cal_done),
        .cal_flags    (cal_flags),
        .lms_ones     (lms_ones),
        .prbs_seeded  (prbs_seeded),
        .prbs_errors  (prbs_errors),
        .prbs_words   (prbs_words),
        .state        (state),
        .zero         (zero),
        .mode_apply   (mode_apply),
        .cal_start    (cal_start),
        .cal_abort    (cal_abort),
        .cal_select   (cal_select),
        .lms_clear    (lms_clear),
        .lms_load     (lms_load),
        .lms_restart  (lms_restart),
        .lms_adapt    (lms_adapt),
        .lms_coarse   (lms_coarse),
        .prbs_restart (prbs_restart),
        .prbs_enable  (prbs_enable),
        .fault_step   (fault_step),
        .fault_reason (fault_reason),
        .fault_dac    (fault_dac)
    );

    // Offset loop for rdac and the four slicer trims
    offset_cal calibration (
        .clk       (ck100),
        .rst_n     (rst_logic_n),
        .start     (cal_start),
        .abort     (cal_abort),
        .select    (cal_select),
        .data      (data),
        .error     (error),
        .done      (cal_done),
        .rdac_code (rdac),
        .trim_d0   (trim_d0),
        .trim_d1   (trim_d1),
        .trim_e0   (trim_e0),
        .trim_e1   (trim_e1),
        .flags     (cal_flags),
        .clipped   (cal_clipped)
    );

    // DFE adaptation
    dfe_lms adaptation (
        .clk        (ck100),
        .rst_n      (rst_logic_n),
        .clear      (lms_clear),
        .load       (lms_load),
        .restart    (lms_restart),
        .adapt      (lms_adapt),
        .coarse     (lms_coarse),
        .tap_start  (tap_start),
        .dlev_start (dlev_start),
        .data       (data),
        .error      (error),
        .tap        (tap_code),
        .dlev       (dlev),
        .ones_seen  (lms_ones)
    );

    // Link check
    prbs7_check link_check (
        .clk     (ck100),
        .rst_n   (rst_logic_n),
        .restart (prbs_restart),
        .enable  (prbs_enable),
        .data    (data),
        .seeded  (prbs_seeded),
        .errors  (prbs_errors),
        .words   (prbs_words)
    );

    // Registers and code conversion
    regs registers (
        .clk          (ck100),
        .rst_n        (rst_logic_n),
        .addr         (reg_addr),
        .wdata        (reg_wdata),
        .we           (reg_we),
        .rdata        (reg_rdata),
        .mode_apply   (mode_apply),
        .state        (state),
        .fault_step   (fault_step),
        .fault_reason (fault_reason),
        .fault_dac    (fault_dac),
        .cal_flags    (cal_flags),
        .cal_clipped  (cal_clipped),
        .rdac_code    (rdac),
        .trim_d0      (trim_d0),
        .trim_d1      (trim_d1),
        .trim_e0      (trim_e0),
        .trim_e1      (trim_e1),
        .tap          (tap_code),
        .dlev         (dlev),
        .prbs_seeded  (prbs_seeded),
        .prbs_errors  (prbs_errors),
        .run          (run),
        .mode_change  (mode_change),
        .tap_start    (tap_start),
        .dlev_start   (dlev_start),
        .ctle         (ctle),
        .sgain        (sgain),
        .load         (load),
        .divide       (divide),
        .tap_pins     (tap),
        .thr_d0       (thr_d0),
        .thr_d1       (thr_d1),
        .thr_e0       (thr_e0),
        .thr_e1       (thr_e1)
    );

    assign status = {|cal_flags, state == 4'd10, state == 4'd9, state};

endmodule

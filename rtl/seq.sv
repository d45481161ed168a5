// Bring-up sequencer
module seq #(
    parameter int SETTLE_CYCLES      = 64,
    parameter int CAL_SLICER_LIMIT   = 12000,
    parameter int CAL_REPLICA_LIMIT  = 6000,
    parameter int ADAPT_CYCLES       = 4096,
    parameter int ADAPT_LIMIT        = 8192,
    parameter int ADAPT_MIN_ONES     = 4096,
    parameter int RECENTRE_LIMIT     = 6000,
    parameter int READAPT_CYCLES     = 2048,
    parameter int READAPT_LIMIT      = 4096,
    parameter int READAPT_MIN_ONES   = 2048,
    parameter int CHECK_WORDS        = 1024,
    parameter int CHECK_LIMIT        = 1100
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        mode_change,
    input  logic        cal_done,
    input  logic [4:0]  cal_flags,
    input  logic [15:0] lms_ones,
    input  logic        prbs_seeded,
    input  logic [15:0] prbs_errors,
    input  logic [15:0] prbs_words,
    output logic [3:0]  state,
    output logic        zero,
    output logic        mode_apply,
    output logic        cal_start,
    output logic        cal_abort,
    output logic [2:0]  cal_select,
    output logic        lms_clear,
    output logic        lms_load,
    output logic        lms_restart,
    output logic        lms_adapt,
    output logic        lms_coarse,
    output logic        prbs_restart,
    output logic        prbs_enable,
    output logic [3:0]  fault_step,
    output logic [1:0]  fault_reason,
    output logic [2:0]  fault_dac
);

    // States
    localparam logic [3:0] RESET       = 4'd0;
    localparam logic [3:0] SETTLE      = 4'd1;
    localparam logic [3:0] MODE        = 4'd2;
    localparam logic [3:0] CAL_SLICER  = 4'd3;
    localparam logic [3:0] CAL_REPLICA = 4'd4;
    localparam logic [3:0] ADAPT       = 4'd5;
    localparam logic [3:0] RECENTRE    = 4'd6;
    localparam logic [3:0] READAPT     = 4'd7;
    localparam logic [3:0] CHECK       = 4'd8;
    localparam logic [3:0] READY       = 4'd9;
    localparam logic [3:0] FAULT       = 4'd10;

    // Fault reasons
    localparam logic [1:0] NONE    = 2'd0;
    localparam logic [1:0] TIMEOUT = 2'd1;
    localparam logic [1:0] RANGE   = 2'd2;
    localparam logic [1:0] ERRORS  = 2'd3;

    // DAC order, slicers first and rdac last
    localparam logic [2:0] SEL_RDAC = 3'd0;
    localparam logic [2:0] SEL_D0   = 3'd1;
    localparam logic [2:0] SEL_E1   = 3'd4;

    logic [13:0] cycles;
    logic [13:0] limit;
    logic        waiting;
    logic        timed_out;

    // Time-out of each step
    always_comb begin
        case (state)
            SETTLE:      limit = 14'(2 * SETTLE_CYCLES);
            MODE:        limit = 14'd16;
            CAL_SLICER:  limit = 14'(CAL_SLICER_LIMIT);
            CAL_REPLICA: limit = 14'(CAL_REPLICA_LIMIT);
            ADAPT:       limit = 14'(ADAPT_LIMIT);
            RECENTRE:    limit = 14'(RECENTRE_LIMIT);
            READAPT:     limit = 14'(READAPT_LIMIT);
            CHECK:       limit = 14'(CHECK_LIMIT);
            default:     limit = 14'h3fff;
        endcase
        timed_out = (cycles >= limit) && state != RESET && state != READY && state != FAULT;
    end

    assign zero = (state == CAL_SLICER);
    assign cal_abort = (state == RESET) || (state == SETTLE);
    assign lms_adapt = (state == ADAPT) || (state == READAPT);
    assign lms_coarse = (state == ADAPT) && cycles < 14'(ADAPT_CYCLES / 2);
    assign prbs_enable = (state == CHECK) && !waiting;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            cycles       <= 14'd0;
            waiting      <= 1'b0;
            mode_apply   <= 1'b0;
            cal_start    <= 1'b0;
            cal_select   <= SEL_D0;
            lms_clear    <= 1'b1;
            lms_load     <= 1'b0;
            lms_restart  <= 1'b0;
            prbs_restart <= 1'b1;
            fault_step   <= RESET;
            fault_reason <= NONE;
            fault_dac    <= 3'd0;
        end else begin
            mode_apply   <= 1'b0;
            cal_start    <= 1'b0;
            lms_load     <= 1'b0;
            lms_restart  <= 1'b0;
            prbs_restart <= 1'b0;
            cycles       <= (cycles == 14'h3fff) ? cycles : cycles + 14'd1;

            if (!run) begin
                state        <= RESET;
                cycles       <= 14'd0;
                lms_clear    <= 1'b1;
                prbs_restart <= 1'b1;
            end else if (mode_change) begin
                // Bring the link up again on the new mode from any state. The
                // trims and rdac keep their codes until the loop replaces them.
                state        <= SETTLE;
                cycles       <= 14'd0;
                waiting      <= 1'b0;
                cal_select   <= SEL_D0;
                lms_clear    <= 1'b1;
                prbs_restart <= 1'b1;
                fault_step   <= RESET;
                fault_reason <= NONE;
                fault_dac    <= 3'd0;
            end else if (timed_out) begin
                state        <= FAULT;
                fault_step   <= state;
                fault_reason <= TIMEOUT;
                fault_dac    <= cal_select;
            end else begin
                case (state)
                    RESET: begin
                        state        <= SETTLE;
                        cycles       <= 14'd0;
                        fault_step   <= RESET;
                        fault_reason <= NONE;
                        fault_dac    <= 3'd0;
                    end

                    SETTLE: begin
                        if (cycles == 14'(SETTLE_CYCLES - 1)) begin
                            state      <= MODE;
                            cycles     <= 14'd0;
                            mode_apply <= 1'b1;
                        end
                    end

                    MODE: begin
                        state      <= CAL_SLICER;
                        cycles     <= 14'd0;
                        cal_select <= SEL_D0;
                        cal_start  <= 1'b1;
                    end

                    // Trim d0, d1, e0 and e1 in turn with the summer input shorted
                    CAL_SLICER: begin
                        if (cal_done) begin
                            if (cal_flags[cal_select]) begin
                                state        <= FAULT;
                                fault_step   <= CAL_SLICER;
                                fault_reason <= RANGE;
                                fault_dac    <= cal_select;
                            end else if (cal_select == SEL_E1) begin
                                state      <= CAL_REPLICA;
                                cycles     <= 14'd0;
                                cal_select <= SEL_RDAC;
                                cal_start  <= 1'b1;
                            end else begin
                                cal_select <= cal_select + 3'd1;
                                cal_start  <= 1'b1;
                            end
                        end
                    end

                    // Centre rdac on live data, tap and dlev still at zero
                    CAL_REPLICA: begin
                        if (cal_done) begin
                            if (cal_flags[SEL_RDAC]) begin
                                state        <= FAULT;
                                fault_step   <= CAL_REPLICA;
                                fault_reason <= RANGE;
                                fault_dac    <= SEL_RDAC;
                            end else begin
                                state     <= ADAPT;
                                cycles    <= 14'd0;
                                lms_clear <= 1'b0;
                                lms_load  <= 1'b1;
                            end
                        end
                    end

                    // Adapt for a fixed time, which must include enough ones
                    ADAPT: begin
                        if (cycles >= 14'(ADAPT_CYCLES) && lms_ones >= 16'(ADAPT_MIN_ONES)) begin
                            state      <= RECENTRE;
                            cycles     <= 14'd0;
                            cal_select <= SEL_RDAC;
                            cal_start  <= 1'b1;
                        end
                    end

                    // Centre rdac again with the adapted tap live and dlev held.
                    // The first pass sees the whole first post-cursor, and any
                    // unevenness of the ISI left over moves its midpoint.
                    RECENTRE: begin
                        if (cal_done) begin
                            if (cal_flags[SEL_RDAC]) begin
                                state        <= FAULT;
                                fault_step   <= RECENTRE;
                                fault_reason <= RANGE;
                                fault_dac    <= SEL_RDAC;
                            end else begin
                                state       <= READAPT;
                                cycles      <= 14'd0;
                                lms_restart <= 1'b1;
                            end
                        end
                    end

                    // Let the tap and dlev follow the new rdac code in fine steps
                    READAPT: begin
                        if (cycles >= 14'(READAPT_CYCLES) && lms_ones >= 16'(READAPT_MIN_ONES)) begin
                            state        <= CHECK;
                            cycles       <= 14'd0;
                            waiting      <= 1'b1;
                            prbs_restart <= 1'b1;
                        end
                    end

                    // Count PRBS errors over a fixed number of words
                    CHECK: begin
                        waiting <= 1'b0;
                        if (prbs_seeded && prbs_words >= 16'(CHECK_WORDS)) begin
                            if (prbs_errors == 16'd0) begin
                                state <= READY;
                            end else begin
                                state        <= FAULT;
                                fault_step   <= CHECK;
                                fault_reason <= ERRORS;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule

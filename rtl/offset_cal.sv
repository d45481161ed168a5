// Offset calibration loop
module offset_cal #(
    parameter int WINDOW_CYCLES = 127,
    parameter int SETTLE_CYCLES = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [2:0]  select,
    input  logic [15:0] data,
    input  logic [15:0] error,
    output logic        done,
    output logic [7:0]  rdac_code,
    output logic [7:0]  trim_d0,
    output logic [7:0]  trim_d1,
    output logic [7:0]  trim_e0,
    output logic [7:0]  trim_e1,
    output logic [4:0]  flags,
    output logic [4:0]  clipped
);

    // DAC selection
    localparam logic [2:0] SEL_RDAC = 3'd0;
    localparam logic [2:0] SEL_D0   = 3'd1;
    localparam logic [2:0] SEL_D1   = 3'd2;
    localparam logic [2:0] SEL_E0   = 3'd3;
    localparam logic [2:0] SEL_E1   = 3'd4;

    // Window of 8 decisions a cycle, 1016 for 127 cycles
    localparam int WINDOW = 8 * WINDOW_CYCLES;
    localparam logic [13:0] LIMIT_UPPER = 14'(13 * WINDOW);
    localparam logic [13:0] LIMIT_LOWER = 14'(3 * WINDOW);

    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] SETTLE = 2'd1;
    localparam logic [1:0] COUNT  = 2'd2;

    logic [1:0]  phase;
    logic [2:0]  active;
    logic        second_target;
    logic        at_zero;
    logic [2:0]  bit_index;
    logic [7:0]  approx;
    logic [7:0]  trial;
    logic [7:0]  timer;
    logic [9:0]  ones;
    logic [8:0]  upper;

    logic [7:0]  picked;
    logic [3:0]  picked_ones;
    logic [9:0]  ones_total;
    logic        above;
    logic        last_cycle;

    logic        finish_target;
    logic [8:0]  crossing;
    logic [7:0]  next_approx;
    logic [9:0]  sum;
    logic [7:0]  final_code;
    logic        final_flag;
    logic        final_clip;
    logic        write_code;
    logic [7:0]  write_value;

    // Split each word into its two half-rate streams
    logic [7:0] data_even, data_odd, error_even, error_odd;

    for (genvar i = 0; i < 8; i++) begin : halves
        assign data_even[i]  = data[2 * i];
        assign data_odd[i]   = data[2 * i + 1];
        assign error_even[i] = error[2 * i];
        assign error_odd[i]  = error[2 * i + 1];
    end

    // Pick the slicer that the selected DAC moves
    always_comb begin
        case (active)
            SEL_D1:  picked = data_odd;
            SEL_E0:  picked = error_even;
            SEL_E1:  picked = error_odd;
            default: picked = data_even;
        endcase
        picked_ones = 4'd0;
        for (int i = 0; i < 8; i++)
            picked_ones = picked_ones + {3'd0, picked[i]};
    end

    // Judge the window against 13/16 or 3/16
    always_comb begin
        ones_total = ones + {6'd0, picked_ones};
        above = second_target ? ({ones_total, 4'd0} > LIMIT_LOWER)
                              : ({ones_total, 4'd0} > LIMIT_UPPER);
        last_cycle = (phase == COUNT) && (timer == 8'(WINDOW_CYCLES - 1));
    end

    // Step the successive approximation
    always_comb begin
        next_approx = above ? trial : approx;
        finish_target = 1'b0;
        crossing = 9'd0;
        if (last_cycle) begin
            if (at_zero && !above) begin
                finish_target = 1'b1;
                crossing = 9'd0;
            end else if (!at_zero && bit_index == 3'd0) begin
                finish_target = 1'b1;
                crossing = {1'b0, next_approx} + 9'd1;
            end
        end
    end

    // Keep the midpoint, clipped at the upper rail, and flag two crossings beyond a rail.
    // One crossing at a rail is kept without a flag, because the short fibre's 3/16
    // crossing can lie past the last rdac code while its eye centre is in range.
    assign sum = {1'b0, upper} + {1'b0, crossing};
    assign final_code = sum[9] ? 8'd255 : sum[8:1];
    assign final_flag = (upper == 9'd0 || upper == 9'd256) && (crossing == 9'd0 || crossing == 9'd256);
    assign final_clip = (upper == 9'd0 || upper == 9'd256) || (crossing == 9'd0 || crossing == 9'd256);

    // Sequence the measurements
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            active        <= SEL_RDAC;
            second_target <= 1'b0;
            at_zero       <= 1'b1;
            bit_index     <= 3'd7;
            approx        <= 8'd0;
            trial         <= 8'd0;
            timer         <= 8'd0;
            ones          <= 10'd0;
            upper         <= 9'd0;
            done          <= 1'b0;
            flags         <= 5'd0;
            clipped       <= 5'd0;
        end else if (abort) begin
            phase <= IDLE;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start) begin
                        phase         <= SETTLE;
                        active        <= select;
                        second_target <= 1'b0;
                        at_zero       <= 1'b1;
                        trial         <= 8'd0;
                        timer         <= 8'd0;
                        flags[select]   <= 1'b0;
                        clipped[select] <= 1'b0;
                    end
                end

                SETTLE: begin
                    timer <= timer + 8'd1;
                    if (timer == 8'(SETTLE_CYCLES - 1)) begin
                        phase <= COUNT;
                        timer <= 8'd0;
                        ones  <= 10'd0;
                    end
                end

                COUNT: begin
                    timer <= timer + 8'd1;
                    ones  <= ones_total;
                    if (last_cycle) begin
                        phase <= SETTLE;
                        timer <= 8'd0;
                        if (finish_target) begin
                            if (!second_target) begin
                                upper         <= crossing;
                                second_target <= 1'b1;
                                at_zero       <= 1'b1;
                                trial         <= 8'd0;
                            end else begin
                                phase          <= IDLE;
                                done           <= 1'b1;
                                flags[active]   <= final_flag;
                                clipped[active] <= final_clip;
                            end
                        end else if (at_zero) begin
                            at_zero   <= 1'b0;
                            bit_index <= 3'd7;
                            approx    <= 8'd0;
                            trial     <= 8'h80;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            approx    <= next_approx;
                            trial     <= next_approx | (8'd1 << (bit_index - 3'd1));
                        end
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // Drive the selected DAC with the trial code, then with the result
    always_comb begin
        write_code = 1'b0;
        write_value = trial;
        if (phase == IDLE && start) begin
            write_code = 1'b1;
            write_value = 8'd0;
        end else if (last_cycle) begin
            write_code = 1'b1;
            if (finish_target && second_target)
                write_value = final_code;
            else if (finish_target)
                write_value = 8'd0;
            else if (at_zero)
                write_value = 8'h80;
            else
                write_value = next_approx | (8'd1 << (bit_index - 3'd1));
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdac_code <= 8'd0;
            trim_d0   <= 8'd128;
            trim_d1   <= 8'd128;
            trim_e0   <= 8'd128;
            trim_e1   <= 8'd128;
        end else if (write_code) begin
            case (phase == IDLE ? select : active)
                SEL_RDAC: rdac_code <= write_value;
                SEL_D0:   trim_d0   <= write_value;
                SEL_D1:   trim_d1   <= write_value;
                SEL_E0:   trim_e0   <= write_value;
                SEL_E1:   trim_e1   <= write_value;
                default: ;
            endcase
        end
    end

endmodule

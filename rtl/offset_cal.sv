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
    logic [2:0]  write_dac;
    logic [7:0]  write_value;
    logic        rdac_write;
    logic [7:0]  rdac_value;

    // Probe of an rdac result with one crossing beyond a rail
    logic        probing;
    logic        rail_high;
    logic [7:0]  held_code;
    logic [7:0]  held_trim;
    logic        finish_search;
    logic        start_probe;
    logic        finish_probe;
    logic        beyond_rail;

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

    // Keep the midpoint, clipped at the upper rail, and flag two crossings beyond a rail
    assign sum = {1'b0, upper} + {1'b0, crossing};
    assign final_code = sum[9] ? 8'd255 : sum[8:1];
    assign final_flag = (upper == 9'd0 || upper == 9'd256) && (crossing == 9'd0 || crossing == 9'd256);
    assign final_clip = (upper == 9'd0 || upper == 9'd256) || (crossing == 9'd0 || crossing == 9'd256);

    // With one rdac crossing beyond a rail the eye centre may lie on either side of
    // that rail, and the ones fraction at the rail cannot tell which: in an open eye
    // it reads the data's own ones density wherever the centre is. rdac is therefore
    // held at the rail while the same search runs on d0's threshold. The eye centre
    // lies beyond the rail when the midpoint of d0's crossings lies beyond d0's trim
    // on that rail's side, or when d0's DAC cannot reach one of them.
    assign finish_search = last_cycle && finish_target && second_target;
    assign start_probe   = finish_search && !probing && active == SEL_RDAC && final_clip && !final_flag;
    assign finish_probe  = finish_search && probing;
    assign beyond_rail   = final_clip || (rail_high ? (final_code > held_trim) : (final_code < held_trim));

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
            probing       <= 1'b0;
            rail_high     <= 1'b0;
            held_code     <= 8'd0;
            held_trim     <= 8'd128;
        end else if (abort) begin
            phase   <= IDLE;
            done    <= 1'b0;
            probing <= 1'b0;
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
                            end else if (start_probe) begin
                                probing       <= 1'b1;
                                rail_high     <= crossing == 9'd256;
                                held_code     <= final_code;
                                held_trim     <= trim_d0;
                                active        <= SEL_D0;
                                second_target <= 1'b0;
                                at_zero       <= 1'b1;
                                trial         <= 8'd0;
                            end else if (finish_probe) begin
                                phase             <= IDLE;
                                done              <= 1'b1;
                                probing           <= 1'b0;
                                active            <= SEL_RDAC;
                                flags[SEL_RDAC]   <= beyond_rail;
                                clipped[SEL_RDAC] <= 1'b1;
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

    // Drive the selected DAC with the trial code, then with the result. The probe
    // moves rdac to the rail and d0 from code 0, then restores both.
    always_comb begin
        write_code = 1'b0;
        write_dac = (phase == IDLE) ? select : active;
        write_value = trial;
        rdac_write = 1'b0;
        rdac_value = held_code;
        if (phase == IDLE && start) begin
            write_code = 1'b1;
            write_value = 8'd0;
        end else if (last_cycle) begin
            write_code = 1'b1;
            if (start_probe) begin
                write_dac = SEL_D0;
                write_value = 8'd0;
                rdac_write = 1'b1;
                rdac_value = (crossing == 9'd256) ? 8'd255 : 8'd0;
            end else if (finish_probe) begin
                write_value = held_trim;
                rdac_write = 1'b1;
            end else if (finish_search)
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
        end else if (abort) begin
            // a probe cut short leaves d0 as it was trimmed
            if (probing)
                trim_d0 <= held_trim;
        end else begin
            if (write_code) begin
                case (write_dac)
                    SEL_RDAC: rdac_code <= write_value;
                    SEL_D0:   trim_d0   <= write_value;
                    SEL_D1:   trim_d1   <= write_value;
                    SEL_E0:   trim_e0   <= write_value;
                    SEL_E1:   trim_e1   <= write_value;
                    default: ;
                endcase
            end
            if (rdac_write)
                rdac_code <= rdac_value;
        end
    end

endmodule

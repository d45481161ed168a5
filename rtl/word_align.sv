// Deserialiser word alignment
module word_align (
    input  logic        ck200,
    input  logic        ck100,
    input  logic        rst_capture_n,
    input  logic        rst_n,
    input  logic [7:0]  dq,
    input  logic [7:0]  eq,
    output logic [15:0] data,
    output logic [15:0] error
);

    logic [7:0] data_early, data_late;
    logic [7:0] error_early, error_late;

    // Capture on the falling edge of ck200. The deserialiser updates its words
    // on the rising edge, so half a period keeps a late logic clock from
    // sampling a word as it changes.
    always_ff @(negedge ck200 or negedge rst_capture_n) begin
        if (!rst_capture_n) begin
            data_early  <= 8'd0;
            data_late   <= 8'd0;
            error_early <= 8'd0;
            error_late  <= 8'd0;
        end else begin
            data_early  <= data_late;
            data_late   <= dq;
            error_early <= error_late;
            error_late  <= eq;
        end
    end

    // Pair the two words seen since the last ck100 edge, earliest in the low byte.
    // ck100 rises with every other ck200 rise, so the pairing is fixed once the
    // divider leaves reset.
    always_ff @(posedge ck100 or negedge rst_n) begin
        if (!rst_n) begin
            data  <= 16'd0;
            error <= 16'd0;
        end else begin
            data  <= {data_late, data_early};
            error <= {error_late, error_early};
        end
    end

endmodule

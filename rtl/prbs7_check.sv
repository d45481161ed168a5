// PRBS7 checker
module prbs7_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        enable,
    input  logic [15:0] data,
    output logic        seeded,
    output logic [15:0] errors,
    output logic [15:0] words
);

    logic [6:0]  past;
    logic [15:0] expected;
    logic [4:0]  mismatches;
    logic [16:0] total;

    logic [22:0] stream;

    // Generate the next 16 bits of x^7 + x^6 + 1 from the last seven
    assign stream[6:0] = past;
    for (genvar i = 0; i < 16; i++) begin : generator
        assign stream[i + 7] = stream[i] ^ stream[i + 1];
    end
    assign expected = stream[22:7];

    // Count mismatches, with a word of zeros counted as all wrong.
    // A dead link reads zeros and the generator cannot follow it, so the count
    // must never stay at zero there.
    always_comb begin
        mismatches = 5'd0;
        for (int i = 0; i < 16; i++)
            mismatches = mismatches + {4'd0, expected[i] ^ data[i]};
        if (data == 16'd0)
            mismatches = 5'd16;
        total = {1'b0, errors} + {12'd0, mismatches};
    end

    // Seed once, then run free
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seeded <= 1'b0;
            past   <= 7'd0;
            errors <= 16'd0;
            words  <= 16'd0;
        end else if (restart) begin
            seeded <= 1'b0;
            past   <= 7'd0;
            errors <= 16'd0;
            words  <= 16'd0;
        end else if (enable) begin
            if (!seeded) begin
                seeded <= 1'b1;
                past   <= data[15:9];
                if (data == 16'd0)
                    errors <= 16'd16;
            end else begin
                past   <= expected[15:9];
                errors <= total[16] ? 16'hffff : total[15:0];
                if (words != 16'hffff)
                    words <= words + 16'd1;
            end
        end
    end

endmodule

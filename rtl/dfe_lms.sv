// Sign-sign LMS for the DFE tap and dlev
module dfe_lms #(
    parameter int TAP_STEP         = 128,
    parameter int DLEV_STEP        = 64,
    parameter int TAP_STEP_COARSE  = 32,
    parameter int DLEV_STEP_COARSE = 16
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              load,
    input  logic              restart,
    input  logic              adapt,
    input  logic              coarse,
    input  logic signed [6:0] tap_start,
    input  logic [6:0]        dlev_start,
    input  logic [15:0]       data,
    input  logic [15:0]       error,
    output logic signed [6:0] tap,
    output logic [6:0]        dlev,
    output logic [15:0]       ones_seen
);

    logic signed [11:0]  tap_limit;
    logic signed [11:0]  dlev_limit;

    logic [1:0]          earlier_bits;
    logic [17:0]         history;
    logic signed [5:0]   tap_vote;
    logic signed [5:0]   dlev_vote;
    logic [4:0]          ones_word;
    logic signed [11:0]  tap_sum;
    logic signed [11:0]  dlev_sum;
    logic signed [11:0]  tap_next;
    logic signed [11:0]  dlev_next;
    logic [16:0]         ones_next;

    // Vote only on ones with a zero after them and a zero two bits before. A large
    // first pre-cursor or second post-cursor otherwise decides the error sign on
    // its own, and the tap stalls anywhere within about half of that cursor. The
    // last bit of a word has its successor in the next word and casts no vote.
    assign history = {data, earlier_bits};

    always_comb begin
        tap_vote  = 6'sd0;
        dlev_vote = 6'sd0;
        ones_word = 5'd0;
        for (int i = 0; i < 16; i++) begin
            if (data[i])
                ones_word = ones_word + 5'd1;
            if (i < 15 && history[i + 2] && !history[i + 3] && !history[i]) begin
                dlev_vote = error[i] ? dlev_vote + 6'sd1 : dlev_vote - 6'sd1;
                if (error[i] == history[i + 1])
                    tap_vote = tap_vote + 6'sd1;
                else
                    tap_vote = tap_vote - 6'sd1;
            end
        end
        tap_next  = tap_sum + 12'(tap_vote);
        dlev_next = dlev_sum + 12'(dlev_vote);
        ones_next = {1'b0, ones_seen} + {12'd0, ones_word};
    end

    // Step on small sums first to acquire quickly, then on large sums.
    // Stepping only on a full sum keeps the codes from dithering by more than
    // about a code once the loop has settled.
    assign tap_limit  = coarse ? 12'(TAP_STEP_COARSE) : 12'(TAP_STEP);
    assign dlev_limit = coarse ? 12'(DLEV_STEP_COARSE) : 12'(DLEV_STEP);

    // Integrate the votes and step a code when a sum reaches its limit
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap          <= 7'sd0;
            dlev         <= 7'd0;
            tap_sum      <= 12'sd0;
            dlev_sum     <= 12'sd0;
            ones_seen    <= 16'd0;
            earlier_bits <= 2'b00;
        end else begin
            earlier_bits <= data[15:14];
            if (clear) begin
                tap       <= 7'sd0;
                dlev      <= 7'd0;
                tap_sum   <= 12'sd0;
                dlev_sum  <= 12'sd0;
                ones_seen <= 16'd0;
            end else if (load) begin
                tap       <= tap_start;
                dlev      <= dlev_start;
                tap_sum   <= 12'sd0;
                dlev_sum  <= 12'sd0;
                ones_seen <= 16'd0;
            end else if (restart) begin
                tap_sum   <= 12'sd0;
                dlev_sum  <= 12'sd0;
                ones_seen <= 16'd0;
            end else if (adapt) begin
                ones_seen <= ones_next[16] ? 16'hffff : ones_next[15:0];

                if (tap_next >= tap_limit) begin
                    tap_sum <= 12'sd0;
                    if (tap != 7'sd63)
                        tap <= tap + 7'sd1;
                end else if (tap_next <= -tap_limit) begin
                    tap_sum <= 12'sd0;
                    if (tap != -7'sd63)
                        tap <= tap - 7'sd1;
                end else begin
                    tap_sum <= tap_next;
                end

                if (dlev_next >= dlev_limit) begin
                    dlev_sum <= 12'sd0;
                    if (dlev != 7'd127)
                        dlev <= dlev + 7'd1;
                end else if (dlev_next <= -dlev_limit) begin
                    dlev_sum <= 12'sd0;
                    if (dlev != 7'd0)
                        dlev <= dlev - 7'd1;
                end else begin
                    dlev_sum <= dlev_next;
                end
            end
        end
    end

endmodule

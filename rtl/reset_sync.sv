// Reset synchroniser
module reset_sync #(
    parameter int STAGES = 2,
    parameter bit FALLING = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic [STAGES-1:0] chain;

    // Assert at once, release after STAGES edges of the clock that the
    // reset's own flops use, so recovery and removal are timed on that edge
    if (FALLING) begin : falling_edge
        always_ff @(negedge clk or negedge rst_n) begin
            if (!rst_n)
                chain <= '0;
            else
                chain <= {chain[STAGES-2:0], 1'b1};
        end
    end else begin : rising_edge
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                chain <= '0;
            else
                chain <= {chain[STAGES-2:0], 1'b1};
        end
    end

    assign rst_sync_n = chain[STAGES-1];

endmodule

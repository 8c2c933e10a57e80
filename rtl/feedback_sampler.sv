// Feedback count sampled on the falling reference edge.

module feedback_sampler (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] gray,            // feedback clock domain
    input  logic       div_sync,

    output logic [3:0] feedback_edges,  // in the last reference cycle
    output logic       reference_edge,  // low for the cycle blanked by div_sync
    output logic       aligned          // counts follow the last divider restart
);

    logic [3:0] gray_meta, gray_sync;
    logic [3:0] count, count_last;
    logic [1:0] sync_delay;

    // GRAY TO BINARY
    always_comb begin
        for (int bit_index = 0; bit_index < 4; bit_index++)
            count[bit_index] = ^(gray_sync >> bit_index);
    end

    // SYNCHRONISER AND EDGE COUNT
    // div_sync goes through as many stages as the Gray word, so the cycle in
    // which the divider was held is marked in step with its missing edge.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 4'd0;
            gray_sync <= 4'd0;
            count_last <= 4'd0;
            feedback_edges <= 4'd0;
            sync_delay <= 2'd0;
            reference_edge <= 1'b1;
            aligned <= 1'b0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count_last <= count;
            feedback_edges <= count - count_last;
            sync_delay <= {sync_delay[0], div_sync};
            reference_edge <= !sync_delay[1];
            aligned <= !div_sync && sync_delay == 2'd0 && (aligned || !reference_edge);
        end
    end

endmodule

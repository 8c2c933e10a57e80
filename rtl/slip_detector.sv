// Cycle slips from the reference and feedback edge counts.

module slip_detector (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hysteresis,      // a reversal needs a whole cycle
    input  logic       reference_edge,
    input  logic [3:0] feedback_edges,

    output logic       slip,
    output logic       slip_up,         // feedback behind, so the ring must speed up
    output logic       slip_double      // two cycles in the same direction
);

    logic signed [5:0] difference;
    logic              slipped;
    logic              slipped_up;

    logic signed [5:0] difference_next;
    logic              reversal;
    logic              held;
    logic              whole;

    assign difference_next = difference + $signed({5'd0, reference_edge})
                           - $signed({2'd0, feedback_edges});
    assign slip_up = difference_next > 6'sd0;

    // A difference of one that is gone on the next cycle is a feedback edge
    // sampled on either side of the falling reference edge, not a slip.
    assign held = difference_next == difference
               && (difference_next == 6'sd1 || difference_next == -6'sd1);
    assign whole = difference_next >= 6'sd2 || difference_next <= -6'sd2;

    // After a slip the feedback edge sits at the sampling edge, and the code
    // step that answers it drives the phase back across. In acquisition a
    // slip back therefore counts only once it has gone a whole cycle.
    assign reversal = hysteresis && slipped && slipped_up != slip_up;

    assign slip = enable && (whole || (held && !reversal));
    assign slip_double = enable && whole && !reversal;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            difference <= 6'sd0;
            slipped <= 1'b0;
            slipped_up <= 1'b0;
        end else if (!enable) begin
            difference <= 6'sd0;
            slipped <= 1'b0;
        end else if (slip) begin
            difference <= 6'sd0;
            slipped <= 1'b1;
            slipped_up <= slip_up;
        end else begin
            difference <= difference_next;
        end
    end

endmodule

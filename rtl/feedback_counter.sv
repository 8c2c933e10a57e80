// Gray counter clocked by the feedback clock.

module feedback_counter (
    input  logic       fb,
    input  logic       rst_n,
    output logic [3:0] gray
);

    logic [3:0] count;
    logic [3:0] count_next;

    assign count_next = count + 4'd1;

    // The Gray word is registered, so exactly one output bit changes on each edge
    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= 4'd0;
            gray <= 4'd0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
        end
    end

endmodule

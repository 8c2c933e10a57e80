// Successive-approximation band search on feedback edge counts.

module band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] window_last,     // window length minus one
    input  logic [3:0] feedback_edges,
    input  logic       reference_edge,

    output logic [4:0] band,
    output logic       sync,            // divider restart for this trial
    output logic       trial_start,
    output logic       done,            // one cycle, with band, step and fail
    output logic [6:0] step,            // feedback edges per window
    output logic       fail
);

    localparam int SETTLE_CYCLES = 4;

    // TRIAL PHASES
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] SYNC   = 3'd2;
    localparam logic [2:0] BLANK  = 3'd3;
    localparam logic [2:0] COUNT  = 3'd4;

    // Trials 4 to 0 set the band bits, trial 5 counts the lower candidate
    // and trial 6 the upper one.
    localparam logic [2:0] LOWER = 3'd5;
    localparam logic [2:0] UPPER = 3'd6;

    logic [2:0]  phase;
    logic [2:0]  trial;
    logic [4:0]  result;
    logic [5:0]  cycles;
    logic [9:0]  edges;
    logic [9:0]  lower_edges;

    logic [9:0]  edges_next;
    logic [9:0]  target;
    logic        window_end;
    logic [4:0]  result_next;
    logic [4:0]  lower_band;
    logic [9:0]  lower_error, upper_error;
    logic [9:0]  difference;
    logic        take_upper;
    logic [4:0]  chosen;
    logic [9:0]  chosen_edges;

    assign edges_next = edges + {6'd0, feedback_edges};
    assign target = {4'd0, window_last} + 10'd1;
    assign window_end = cycles >= window_last;

    // SAR STEP
    // A band that still counts the target or more is too fast or right, so
    // its bit stays set and the search goes on among the slower bands.
    assign result_next = edges_next >= target ? band : result;
    assign lower_band = result_next == 5'd31 ? 5'd30 : result_next;

    // CANDIDATES
    assign lower_error = lower_edges >= target ? lower_edges - target : target - lower_edges;
    assign upper_error = edges_next >= target ? edges_next - target : target - edges_next;
    assign take_upper = upper_error < lower_error;
    assign chosen = take_upper ? band : band - 5'd1;
    assign chosen_edges = take_upper ? edges_next : lower_edges;
    assign difference = lower_edges > edges_next ? lower_edges - edges_next : 10'd0;

    assign sync = phase == SYNC;
    assign trial_start = phase == SETTLE && cycles == 6'd0;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            trial <= 3'd4;
            result <= 5'd0;
            band <= 5'd16;
            cycles <= 6'd0;
            edges <= 10'd0;
            lower_edges <= 10'd0;
            done <= 1'b0;
            step <= 7'd0;
            fail <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                phase <= SETTLE;
                trial <= 3'd4;
                result <= 5'd0;
                band <= 5'd16;
                cycles <= 6'd0;
                fail <= 1'b0;
            end else begin
                case (phase)
                    SETTLE: begin
                        cycles <= cycles + 6'd1;
                        if (cycles >= 6'(SETTLE_CYCLES - 1))
                            phase <= SYNC;
                    end

                    SYNC: phase <= BLANK;

                    BLANK: begin
                        cycles <= 6'd0;
                        edges <= 10'd0;
                        if (!reference_edge)
                            phase <= COUNT;
                    end

                    COUNT: begin
                        edges <= edges_next;
                        cycles <= cycles + 6'd1;
                        if (window_end) begin
                            phase <= SETTLE;
                            cycles <= 6'd0;
                            if (trial == UPPER) begin
                                phase <= IDLE;
                                band <= chosen;
                                step <= difference > 10'd127 ? 7'd127 : difference[6:0];
                                done <= 1'b1;
                                // Outside the bands the nearer candidate is an end band more
                                // than one band step from the target.
                                fail <= (chosen == 5'd0 && chosen_edges + difference < target)
                                     || (chosen == 5'd31 && chosen_edges > target + difference);
                            end else if (trial == LOWER) begin
                                trial <= UPPER;
                                lower_edges <= edges_next;
                                band <= band + 5'd1;
                            end else if (trial == 3'd0) begin
                                trial <= LOWER;
                                result <= result_next;
                                band <= lower_band;
                            end else begin
                                trial <= trial - 3'd1;
                                result <= result_next;
                                band <= result_next | (5'd1 << (trial - 3'd1));
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule

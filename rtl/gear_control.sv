// Gear stepping from the integral ripple and the feedback count.

module gear_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tracking,
    input  logic        run,
    input  logic        restart,        // back to gear 0, integral kept
    input  logic        early,
    input  logic [3:0]  feedback_edges,
    input  logic        reference_edge,
    input  logic        aligned,
    input  logic [11:0] integral_next,
    input  logic [2:0]  alpha_shift,
    input  logic [5:0]  window_last,    // window length minus one
    input  logic [3:0]  threshold,      // in units of alpha
    input  logic [7:0]  clearance,      // fine codes
    input  logic [1:0]  start_gear,
    input  logic        select,
    input  logic [1:0]  selected_gear,

    output logic [1:0]  gear,
    output logic [5:0]  count,
    output logic        final_pass
);

    logic [11:0] minimum, maximum;
    logic        seen_early, seen_late;
    logic [9:0]  feedback_count, reference_count;

    logic [11:0] minimum_next, maximum_next;
    logic [11:0] ripple;
    logic [13:0] ripple_limit;
    logic [9:0]  code;
    logic        seen_early_next, seen_late_next;
    logic [9:0]  feedback_count_next, reference_count_next;
    logic        settled, clear_of_rails, counts_equal, window_end, window_pass;

    // WINDOW STATISTICS
    // A new window starts from the first update, so a window of length L
    // spans the integral values after L updates.
    always_comb begin
        if (count == 6'd0) begin
            minimum_next = integral_next;
            maximum_next = integral_next;
        end else begin
            minimum_next = integral_next < minimum ? integral_next : minimum;
            maximum_next = integral_next > maximum ? integral_next : maximum;
        end
    end

    assign ripple = maximum_next - minimum_next;
    assign ripple_limit = {10'd0, threshold} << alpha_shift;
    assign settled = {2'd0, ripple} < ripple_limit;

    // RAIL CLEARANCE
    assign code = integral_next[11:2];
    assign clear_of_rails = code > {2'd0, clearance} && code < 10'd1023 - {2'd0, clearance};

    // DETECTOR SIGNS
    assign seen_early_next = (count != 6'd0 && seen_early) || early;
    assign seen_late_next = (count != 6'd0 && seen_late) || !early;

    // FEEDBACK COUNT
    // Cycles before the blank that a divider restart leaves in the count are
    // not counted, because the divider phase before the restart is unknown.
    assign feedback_count_next = (count == 6'd0 ? 10'd0 : feedback_count)
                               + (aligned ? {6'd0, feedback_edges} : 10'd0);
    assign reference_count_next = (count == 6'd0 ? 10'd0 : reference_count)
                                + (aligned ? {9'd0, reference_edge} : 10'd0);
    assign counts_equal = feedback_count_next == reference_count_next;

    // A write that shortens the window ends it at once
    assign window_end = count >= window_last;
    assign window_pass = settled && seen_early_next && seen_late_next && clear_of_rails
                      && counts_equal;
    assign final_pass = tracking && !select && !restart && run && window_end && window_pass
                     && gear == 2'd3;

    // GEAR REGISTERS
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 6'd0;
            minimum <= 12'd0;
            maximum <= 12'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            feedback_count <= 10'd0;
            reference_count <= 10'd0;
            gear <= 2'd0;
        end else if (!tracking) begin
            count <= 6'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            gear <= start_gear;
        end else if (select || restart) begin
            count <= 6'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            gear <= select ? selected_gear : 2'd0;
        end else if (run) begin
            minimum <= minimum_next;
            maximum <= maximum_next;
            seen_early <= seen_early_next;
            seen_late <= seen_late_next;
            feedback_count <= feedback_count_next;
            reference_count <= reference_count_next;

            if (window_end) begin
                count <= 6'd0;
                if (window_pass && gear != 2'd3)
                    gear <= gear + 2'd1;
            end else begin
                count <= count + 6'd1;
            end
        end
    end

endmodule

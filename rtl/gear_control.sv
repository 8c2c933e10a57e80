// Gear stepping and lock from the integral ripple.

module gear_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        tracking,
    input  logic        run,
    input  logic        early,
    input  logic [3:0]  feedback_edges,
    input  logic        reference_edge,
    input  logic [11:0] integral_next,
    input  logic [2:0]  beta_shift,
    input  logic [2:0]  alpha_shift,
    input  logic [5:0]  window_last,    // window length minus one
    input  logic [3:0]  threshold,      // in units of alpha
    input  logic [1:0]  start_gear,
    input  logic        select,
    input  logic [1:0]  selected_gear,

    output logic [1:0]  gear,
    output logic [5:0]  count,
    output logic        lock
);

    localparam int RAIL_MARGIN = 32;

    logic [11:0] minimum, maximum;
    logic        seen_early, seen_late;
    logic [7:0]  feedback_count, reference_count;

    logic [11:0] minimum_next, maximum_next;
    logic [11:0] ripple;
    logic [11:0] ripple_limit;
    logic [10:0] clearance;
    logic [9:0]  code;
    logic        seen_early_next, seen_late_next;
    logic        settled, clear_of_rails, window_end;
    logic [7:0]  feedback_count_next, reference_count_next;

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
    assign ripple_limit = {8'd0, threshold} << alpha_shift;
    assign settled = ripple < ripple_limit;

    // RAIL CLEARANCE
    assign code = integral_next[11:2];
    assign clearance = (11'd1 << beta_shift) + 11'(RAIL_MARGIN);
    assign clear_of_rails = {1'b0, code} > clearance
                         && {1'b0, code} + clearance < 11'd1023;

    // DETECTOR SIGNS
    assign seen_early_next = (count != 6'd0 && seen_early) || early;
    assign seen_late_next = (count != 6'd0 && seen_late) || !early;

    // FEEDBACK COUNT
    assign feedback_count_next = (count == 6'd0 ? 8'd0 : feedback_count) + {4'd0, feedback_edges};
    assign reference_count_next = (count == 6'd0 ? 8'd0 : reference_count) + {7'd0, reference_edge};

    assign window_end = count == window_last;

    // GEAR REGISTERS
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 6'd0;
            minimum <= 12'd0;
            maximum <= 12'd0;
            feedback_count <= 8'd0;
            reference_count <= 8'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            gear <= 2'd0;
            lock <= 1'b0;
        end else if (!tracking) begin
            count <= 6'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            gear <= start_gear;
            lock <= 1'b0;
        end else if (select) begin
            // A selected gear starts a fresh window and keeps the integral
            count <= 6'd0;
            seen_early <= 1'b0;
            seen_late <= 1'b0;
            gear <= selected_gear;
            lock <= 1'b0;
        end else if (run) begin
            minimum <= minimum_next;
            maximum <= maximum_next;
            feedback_count <= feedback_count_next;
            reference_count <= reference_count_next;
            seen_early <= seen_early_next;
            seen_late <= seen_late_next;

            if (window_end) begin
                count <= 6'd0;
                if (settled && seen_early_next && seen_late_next && clear_of_rails
                    && feedback_count_next == reference_count_next) begin
                    if (gear == 2'd3)
                        lock <= 1'b1;
                    else
                        gear <= gear + 2'd1;
                end
            end else begin
                count <= count + 6'd1;
            end
        end
    end

endmodule

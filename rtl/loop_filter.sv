// Proportional-integral bang-bang filter on the falling reference edge.

module loop_filter #(
    parameter logic [9:0] FINE_RESET = 10'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,           // hold the preset while not tracking
    input  logic        run,
    input  logic        early,
    input  logic [9:0]  preset,
    input  logic [2:0]  beta_shift,
    input  logic [2:0]  alpha_shift,    // alpha = 2^alpha_shift / 4

    output logic [11:0] integral_next,  // fine LSB / 4
    output logic [11:0] integral,
    output logic [9:0]  fine
);

    localparam logic signed [13:0] INTEGRAL_MAX = 14'sd4095;
    localparam logic signed [11:0] FINE_MAX = 12'sd1023;

    logic signed [13:0] alpha_step;
    logic signed [13:0] integral_sum;
    logic signed [11:0] beta_step;
    logic signed [11:0] fine_sum;
    logic [9:0]         fine_next;

    // INTEGRAL PATH
    // early means the feedback edge came first, so the ring slows down
    assign alpha_step = early ? -(14'sd1 <<< alpha_shift) : (14'sd1 <<< alpha_shift);
    assign integral_sum = $signed({2'b00, integral}) + alpha_step;

    assign integral_next = integral_sum < 0            ? 12'd0
                         : integral_sum > INTEGRAL_MAX ? 12'd4095
                         : integral_sum[11:0];

    // PROPORTIONAL PATH
    assign beta_step = early ? -(12'sd1 <<< beta_shift) : (12'sd1 <<< beta_shift);
    assign fine_sum = $signed({2'b00, integral_next[11:2]}) + beta_step;

    assign fine_next = fine_sum < 0        ? 10'd0
                     : fine_sum > FINE_MAX ? 10'd1023
                     : fine_sum[9:0];

    // REGISTERS
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= {FINE_RESET, 2'b00};
            fine <= FINE_RESET;
        end else if (load) begin
            integral <= {preset, 2'b00};
            fine <= preset;
        end else if (run) begin
            integral <= integral_next;
            fine <= fine_next;
        end
    end

endmodule

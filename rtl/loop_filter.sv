// Proportional-integral bang-bang filter on the falling reference edge.

module loop_filter #(
    parameter logic [9:0] FINE_RESET = 10'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  mode,
    input  logic        early,
    input  logic [9:0]  preset,
    input  logic [2:0]  beta_shift,
    input  logic [2:0]  alpha_shift,    // alpha = 2^alpha_shift / 4
    input  logic [3:0]  acquire_shift,  // beta_FA = 2^acquire_shift
    input  logic        slip,
    input  logic        slip_up,
    input  logic        slip_double,
    input  logic [9:0]  shifted_code,

    output logic [11:0] integral_next,  // fine LSB / 4
    output logic [11:0] integral,
    output logic [9:0]  fine_next,
    output logic [9:0]  fine
);

    // MODES
    // Mode 0 and the unused codes hold the code
    localparam logic [2:0] PRESET  = 3'd1;
    localparam logic [2:0] CENTRE  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] SHIFT   = 3'd5;

    localparam logic signed [13:0] INTEGRAL_MAX = 14'sd4095;
    localparam logic signed [11:0] FINE_MAX = 12'sd1023;
    localparam logic signed [17:0] ACQUIRE_MAX = 18'sd1023;

    logic signed [13:0] alpha_step;
    logic signed [13:0] integral_sum;
    logic signed [11:0] beta_step;
    logic signed [11:0] fine_sum;
    logic [9:0]         fine_tracked;
    logic [16:0]        acquire_step;
    logic signed [17:0] acquire_sum;
    logic [9:0]         fine_acquired;
    logic [11:0]        integral_d;
    logic [1:0]         fraction;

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

    assign fine_tracked = fine_sum < 0        ? 10'd0
                        : fine_sum > FINE_MAX ? 10'd1023
                        : fine_sum[9:0];

    // FREQUENCY ACQUISITION
    assign acquire_step = (17'd1 << acquire_shift) << slip_double;
    assign acquire_sum = slip_up ? $signed({8'd0, fine}) + $signed({1'b0, acquire_step})
                                 : $signed({8'd0, fine}) - $signed({1'b0, acquire_step});

    assign fine_acquired = !slip                    ? fine
                         : acquire_sum < 0           ? 10'd0
                         : acquire_sum > ACQUIRE_MAX ? 10'd1023
                         : acquire_sum[9:0];

    // NEXT CODE
    assign fraction = integral[1:0];

    always_comb begin
        case (mode)
            PRESET: begin
                fine_next = preset;
                integral_d = {preset, 2'b00};
            end
            CENTRE: begin
                fine_next = 10'd512;
                integral_d = {10'd512, 2'b00};
            end
            ACQUIRE: begin
                fine_next = fine_acquired;
                integral_d = {fine_acquired, 2'b00};
            end
            TRACK: begin
                fine_next = fine_tracked;
                integral_d = integral_next;
            end
            SHIFT: begin
                fine_next = shifted_code;
                integral_d = {shifted_code, fraction};
            end
            default: begin
                fine_next = fine;
                integral_d = integral;
            end
        endcase
    end

    // REGISTERS
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= {FINE_RESET, 2'b00};
            fine <= FINE_RESET;
        end else begin
            integral <= integral_d;
            fine <= fine_next;
        end
    end

endmodule

// Buttress-Gear loop controller, clocked by the 40 MHz reference.

module controller #(
    // Reset values of CTRL, BAND, FINE and GEAR0 to GEAR3
    parameter logic [15:0] CTRL_RESET     = 16'h780C,
    parameter logic [4:0]  BAND_RESET     = 5'd16,
    parameter logic [9:0]  FINE_RESET     = 10'd512,
    parameter logic [15:0] GEAR0_RESET    = 16'h43F6,
    parameter logic [15:0] GEAR1_RESET    = 16'h43E4,
    parameter logic [15:0] GEAR2_RESET    = 16'h43D2,
    parameter logic [15:0] GEAR3_RESET    = 16'h47C0,

    // Start for simulation from preset voltages. When set, the controller
    // resets into the SYNC state with bias and ring on, BAND_RESET on band
    // and FINE_RESET in the filter. CTRL_RESET must then hold an enabled
    // gear-0 or final-gear start, or the sequencer drops to idle.
    parameter bit          START_AT_RESET = 1'b0
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // register bus
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    input  logic        early,
    input  logic        fb,

    // analog controls
    output logic        bias_en,
    output logic        ring_en,
    output logic [4:0]  band,
    output logic [30:0] fine_therm,
    output logic [4:0]  fine_bin,
    output logic [1:0]  n_sel,
    output logic        div_sync,

    // status
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail,

    // monitors
    output logic [1:0]  gear,
    output logic [9:0]  fine,
    output logic [11:0] integral,       // fine LSB / 4
    output logic [5:0]  window_cycles,  // updates into the gear window
    output logic [3:0]  state,
    output logic [6:0]  band_step       // feedback edges per search window
);

    logic        rst_sync_n;

    logic        enable;
    logic [1:0]  n_select;
    logic        band_override;
    logic [1:0]  start_state;
    logic [7:0]  bias_wait;
    logic [4:0]  band_preset;
    logic [9:0]  fine_preset;
    logic [63:0] gear_table;

    logic [3:0]  feedback_gray;
    logic [3:0]  feedback_edges;
    logic        reference_edge;
    logic        tracking;
    logic        filter_run;

    logic [15:0] gear_config;
    logic [11:0] integral_next;
    logic        gear_select;
    logic [1:0]  gear_selected;
    logic [1:0]  start_gear;

    // RESET
    reset_sync reset_sync (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // FEEDBACK COUNT
    feedback_counter feedback_counter (
        .fb    (fb),
        .rst_n (rst_n),
        .gray  (feedback_gray)
    );

    feedback_sampler feedback_sampler (
        .clk            (ref_clk),
        .rst_n          (rst_sync_n),
        .gray           (feedback_gray),
        .div_sync       (div_sync),
        .feedback_edges (feedback_edges),
        .reference_edge (reference_edge)
    );

    // REGISTERS
    register_file #(
        .CTRL_RESET  (CTRL_RESET),
        .BAND_RESET  (BAND_RESET),
        .FINE_RESET  (FINE_RESET),
        .GEAR0_RESET (GEAR0_RESET),
        .GEAR1_RESET (GEAR1_RESET),
        .GEAR2_RESET (GEAR2_RESET),
        .GEAR3_RESET (GEAR3_RESET)
    ) register_file (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .write         (reg_write),
        .rdata         (reg_rdata),
        .enable        (enable),
        .n_select      (n_select),
        .band_override (band_override),
        .start_state   (start_state),
        .bias_wait     (bias_wait),
        .band_preset   (band_preset),
        .fine_preset   (fine_preset),
        .gear_table    (gear_table),
        .gear_select   (gear_select),
        .gear_selected (gear_selected),
        .state         (state),
        .gear          (gear),
        .band          (band),
        .fine          (fine),
        .lock          (lock),
        .loss_of_lock  (loss_of_lock),
        .cal_fail      (cal_fail)
    );

    // Code 3 is reserved and runs the divider as N = 20
    assign n_sel = n_select == 2'd3 ? 2'd2 : n_select;

    // SEQUENCER
    sequencer #(
        .START_AT_RESET (START_AT_RESET),
        .BAND_RESET     (BAND_RESET)
    ) sequencer (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .start_state   (start_state),
        .band_override (band_override),
        .band_preset   (band_preset),
        .bias_wait     (bias_wait),
        .state         (state),
        .bias_en       (bias_en),
        .ring_en       (ring_en),
        .band          (band),
        .div_sync      (div_sync),
        .tracking      (tracking),
        .filter_run    (filter_run)
    );

    // Loss of lock, the rail guard and calibration failure are not built yet
    assign loss_of_lock = 1'b0;
    assign cal_fail = 1'b0;
    assign band_step = 7'd0;

    // LOOP FILTER
    assign gear_config = gear_table[16 * gear +: 16];

    loop_filter #(
        .FINE_RESET (START_AT_RESET ? FINE_RESET : 10'd0)
    ) loop_filter (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .load          (!tracking),
        .run           (filter_run),
        .early         (early),
        .preset        (fine_preset),
        .beta_shift    (gear_config[2:0]),
        .alpha_shift   (gear_config[5:3]),
        .integral_next (integral_next),
        .integral      (integral),
        .fine          (fine)
    );

    // Start state 3 enters tracking in the final gear
    assign start_gear = start_state == 2'd3 ? 2'd3 : 2'd0;

    gear_control gear_control (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .tracking      (tracking),
        .run           (filter_run),
        .early         (early),
        .feedback_edges (feedback_edges),
        .reference_edge (reference_edge),
        .integral_next (integral_next),
        .beta_shift    (gear_config[2:0]),
        .alpha_shift   (gear_config[5:3]),
        .window_last   (gear_config[11:6]),
        .threshold     (gear_config[15:12]),
        .start_gear    (start_gear),
        .select        (gear_select),
        .selected_gear (gear_selected),
        .gear          (gear),
        .count         (window_cycles),
        .lock          (lock)
    );

    // FINE DAC CODE
    fine_decoder fine_decoder (
        .fine   (fine),
        .therm  (fine_therm),
        .binary (fine_bin)
    );

endmodule

// Buttress-Gear loop controller, clocked by the 40 MHz reference.

module controller #(
    // Reset values of the registers
    parameter logic [15:0] CTRL_RESET     = 16'h780C,
    parameter logic [4:0]  BAND_RESET     = 5'd16,
    parameter logic [9:0]  FINE_RESET     = 10'd512,
    parameter logic [15:0] GEAR0_RESET    = 16'h43F6,
    parameter logic [15:0] GEAR1_RESET    = 16'h43E4,
    parameter logic [15:0] GEAR2_RESET    = 16'h43D2,
    parameter logic [15:0] GEAR3_RESET    = 16'hF7C0,
    parameter logic [15:0] ACQ_RESET      = 16'hFDF7,
    parameter logic [15:0] TIMEOUT_RESET  = 16'd1024,
    parameter logic [15:0] GUARD_RESET    = 16'hA030,

    // Start for simulation from preset voltages. When set, the controller
    // resets into the SYNC state with bias and ring on, BAND_RESET on band
    // and FINE_RESET in the filter. CTRL_RESET must then hold an enabled
    // gear-0 or final-gear start.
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

    localparam logic [9:0] FINE_START = START_AT_RESET ? FINE_RESET : 10'd0;

    logic        rst_sync_n;

    logic [3:0]  feedback_gray;
    logic [3:0]  feedback_edges;
    logic        reference_edge;
    logic        aligned;
    logic        slip, slip_up, slip_double;

    logic        enable;
    logic [1:0]  n_select;
    logic        auto_relock;
    logic        band_override;
    logic [1:0]  start_state;
    logic [7:0]  bias_wait;
    logic [4:0]  band_preset;
    logic [9:0]  fine_preset;
    logic [63:0] gear_table;
    logic        gear_select;
    logic [1:0]  gear_selected;
    logic [3:0]  acquire_shift;
    logic [5:0]  quiet_last;
    logic [5:0]  search_last;
    logic [15:0] timeout;
    logic [7:0]  clearance;
    logic [7:0]  fine_per_edge;
    logic        restart;

    logic [4:0]  search_band;
    logic        search_start, search_sync, search_trial, search_done, search_fail;
    logic [6:0]  search_step;

    logic        tracking;
    logic        filter_run;
    logic [2:0]  filter_mode;
    logic [9:0]  shifted_code;
    logic        gear_restart;
    logic [1:0]  start_gear;
    logic        slip_enable;
    logic        acquiring;
    logic        final_pass;

    logic [15:0] gear_config;
    logic [11:0] integral_next;
    logic [9:0]  fine_next;

    // RESET
    reset_sync reset_sync (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // FEEDBACK COUNT
    // The counter is cleared by the synchronised reset. fb is idle in reset,
    // and a simulation that starts with rst_n low gives rst_n itself no edge,
    // while the synchroniser falls on the first reference edge.
    feedback_counter feedback_counter (
        .fb    (fb),
        .rst_n (rst_sync_n),
        .gray  (feedback_gray)
    );

    feedback_sampler feedback_sampler (
        .clk            (ref_clk),
        .rst_n          (rst_sync_n),
        .gray           (feedback_gray),
        .div_sync       (div_sync),
        .feedback_edges (feedback_edges),
        .reference_edge (reference_edge),
        .aligned        (aligned)
    );

    slip_detector slip_detector (
        .clk            (ref_clk),
        .rst_n          (rst_sync_n),
        .enable         (slip_enable),
        .hysteresis     (acquiring),
        .reference_edge (reference_edge),
        .feedback_edges (feedback_edges),
        .slip           (slip),
        .slip_up        (slip_up),
        .slip_double    (slip_double)
    );

    // REGISTERS
    register_file #(
        .CTRL_RESET    (CTRL_RESET),
        .BAND_RESET    (BAND_RESET),
        .FINE_RESET    (FINE_RESET),
        .GEAR0_RESET   (GEAR0_RESET),
        .GEAR1_RESET   (GEAR1_RESET),
        .GEAR2_RESET   (GEAR2_RESET),
        .GEAR3_RESET   (GEAR3_RESET),
        .ACQ_RESET     (ACQ_RESET),
        .TIMEOUT_RESET (TIMEOUT_RESET),
        .GUARD_RESET   (GUARD_RESET)
    ) register_file (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .write         (reg_write),
        .rdata         (reg_rdata),
        .enable        (enable),
        .n_select      (n_select),
        .auto_relock   (auto_relock),
        .band_override (band_override),
        .start_state   (start_state),
        .bias_wait     (bias_wait),
        .band_preset   (band_preset),
        .fine_preset   (fine_preset),
        .gear_table    (gear_table),
        .gear_select   (gear_select),
        .gear_selected (gear_selected),
        .acquire_shift (acquire_shift),
        .quiet_last    (quiet_last),
        .search_last   (search_last),
        .timeout       (timeout),
        .clearance     (clearance),
        .fine_per_edge (fine_per_edge),
        .restart       (restart),
        .state         (state),
        .gear          (gear),
        .band          (band),
        .fine          (fine),
        .band_step     (band_step),
        .lock          (lock),
        .loss_of_lock  (loss_of_lock),
        .cal_fail      (cal_fail)
    );

    // Code 3 is reserved and runs the divider as N = 20
    assign n_sel = n_select == 2'd3 ? 2'd2 : n_select;

    // SEQUENCER
    band_search band_search (
        .clk            (ref_clk),
        .rst_n          (rst_sync_n),
        .start          (search_start),
        .window_last    (search_last),
        .feedback_edges (feedback_edges),
        .reference_edge (reference_edge),
        .band           (search_band),
        .sync           (search_sync),
        .trial_start    (search_trial),
        .done           (search_done),
        .step           (search_step),
        .fail           (search_fail)
    );

    sequencer #(
        .START_AT_RESET (START_AT_RESET),
        .BAND_RESET     (BAND_RESET)
    ) sequencer (
        .clk            (ref_clk),
        .rst_n          (rst_sync_n),
        .enable         (enable),
        .start_state    (start_state),
        .auto_relock    (auto_relock),
        .band_override  (band_override),
        .band_preset    (band_preset),
        .bias_wait      (bias_wait),
        .quiet_last     (quiet_last),
        .timeout        (timeout),
        .clearance      (clearance),
        .fine_per_edge  (fine_per_edge),
        .restart        (restart),
        .gear_select    (gear_select),
        .feedback_edges (feedback_edges),
        .aligned        (aligned),
        .slip           (slip),
        .search_band    (search_band),
        .search_sync    (search_sync),
        .search_trial   (search_trial),
        .search_done    (search_done),
        .search_step    (search_step),
        .search_fail    (search_fail),
        .search_start   (search_start),
        .code           (integral[11:2]),
        .gear           (gear),
        .final_pass     (final_pass),
        .state          (state),
        .bias_en        (bias_en),
        .ring_en        (ring_en),
        .band           (band),
        .band_step      (band_step),
        .div_sync       (div_sync),
        .tracking       (tracking),
        .filter_run     (filter_run),
        .filter_mode    (filter_mode),
        .shifted_code   (shifted_code),
        .gear_restart   (gear_restart),
        .start_gear     (start_gear),
        .slip_enable    (slip_enable),
        .acquiring      (acquiring),
        .lock           (lock),
        .loss_of_lock   (loss_of_lock),
        .cal_fail       (cal_fail)
    );

    // LOOP FILTER
    assign gear_config = gear_table[16 * gear +: 16];

    loop_filter #(
        .FINE_RESET (FINE_START)
    ) loop_filter (
        .clk           (ref_clk),
        .rst_n         (rst_sync_n),
        .mode          (filter_mode),
        .early         (early),
        .preset        (fine_preset),
        .beta_shift    (gear_config[2:0]),
        .alpha_shift   (gear_config[5:3]),
        .acquire_shift (acquire_shift),
        .slip          (slip),
        .slip_up       (slip_up),
        .slip_double   (slip_double),
        .shifted_code  (shifted_code),
        .integral_next (integral_next),
        .integral      (integral),
        .fine_next     (fine_next),
        .fine          (fine)
    );

    gear_control gear_control (
        .clk            (ref_clk),
        .rst_n          (rst_sync_n),
        .tracking       (tracking),
        .run            (filter_run),
        .restart        (gear_restart),
        .early          (early),
        .feedback_edges (feedback_edges),
        .reference_edge (reference_edge),
        .aligned        (aligned),
        .integral_next  (integral_next),
        .alpha_shift    (gear_config[5:3]),
        .window_last    (gear_config[11:6]),
        .threshold      (gear_config[15:12]),
        .clearance      (clearance),
        .start_gear     (start_gear),
        .select         (gear_select),
        .selected_gear  (gear_selected),
        .gear           (gear),
        .count          (window_cycles),
        .final_pass     (final_pass)
    );

    // FINE DAC LINES
    fine_decoder #(
        .FINE_RESET (FINE_START)
    ) fine_decoder (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .fine_next (fine_next),
        .therm     (fine_therm),
        .binary    (fine_bin)
    );

endmodule

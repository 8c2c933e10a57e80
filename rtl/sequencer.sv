// Start-up, calibration and lock sequencer on the falling reference edge.

module sequencer #(
    parameter bit         START_AT_RESET = 1'b0,    // reset into SYNC, ring on
    parameter logic [4:0] BAND_RESET     = 5'd16
) (
    input  logic        clk,
    input  logic        rst_n,

    // settings
    input  logic        enable,
    input  logic [1:0]  start_state,
    input  logic        auto_relock,
    input  logic        band_override,
    input  logic [4:0]  band_preset,
    input  logic [7:0]  bias_wait,
    input  logic [5:0]  quiet_last,     // quiet window minus one
    input  logic [15:0] timeout,
    input  logic [7:0]  clearance,
    input  logic [7:0]  fine_per_edge,
    input  logic        restart,        // one cycle after a write that changes N or the band
    input  logic        gear_select,

    // feedback count
    input  logic [3:0]  feedback_edges,
    input  logic        aligned,
    input  logic        slip,

    // band search
    input  logic [4:0]  search_band,
    input  logic        search_sync,
    input  logic        search_trial,
    input  logic        search_done,
    input  logic [6:0]  search_step,
    input  logic        search_fail,
    output logic        search_start,

    // loop
    input  logic [9:0]  code,           // integer part of I
    input  logic [1:0]  gear,
    input  logic        final_pass,

    output logic [3:0]  state,
    output logic        bias_en,
    output logic        ring_en,
    output logic [4:0]  band,
    output logic [6:0]  band_step,
    output logic        div_sync,
    output logic        tracking,
    output logic        filter_run,
    output logic [2:0]  filter_mode,
    output logic [9:0]  shifted_code,
    output logic        gear_restart,
    output logic [1:0]  start_gear,
    output logic        slip_enable,
    output logic        acquiring,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail
);

    // STATE CODES
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] BIAS_WAIT   = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] ACQUIRE     = 4'd3;
    localparam logic [3:0] SYNC        = 4'd4;
    localparam logic [3:0] TRACK       = 4'd5;
    localparam logic [3:0] ALIVE       = 4'd6;
    localparam logic [3:0] FAIL        = 4'd7;

    // START STATE FIELD
    localparam logic [1:0] START_ACQUIRE = 2'd1;
    localparam logic [1:0] START_GEAR0   = 2'd2;
    localparam logic [1:0] START_FINAL   = 2'd3;

    // FILTER MODES
    localparam logic [2:0] HOLD    = 3'd0;
    localparam logic [2:0] PRESET  = 3'd1;
    localparam logic [2:0] CENTRE  = 3'd2;
    localparam logic [2:0] ACQUIRE_CODE = 3'd3;
    localparam logic [2:0] TRACK_CODE   = 3'd4;
    localparam logic [2:0] SHIFT   = 3'd5;

    // The ring must give this many feedback edges in one check window
    localparam int ALIVE_CYCLES = 8;
    localparam int ALIVE_EDGES = 2;

    localparam int RAIL_HOPS = 2;

    logic [7:0]  wait_count;
    logic [2:0]  alive_cycles;
    logic [4:0]  alive_edges;
    logic [15:0] timer;
    logic [5:0]  quiet;
    logic [1:0]  hops;
    logic        preset_path;
    logic [1:0]  gear_last;

    logic        wait_done;
    logic        preset_band;
    logic        preset_start;
    logic        running;
    logic        timed_out;
    logic [4:0]  alive_edges_next;
    logic        near_top, near_bottom, at_rail;
    logic        band_left;
    logic        hop, hop_fail;
    logic        step_band, lose_lock;
    logic [14:0] step_codes;
    logic [10:0] step_clamped;
    logic [9:0]  step_low;
    logic        acquired;
    logic        alive_window_end, alive_pass;

    // BIAS WAIT
    // Greater-or-equal lets a write that shortens the wait end it on the next
    // edge. A wait of 0 takes one cycle, as a wait of 1 does.
    assign wait_done = {1'b0, wait_count} + 9'd1 >= {1'b0, bias_wait};
    assign preset_start = start_state == START_GEAR0 || start_state == START_FINAL;
    assign preset_band = band_override || preset_start;
    assign running = state == BAND_SEARCH || state == ACQUIRE || state == SYNC
                  || state == TRACK || state == FAIL;

    // RING CHECK
    assign alive_edges_next = alive_edges[4] ? alive_edges : alive_edges + {1'b0, feedback_edges};
    assign alive_window_end = alive_cycles == 3'(ALIVE_CYCLES - 1);
    assign alive_pass = state == ALIVE && alive_window_end && alive_edges_next >= 5'(ALIVE_EDGES);

    // RAIL GUARD
    // In acquisition the integral follows the fine code, so I serves both.
    assign near_top = code >= 10'd1023 - {2'd0, clearance};
    assign near_bottom = code <= {2'd0, clearance};
    assign at_rail = code == 10'd0 || code == 10'd1023;

    // A high code means the ring is slow, so the band moves down to a faster one
    assign band_left = near_top ? band != 5'd0 : band != 5'd31;

    assign timed_out = timer >= timeout;

    // BAND STEP IN LOCK
    assign step_codes = {8'd0, band_step} * {7'd0, fine_per_edge};
    assign step_clamped = step_codes > 15'd1023 ? 11'd1023 : step_codes[10:0];

    assign step_low = step_clamped[9:0];
    assign shifted_code = near_top
        ? ({1'b0, code} > step_clamped ? code - step_low : 10'd0)
        : ({1'b0, code} + step_clamped > 11'd1023 ? 10'd1023 : code + step_low);

    // EVENTS
    assign acquired = {2'd0, quiet} + 8'd1 > {2'd0, quiet_last} && !slip;

    always_comb begin
        hop = 1'b0;
        hop_fail = 1'b0;
        step_band = 1'b0;
        lose_lock = 1'b0;

        if (state == ACQUIRE && (near_top || near_bottom)) begin
            hop = band_left && hops != 2'(RAIL_HOPS);
            hop_fail = !hop;
        end else if (state == TRACK && filter_run) begin
            if (lock) begin
                if (slip) begin
                    lose_lock = 1'b1;
                end else if ((near_top || near_bottom) && gear == 2'd3 && band_left) begin
                    step_band = 1'b1;
                end else if (at_rail) begin
                    lose_lock = 1'b1;
                end
            end else if (near_top || near_bottom) begin
                hop = band_left && hops != 2'(RAIL_HOPS);
                hop_fail = !hop;
            end
        end
    end

    // FILTER MODE
    always_comb begin
        case (state)
            IDLE, BIAS_WAIT, ALIVE: filter_mode = preset_start ? PRESET : CENTRE;
            BAND_SEARCH:            filter_mode = CENTRE;
            ACQUIRE:                filter_mode = hop ? CENTRE : hop_fail ? HOLD : ACQUIRE_CODE;
            SYNC:                   filter_mode = preset_path ? PRESET : HOLD;
            TRACK: begin
                if (hop)
                    filter_mode = CENTRE;
                else if (step_band)
                    filter_mode = SHIFT;
                else if (filter_run && !hop_fail && !lose_lock)
                    filter_mode = TRACK_CODE;
                else
                    filter_mode = HOLD;
            end
            default:                filter_mode = HOLD;
        endcase
        if (restart && running)
            filter_mode = CENTRE;
    end

    assign tracking = state == TRACK;
    assign filter_run = tracking && !div_sync;
    assign gear_restart = step_band;
    assign start_gear = preset_path && start_state == START_FINAL ? 2'd3 : 2'd0;
    assign acquiring = state == ACQUIRE;
    assign slip_enable = state == ACQUIRE || (state == TRACK && aligned);
    assign search_start = enable && !band_override
                       && (restart && running
                           || alive_pass && !preset_start && start_state != START_ACQUIRE);

    // STATE MACHINE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START_AT_RESET ? SYNC : IDLE;
            bias_en <= START_AT_RESET;
            ring_en <= START_AT_RESET;
            band <= START_AT_RESET ? BAND_RESET : 5'd16;
            preset_path <= START_AT_RESET;
            band_step <= 7'd0;
            wait_count <= 8'd0;
            alive_cycles <= 3'd0;
            alive_edges <= 5'd0;
            timer <= 16'd0;
            quiet <= 6'd0;
            hops <= 2'd0;
            gear_last <= 2'd0;
            lock <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_fail <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            bias_en <= 1'b0;
            ring_en <= 1'b0;
            preset_path <= 1'b0;
            wait_count <= 8'd0;
            timer <= 16'd0;
            hops <= 2'd0;
            lock <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_fail <= 1'b0;
        end else if (restart && running) begin
            // The divider takes a new N at its terminal count, so the search
            // starts at once.
            state <= band_override ? ACQUIRE : BAND_SEARCH;
            if (band_override)
                band <= band_preset;
            preset_path <= 1'b0;
            timer <= 16'd0;
            quiet <= 6'd0;
            hops <= 2'd0;
            lock <= 1'b0;
            loss_of_lock <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            gear_last <= gear;

            case (state)
                // The ring is enabled with the bias, so the wait covers the
                // ring's start from its latched state and the settling of its
                // filtered header as well as the bias. The band is set first,
                // because a band change moves vring and restarts that tail.
                IDLE: begin
                    state <= BIAS_WAIT;
                    bias_en <= 1'b1;
                    ring_en <= 1'b1;
                    wait_count <= 8'd0;
                    hops <= 2'd0;
                    if (preset_band)
                        band <= band_preset;
                end

                BIAS_WAIT: begin
                    wait_count <= wait_count + 8'd1;
                    timer <= 16'd0;
                    alive_cycles <= 3'd0;
                    alive_edges <= 5'd0;
                    if (wait_done)
                        state <= ALIVE;
                end

                ALIVE: begin
                    timer <= timer + 16'd1;
                    alive_cycles <= alive_cycles + 3'd1;
                    alive_edges <= alive_window_end ? 5'd0 : alive_edges_next;
                    if (alive_pass) begin
                        timer <= 16'd0;
                        quiet <= 6'd0;
                        if (preset_start) begin
                            state <= SYNC;
                            preset_path <= 1'b1;
                        end else if (start_state == START_ACQUIRE || band_override) begin
                            state <= ACQUIRE;
                        end else begin
                            state <= BAND_SEARCH;
                        end
                    end else if (timed_out) begin
                        state <= FAIL;
                    end
                end

                BAND_SEARCH: begin
                    band <= search_band;
                    timer <= search_trial ? 16'd0 : timer + 16'd1;
                    if (search_done) begin
                        timer <= 16'd0;
                        quiet <= 6'd0;
                        band_step <= search_step;
                        state <= search_fail ? FAIL : ACQUIRE;
                    end else if (timed_out) begin
                        state <= FAIL;
                    end
                end

                ACQUIRE: begin
                    timer <= timer + 16'd1;
                    quiet <= slip ? 6'd0 : quiet + 6'd1;
                    if (hop) begin
                        band <= near_top ? band - 5'd1 : band + 5'd1;
                        hops <= hops + 2'd1;
                        timer <= 16'd0;
                        quiet <= 6'd0;
                    end else if (hop_fail || timed_out) begin
                        state <= FAIL;
                    end else if (acquired) begin
                        state <= SYNC;
                    end
                end

                SYNC: begin
                    state <= TRACK;
                    timer <= 16'd0;
                end

                TRACK: begin
                    timer <= gear != gear_last ? 16'd0 : timer + 16'd1;
                    if (gear_select)
                        lock <= 1'b0;

                    if (hop) begin
                        band <= near_top ? band - 5'd1 : band + 5'd1;
                        hops <= hops + 2'd1;
                        timer <= 16'd0;
                        quiet <= 6'd0;
                        state <= ACQUIRE;
                    end else if (hop_fail) begin
                        state <= FAIL;
                    end else if (step_band) begin
                        band <= near_top ? band - 5'd1 : band + 5'd1;
                    end else if (lose_lock) begin
                        lock <= 1'b0;
                        loss_of_lock <= 1'b1;
                        timer <= 16'd0;
                        quiet <= 6'd0;
                        if (auto_relock)
                            state <= ACQUIRE;
                    end else if (final_pass) begin
                        lock <= 1'b1;
                        loss_of_lock <= 1'b0;
                    end else if (!lock && timed_out) begin
                        state <= FAIL;
                    end
                end

                FAIL: ;

                default: state <= IDLE;
            endcase

            if (state == FAIL) begin
                lock <= 1'b0;
                loss_of_lock <= 1'b1;
                cal_fail <= 1'b1;
            end
        end
    end

    // DIVIDER RESTART
    // div_sync is high for one full reference cycle and falls on a falling
    // edge, so the first feedback edge lands near the next rising edge. The
    // decision that precedes the release is not valid, so the filter starts
    // one falling edge after the release.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            div_sync <= 1'b0;
        else
            div_sync <= enable && !(restart && running)
                     && (state == SYNC || (state == BAND_SEARCH && search_sync));
    end

endmodule

// Start-up sequencer and divider restart.

module sequencer #(
    parameter bit         START_AT_RESET = 1'b0,    // reset into SYNC, ring on
    parameter logic [4:0] BAND_RESET     = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [1:0] start_state,
    input  logic       band_override,
    input  logic [4:0] band_preset,
    input  logic [7:0] bias_wait,

    output logic [3:0] state,
    output logic       bias_en,
    output logic       ring_en,
    output logic [4:0] band,
    output logic       div_sync,     // falling edge
    output logic       tracking,     // filter and gears may run
    output logic       filter_run    // falling-edge update enable
);

    // STATE CODES
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] BIAS_WAIT   = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] ACQUIRE     = 4'd3;
    localparam logic [3:0] SYNC        = 4'd4;
    localparam logic [3:0] TRACK       = 4'd5;

    // START STATE FIELD
    localparam logic [1:0] START_ACQUIRE = 2'd1;
    localparam logic [1:0] START_GEAR0   = 2'd2;
    localparam logic [1:0] START_FINAL   = 2'd3;

    logic [7:0] wait_count;
    logic       wait_done;
    logic       preset_band;
    logic       preset_start;

    // BIAS WAIT
    // Greater-or-equal lets a write that shortens the wait end it on the next
    // edge. A wait of 0 takes one cycle, as a wait of 1 does.
    assign wait_done = {1'b0, wait_count} + 9'd1 >= {1'b0, bias_wait};
    assign preset_start = start_state == START_GEAR0 || start_state == START_FINAL;
    assign preset_band = band_override || preset_start;

    // STATE MACHINE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START_AT_RESET ? SYNC : IDLE;
            wait_count <= '0;
            bias_en <= START_AT_RESET;
            ring_en <= START_AT_RESET;
            band <= START_AT_RESET ? BAND_RESET : 5'd16;
        end else if (!enable) begin
            state <= IDLE;
            wait_count <= '0;
            bias_en <= 1'b0;
            ring_en <= 1'b0;
        end else begin
            case (state)
                // The ring is enabled with the bias, so the wait covers the
                // ring's start from its latched state and the settling of its
                // filtered header as well as the bias. The band is set first,
                // because a band change moves vring and restarts that tail.
                IDLE: begin
                    state <= BIAS_WAIT;
                    bias_en <= 1'b1;
                    ring_en <= 1'b1;
                    if (preset_band)
                        band <= band_preset;
                end

                BIAS_WAIT: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_done) begin
                        if (preset_start)
                            state <= SYNC;
                        else if (start_state == START_ACQUIRE)
                            state <= ACQUIRE;
                        else
                            state <= BAND_SEARCH;
                    end
                end

                // Band search and acquisition are not built yet, so the
                // sequencer stops in these states. Acquisition will hand
                // over through SYNC like the gear-0 start does.
                BAND_SEARCH: ;
                ACQUIRE: ;

                SYNC: state <= TRACK;

                default: ;
            endcase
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
            div_sync <= state == SYNC;
    end

    assign tracking = state == TRACK;
    assign filter_run = tracking && !div_sync;

endmodule

// Control and status registers on the reference-domain write bus.

module register_file #(
    parameter logic [15:0] CTRL_RESET    = 16'h780C,
    parameter logic [4:0]  BAND_RESET    = 5'd16,
    parameter logic [9:0]  FINE_RESET    = 10'd512,
    parameter logic [15:0] GEAR0_RESET   = {4'd4, 6'd15, 3'd6, 3'd6},
    parameter logic [15:0] GEAR1_RESET   = {4'd4, 6'd15, 3'd4, 3'd4},
    parameter logic [15:0] GEAR2_RESET   = {4'd4, 6'd15, 3'd2, 3'd2},
    parameter logic [15:0] GEAR3_RESET   = {4'd15, 6'd31, 3'd0, 3'd0},
    parameter logic [15:0] ACQ_RESET     = {6'd63, 6'd31, 4'd7},
    parameter logic [15:0] TIMEOUT_RESET = 16'd1024,
    parameter logic [15:0] GUARD_RESET   = {8'd160, 8'd48}
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    // CTRL fields
    output logic        enable,
    output logic [1:0]  n_select,
    output logic        auto_relock,
    output logic        band_override,
    output logic [1:0]  start_state,
    output logic [7:0]  bias_wait,      // reference cycles

    output logic [4:0]  band_preset,
    output logic [9:0]  fine_preset,
    output logic [63:0] gear_table,     // GEAR3 in the top word
    output logic        gear_select,    // one cycle after a GEAR_SELECT write
    output logic [1:0]  gear_selected,

    // ACQ, TIMEOUT and GUARD fields
    output logic [3:0]  acquire_shift,
    output logic [5:0]  quiet_last,
    output logic [5:0]  search_last,
    output logic [15:0] timeout,
    output logic [7:0]  clearance,
    output logic [7:0]  fine_per_edge,

    output logic        restart,        // one cycle after a write that changes N or the band

    // status
    input  logic [3:0]  state,
    input  logic [1:0]  gear,
    input  logic [4:0]  band,
    input  logic [9:0]  fine,
    input  logic [6:0]  band_step,
    input  logic        lock,
    input  logic        loss_of_lock,
    input  logic        cal_fail
);

    // ADDRESS MAP
    localparam logic [3:0] ADDR_CTRL        = 4'd0;
    localparam logic [3:0] ADDR_BAND        = 4'd1;
    localparam logic [3:0] ADDR_FINE        = 4'd2;
    localparam logic [3:0] ADDR_GEAR0       = 4'd3;
    localparam logic [3:0] ADDR_GEAR1       = 4'd4;
    localparam logic [3:0] ADDR_GEAR2       = 4'd5;
    localparam logic [3:0] ADDR_GEAR3       = 4'd6;
    localparam logic [3:0] ADDR_STATUS      = 4'd7;
    localparam logic [3:0] ADDR_CODE        = 4'd8;
    localparam logic [3:0] ADDR_GEAR_SELECT = 4'd9;
    localparam logic [3:0] ADDR_ACQ         = 4'd10;
    localparam logic [3:0] ADDR_TIMEOUT     = 4'd11;
    localparam logic [3:0] ADDR_GUARD       = 4'd12;
    localparam logic [3:0] ADDR_STEP        = 4'd13;

    logic [6:0]  ctrl;
    logic [15:0] gear0, gear1, gear2, gear3;
    logic [15:0] acq, guard;
    logic        changes_band;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl <= CTRL_RESET[6:0];
            bias_wait <= CTRL_RESET[15:8];
            band_preset <= BAND_RESET;
            fine_preset <= FINE_RESET;
            gear0 <= GEAR0_RESET;
            gear1 <= GEAR1_RESET;
            gear2 <= GEAR2_RESET;
            gear3 <= GEAR3_RESET;
            acq <= ACQ_RESET;
            timeout <= TIMEOUT_RESET;
            guard <= GUARD_RESET;
        end else if (write) begin
            case (addr)
                ADDR_CTRL: begin
                    ctrl <= wdata[6:0];
                    bias_wait <= wdata[15:8];
                end
                ADDR_BAND:    band_preset <= wdata[4:0];
                ADDR_FINE:    fine_preset <= wdata[9:0];
                ADDR_GEAR0:   gear0 <= wdata;
                ADDR_GEAR1:   gear1 <= wdata;
                ADDR_GEAR2:   gear2 <= wdata;
                ADDR_GEAR3:   gear3 <= wdata;
                ADDR_ACQ:     acq <= wdata;
                ADDR_TIMEOUT: timeout <= wdata;
                ADDR_GUARD:   guard <= wdata;
                default: ;
            endcase
        end
    end

    assign gear_table = {gear3, gear2, gear1, gear0};

    // PULSES
    // Each pulse is held for one whole cycle, so the logic on the falling
    // edge sees it once.
    assign changes_band = addr == ADDR_CTRL && (wdata[2:1] != ctrl[2:1] || wdata[4] != ctrl[4])
                       || addr == ADDR_BAND && wdata[4:0] != band_preset;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear_select <= 1'b0;
            gear_selected <= 2'd0;
            restart <= 1'b0;
        end else begin
            gear_select <= write && addr == ADDR_GEAR_SELECT;
            if (write && addr == ADDR_GEAR_SELECT)
                gear_selected <= wdata[1:0];
            restart <= write && changes_band;
        end
    end

    assign enable = ctrl[0];
    assign n_select = ctrl[2:1];
    assign auto_relock = ctrl[3];
    assign band_override = ctrl[4];
    assign start_state = ctrl[6:5];

    assign acquire_shift = acq[3:0];
    assign quiet_last = acq[9:4];
    assign search_last = acq[15:10];
    assign clearance = guard[7:0];
    assign fine_per_edge = guard[15:8];

    // READ MUX
    logic [15:0] status;

    assign status = {2'd0, band, cal_fail, loss_of_lock, lock, gear, state};

    always_comb begin
        case (addr)
            ADDR_CTRL:    rdata = {bias_wait, 1'b0, ctrl};
            ADDR_BAND:    rdata = {11'd0, band_preset};
            ADDR_FINE:    rdata = {6'd0, fine_preset};
            ADDR_GEAR0:   rdata = gear0;
            ADDR_GEAR1:   rdata = gear1;
            ADDR_GEAR2:   rdata = gear2;
            ADDR_GEAR3:   rdata = gear3;
            ADDR_STATUS:  rdata = status;
            ADDR_CODE:    rdata = {6'd0, fine};
            ADDR_ACQ:     rdata = acq;
            ADDR_TIMEOUT: rdata = timeout;
            ADDR_GUARD:   rdata = guard;
            ADDR_STEP:    rdata = {9'd0, band_step};
            default:      rdata = 16'd0;
        endcase
    end

endmodule

// Controller top for ngspice d_cosim under Icarus.

`timescale 1ps / 1ps

// The shim maps d_cosim's input vector onto the inputs in the order below and
// then the output vector onto the outputs, each port MSB first. Ports must stay
// within 32 bits for the Icarus shim.
module controller_cosim #(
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
    parameter bit          START_AT_RESET = 1'b0    // start from preset voltages
) (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        early,
    input  logic        fb,
    input  logic        reg_write,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,

    output logic        bias_en,
    output logic        ring_en,
    output logic [4:0]  band,
    output logic [30:0] fine_therm,
    output logic [4:0]  fine_bin,
    output logic [1:0]  n_sel,
    output logic        div_sync,
    output logic        lock,
    output logic        loss_of_lock,
    output logic        cal_fail,
    output logic [1:0]  gear,
    output logic [9:0]  fine,
    output logic [15:0] reg_rdata,
    output logic [11:0] integral,
    output logic [5:0]  window_cycles,
    output logic [3:0]  state,
    output logic [6:0]  band_step
);

    controller #(
        .CTRL_RESET     (CTRL_RESET),
        .BAND_RESET     (BAND_RESET),
        .FINE_RESET     (FINE_RESET),
        .GEAR0_RESET    (GEAR0_RESET),
        .GEAR1_RESET    (GEAR1_RESET),
        .GEAR2_RESET    (GEAR2_RESET),
        .GEAR3_RESET    (GEAR3_RESET),
        .ACQ_RESET      (ACQ_RESET),
        .TIMEOUT_RESET  (TIMEOUT_RESET),
        .GUARD_RESET    (GUARD_RESET),
        .START_AT_RESET (START_AT_RESET)
    ) controller (.*);

endmodule

// Controller top for ngspice d_cosim under Icarus.

`timescale 1ps / 1ps

// The shim maps d_cosim's input vector onto the inputs in the order below and
// then the output vector onto the outputs, each port MSB first. Ports must stay
// within 32 bits for the Icarus shim.
module controller_cosim (
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        early,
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
    output logic [15:0] reg_rdata
);

    controller controller (.*);

endmodule

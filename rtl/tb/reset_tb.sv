// Reset test: no controller output may be unknown after reset.

`timescale 1ps / 1ps

module reset_tb;

    localparam int HALF_PERIOD = 12500;
    localparam int RELEASES = 4;
    localparam int CYCLES = 400;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic        early = 1'b0;
    logic        fb = 1'b0;

    // OUTPUTS OF BOTH STARTS
    logic [87:0] outputs [2];
    int          seed = 5;
    int          unknown_outputs = 0;
    int          samples = 0;

    for (genvar start = 0; start < 2; start++) begin : starts
        logic [15:0] reg_rdata;
        logic        bias_en, ring_en, div_sync, lock, loss_of_lock, cal_fail;
        logic [4:0]  band;
        logic [30:0] fine_therm;
        logic [4:0]  fine_bin;
        logic [1:0]  n_sel;
        logic [1:0]  gear;
        logic [9:0]  fine;
        logic [11:0] integral;
        logic [5:0]  window_cycles;
        logic [3:0]  state;
        logic [6:0]  band_step;

        controller #(
            .CTRL_RESET     (start == 1 ? 16'h186D : 16'h780C),
            .START_AT_RESET (start == 1)
        ) dut (.*);

        assign outputs[start] = {reg_rdata, bias_en, ring_en, div_sync, lock, loss_of_lock,
                                 cal_fail, band, fine_therm, fine_bin, n_sel, gear, fine,
                                 integral, window_cycles, state, band_step};
    end

    always #(HALF_PERIOD) ref_clk = !ref_clk;

    // RANDOM INPUTS
    // The bus, the detector bit and the feedback period change at random on
    // every cycle, with reset held or not.
    always @(posedge ref_clk) begin
        reg_addr <= #200 4'($urandom(seed));
        reg_wdata <= #200 16'($urandom);
        reg_write <= #200 ($urandom % 4) == 0;
        early <= #200 $urandom % 2;
    end

    // The feedback clock starts only after the first release, so nothing but
    // the reset itself may clear the feedback counter.
    bit feedback_on = 1'b0;

    always begin
        wait (feedback_on);
        #(HALF_PERIOD / 2 + $urandom % HALF_PERIOD);
        fb = 1'b1;
        #(HALF_PERIOD / 2);
        fb = 1'b0;
    end

    task automatic count_unknown();
        for (int start = 0; start < 2; start++)
            for (int bit_index = 0; bit_index < 88; bit_index++)
                if (outputs[start][bit_index] !== 1'b0 && outputs[start][bit_index] !== 1'b1)
                    unknown_outputs++;
        samples++;
    endtask

    initial begin
        for (int release_index = 0; release_index < RELEASES; release_index++) begin
            rst_n = 1'b0;
            #(HALF_PERIOD / 3 + 1000 * release_index);
            repeat (3) @(posedge ref_clk);
            #(700 * release_index + 100);
            rst_n = 1'b1;
            feedback_on = 1'b1;

            // every edge after the synchroniser lets go
            repeat (2) @(posedge ref_clk);
            for (int cycle = 0; cycle < CYCLES; cycle++) begin
                @(posedge ref_clk);
                #(HALF_PERIOD - 1);
                count_unknown();
                @(negedge ref_clk);
                #(HALF_PERIOD - 1);
                count_unknown();
            end
        end
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish_and_return(unknown_outputs == 0 && samples == 2 * RELEASES * CYCLES ? 0 : 1);
    end

endmodule

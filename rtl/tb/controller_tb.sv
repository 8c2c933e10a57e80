// Self-checking controller testbench around a phase-domain loop model.

`timescale 1ps / 1ps

module controller_tb;

    localparam int HALF_PERIOD = 12500;
    localparam real PPM_PER_CODE = 98.0;

    // REGISTER MAP
    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] FINE = 4'd2;
    localparam logic [3:0] GEAR0 = 4'd3;
    localparam logic [3:0] STATUS = 4'd7;
    localparam logic [3:0] CODE = 4'd8;
    localparam logic [3:0] GEAR_SELECT = 4'd9;

    // CTRL values (N = 20, bias wait 8)
    localparam logic [15:0] RUN_SEARCH = 16'h080D;
    localparam logic [15:0] RUN_GEAR0 = 16'h084D;
    localparam logic [15:0] STOP_GEAR0 = 16'h084C;
    localparam logic [15:0] RUN_FINAL = 16'h086D;

    // Preset start (gear-0 start, bias wait 80)
    localparam logic [15:0] PRESET_CTRL = 16'h504D;
    localparam logic [4:0]  PRESET_BAND = 5'd5;
    localparam logic [9:0]  PRESET_FINE = 10'd736;

    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic        early = 1'b0;
    logic        fb = 1'b0;
    logic        bias_en, ring_en, div_sync;
    logic [4:0]  band;
    logic [30:0] fine_therm;
    logic [4:0]  fine_bin;
    logic [1:0]  n_sel;
    logic        lock, loss_of_lock, cal_fail;
    logic [1:0]  gear;
    logic [9:0]  fine;
    logic [11:0] integral;
    logic [5:0]  window_cycles;
    logic [3:0]  state;
    logic [6:0]  band_step;

    int passed = 0;
    int failed = 0;

    controller dut (.*);

    // PRESET START INSTANCE
    logic        preset_rst_n = 1'b0;
    logic        preset_early = 1'b0;
    logic        preset_bias_en, preset_ring_en, preset_div_sync;
    logic [4:0]  preset_band;
    logic [30:0] preset_fine_therm;
    logic [4:0]  preset_fine_bin;
    logic [1:0]  preset_n_sel;
    logic        preset_lock, preset_loss_of_lock, preset_cal_fail;
    logic [1:0]  preset_gear;
    logic [9:0]  preset_fine;
    logic [15:0] preset_rdata;
    logic [11:0] preset_integral;
    logic [5:0]  preset_window_cycles;
    logic [3:0]  preset_state;
    logic [6:0]  preset_band_step;

    controller_cosim #(
        .CTRL_RESET     (PRESET_CTRL),
        .BAND_RESET     (PRESET_BAND),
        .FINE_RESET     (PRESET_FINE),
        .START_AT_RESET (1'b1)
    ) preset_dut (
        .rst_n         (preset_rst_n),
        .ref_clk       (ref_clk),
        .early         (preset_early),
        .fb            (fb),
        .reg_write     (1'b0),
        .reg_addr      (CTRL),
        .reg_wdata     (16'd0),
        .bias_en       (preset_bias_en),
        .ring_en       (preset_ring_en),
        .band          (preset_band),
        .fine_therm    (preset_fine_therm),
        .fine_bin      (preset_fine_bin),
        .n_sel         (preset_n_sel),
        .div_sync      (preset_div_sync),
        .lock          (preset_lock),
        .loss_of_lock  (preset_loss_of_lock),
        .cal_fail      (preset_cal_fail),
        .gear          (preset_gear),
        .fine          (preset_fine),
        .reg_rdata     (preset_rdata),
        .integral      (preset_integral),
        .window_cycles (preset_window_cycles),
        .state         (preset_state),
        .band_step     (preset_band_step)
    );

    always #(HALF_PERIOD) ref_clk = !ref_clk;

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t ps", name, $time);
        end
    endtask

    // BUS CYCLES
    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        data = reg_rdata;
    endtask

    function automatic logic [15:0] gear_word(input int beta_shift, input int alpha_shift,
                                              input int window, input int threshold);
        return 16'((threshold << 12) | ((window - 1) << 6) | (alpha_shift << 3) | beta_shift);
    endfunction

    // LOOP MODEL
    // theta is the feedback edge lead over the reference edge in ps. The ring
    // gains 98 ppm per code above lock_code, integrated over each half cycle
    // with the code that held during it.
    real theta = 0.0;
    real theta_start = 500.0;
    int  lock_code = 530;
    bit  model_on = 1'b0;
    int  model_mode = 0;             // 0 loop, 1 stuck early, 2 stuck late, 3 pattern
    logic [7:0] pattern = 8'd0;      // early bits, update 0 first
    int  pattern_length = 1;
    int  pattern_index = 0;

    always @(negedge div_sync) begin
        model_on = 1'b1;
        theta = theta_start;
    end

    always @(negedge ref_clk) begin
        if (model_on)
            theta += HALF_PERIOD * PPM_PER_CODE * 1.0e-6 * (real'(fine) - real'(lock_code));
        if (dut.filter_run)
            pattern_index = (pattern_index + 1) % pattern_length;
    end

    always @(posedge ref_clk) begin
        if (model_on)
            theta += HALF_PERIOD * PPM_PER_CODE * 1.0e-6 * (real'(fine) - real'(lock_code));
        case (model_mode)
            1: early <= #100 1'b1;
            2: early <= #100 1'b0;
            3: early <= #100 pattern[pattern_index];
            default: early <= #100 (model_on && theta > 0.0);
        endcase
    end

    // FEEDBACK CLOCK
    // Each edge leads its reference edge by theta and is dropped while the
    // divider is held.
    always @(posedge ref_clk) begin : feedback_edge
        int lead;
        lead = int'(theta > 12000.0 ? 12000.0 : theta < -12000.0 ? -12000.0 : theta);
        fork
            begin
                #(2 * HALF_PERIOD - lead);
                if (!div_sync) begin
                    fb = 1'b1;
                    #(HALF_PERIOD) fb = 1'b0;
                end
            end
        join_none
    end

    // GEAR REFERENCE
    // Shadow of the gear rule, rebuilt from the integral register and the
    // detector bit at every filter update.
    int unsigned expected_gear = 0;
    bit          expected_lock = 1'b0;
    int          window_count = 0;
    int          window_min, window_max;
    bit          window_early, window_late;
    bit          gear_checking = 1'b0;
    int          gear_mismatches = 0;
    int          updates = 0;
    int          lock_update = -1;
    int          gear_update[4] = '{0, -1, -1, -1};

    function automatic logic [15:0] gear_setting(input int index);
        case (index)
            0: return dut.register_file.gear0;
            1: return dut.register_file.gear1;
            2: return dut.register_file.gear2;
            default: return dut.register_file.gear3;
        endcase
    endfunction

    always @(negedge ref_clk) begin : gear_reference
        logic [15:0] setting;
        int          beta, window, limit, code, integral;
        bit          was_running, sample_early;

        was_running = dut.filter_run;
        sample_early = early;
        setting = gear_setting(expected_gear);
        #1;
        if (!dut.tracking) begin
            expected_gear = 0;
            expected_lock = 1'b0;
            window_count = 0;
            updates = 0;
        end else if (was_running && gear_checking) begin
            integral = dut.loop_filter.integral;
            updates++;
            if (window_count == 0) begin
                window_min = integral;
                window_max = integral;
                window_early = 1'b0;
                window_late = 1'b0;
            end
            window_min = integral < window_min ? integral : window_min;
            window_max = integral > window_max ? integral : window_max;
            window_early |= sample_early;
            window_late |= !sample_early;
            window_count++;

            window = int'(setting[11:6]) + 1;
            if (window_count == window) begin
                beta = 1 << setting[2:0];
                limit = int'(setting[15:12]) << setting[5:3];
                code = integral / 4;
                if (window_max - window_min < limit && window_early && window_late
                        && code > beta + 32 && 1023 - code > beta + 32) begin
                    if (expected_gear == 3) begin
                        if (!expected_lock)
                            lock_update = updates;
                        expected_lock = 1'b1;
                    end else begin
                        expected_gear++;
                        gear_update[expected_gear] = updates;
                    end
                end
                window_count = 0;
            end

            if (gear != 2'(expected_gear) || lock != expected_lock)
                gear_mismatches++;
        end
    end

    // DIVIDER RESTART WATCH
    int sync_high_ps = 0;
    int sync_pulses = 0;
    bit sync_on_falling = 1'b1;
    time sync_rise = 0;

    // X to 0 at reset is no pulse
    always @(div_sync) begin
        if (div_sync === 1'b1) begin
            sync_rise = $time;
        end else if (div_sync === 1'b0 && sync_rise > 0) begin
            sync_pulses++;
            sync_high_ps = int'($time - sync_rise);
            sync_on_falling &= (ref_clk == 1'b0);
            sync_rise = 0;
        end
    end

    // SCENARIOS
    task automatic apply_reset();
        rst_n = 1'b0;
        reg_write = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
    endtask

    // Counts bit by bit, because Icarus $isunknown misreads vectors wider
    // than 64 bits.
    int unknown_outputs = 0;

    task automatic check_outputs_known(input string when);
        logic [76:0] outputs;
        int          unknown = 0;

        outputs = {bias_en, ring_en, band, fine_therm, fine_bin, n_sel, div_sync,
                   lock, loss_of_lock, cal_fail, gear, fine, reg_rdata};
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown++;
        unknown_outputs += unknown;
        check(unknown == 0, {"outputs known ", when});
    endtask

    task automatic test_reset();
        logic [15:0] value;

        // every input but the address unknown during reset
        #10;
        rst_n = 1'b0;
        reg_addr = 'x;
        reg_wdata = 'x;
        reg_write = 1'bx;
        early = 1'bx;
        #1;
        reg_addr = 4'd0;
        check_outputs_known("at reset assertion");
        repeat (4) @(posedge ref_clk);
        check_outputs_known("in reset");

        reg_wdata = 16'd0;
        reg_write = 1'b0;
        early = 1'b0;
        @(negedge ref_clk);
        rst_n = 1'b1;
        @(posedge ref_clk);
        #1;
        check(!dut.rst_sync_n, "reset held through the first edge after release");
        @(posedge ref_clk);
        #1;
        check(dut.rst_sync_n, "reset released on the second edge");
        repeat (3) @(negedge ref_clk);
        check_outputs_known("after release");

        read_register(CTRL, value);
        check(value == 16'h780C, "CTRL reset value");
        read_register(BAND, value);
        check(value == 16'd16, "BAND reset value");
        read_register(FINE, value);
        check(value == 16'd512, "FINE reset value");
        read_register(GEAR0, value);
        check(value == gear_word(6, 6, 16, 4), "GEAR0 reset (64, 16)");
        read_register(GEAR0 + 4'd1, value);
        check(value == gear_word(4, 4, 16, 4), "GEAR1 reset (16, 4)");
        read_register(GEAR0 + 4'd2, value);
        check(value == gear_word(2, 2, 16, 4), "GEAR2 reset (4, 1)");
        read_register(GEAR0 + 4'd3, value);
        check(value == gear_word(0, 0, 32, 4), "GEAR3 reset (1, 1/4)");
        read_register(STATUS, value);
        check(value == 16'h2000, "STATUS after reset");
        check(n_sel == 2'd2 && !bias_en && !ring_en && !div_sync, "outputs idle after reset");
    endtask

    task automatic test_registers();
        logic [15:0] value;

        write_register(BAND, 16'hFFE7);
        read_register(BAND, value);
        check(value == 16'h0007, "BAND keeps 5 bits");
        write_register(FINE, 16'hF3FF);
        read_register(FINE, value);
        check(value == 16'h03FF, "FINE keeps 10 bits");
        write_register(GEAR0 + 4'd2, 16'hA5C3);
        read_register(GEAR0 + 4'd2, value);
        check(value == 16'hA5C3, "GEAR2 write and read");
        read_register(4'd12, value);
        check(value == 16'd0, "unmapped address reads zero");

        write_register(CTRL, 16'h0000);
        check(n_sel == 2'd0, "N = 12 selects 00");
        write_register(CTRL, 16'h0002);
        check(n_sel == 2'd1, "N = 16 selects 01");
        write_register(CTRL, 16'h0004);
        check(n_sel == 2'd2, "N = 20 selects 10");
        write_register(CTRL, 16'h0006);
        check(n_sel == 2'd2, "reserved N code runs as 20");

        apply_reset();
    endtask

    // BIAS WAIT
    time bias_rise = 0;
    time wait_end = 0;
    logic [2:0] last_state = 3'd0;

    always @(posedge bias_en) bias_rise = $time;
    always @(dut.state) begin
        if (last_state == 3'd1 && dut.state != 3'd1)
            wait_end = $time;
        last_state = dut.state;
    end

    // A band-search start avoids a restart. The result is -1 when the wait
    // does not end a whole number of cycles after bias_en rises.
    task automatic measure_bias_wait(input logic [15:0] ctrl_word, output int cycles);
        write_register(CTRL, 16'h0000);
        wait_end = 0;
        write_register(CTRL, ctrl_word);
        for (int cycle = 0; cycle < 300 && wait_end == 0; cycle++)
            @(posedge ref_clk);
        if (wait_end == 0 || (wait_end - bias_rise) % (2 * HALF_PERIOD) != 0)
            cycles = -1;
        else
            cycles = int'((wait_end - bias_rise) / (2 * HALF_PERIOD));
    endtask

    function automatic logic [15:0] search_word(input int wait_cycles);
        return 16'(16'h000D | (wait_cycles << 8));
    endfunction

    task automatic test_bias_wait();
        logic [15:0] value;
        int          cycles;
        bit          waiting_before;

        write_register(CTRL, 16'hFFFE);
        read_register(CTRL, value);
        check(value == 16'hFF7E, "CTRL bit 7 reads 0");
        apply_reset();

        read_register(CTRL, value);
        measure_bias_wait(value | 16'h0001, cycles);
        check(cycles == 120, $sformatf("reset bias wait of 120 cycles (%0d)", cycles));
        measure_bias_wait(search_word(0), cycles);
        check(cycles == 1, $sformatf("bias wait 0 ends on the next cycle (%0d)", cycles));
        measure_bias_wait(search_word(1), cycles);
        check(cycles == 1, $sformatf("bias wait 1 (%0d)", cycles));
        measure_bias_wait(search_word(13), cycles);
        check(cycles == 13, $sformatf("bias wait 13 (%0d)", cycles));
        measure_bias_wait(search_word(255), cycles);
        check(cycles == 255, $sformatf("bias wait 255 (%0d)", cycles));

        // shorten and lengthen while counting
        write_register(CTRL, 16'h0000);
        write_register(CTRL, search_word(100));
        repeat (20) @(posedge ref_clk);
        read_register(STATUS, value);
        check(value[3:0] == 4'd1 && bias_en && ring_en, "STATUS shows the bias wait, ring running");
        write_register(CTRL, search_word(10));
        waiting_before = dut.state == 4'd1;
        @(posedge ref_clk);
        #1;
        check(waiting_before && dut.state != 3'd1,
              "shorter wait written while counting ends it on the next edge");

        write_register(CTRL, 16'h0000);
        wait_end = 0;
        write_register(CTRL, search_word(10));
        repeat (4) @(posedge ref_clk);
        write_register(CTRL, search_word(40));
        wait (wait_end != 0);
        check(wait_end - bias_rise == 40 * 2 * HALF_PERIOD, "longer wait written while counting extends it");

        apply_reset();
    endtask

    // PRESET START
    int  preset_sync_pulses = 0;
    bit  preset_sync_on_falling = 1'b1;
    time preset_sync_rise = 0;
    time preset_sync_fall = 0;
    int  preset_enable_drops = 0;

    always @(preset_div_sync) begin
        if (preset_div_sync === 1'b1) begin
            preset_sync_rise = $time;
        end else if (preset_div_sync === 1'b0 && preset_sync_rise > 0) begin
            preset_sync_pulses++;
            preset_sync_fall = $time;
            preset_sync_on_falling &= (ref_clk == 1'b0);
        end
    end

    always @(negedge preset_bias_en or negedge preset_ring_en)
        preset_enable_drops++;

    // alternate detector signs once enabled
    bit preset_toggle = 1'b0;

    always @(posedge ref_clk)
        if (preset_toggle)
            preset_early <= #100 !preset_early;

    task automatic test_preset_start();
        time release_time;

        check(preset_bias_en && preset_ring_en && preset_band == PRESET_BAND
              && preset_fine == PRESET_FINE && !preset_div_sync,
              "preset start holds bias, ring, band and fine in reset");
        check(preset_dut.controller.state == 3'd4 && preset_gear == 2'd0
              && preset_dut.controller.loop_filter.integral == {PRESET_FINE, 2'b00},
              "preset start resets into SYNC in gear 0 with the integral at FINE");
        check(preset_fine_therm == 31'h007F_FFFF && preset_fine_bin == 5'd0,
              "preset fine code on the DAC lines in reset");
        check(preset_rdata == PRESET_CTRL && preset_n_sel == 2'd2, "preset CTRL reset value");

        // release
        @(negedge ref_clk);
        preset_rst_n = 1'b1;
        release_time = $time;
        for (int cycle = 0; cycle < 10 && preset_sync_pulses == 0; cycle++)
            @(posedge ref_clk);
        check(preset_sync_rise - release_time == 4 * HALF_PERIOD,
              "preset div_sync rises on the first falling edge after the synchronised release");
        check(preset_sync_pulses == 1 && preset_sync_fall - preset_sync_rise == 2 * HALF_PERIOD
              && preset_sync_on_falling,
              "preset div_sync high one cycle, released on a falling edge");
        check(preset_dut.controller.state == 3'd5 && preset_fine == PRESET_FINE,
              "preset start tracks with the fine code held until the first update");

        // first update from late, then alternating signs
        @(negedge ref_clk);
        #1;
        check(preset_fine == PRESET_FINE + 10'd16 + 10'd64, "preset first update in gear 0");
        preset_toggle = 1'b1;
        for (int cycle = 0; cycle < 120 && !preset_lock; cycle++)
            @(posedge ref_clk);
        check(preset_lock && preset_gear == 2'd3, "preset start steps the gears to lock");
        check(preset_enable_drops == 0 && preset_sync_pulses == 1 && preset_band == PRESET_BAND,
              "preset start keeps bias, ring and band with one restart");
        preset_toggle = 1'b0;
    endtask

    logic [9:0]  decoder_code = 10'd0;
    logic [30:0] decoder_therm;
    logic [4:0]  decoder_binary;
    int          decoder_mismatches = 0;

    fine_decoder decoder (
        .fine   (decoder_code),
        .therm  (decoder_therm),
        .binary (decoder_binary)
    );

    // top-level lines against the monitor code at every change
    always @(fine_therm or fine_bin or fine) begin
        #1;
        if (fine_therm != (31'h7FFF_FFFF >> (31 - fine[9:5])) || fine_bin != fine[4:0])
            decoder_mismatches++;
    end

    task automatic test_decoder();
        int errors = 0;

        for (int code = 0; code < 1024; code++) begin
            decoder_code = 10'(code);
            #1;
            for (int line = 0; line < 31; line++)
                if (decoder_therm[line] != (line < code / 32))
                    errors++;
            if (decoder_binary != 5'(code % 32))
                errors++;
        end
        check(errors == 0, "thermometer and binary lines for every code");
        decoder_code = 10'd0;
        #1;
        check(decoder_therm == 31'd0 && decoder_binary == 5'd0, "code 0 drives no line");
        decoder_code = 10'd1023;
        #1;
        check(&decoder_therm && &decoder_binary, "code 1023 drives every line");
    endtask

    // FILTER ARITHMETIC
    // A bare loop_filter is stepped with fixed gears. Each step is compared
    // with a real-valued model, and a few steps with values worked by hand.
    logic       filter_load = 1'b1;
    logic       filter_run = 1'b0;
    logic       filter_early = 1'b0;
    logic [9:0] filter_preset = 10'd512;
    logic [2:0] filter_beta = 3'd6;
    logic [2:0] filter_alpha = 3'd6;
    logic [11:0] filter_integral_next;
    logic [9:0] filter_fine;

    loop_filter filter (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .load          (filter_load),
        .run           (filter_run),
        .early         (filter_early),
        .preset        (filter_preset),
        .beta_shift    (filter_beta),
        .alpha_shift   (filter_alpha),
        .integral_next (filter_integral_next),
        .integral      (),
        .fine          (filter_fine)
    );

    real model_integral;
    int  model_fine;
    int  model_errors;

    task automatic filter_start(input int gear_index, input int preset);
        filter_beta = 3'(2 * (3 - gear_index));
        filter_alpha = 3'(2 * (3 - gear_index));
        filter_preset = 10'(preset);
        filter_load = 1'b1;
        filter_run = 1'b0;
        @(negedge ref_clk);
        #1;
        filter_load = 1'b0;
        model_integral = preset;
        model_errors = 0;
    endtask

    task automatic filter_step(input bit is_early);
        real alpha, beta;

        alpha = (2.0 ** filter_alpha) / 4.0;
        beta = 2.0 ** filter_beta;
        filter_early = is_early;
        filter_run = 1'b1;
        @(negedge ref_clk);
        #1;
        filter_run = 1'b0;
        model_integral += is_early ? -alpha : alpha;
        if (model_integral < 0.0) model_integral = 0.0;
        if (model_integral > 1023.75) model_integral = 1023.75;
        model_fine = int'($floor(model_integral + (is_early ? -beta : beta)));
        if (model_fine < 0) model_fine = 0;
        if (model_fine > 1023) model_fine = 1023;
        if (real'(filter.integral) != model_integral * 4.0 || int'(filter_fine) != model_fine)
            model_errors++;
    endtask

    function automatic bit filter_is(input real integral, input int code);
        return real'(filter.integral) == integral * 4.0 && int'(filter_fine) == code;
    endfunction

    task automatic test_filter();
        // gear 0 by hand
        filter_start(0, 512);
        filter_step(0);
        check(filter_is(528.0, 592), "gear 0 late from 512");
        filter_step(0);
        filter_step(1);
        check(filter_is(528.0, 464), "gear 0 late late early");

        // gear 3 fractions by hand
        filter_start(3, 512);
        filter_step(0);
        check(filter_is(512.25, 513), "gear 3 one quarter");
        filter_step(0);
        filter_step(0);
        check(filter_is(512.75, 513), "gear 3 three quarters");
        filter_step(0);
        check(filter_is(513.0, 514), "gear 3 carry");
        filter_step(1);
        check(filter_is(512.75, 511), "gear 3 early floors the integral");

        // rails by hand
        filter_start(1, 1000);
        repeat (6) filter_step(0);
        check(filter_is(1023.75, 1023), "gear 1 top rail");
        filter_step(1);
        check(filter_is(1019.75, 1003), "gear 1 leaves the top rail");
        filter_start(2, 2);
        repeat (3) filter_step(1);
        check(filter_is(0.0, 0), "gear 2 bottom rail");
        filter_step(0);
        check(filter_is(1.0, 5), "gear 2 leaves the bottom rail");

        // long sequences against the model
        for (int gear_index = 0; gear_index < 4; gear_index++) begin
            for (int preset = 0; preset < 1024; preset += 341) begin
                filter_start(gear_index, preset);
                for (int step = 0; step < 200; step++)
                    filter_step((step * 7 + step / 13 + preset) % 5 < 2);
                check(model_errors == 0, $sformatf("gear %0d sequence from %0d", gear_index, preset));
            end
        end
    endtask

    // CLOSED LOOP
    task automatic start_loop(input int preset, input int target, input real phase,
                              input int mode, input logic [63:0] gear_words);
        apply_reset();
        for (int index = 0; index < 4; index++)
            write_register(GEAR0 + 4'(index), gear_words[16 * index +: 16]);
        write_register(FINE, 16'(preset));
        write_register(BAND, 16'd9);
        lock_code = target;
        theta_start = phase;
        model_mode = mode;
        model_on = 1'b0;
        pattern_index = 0;
        sync_pulses = 0;
        gear_checking = 1'b1;
        gear_mismatches = 0;
        lock_update = -1;
        gear_update = '{0, -1, -1, -1};
        write_register(CTRL, RUN_GEAR0);
    endtask

    task automatic test_loop();
        logic [63:0] reset_gears;
        logic [15:0] status;
        real         worst_theta;
        int          fine_at_release;
        bit          first_update_ok;

        reset_gears = {gear_word(0, 0, 32, 4), gear_word(2, 2, 16, 4),
                       gear_word(4, 4, 16, 4), gear_word(6, 6, 16, 4)};

        // start-up and the restart pulse
        start_loop(512, 530, 500.0, 0, reset_gears);
        repeat (3) @(posedge ref_clk);
        check(bias_en && ring_en && band == 5'd9, "bias and ring enabled together in the preset band");
        wait (div_sync === 1'b1);
        check(ring_en && band == 5'd9, "ring enabled with the preset band before restart");
        check(fine == 10'd512, "fine holds the preset before restart");
        @(negedge div_sync);
        fine_at_release = fine;
        @(negedge ref_clk);
        #1;
        first_update_ok = fine == 10'(512 - 64 + 16) || fine == 10'(512 + 64 + 16)
                       || fine == 10'(512 - 64 - 16) || fine == 10'(512 + 64 - 16);
        check(fine_at_release == 512 && first_update_ok, "first update one falling edge after release");
        check(sync_pulses == 1 && sync_high_ps == 2 * HALF_PERIOD && sync_on_falling,
              "div_sync high one cycle, released on a falling edge");

        // gears and lock
        for (int cycle = 0; cycle < 600 && !lock; cycle++)
            @(posedge ref_clk);
        check(lock, "lock from 500 ps and 18 codes off");
        check(gear == 2'd3, "lock in the final gear");
        check(gear_mismatches == 0, "gear and lock follow the window rule");
        check(gear_update[1] > 0 && gear_update[1] % 16 == 0
              && (gear_update[2] - gear_update[1]) % 16 == 0
              && (gear_update[3] - gear_update[2]) % 16 == 0
              && (lock_update - gear_update[3]) % 32 == 0,
              "gear steps land on window ends");
        check(lock_update > 0 && lock_update <= 400, "lock within 400 updates");
        check(sync_pulses == 1, "one restart per enable");

        worst_theta = 0.0;
        for (int cycle = 0; cycle < 64; cycle++) begin
            @(posedge ref_clk);
            #1;
            if ((theta > 0.0 ? theta : -theta) > worst_theta)
                worst_theta = theta > 0.0 ? theta : -theta;
        end
        check(lock && worst_theta < 100.0, $sformatf("phase held within 100 ps in lock (%.1f ps)", worst_theta));
        $display("loop: gears at updates %0d %0d %0d, lock at %0d, worst phase in lock %.1f ps",
                 gear_update[1], gear_update[2], gear_update[3], lock_update, worst_theta);

        read_register(STATUS, status);
        check(status[3:0] == 4'd5 && status[5:4] == 2'd3 && status[6] && status[13:9] == 5'd9,
              "STATUS in lock");
        read_register(CODE, status);
        check(status == {6'd0, fine}, "CODE reads the fine code");
        check_outputs_known("in lock");

        // disable returns to idle
        write_register(CTRL, STOP_GEAR0);
        repeat (2) @(negedge ref_clk);
        check(!bias_en && !ring_en && !lock && gear == 2'd0 && fine == 10'd512,
              "disable drops lock and reloads the preset");

        // reset asserted between clock edges
        write_register(CTRL, RUN_GEAR0);
        repeat (12) @(posedge ref_clk);
        #5000;
        rst_n = 1'b0;
        #1;
        check(!bias_en && !ring_en && !div_sync && fine == 10'd0, "reset clears outputs without a clock");
        rst_n = 1'b1;

        // a late start and a negative phase
        start_loop(540, 520, -2000.0, 0, {gear_word(0, 0, 8, 4), gear_word(2, 2, 8, 4),
                                          gear_word(4, 4, 8, 4), gear_word(6, 6, 8, 4)});
        for (int cycle = 0; cycle < 600 && !lock; cycle++)
            @(posedge ref_clk);
        check(lock && gear_mismatches == 0, "lock from -2 ns with 8-cycle windows");

        // one detector sign only
        start_loop(512, 530, 500.0, 1, reset_gears);
        repeat (300) @(posedge ref_clk);
        check(gear == 2'd0 && !lock && fine == 10'd0, "stuck early never leaves gear 0");

        // target beyond the top code pins the integral on the rail
        start_loop(980, 1100, 0.0, 0, reset_gears);
        repeat (300) @(posedge ref_clk);
        check(gear == 2'd0 && !lock && dut.loop_filter.integral == 12'd4095,
              "integral on the rail never leaves gear 0");
        check(gear_mismatches == 0, "rail case follows the window rule");

        // target inside the rail margin
        start_loop(900, 1023 - 64 - 20, 0.0, 0, reset_gears);
        repeat (300) @(posedge ref_clk);
        check(gear == 2'd0 && !lock, "integral inside the rail margin holds gear 0");

        // one sign with a ripple under the limit
        start_loop(300, 530, 0.0, 2, {4{gear_word(6, 6, 4, 4)}});
        repeat (40) @(posedge ref_clk);
        check(gear == 2'd0 && gear_mismatches == 0, "late only never leaves gear 0");
        start_loop(800, 530, 0.0, 1, {4{gear_word(6, 6, 4, 4)}});
        repeat (40) @(posedge ref_clk);
        check(gear == 2'd0 && gear_mismatches == 0, "early only never leaves gear 0");

        // ripple of 3 alpha with both signs steps, 4 alpha does not
        pattern = 8'b0001_0000;
        pattern_length = 5;
        start_loop(400, 530, 0.0, 3, {4{gear_word(6, 6, 5, 4)}});
        repeat (45) @(posedge ref_clk);
        check(gear == 2'd3 && lock && gear_mismatches == 0, "ripple of 3 alpha steps every window");
        pattern = 8'b0010_0000;
        pattern_length = 6;
        start_loop(400, 530, 0.0, 3, {4{gear_word(6, 6, 6, 4)}});
        repeat (40) @(posedge ref_clk);
        check(gear == 2'd0 && gear_mismatches == 0, "ripple of exactly 4 alpha holds the gear");
        gear_checking = 1'b0;
    endtask

    // FINAL-GEAR START AND GEAR SELECT
    task automatic test_final_start();
        logic [11:0] integral_before;

        apply_reset();
        gear_checking = 1'b0;
        write_register(GEAR0, gear_word(6, 6, 64, 4));
        write_register(GEAR0 + 4'd3, gear_word(0, 0, 32, 4));
        write_register(FINE, 16'd530);
        write_register(BAND, 16'd9);
        lock_code = 530;
        theta_start = 30.0;
        model_mode = 0;
        model_on = 1'b0;
        sync_pulses = 0;
        write_register(CTRL, RUN_FINAL);
        wait (div_sync === 1'b1);
        check(gear == 2'd3 && fine == 10'd530 && band == 5'd9,
              "final start holds gear 3, band and preset before restart");

        // first update from early, beta 1 and alpha 1/4
        @(negedge div_sync);
        @(negedge ref_clk);
        #1;
        check(gear == 2'd3 && fine == 10'd528 && integral == 12'd2119 && window_cycles == 6'd1,
              "final start first update");
        repeat (6) @(negedge ref_clk);
        #1;
        check(gear == 2'd3 && window_cycles == 6'd7 && fine > 10'd520 && fine < 10'd540,
              "final start tracks in gear 3");

        // gear 0 selected while tracking
        @(negedge ref_clk);
        reg_addr = GEAR_SELECT;
        reg_wdata = 16'd0;
        reg_write = 1'b1;
        @(posedge ref_clk);
        #1;
        integral_before = integral;
        @(negedge ref_clk);
        #1;
        reg_write = 1'b0;
        check(gear == 2'd0 && window_cycles == 6'd0 && !lock
              && (integral == integral_before + 12'd1 || integral == integral_before - 12'd1),
              "gear select takes gear 0 and keeps the integral");
        integral_before = integral;
        @(negedge ref_clk);
        #1;
        check(gear == 2'd0 && window_cycles == 6'd1
              && (integral == integral_before + 12'd64 && fine == integral[11:2] + 10'd64
                  || integral == integral_before - 12'd64 && fine == integral[11:2] - 10'd64),
              "gear 0 steps after the select");
        read_register(STATUS, integral_before);
        check(integral_before[3:0] == 4'd5 && integral_before[5:4] == 2'd0, "STATUS after the select");
        check(sync_pulses == 1, "gear select makes no restart");
    endtask

    task automatic test_other_starts();
        write_register(BAND, 16'd3);
        write_register(CTRL, RUN_SEARCH);
        repeat (20) @(posedge ref_clk);
        check(ring_en && band == 5'd16 && !div_sync && dut.state == 3'd2,
              "search start waits in band search with band 16");
        write_register(CTRL, RUN_SEARCH & ~16'h0001);
        write_register(CTRL, RUN_SEARCH | 16'h0010);
        repeat (20) @(posedge ref_clk);
        check(band == 5'd3, "override takes the BAND register");
        write_register(CTRL, 16'h0000);
        write_register(CTRL, 16'h002D);
        repeat (20) @(posedge ref_clk);
        check(dut.state == 3'd3 && sync_pulses == 0, "acquisition start waits in acquisition");
        check(!loss_of_lock && !cal_fail, "unbuilt flags stay low");
        check(decoder_mismatches == 0, "DAC lines follow the fine code throughout");
    endtask

    // WATCHDOG
    initial begin
        repeat (20000) @(posedge ref_clk);
        $display("FAIL testbench ran past 20000 reference cycles");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish_and_return(1);
    end

    initial begin
        test_reset();
        test_registers();
        test_bias_wait();
        test_decoder();
        test_filter();
        test_loop();
        test_final_start();
        apply_reset();
        sync_pulses = 0;
        test_other_starts();
        test_preset_start();

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed == 0 ? 0 : 1);
    end

endmodule

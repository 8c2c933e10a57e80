// Self-checking controller testbench around a ring, divider and detector model.

`timescale 1ps / 1ps

module controller_tb;

    localparam int HALF_PERIOD = 12500;

    // REGISTER MAP
    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] FINE = 4'd2;
    localparam logic [3:0] GEAR0 = 4'd3;
    localparam logic [3:0] STATUS = 4'd7;
    localparam logic [3:0] CODE = 4'd8;
    localparam logic [3:0] GEAR_SELECT = 4'd9;
    localparam logic [3:0] ACQ = 4'd10;
    localparam logic [3:0] TIMEOUT = 4'd11;
    localparam logic [3:0] GUARD = 4'd12;
    localparam logic [3:0] STEP = 4'd13;

    // STATES
    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] BIAS_WAIT = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] ACQUIRE = 4'd3;
    localparam logic [3:0] TRACK = 4'd5;
    localparam logic [3:0] ALIVE = 4'd6;
    localparam logic [3:0] FAIL = 4'd7;

    // START STATES AND N
    localparam int SEARCH = 0;
    localparam int ACQUISITION = 1;
    localparam int GEAR_ZERO = 2;
    localparam int FINAL_GEAR = 3;
    localparam int N12 = 0;
    localparam int N16 = 1;
    localparam int N20 = 2;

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
    logic        preset_fb = 1'b0;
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
        .fb            (preset_fb),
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

    function automatic logic [15:0] ctrl_word(input int divide_code, input bit relock,
                                              input bit override, input int start,
                                              input int wait_cycles);
        return 16'((wait_cycles << 8) | (start << 5) | (int'(override) << 4)
                   | (int'(relock) << 3) | (divide_code << 1) | 1);
    endfunction

    // RING AND DIVIDER MODEL
    // The ring period grows by BAND_STRETCH a band and the fine code adds
    // PPM_PER_CODE. The divider phase is kept in feedback cycles and a
    // feedback edge is sent at every whole cycle. div_sync holds the divider,
    // which restarts DIVIDER_DELAY after half a reference cycle.
    localparam real BAND0_MHZ = 1000.0;
    localparam real BAND_STRETCH = 0.035;
    localparam real PPM_PER_CODE = 98.0;
    localparam real DIVIDER_DELAY = 400.0;

    real ring_scale = 1.0;
    real walk_ps = 0.5;              // ring random walk per half cycle, rms
    real detector_ps = 2.0;          // detector input noise, rms
    int  seed = 11;
    int  detector_mode = 0;          // 0 model, 1 stuck early, 2 stuck late
    real feedback_phase = 0.0;       // cycles since the last feedback edge
    real phase_error_ps = 0.0;       // feedback lead at the last rising edge
    bit  divider_held = 1'b0;

    function automatic real ring_mhz(input int band_code, input int code);
        return ring_scale * BAND0_MHZ / (1.0 + BAND_STRETCH * band_code)
             * (1.0 + PPM_PER_CODE * 1.0e-6 * (code - 512));
    endfunction

    function automatic int divide_of(input logic [1:0] select);
        return select == 2'd0 ? 12 : select == 2'd1 ? 16 : 20;
    endfunction

    function automatic real feedback_hz();
        return ring_mhz(band, fine) * 1.0e6 / divide_of(n_sel);
    endfunction

    function automatic real gaussian(input real sigma);
        return sigma * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    endfunction

    task automatic send_edge(input real delay, input real width);
        fork
            begin
                #(delay);
                fb = 1'b1;
                #(width);
                fb = 1'b0;
            end
        join_none
    endtask

    // One half reference cycle of the ring, from just after an edge
    task automatic ring_half_cycle();
        real rate, advance, start;

        if (!ring_en) begin
            feedback_phase = 0.0;
            return;
        end
        rate = feedback_hz();
        if (div_sync) begin
            divider_held = 1'b1;
            return;
        end
        if (divider_held) begin
            divider_held = 1'b0;
            feedback_phase = 1.0 - (real'(HALF_PERIOD) + DIVIDER_DELAY) * 1.0e-12 * rate;
        end

        start = feedback_phase;
        advance = rate * real'(HALF_PERIOD) * 1.0e-12 + gaussian(walk_ps) * 1.0e-12 * rate;
        for (int cycle = 1; real'(cycle) <= start + advance; cycle++)
            if (real'(cycle) > start)
                send_edge((real'(cycle) - start) / rate * 1.0e12, 0.5e12 / rate);
        feedback_phase = start + advance - $floor(start + advance);
    endtask

    always @(negedge ref_clk) begin
        #1;
        ring_half_cycle();
    end

    // The detector compares the rising reference edge with the nearest feedback
    // edge, so the phase wraps every feedback cycle.
    always @(posedge ref_clk) begin
        #1;
        if (ring_en && !div_sync && !divider_held) begin
            if (feedback_phase < 0.5)
                phase_error_ps = feedback_phase / feedback_hz() * 1.0e12;
            else
                phase_error_ps = (feedback_phase - 1.0) / feedback_hz() * 1.0e12;
        end
        ring_half_cycle();
        case (detector_mode)
            1: early <= #100 1'b1;
            2: early <= #100 1'b0;
            default: early <= #100 ring_en && !div_sync
                                && phase_error_ps + gaussian(detector_ps) > 0.0;
        endcase
    end

    function automatic real frequency_error_ppm(input int divide);
        return (ring_mhz(band, fine) / (40.0 * divide) - 1.0) * 1.0e6;
    endfunction

    // WATCHES
    int  sync_pulses = 0;
    int  sync_high_ps = 0;
    bit  sync_on_falling = 1'b1;
    time sync_rise = 0;
    int  lock_drops = 0;
    int  highest_gear = 0;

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

    always @(negedge lock)
        if (rst_n)
            lock_drops++;

    always @(gear)
        if (int'(gear) > highest_gear)
            highest_gear = int'(gear);

    // DAC LINES
    // Every change of the 36 lines must come with a falling reference edge,
    // and the lines must always decode to the fine code.
    time last_fall = 0;
    int  lines_off_edge = 0;
    int  lines_wrong = 0;
    int  line_changes = 0;

    always @(negedge ref_clk) last_fall = $time;

    always @(fine_therm or fine_bin) begin
        if (rst_n === 1'b1 && dut.rst_sync_n === 1'b1) begin
            line_changes++;
            if ($time != last_fall)
                lines_off_edge++;
        end
        #1;
        if (fine_therm !== (31'h7FFF_FFFF >> (31 - fine[9:5])) || fine_bin !== fine[4:0])
            lines_wrong++;
    end

    // SCENARIOS
    task automatic apply_reset();
        rst_n = 1'b0;
        reg_write = 1'b0;
        detector_mode = 0;
        ring_scale = 1.0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
    endtask

    task automatic start_loop(input logic [15:0] ctrl_value, input int band_preset,
                              input int fine_preset, input real scale);
        apply_reset();
        ring_scale = scale;
        write_register(BAND, 16'(band_preset));
        write_register(FINE, 16'(fine_preset));
        sync_pulses = 0;
        lock_drops = 0;
        highest_gear = 0;
        write_register(CTRL, ctrl_value);
    endtask

    task automatic wait_lock(input int cycles);
        for (int cycle = 0; cycle < cycles && !lock; cycle++)
            @(posedge ref_clk);
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int cycles);
        for (int cycle = 0; cycle < cycles && state != wanted; cycle++)
            @(posedge ref_clk);
    endtask

    // Largest phase error over some cycles
    task automatic hold_phase(input int cycles, output real worst);
        worst = 0.0;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge ref_clk);
            #2;
            if ((phase_error_ps > 0.0 ? phase_error_ps : -phase_error_ps) > worst)
                worst = phase_error_ps > 0.0 ? phase_error_ps : -phase_error_ps;
        end
    endtask

    // Counts bit by bit, because Icarus $isunknown misreads vectors wider
    // than 64 bits.
    task automatic check_outputs_known(input string when);
        logic [87:0] outputs;
        int          unknown = 0;

        outputs = {bias_en, ring_en, band, fine_therm, fine_bin, n_sel, div_sync,
                   lock, loss_of_lock, cal_fail, gear, fine, reg_rdata, state, band_step};
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown++;
        check(unknown == 0, {"outputs known ", when});
    endtask

    task automatic test_reset();
        logic [15:0] value;

        #10;
        rst_n = 1'b0;
        reg_wdata = 'x;
        reg_write = 1'bx;
        #1;
        check_outputs_known("at reset assertion");
        repeat (4) @(posedge ref_clk);
        check_outputs_known("in reset");

        reg_wdata = 16'd0;
        reg_write = 1'b0;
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
        check(value == gear_word(0, 0, 32, 15), "GEAR3 reset (1, 1/4, threshold 15)");
        read_register(ACQ, value);
        check(value == 16'hFDF7, "ACQ reset (beta_FA 128, quiet 32, search 64)");
        read_register(TIMEOUT, value);
        check(value == 16'd1024, "TIMEOUT reset");
        read_register(GUARD, value);
        check(value == 16'hA030, "GUARD reset (48 codes, 160 codes an edge)");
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
        write_register(ACQ, 16'h1234);
        read_register(ACQ, value);
        check(value == 16'h1234, "ACQ write and read");
        write_register(TIMEOUT, 16'hBEEF);
        read_register(TIMEOUT, value);
        check(value == 16'hBEEF, "TIMEOUT write and read");
        write_register(GUARD, 16'h5A21);
        read_register(GUARD, value);
        check(value == 16'h5A21, "GUARD write and read");
        read_register(4'd14, value);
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
    logic [3:0] last_state = 4'd0;

    always @(posedge bias_en) bias_rise = $time;
    always @(state) begin
        if (last_state == BIAS_WAIT && state != BIAS_WAIT)
            wait_end = $time;
        last_state = state;
    end

    // The result is -1 when the wait does not end a whole number of cycles
    // after bias_en rises.
    task automatic measure_bias_wait(input logic [15:0] ctrl_value, output int cycles);
        write_register(CTRL, 16'h0000);
        wait_end = 0;
        write_register(CTRL, ctrl_value);
        for (int cycle = 0; cycle < 300 && wait_end == 0; cycle++)
            @(posedge ref_clk);
        if (wait_end == 0 || (wait_end - bias_rise) % (2 * HALF_PERIOD) != 0)
            cycles = -1;
        else
            cycles = int'((wait_end - bias_rise) / (2 * HALF_PERIOD));
    endtask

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
        measure_bias_wait(ctrl_word(N20, 1, 0, SEARCH, 0), cycles);
        check(cycles == 1, $sformatf("bias wait 0 ends on the next cycle (%0d)", cycles));
        measure_bias_wait(ctrl_word(N20, 1, 0, SEARCH, 1), cycles);
        check(cycles == 1, $sformatf("bias wait 1 (%0d)", cycles));
        measure_bias_wait(ctrl_word(N20, 1, 0, SEARCH, 13), cycles);
        check(cycles == 13, $sformatf("bias wait 13 (%0d)", cycles));
        measure_bias_wait(ctrl_word(N20, 1, 0, SEARCH, 255), cycles);
        check(cycles == 255, $sformatf("bias wait 255 (%0d)", cycles));

        // shorten and lengthen while counting
        write_register(CTRL, 16'h0000);
        write_register(CTRL, ctrl_word(N20, 1, 0, SEARCH, 100));
        repeat (20) @(posedge ref_clk);
        read_register(STATUS, value);
        check(value[3:0] == BIAS_WAIT && bias_en && ring_en, "STATUS shows the bias wait, ring running");
        write_register(CTRL, ctrl_word(N20, 1, 0, SEARCH, 10));
        waiting_before = state == BIAS_WAIT;
        @(negedge ref_clk);
        #1;
        check(waiting_before && state == ALIVE,
              "shorter wait written while counting ends it on the next edge");

        write_register(CTRL, 16'h0000);
        wait_end = 0;
        write_register(CTRL, ctrl_word(N20, 1, 0, SEARCH, 10));
        repeat (4) @(posedge ref_clk);
        write_register(CTRL, ctrl_word(N20, 1, 0, SEARCH, 40));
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

    // Feedback at the reference rate, 300 ps ahead, held while div_sync is high
    always @(posedge ref_clk) begin
        fork
            begin
                #(2 * HALF_PERIOD - 300);
                if (!preset_div_sync) begin
                    preset_fb = 1'b1;
                    #(HALF_PERIOD) preset_fb = 1'b0;
                end
            end
        join_none
    end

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
        check(preset_state == 4'd4 && preset_gear == 2'd0
              && preset_integral == {PRESET_FINE, 2'b00},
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
        check(preset_state == TRACK && preset_fine == PRESET_FINE,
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
        check(!preset_loss_of_lock && !preset_cal_fail, "preset start raises no failure");
        preset_toggle = 1'b0;
    endtask

    // DECODER
    logic       decoder_rst_n = 1'b0;
    logic [9:0] decoder_code = 10'd0;
    logic [30:0] decoder_therm;
    logic [4:0] decoder_binary;

    fine_decoder #(
        .FINE_RESET (10'd600)
    ) decoder (
        .clk       (ref_clk),
        .rst_n     (decoder_rst_n),
        .fine_next (decoder_code),
        .therm     (decoder_therm),
        .binary    (decoder_binary)
    );

    task automatic test_decoder();
        int errors = 0;

        #1;
        check(decoder_therm == 31'h0003_FFFF && decoder_binary == 5'd24, "decoder reset code 600");
        decoder_rst_n = 1'b1;
        for (int code = 0; code < 1024; code++) begin
            decoder_code = 10'(code);
            @(negedge ref_clk);
            #1;
            for (int line = 0; line < 31; line++)
                if (decoder_therm[line] != (line < code / 32))
                    errors++;
            if (decoder_binary != 5'(code % 32))
                errors++;
        end
        check(errors == 0, "thermometer and binary lines for every code");
        decoder_code = 10'd0;
        @(negedge ref_clk);
        #1;
        check(decoder_therm == 31'd0 && decoder_binary == 5'd0, "code 0 drives no line");
        decoder_code = 10'd1023;
        #1;
        check(decoder_therm == 31'd0, "lines wait for the falling edge");
        @(negedge ref_clk);
        #1;
        check(&decoder_therm && &decoder_binary, "code 1023 drives every line");
    endtask

    // FILTER ARITHMETIC
    // A bare loop_filter is stepped with fixed gears. Each step is compared
    // with a real-valued model, and a few steps with values worked by hand.
    localparam logic [2:0] MODE_HOLD = 3'd0;
    localparam logic [2:0] MODE_PRESET = 3'd1;
    localparam logic [2:0] MODE_ACQUIRE = 3'd3;
    localparam logic [2:0] MODE_TRACK = 3'd4;

    logic [2:0]  filter_mode = MODE_PRESET;
    logic        filter_early = 1'b0;
    logic [9:0]  filter_preset = 10'd512;
    logic [2:0]  filter_beta = 3'd6;
    logic [2:0]  filter_alpha = 3'd6;
    logic        filter_slip = 1'b0;
    logic        filter_slip_up = 1'b0;
    logic        filter_slip_double = 1'b0;
    logic [11:0] filter_integral_next;
    logic [11:0] filter_integral;
    logic [9:0]  filter_fine_next;
    logic [9:0]  filter_fine;

    loop_filter filter (
        .clk           (ref_clk),
        .rst_n         (rst_n),
        .mode          (filter_mode),
        .early         (filter_early),
        .preset        (filter_preset),
        .beta_shift    (filter_beta),
        .alpha_shift   (filter_alpha),
        .acquire_shift (4'd7),
        .slip          (filter_slip),
        .slip_up       (filter_slip_up),
        .slip_double   (filter_slip_double),
        .shifted_code  (10'd0),
        .integral_next (filter_integral_next),
        .integral      (filter_integral),
        .fine_next     (filter_fine_next),
        .fine          (filter_fine)
    );

    real model_integral;
    int  model_fine;
    int  model_errors;

    task automatic filter_start(input int gear_index, input int preset);
        filter_beta = 3'(2 * (3 - gear_index));
        filter_alpha = 3'(2 * (3 - gear_index));
        filter_preset = 10'(preset);
        filter_mode = MODE_PRESET;
        @(negedge ref_clk);
        #1;
        filter_mode = MODE_HOLD;
        model_integral = preset;
        model_errors = 0;
    endtask

    task automatic filter_step(input bit is_early);
        real alpha, beta;

        alpha = (2.0 ** filter_alpha) / 4.0;
        beta = 2.0 ** filter_beta;
        filter_early = is_early;
        filter_mode = MODE_TRACK;
        @(negedge ref_clk);
        #1;
        filter_mode = MODE_HOLD;
        model_integral += is_early ? -alpha : alpha;
        if (model_integral < 0.0) model_integral = 0.0;
        if (model_integral > 1023.75) model_integral = 1023.75;
        model_fine = int'($floor(model_integral + (is_early ? -beta : beta)));
        if (model_fine < 0) model_fine = 0;
        if (model_fine > 1023) model_fine = 1023;
        if (real'(filter_integral) != model_integral * 4.0 || int'(filter_fine) != model_fine)
            model_errors++;
    endtask

    task automatic filter_acquire(input bit slip, input bit up, input bit double_slip);
        filter_slip = slip;
        filter_slip_up = up;
        filter_slip_double = double_slip;
        filter_mode = MODE_ACQUIRE;
        @(negedge ref_clk);
        #1;
        filter_mode = MODE_HOLD;
        filter_slip = 1'b0;
    endtask

    function automatic bit filter_is(input real value, input int code);
        return real'(filter_integral) == value * 4.0 && int'(filter_fine) == code;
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

        // acquisition steps of beta_FA = 128 by hand
        filter_start(0, 500);
        filter_acquire(1'b0, 1'b1, 1'b0);
        check(filter_is(500.0, 500), "acquisition holds without a slip");
        filter_acquire(1'b1, 1'b1, 1'b0);
        check(filter_is(628.0, 628), "slow ring raises the code by 128");
        filter_acquire(1'b1, 1'b0, 1'b1);
        check(filter_is(372.0, 372), "double slip of a fast ring lowers it by 256");
        filter_acquire(1'b1, 1'b0, 1'b1);
        filter_acquire(1'b1, 1'b0, 1'b0);
        check(filter_is(0.0, 0), "acquisition stops at code 0");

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

    // BAND SEARCH AND LOCK
    // The search must end in the band whose code-512 frequency is nearest the
    // target and measure the band step in feedback edges per window.
    function automatic int nearest_band(input int divide);
        int  best = 0;
        real best_error = 1.0e9;
        real error;

        for (int band_code = 0; band_code < 32; band_code++) begin
            error = ring_mhz(band_code, 512) / (40.0 * divide) - 1.0;
            error = error < 0.0 ? -error : error;
            if (error < best_error) begin
                best_error = error;
                best = band_code;
            end
        end
        return best;
    endfunction

    task automatic test_search(input int divide_code, input real scale, input string name);
        int  divide, expected_band, expected_step;
        real worst, lower_mhz, upper_mhz;
        bit  search_seen;

        divide = divide_code == N12 ? 12 : divide_code == N16 ? 16 : 20;
        start_loop(ctrl_word(divide_code, 1, 0, SEARCH, 8), 16, 512, scale);
        expected_band = nearest_band(divide);
        wait_state(BAND_SEARCH, 100);
        search_seen = state == BAND_SEARCH;
        wait_state(ACQUIRE, 1200);
        check(search_seen && state == ACQUIRE && sync_pulses == 7,
              $sformatf("%s: seven search windows end in acquisition (%0d)", name, sync_pulses));
        check(fine == 10'd512 && (band == expected_band || band == expected_band + 1
                                  || band == expected_band - 1),
              $sformatf("%s: band %0d near %0d", name, band, expected_band));
        lower_mhz = ring_mhz(dut.band_search.band - 1, 512);
        upper_mhz = ring_mhz(dut.band_search.band, 512);
        expected_step = int'(64.0 * (lower_mhz - upper_mhz) / (40.0 * divide));
        check(int'(band_step) >= expected_step - 1 && int'(band_step) <= expected_step + 1,
              $sformatf("%s: band step %0d edges, about %0d", name, band_step, expected_step));
        wait_lock(800);
        check(lock && gear == 2'd3 && state == TRACK && !loss_of_lock && !cal_fail,
              $sformatf("%s: lock after the search", name));
        check(frequency_error_ppm(divide) < 500.0 && frequency_error_ppm(divide) > -500.0,
              $sformatf("%s: locked %.0f ppm off", name, frequency_error_ppm(divide)));
        hold_phase(64, worst);
        check(lock && worst < 100.0, $sformatf("%s: phase within 100 ps in lock (%.1f ps)", name, worst));
    endtask

    task automatic test_acquisition();
        logic [15:0] status;
        real         worst;

        // 2 % fast in band 16 at N = 16
        start_loop(ctrl_word(N16, 1, 1, ACQUISITION, 8), 16, 512, 1.02);
        wait_state(ACQUIRE, 100);
        check(state == ACQUIRE && band == 5'd16 && sync_pulses == 0,
              "override skips the search and acquires in BAND");
        wait_state(TRACK, 600);
        repeat (2) @(posedge ref_clk);
        check(state == TRACK && sync_pulses == 1 && gear == 2'd0,
              "acquisition hands over through one div_sync into gear 0");
        check(frequency_error_ppm(16) < 30000.0 && frequency_error_ppm(16) > -30000.0,
              $sformatf("acquisition leaves under 3 %% (%.0f ppm)", frequency_error_ppm(16)));
        wait_lock(600);
        check(lock && !loss_of_lock, "lock after acquisition from 2 % off");
        read_register(STATUS, status);
        check(status[3:0] == TRACK && status[5:4] == 2'd3 && status[6] && !status[7] && !status[8]
              && status[13:9] == 5'd16, "STATUS in lock");
        read_register(CODE, status);
        check(status == {6'd0, fine}, "CODE reads the fine code");
        read_register(STEP, status);
        check(status == 16'd0, "STEP reads 0 when the search was skipped");
        check_outputs_known("in lock");

        // stay locked with the feedback edge close to the reference edge
        walk_ps = 0.2;
        detector_ps = 1.0;
        hold_phase(4000, worst);
        check(lock && lock_drops == 0 && !loss_of_lock && worst < 100.0,
              $sformatf("4000 cycles in lock without a loss (%.1f ps)", worst));
        walk_ps = 0.5;
        detector_ps = 2.0;

        // stuck detector after lock, no relock
        write_register(CTRL, ctrl_word(N16, 0, 1, ACQUISITION, 8));
        detector_mode = 1;
        for (int cycle = 0; cycle < 1000 && !loss_of_lock; cycle++)
            @(posedge ref_clk);
        check(loss_of_lock && !lock && !cal_fail && state == TRACK,
              "stuck detector after lock raises loss of lock and keeps tracking");
        detector_mode = 0;

        // stuck detector after lock with auto-relock
        start_loop(ctrl_word(N16, 1, 1, ACQUISITION, 8), 16, 512, 1.02);
        wait_lock(1200);
        detector_mode = 2;
        for (int cycle = 0; cycle < 1000 && !loss_of_lock; cycle++)
            @(posedge ref_clk);
        #2;
        check(loss_of_lock && !lock && state == ACQUIRE, "loss of lock with auto-relock returns to acquisition");
        detector_mode = 0;
        wait_lock(1200);
        check(lock && !loss_of_lock && !cal_fail, "relock clears loss of lock");
    endtask

    // RAIL GUARD
    task automatic test_rail_guard();
        real worst;

        // target 10 LSB above code 1023 of band 16 at N = 16
        start_loop(ctrl_word(N16, 1, 1, ACQUISITION, 8), 16, 512,
                   640.0 / (ring_mhz(16, 1033) / ring_scale));
        wait_lock(1500);
        check(lock && band == 5'd15 && frequency_error_ppm(16) < 500.0 && frequency_error_ppm(16) > -500.0,
              $sformatf("target above the top code hops to band %0d and locks", band));

        // target 4.5 % below band 16 at code 512
        start_loop(ctrl_word(N16, 1, 1, ACQUISITION, 8), 16, 512, 1.045);
        wait_lock(1500);
        check(lock && frequency_error_ppm(16) < 500.0 && frequency_error_ppm(16) > -500.0
              && fine > 10'd48,
              $sformatf("target 4.5 %% below the band centre locks on frequency in band %0d at %0d",
                        band, fine));

        // no band left above band 31
        start_loop(ctrl_word(N16, 1, 1, ACQUISITION, 8), 31, 512, 1.6);
        wait_state(FAIL, 1500);
        repeat (2) @(posedge ref_clk);
        check(state == FAIL && cal_fail && loss_of_lock && !lock && band == 5'd31,
              "rail guard without a band left ends in cal_fail");
        sync_pulses = 0;
        repeat (200) @(posedge ref_clk);
        check(state == FAIL && sync_pulses == 0 && !lock, "cal_fail keeps the loop out of tracking");
        hold_phase(1, worst);
    endtask

    // UNREACHABLE TARGET
    task automatic test_unreachable();
        // every band too fast for 480 MHz
        start_loop(ctrl_word(N12, 1, 0, SEARCH, 8), 16, 512, 1.6);
        wait_state(FAIL, 1500);
        repeat (2) @(posedge ref_clk);
        check(state == FAIL && cal_fail && loss_of_lock && band == 5'd31,
              "search beyond the slowest band ends in cal_fail");

        // a write of a reachable N restarts the search
        write_register(CTRL, ctrl_word(N20, 1, 0, SEARCH, 8));
        @(posedge ref_clk);
        check(!cal_fail && !loss_of_lock && state == BAND_SEARCH, "writing N restarts the search after cal_fail");
        wait_lock(2500);
        check(lock && frequency_error_ppm(20) < 500.0 && frequency_error_ppm(20) > -500.0,
              "lock at 800 MHz after the restart");
    endtask

    // FREQUENCY CHECK OF THE GEAR WINDOWS
    // N = 16 in the band for 800 MHz slips cycles, while the detector sees both signs
    task automatic test_slipping_window();
        int band_800;

        apply_reset();
        band_800 = nearest_band(20);
        write_register(TIMEOUT, 16'd400);
        write_register(GEAR0, gear_word(6, 6, 16, 15));
        start_loop_kept(ctrl_word(N16, 1, 0, GEAR_ZERO, 8), band_800, 512);
        wait_state(TRACK, 100);
        for (int cycle = 0; cycle < 600 && state != FAIL; cycle++)
            @(posedge ref_clk);
        repeat (2) @(posedge ref_clk);
        check(highest_gear == 0 && lock_drops == 0 && !lock,
              "slipping loop never leaves gear 0");
        check(state == FAIL && cal_fail && loss_of_lock && band == band_800
              && dut.sequencer.hops == 2'd0, "slipping loop ends in the timeout");
    endtask

    // Like start_loop, but keeps the registers written after reset
    task automatic start_loop_kept(input logic [15:0] ctrl_value, input int band_preset,
                                   input int fine_preset);
        write_register(BAND, 16'(band_preset));
        write_register(FINE, 16'(fine_preset));
        sync_pulses = 0;
        lock_drops = 0;
        highest_gear = 0;
        write_register(CTRL, ctrl_value);
    endtask

    // N WRITTEN WHILE LOCKED
    task automatic test_divide_writes();
        start_loop(ctrl_word(N20, 1, 0, SEARCH, 8), 16, 512, 1.0);
        wait_lock(2500);
        check(lock && frequency_error_ppm(20) < 500.0 && frequency_error_ppm(20) > -500.0,
              "lock at N = 20");
        write_register(CTRL, ctrl_word(N12, 1, 0, SEARCH, 8));
        @(posedge ref_clk);
        check(!lock && state == BAND_SEARCH && n_sel == 2'd0, "N = 12 written in lock restarts the search");
        wait_lock(2500);
        check(lock && frequency_error_ppm(12) < 500.0 && frequency_error_ppm(12) > -500.0,
              "relock at N = 12");
        write_register(CTRL, ctrl_word(N16, 1, 0, SEARCH, 8));
        @(posedge ref_clk);
        check(!lock && state == BAND_SEARCH, "N = 16 written in lock restarts the search");
        wait_lock(2500);
        check(lock && frequency_error_ppm(16) < 500.0 && frequency_error_ppm(16) > -500.0
              && !cal_fail, "relock at N = 16");
        write_register(CTRL, ctrl_word(N16, 1, 0, SEARCH, 40));
        @(posedge ref_clk);
        check(lock && state == TRACK, "a CTRL write that keeps N and the band keeps lock");
    endtask

    // IN-LOCK BAND STEP
    // The ring slows steadily, so the code climbs to the top clearance.
    task automatic test_band_step();
        int  band_before, code_before, code_after;
        int  low_gear;
        bit  stepped;

        start_loop(ctrl_word(N16, 1, 0, SEARCH, 8), 16, 512, 1.0);
        wait_lock(2500);
        check(lock && band_step != 7'd0, "lock with a measured band step");
        band_before = band;
        stepped = 1'b0;
        low_gear = 3;
        lock_drops = 0;
        code_before = 0;
        code_after = 0;
        for (int cycle = 0; cycle < 8000; cycle++) begin
            @(negedge ref_clk);
            if (!stepped)
                ring_scale *= 1.0 - 15.0e-6;
            code_after = integral[11:2];
            #2;
            if (!stepped && band != band_before) begin
                stepped = 1'b1;
                code_before = code_after;
                code_after = integral[11:2];
            end
            if (stepped && int'(gear) < low_gear)
                low_gear = int'(gear);
            if (stepped && low_gear == 0 && gear == 2'd3)
                break;
        end
        check(stepped && band == band_before - 1, $sformatf("band steps down from %0d to %0d", band_before, band));
        check(stepped && code_after < code_before - int'(band_step) * 160 + 80
              && code_after > code_before - int'(band_step) * 160 - 80,
              $sformatf("I moves by the band step (%0d to %0d, %0d edges)", code_before, code_after, band_step));
        check(low_gear == 0 && gear == 2'd3, "the step re-enters gear 0 and descends again");
        check(lock && lock_drops == 0 && !loss_of_lock, "lock stays asserted through the band step");
    endtask

    // WINDOW SHORTENED WHILE COUNTING
    task automatic test_short_window();
        apply_reset();
        write_register(GEAR0, gear_word(6, 6, 64, 4));
        start_loop_kept(ctrl_word(N16, 1, 1, GEAR_ZERO, 8), nearest_band(16), 512);
        wait_state(TRACK, 100);
        @(negedge div_sync);
        check($time - bias_rise == 18 * 2 * HALF_PERIOD,
              "gear-0 start releases the divider 18 cycles after bias_en (wait 8, ring check 8)");
        while (window_cycles < 6'd30)
            @(posedge ref_clk);
        write_register(GEAR0, gear_word(6, 6, 8, 4));
        #1;
        check(window_cycles == 6'd0 || window_cycles == 6'd1,
              $sformatf("window shortened to 8 after 30 updates ends at once (%0d)", window_cycles));
        repeat (8) @(negedge ref_clk);
        #1;
        check(window_cycles <= 6'd8, "following windows are 8 long");
    endtask

    // GEAR SELECT
    task automatic test_gear_select();
        logic [11:0] integral_before;
        logic [15:0] status;

        start_loop(ctrl_word(N16, 1, 1, FINAL_GEAR, 8), nearest_band(16), 512, 1.0);
        wait_state(TRACK, 100);
        repeat (2) @(posedge ref_clk);
        check(gear == 2'd3 && sync_pulses == 1, "final-gear start tracks in gear 3");
        repeat (10) @(posedge ref_clk);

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
        read_register(STATUS, status);
        check(status[3:0] == TRACK && status[5:4] == 2'd0, "STATUS after the select");
        check(sync_pulses == 1, "gear select makes no restart");
    endtask

    // RING CHECK
    task automatic test_dead_ring();
        apply_reset();
        write_register(TIMEOUT, 16'd100);
        ring_scale = 0.0;
        start_loop_kept(ctrl_word(N20, 1, 0, GEAR_ZERO, 8), 16, 512);
        wait_state(FAIL, 200);
        repeat (2) @(posedge ref_clk);
        check(state == FAIL && cal_fail && sync_pulses == 0,
              "a ring that gives no feedback edge ends in cal_fail before any restart");
    endtask

    task automatic test_disable();
        start_loop(ctrl_word(N16, 1, 1, ACQUISITION, 8), 16, 600, 1.02);
        wait_lock(1200);
        write_register(CTRL, ctrl_word(N16, 1, 1, ACQUISITION, 8) & ~16'h0001);
        repeat (2) @(negedge ref_clk);
        check(!bias_en && !ring_en && !lock && state == IDLE && gear == 2'd0,
              "disable returns to idle and drops lock");

        // reset asserted between clock edges
        write_register(CTRL, ctrl_word(N16, 1, 1, ACQUISITION, 8));
        repeat (12) @(posedge ref_clk);
        #5000;
        rst_n = 1'b0;
        #1;
        check(!bias_en && !ring_en && !div_sync && fine == 10'd0, "reset clears outputs without a clock");
        rst_n = 1'b1;
    endtask

    // WATCHDOG
    initial begin
        repeat (200000) @(posedge ref_clk);
        $display("watchdog: the testbench did not finish");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish_and_return(1);
    end

    initial begin
        test_reset();
        test_registers();
        test_bias_wait();
        test_preset_start();
        test_decoder();
        test_filter();
        test_search(N16, 1.0, "640 MHz");
        test_search(N20, 0.93, "800 MHz slow ring");
        test_search(N12, 1.02, "480 MHz fast ring");
        test_acquisition();
        test_rail_guard();
        test_unreachable();
        test_slipping_window();
        test_divide_writes();
        test_band_step();
        test_short_window();
        test_gear_select();
        test_dead_ring();
        test_disable();
        check(line_changes > 1000 && lines_off_edge == 0 && lines_wrong == 0,
              $sformatf("DAC lines change only on falling edges and together (%0d changes, %0d off the edge, %0d wrong)",
                        line_changes, lines_off_edge, lines_wrong));
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed == 0 ? 0 : 1);
    end

endmodule

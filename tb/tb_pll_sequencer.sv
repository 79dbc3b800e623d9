// Controller sequence testbench

`timescale 1ps / 1ps

module tb_pll_sequencer;

    localparam int  Period    = 4000;
    localparam real BandRatio = 1.043;
    localparam real FineLsb   = 1.0e-4;
    localparam int  BandStep  = 430;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        early = 1'b0;
    logic        div = 1'b0;
    logic        bias_en, osc_en, pfd_en, cp_en, force_up, force_dn, oe, lock;
    logic [4:0]  band;
    logic [9:0]  fine;
    logic [14:0] fine_unit;
    logic [5:0]  icp;
    logic [2:0]  m;
    logic [1:0]  a;

    int passed = 0;
    int failed = 0;
    int case_errors = 0;

    pll_ctrl dut (
        .ref_clk(clk), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .early, .div, .bias_en, .osc_en, .pfd_en, .cp_en, .force_up, .force_dn,
        .band, .fine, .fine_unit, .icp, .m, .a, .oe, .lock
    );

    `include "pll_tb_cases.svh"
    `include "pll_tb_apb.svh"

    always #(Period / 2) clk = ~clk;

    // Plant: ring frequency from the codes, div from its phase, and a proportional
    // path that corrects G = icp x 10 mV x Kv/f of the phase error each cycle.
    // band_nine is the divided frequency of band 9 at mid-scale over f_ref, at N = 16.
    real  band_nine = 0.995;
    real  kv_per_volt = 1.0;
    real  pump_sign = 1.0;
    real  disturbance = 1.0;
    bit   dead = 1'b0;
    bit   sampler_inverted = 1'b0;
    real  phase_start = 0.0;
    real  time_start = 0.0;
    real  rate = 0.0;
    real  phase_error = 0.0;
    event updated;

    function automatic real ring_frequency();
        real frequency;
        real offset;
        frequency = 16.0 * 250.0e6 * band_nine * BandRatio ** (real'(band) - 9.0);
        frequency = frequency * (1.0 + FineLsb * (real'(fine) - 512.0));
        offset = 0.0;
        if (cp_en && force_up) offset = pump_sign * real'(icp) * 10.0e-3;
        if (cp_en && force_dn) offset = -pump_sign * real'(icp) * 10.0e-3;
        return frequency * (1.0 + kv_per_volt * offset) * disturbance;
    endfunction

    always @(posedge clk) begin : plant
        real phase;
        real lead;
        real advance;
        phase = phase_start + rate * ($realtime - time_start);
        lead = phase - $floor(phase);
        if (lead > 0.5) lead = lead - 1.0;
        phase_error = -lead;
        early <= #50 div ^ sampler_inverted;
        advance = 0.0;
        if (osc_en && !dead) begin
            advance = ring_frequency() / real'(4 * m + a) * Period * 1.0e-12;
            if (pfd_en && cp_en) advance = advance - real'(icp) * 10.0e-3 * kv_per_volt * lead;
        end
        phase_start = phase;
        time_start = $realtime;
        rate = advance / Period;
        -> updated;
    end

    // Take the half-cycles of div in order, and move an edge that falls on a
    // reference edge 1 ps after it, so that the sampler reads the old level
    initial begin : divider
        real phase;
        real next_half;
        real last_half;
        real delay;
        last_half = 0.0;
        forever begin
            if (rate <= 0.0) begin
                @(updated);
            end else begin
                next_half = last_half + 0.5;
                phase = phase_start + rate * ($realtime - time_start);
                delay = (next_half - phase) / rate;
                if (delay < 1.0) delay = 1.0;
                if (phase < next_half && $realtime + delay >= time_start + Period) begin
                    @(updated);
                end else begin
                    #(delay);
                    last_half = next_half;
                    div = $floor(next_half) == next_half;
                end
            end
        end
    end

    // Monitors
    int  cycle = 0;
    int  enable_cycle, osc_cycle, trim_cycle, acquire_cycle, lock_cycle;
    int  counted_bands[$];
    int  gate_lengths[$];
    int  gate_length = 0;
    int  states_seen[8];
    int  oe_without_lock = 0;
    int  oe_outside_acquisition = 0;
    int  lock_outside_acquisition = 0;
    bit  forced_oe = 1'b0;
    logic last_oe = 1'b0, last_lock = 1'b0, last_osc = 1'b0, last_force = 1'b0, last_pfd = 1'b0, last_gate = 1'b0;
    int  lol_events = 0;
    int  refusal_writes = 0;
    int  codes_moved = 0;
    bit  counting = 1'b0;
    logic [37:0] counted_codes;

    always @(posedge clk) begin
        cycle++;
        states_seen[dut.sequencer.state_code[2:0]]++;
        if (!dut.counter.gate && last_gate && dut.sequencer.state_code == 4'd2) counted_bands.push_back(band == 0 && fine == 0 ? -1 : (band == 31 && fine == 1023 ? 32 : band));
        if (dut.counter.gate) gate_length++;
        else if (last_gate) begin
            gate_lengths.push_back(gate_length);
            gate_length = 0;
        end
        if (osc_en && !last_osc) osc_cycle = cycle;
        if (force_up && !last_force) trim_cycle = cycle;
        if (pfd_en && !last_pfd) acquire_cycle = cycle;
        if (lock && !last_lock) lock_cycle = cycle;
        if (oe && !last_oe && !lock && !forced_oe) oe_without_lock++;
        if (oe && !forced_oe && !(dut.sequencer.state_code == 4'd4 || dut.sequencer.state_code == 4'd5)) oe_outside_acquisition++;
        if (lock && !(dut.sequencer.state_code == 4'd5)) lock_outside_acquisition++;
        if (dut.sequencer.lol) lol_events++;
        last_oe = oe;
        last_lock = lock;
        last_osc = osc_en;
        last_force = force_up;
        last_pfd = pfd_en;
        last_gate = dut.counter.gate;
    end

    // Band-search counts, the fine code that acquisition starts from, and the
    // cycles for which the accumulator then holds
    int  search_counts[$];
    int  start_fine = -1;
    int  hold_cycles = -1;
    int  hold_timer = -1;
    always @(posedge clk) begin
        if (dut.counter_done && dut.sequencer.state_code == 4'd2) search_counts.push_back(dut.counter_value);
        if (dut.integral_restart && dut.sequencer.state_code == 4'd4 && hold_timer < 0 && hold_cycles < 0) begin
            start_fine = dut.fine_init;
            hold_timer = 0;
        end else if (hold_timer >= 0) begin
            if (dut.integral_enable) begin
                hold_cycles = hold_timer;
                hold_timer = -1;
            end else begin
                hold_timer++;
            end
        end
    end

    // Codes must not move while the div domain counts a calibration window
    always @(negedge clk or posedge div) begin
        if (dut.counter.gate_sync && counting && {band, fine, fine_unit, icp, force_up, force_dn} != counted_codes) codes_moved++;
        counting = dut.counter.gate_sync && (dut.sequencer.state_code == 4'd2 || dut.sequencer.state_code == 4'd3);
        counted_codes = {band, fine, fine_unit, icp, force_up, force_dn};
    end

    // A band step in acquisition moves the fine code by the band step the other way
    int       band_steps = 0;
    int       band_step_errors = 0;
    logic [4:0] band_before = 5'd16;
    int       fine_before = 512;
    always @(negedge clk) begin
        if ((dut.sequencer.state_code == 4'd4 || dut.sequencer.state_code == 4'd5) && band != band_before) begin
            band_steps++;
            if (band == band_before + 5'd1 && dut.fine_int != (fine_before > BandStep ? fine_before - BandStep : 0)) band_step_errors++;
            if (band + 5'd1 == band_before && dut.fine_int != (fine_before + BandStep > 1023 ? 1023 : fine_before + BandStep)) band_step_errors++;
            if (band != band_before + 5'd1 && band + 5'd1 != band_before) band_step_errors++;
        end
        band_before = band;
        fine_before = dut.fine_int;
    end

    // Units unequal to the thermometer of the fine code's top four bits
    int         unit_mismatches = 0;
    int         unit_checks = 0;
    logic [3:0] fine_top;
    always @(negedge clk) begin
        if (rst_n && ^{fine, fine_unit} !== 1'bx) begin
            unit_checks++;
            fine_top = fine[9:6];
            for (int unit = 0; unit < 15; unit++)
                if (fine_unit[unit] != (int'(fine_top) > unit)) begin
                    unit_mismatches++;
                    break;
                end
        end
    end

    // Count DIVN writes that land in the cycle of a refused trim's end
    always @(posedge clk)
        if (dut.sequencer.divn_write && dut.sequencer.trim_done && dut.sequencer.trim_fail) refusal_writes++;

    // Case set-up
    task automatic fresh_start(input real band_nine_value);
        band_nine = band_nine_value;
        pump_sign = 1.0;
        disturbance = 1.0;
        dead = 1'b0;
        sampler_inverted = 1'b0;
        forced_oe = 1'b0;
        @(posedge clk);
        #100 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #100 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        write_register(8'h18, (BandStep << 16) | (8 << 4) | 6);
        counted_bands.delete();
        gate_lengths.delete();
        search_counts.delete();
        start_fine = -1;
        hold_cycles = -1;
        hold_timer = -1;
        foreach (states_seen[i]) states_seen[i] = 0;
        oe_without_lock = 0;
        oe_outside_acquisition = 0;
        lock_outside_acquisition = 0;
        lol_events = 0;
        codes_moved = 0;
        osc_cycle = 0;
        trim_cycle = 0;
        acquire_cycle = 0;
        lock_cycle = 0;
    endtask

    task automatic start_controller(input logic [31:0] control);
        write_register(8'h00, control);
        enable_cycle = cycle;
    endtask

    // Wait for lock, pfd_en or force_dn
    localparam int WatchLock    = 0;
    localparam int WatchPfd     = 1;
    localparam int WatchForceDn = 2;

    function automatic logic watched(input int which);
        if (which == WatchLock) return lock;
        if (which == WatchPfd)  return pfd_en;
        return force_dn;
    endfunction

    task automatic wait_for(input string what, input int which, input int limit);
        int waited;
        waited = 0;
        while (watched(which) !== 1'b1 && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        #100;
        if (watched(which) !== 1'b1) begin
            case_errors++;
            $display("  %s did not rise within %0d cycles", what, limit);
        end
    endtask

    task automatic wait_state(input int code, input int limit);
        int waited;
        waited = 0;
        while (dut.sequencer.state_code != code && waited < limit) begin
            @(posedge clk);
            waited++;
        end
        #100;
        expect_value("state", dut.sequencer.state_code, code);
    endtask

    // The nearest band by true frequency, at mid-scale
    function automatic int nearest_band(input int ratio);
        real best;
        real distance;
        int  found;
        best = 1.0e9;
        found = 0;
        for (int b = 0; b < 32; b++) begin
            distance = band_nine * BandRatio ** (real'(b) - 9.0) * 16.0 / real'(ratio) - 1.0;
            if (distance < 0.0) distance = -distance;
            if (distance < best) begin
                best = distance;
                found = b;
            end
        end
        return found;
    endfunction

    // A band whose distance from the target is within one count of the nearest
    function automatic bit band_acceptable(input int found, input int ratio);
        real nearest;
        real distance;
        nearest = band_nine * BandRatio ** (real'(nearest_band(ratio)) - 9.0) * 16.0 / real'(ratio) - 1.0;
        distance = band_nine * BandRatio ** (real'(found) - 9.0) * 16.0 / real'(ratio) - 1.0;
        if (nearest < 0.0) nearest = -nearest;
        if (distance < 0.0) distance = -distance;
        return distance <= nearest + 1.0 / 64.0;
    endfunction

    // Start between the last two counts: 512 + step (window - kept) / |other - kept|,
    // in 1/32 of a step rounded down, at most half a step. At an end band the
    // counts are mid-scale then the end code, and the step and limit are 511.
    function automatic int expected_start(input int trial, input int neighbour, input int window,
                                          input int step, input bit end_band);
        int kept, other, offset, spacing, quotient, move, limit;
        if (end_band) begin
            kept = trial;
            other = neighbour;
            step = 511;
            limit = 511;
        end else begin
            kept = (neighbour > window ? neighbour - window : window - neighbour) <
                   (trial > window ? trial - window : window - trial) ? neighbour : trial;
            other = kept == neighbour && kept != trial ? trial : neighbour;
            limit = step / 2;
        end
        offset = kept > window ? kept - window : window - kept;
        spacing = other > kept ? other - kept : kept - other;
        if (offset == 0 || spacing == 0) return 512;
        quotient = offset * 32 / spacing;
        if (quotient > 31) quotient = 31;
        move = quotient * step / 32;
        if (move > limit) move = limit;
        return kept < window ? 512 + move : 512 - move;
    endfunction

    // Forget the last start before a new search
    task automatic watch_start();
        search_counts.delete();
        start_fine = -1;
        hold_cycles = -1;
        hold_timer = -1;
    endtask

    task automatic check_start_with(input int window, input int step, input bit end_band);
        int trial, neighbour;
        if (search_counts.size() < 2 || start_fine < 0) begin
            case_errors++;
            $display("  no search or no start of acquisition seen (%0d counts, start %0d)", search_counts.size(), start_fine);
            return;
        end
        trial = search_counts[search_counts.size() - 2];
        neighbour = search_counts[search_counts.size() - 1];
        $display("  last counts %0d and %0d, acquisition starts at fine code %0d after a hold of %0d cycles",
                 trial, neighbour, start_fine, hold_cycles);
        expect_value("fine code at the start of acquisition", start_fine, expected_start(trial, neighbour, window, step, end_band));
        expect_value("cycles that the accumulator holds", hold_cycles, 8);
    endtask

    task automatic check_start();
        check_start_with(64, BandStep, 1'b0);
    endtask

    // The trim's code from its counts, with the constant of the RTL (6 x 225 / 1024)

    function automatic int trim_code(input int up, input int down);
        real code;
        if (up <= down) return 63;
        code = 1350.0 / 1024.0 * real'(up + down) / real'(up - down);
        code = $floor(code + 0.5);
        if (code > 63.0) return 63;
        if (code < 1.0) return 1;
        return int'(code);
    endfunction

    // A refused trim: counts read back, the failed state held, everything off
    task automatic expect_trim_failure(input bit reversed);
        logic [31:0] value;
        int          up, down;
        read_register(8'h24, value);
        up = value;
        read_register(8'h28, value);
        down = value;
        $display("  trim counts up %0d, down %0d", up, down);
        if (reversed) expect_true("up count below down count", up < down);
        else expect_true("counts within 2 of each other", up - down <= 2 && down - up <= 2);
        repeat (500) @(posedge clk);
        read_register(8'h08, value);
        expect_value("STATUS.cal_fail", value[3], 1);
        expect_value("STATUS.cal_done", value[2], 0);
        expect_value("STATUS.state", value[11:8], 6);
        expect_value("cp_en", cp_en, 0);
        expect_value("pfd_en", pfd_en, 0);
        expect_value("force_up", force_up, 0);
        expect_value("force_dn", force_dn, 0);
        expect_value("oe", oe, 0);
        expect_value("lock", lock, 0);
        expect_value("cycles in acquisition or lock", states_seen[4] + states_seen[5], 0);
        expect_value("windows counted, six in the search and two in the trim", gate_lengths.size(), 8);
    endtask

    // A DIVN step of one whose sampler then reads every lag as a lead, until the bands are searched again
    task automatic expect_relock_watchdog(input bit recalibrate);
        logic [31:0] value;
        int          written, searched, held;
        held = icp;
        lol_events = 0;
        foreach (states_seen[i]) states_seen[i] = 0;
        write_register(8'h04, 32'd17);
        written = cycle;
        sampler_inverted = 1'b1;
        while (dut.sequencer.state_code != 4'd2 && cycle - written < 1000) @(posedge clk);
        searched = cycle;
        sampler_inverted = 1'b0;
        watch_start();
        #100;
        $display("  band search %0d cycles after the write, %0d cycles in lock", searched - written, states_seen[5]);
        expect_value("state", dut.sequencer.state_code, 2);
        expect_true("band search 500 to 503 cycles after the write", searched - written >= 500 && searched - written <= 503);
        expect_value("loss of lock events", lol_events, 1);
        expect_value("oe", oe, 0);
        read_register(8'h08, value);
        expect_value("STATUS.lol", value[1], 1);
        wait_for("lock", WatchLock, 3000);
        $display("  lock again %0d cycles after the search began", lock_cycle - searched);
        if (recalibrate) expect_true("trim seen", states_seen[3] > 500);
        else begin
            expect_value("cycles in trim", states_seen[3], 0);
            expect_value("pump code", icp, held);
        end
        expect_value("4 M + A", 4 * m + a, 17);
        expect_true("band within one count of the nearest", band_acceptable(band, 17));
        expect_value("oe", oe, 1);
        check_start();
    endtask

    // An acquisition after a good calibration whose sampler reads every lag as a
    // lead, until the watchdog searches the bands again
    task automatic expect_acquisition_watchdog(input bit recalibrate);
        logic [31:0] value;
        int          entered, searched, held, settled;
        settled = 0;
        while (pfd_en && settled < 4000) begin
            @(posedge clk);
            settled++;
        end
        wait_for("acquisition", WatchPfd, 4000);
        entered = acquire_cycle;
        held = icp;
        sampler_inverted = 1'b1;
        lol_events = 0;
        foreach (states_seen[i]) states_seen[i] = 0;
        while (dut.sequencer.state_code != 4'd2 && cycle - entered < 1000) @(posedge clk);
        searched = cycle;
        sampler_inverted = 1'b0;
        #100;
        $display("  band search %0d cycles into acquisition, %0d cycles in lock", searched - entered, states_seen[5]);
        expect_value("state", dut.sequencer.state_code, 2);
        expect_true("band search 500 to 503 cycles into acquisition", searched - entered >= 500 && searched - entered <= 503);
        expect_value("cycles in lock", states_seen[5], 0);
        expect_value("loss of lock events", lol_events, 1);
        expect_value("oe", oe, 0);
        read_register(8'h08, value);
        expect_value("STATUS.lol", value[1], 1);
        foreach (states_seen[i]) states_seen[i] = 0;
        watch_start();
        wait_for("lock", WatchLock, 3000);
        $display("  lock again %0d cycles after the search began", lock_cycle - searched);
        if (recalibrate) expect_true("trim seen", states_seen[3] > 500);
        else begin
            expect_value("cycles in trim", states_seen[3], 0);
            expect_value("pump code", icp, held);
        end
        expect_value("loss of lock events", lol_events, 1);
        expect_value("oe", oe, 1);
        check_start();
    endtask

    // Stop an acquisition that cannot lock before the watchdog expires
    task automatic expect_watchdog_cleared(input logic [31:0] control, input int state);
        logic [31:0] value;
        wait_for("acquisition", WatchPfd, 4000);
        sampler_inverted = 1'b1;
        lol_events = 0;
        repeat (300) @(posedge clk);
        write_register(8'h00, control);
        repeat (400) @(posedge clk);
        #100;
        sampler_inverted = 1'b0;
        expect_value("state", dut.sequencer.state_code, state);
        expect_value("watchdog armed", dut.sequencer.relock_armed, 0);
        expect_value("loss of lock events", lol_events, 0);
        read_register(8'h08, value);
        expect_value("STATUS.lol", value[1], 0);
    endtask

    function automatic string band_list();
        string text;
        text = "";
        foreach (counted_bands[i]) text = {text, $sformatf(" %0d", counted_bands[i])};
        return text;
    endfunction

    // Bands in counting order, -1 for band 0 at fine code 0 and 32 for band 31 at 1023
    task automatic expect_bands(input string expected);
        $display("  bands counted:%s", band_list());
        if (band_list() != expected) begin
            case_errors++;
            $display("  unexpected band sequence, expected%s", expected);
        end
    endtask

    logic [31:0] data;
    logic [31:0] status;
    int          up_count, down_count, held_icp, held_band, relock_start, trim_up_before, fine_start;
    int          waited, restart_fine;
    bit          error;

    initial begin
        $display("pll_ctrl sequence testbench, band step %.1f%%, fine LSB %.3f%%, G = icp x 0.01", (BandRatio - 1.0) * 100.0, FineLsb * 100.0);
        #10 rst_n = 1'b0;
        repeat (3) @(posedge clk);

        // Cold start
        begin_case("cold start at N = 16, target 0.5% above band 9 at mid-scale");
        fresh_start(0.995);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        expect_bands(" 16 8 12 10 9 10");
        expect_value("band", band, 9);
        expect_value("bias wait in cycles", osc_cycle - enable_cycle, 27);
        read_register(8'h24, data);
        up_count = data;
        read_register(8'h28, data);
        down_count = data;
        read_register(8'h14, data);
        $display("  trim counts up %0d, down %0d, pump code %0d", up_count, down_count, data);
        expect_value("pump code", data, trim_code(up_count, down_count));
        // Target 6 x 225 / 1024 on this linear plant, G = 0.22
        expect_true("pump code within 21 to 23", data >= 21 && data <= 23);
        expect_true("up count near 256 x 0.995 x 1.06", up_count >= 268 && up_count <= 272);
        expect_true("down count near 256 x 0.995 x 0.94", down_count >= 238 && down_count <= 241);
        $display("  cycles from the enable write: oscillator %0d, trim %0d, acquisition %0d, lock %0d",
                 osc_cycle - enable_cycle, trim_cycle - enable_cycle, acquire_cycle - enable_cycle, lock_cycle - enable_cycle);
        $display("  cycles in each state: bias wait %0d, band search %0d, trim %0d, acquisition before lock %0d",
                 states_seen[1], states_seen[2], states_seen[3], states_seen[4]);
        expect_value("cycles in bias wait", states_seen[1], 25);
        expect_true("band search within 6 x 72 cycles", states_seen[2] <= 432);
        expect_true("trim within 2 x 270 cycles", states_seen[3] <= 540);
        read_register(8'h08, status);
        expect_value("STATUS.lock", status[0], 1);
        expect_value("STATUS.cal_done", status[2], 1);
        expect_value("STATUS.cal_fail", status[3], 0);
        expect_value("STATUS.state", status[11:8], 5);
        expect_value("oe", oe, 1);
        expect_value("oe rising without lock", oe_without_lock, 0);
        expect_value("oe high outside acquisition", oe_outside_acquisition, 0);
        expect_value("lock outside acquisition", lock_outside_acquisition, 0);
        expect_value("code changes inside a counted window", codes_moved, 0);
        check_start();
        expect_value("band-search windows of 64 cycles", gate_lengths[0], 64);
        expect_value("trim windows of 256 cycles", gate_lengths[6], 256);
        repeat (300) @(posedge clk);
        expect_value("lock held", lock, 1);
        expect_true("phase error within 2% of a cycle", phase_error < 0.02 && phase_error > -0.02);
        end_case();

        // Neighbour above
        begin_case("target 0.5% below band 10 at mid-scale finds band 10");
        fresh_start(1.005 / BandRatio);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        expect_value("band", dut.sequencer.band_code, 10);
        $display("  bands counted:%s", band_list());
        check_start();
        end_case();

        // Target well off mid-scale
        begin_case("target 1.5% above band 9 at mid-scale: acquisition starts above mid-scale, between the last two counts");
        fresh_start(0.985);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        expect_value("band", dut.sequencer.band_code, 9);
        check_start();
        expect_true("start above mid-scale", start_fine > 512);
        end_case();

        begin_case("target 1.2% below band 9 at mid-scale: acquisition starts below mid-scale");
        fresh_start(1.012);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        expect_value("band", dut.sequencer.band_code, 9);
        check_start();
        expect_true("start below mid-scale", start_fine < 512);
        end_case();

        begin_case("both last counts below the target: the start moves up by half a band step at most");
        fresh_start(0.985);
        start_controller(32'h1);
        while (counted_bands.size() < 5) @(posedge clk);
        while (band != 5'd10) @(posedge clk);
        // Slow the ring 6% for the neighbour's count only
        disturbance = 0.94;
        while (search_counts.size() < 6) @(posedge clk);
        disturbance = 1.0;
        wait_for("lock", WatchLock, 4000);
        expect_bands(" 16 8 12 10 9 10");
        expect_true("both counts below 64", search_counts[4] < 64 && search_counts[5] < 64);
        check_start();
        expect_value("start half a band step above mid-scale", start_fine, 512 + BandStep / 2);
        end_case();

        begin_case("W_b = 128 and a band step of 1023: the start scales with both");
        fresh_start(0.985);
        write_register(8'h18, (1023 << 16) | (8 << 4) | 7);
        gate_lengths.delete();
        start_controller(32'h1);
        wait_for("lock", WatchLock, 5000);
        expect_value("band-search windows", gate_lengths[0], 128);
        check_start_with(128, 1023, 1'b0);
        expect_true("start above mid-scale", start_fine > 512);
        end_case();

        begin_case("a band step of 0 starts at mid-scale");
        fresh_start(0.985);
        write_register(8'h18, (0 << 16) | (8 << 4) | 6);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 5000);
        check_start_with(64, 0, 1'b0);
        expect_value("start at mid-scale", start_fine, 512);
        end_case();

        // Trim in reverse or without gain
        begin_case("a trim whose up count falls below its down count fails: cal_fail, pump and PFD off, oe low, no lock");
        fresh_start(0.995);
        pump_sign = -1.0;
        start_controller(32'h3);
        wait_state(6, 2000);
        expect_trim_failure(1);
        end_case();

        begin_case("a pump with no gain gives equal counts and fails the trim the same way");
        fresh_start(0.995);
        pump_sign = 0.0;
        start_controller(32'h3);
        wait_state(6, 2000);
        expect_trim_failure(0);
        end_case();

        // Ends of the range
        begin_case("target 2.9% below band 0 at mid-scale: band 0 after a count at fine code 0");
        fresh_start(1.03 * BandRatio ** 9.0);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        expect_bands(" 16 8 4 2 1 0 -1");
        $display("  cycles in band search %0d", states_seen[2]);
        expect_value("band", band, 0);
        expect_value("code changes inside a counted window", codes_moved, 0);
        // The target lies near fine code 221, beyond half a band step
        check_start_with(64, BandStep, 1'b1);
        expect_true("start between 150 and 296", start_fine >= 150 && start_fine <= 296);
        end_case();

        begin_case("target 6.5% below band 0 at mid-scale: cal_fail, pump off, oe low, no lock");
        fresh_start(1.07 * BandRatio ** 9.0);
        start_controller(32'h1);
        wait_state(6, 2000);
        expect_bands(" 16 8 4 2 1 0 -1");
        repeat (500) @(posedge clk);
        read_register(8'h08, status);
        expect_value("STATUS.cal_fail", status[3], 1);
        expect_value("STATUS.cal_done", status[2], 0);
        expect_value("STATUS.state", status[11:8], 6);
        expect_value("cp_en", cp_en, 0);
        expect_value("pfd_en", pfd_en, 0);
        expect_value("oe", oe, 0);
        expect_value("lock", lock, 0);
        expect_value("cycles in lock", states_seen[5], 0);
        end_case();

        begin_case("target 3% above band 31 at mid-scale: band 31 after a count at fine code 1023");
        fresh_start(0.97 / BandRatio ** 22.0);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        expect_bands(" 16 24 28 30 31 32");
        expect_value("band", band, 31);
        expect_value("code changes inside a counted window", codes_moved, 0);
        // The target lies near fine code 821, beyond half a band step
        check_start_with(64, BandStep, 1'b1);
        expect_true("start between 790 and 900", start_fine >= 790 && start_fine <= 900);
        end_case();

        begin_case("target 7.5% above band 31 at mid-scale: cal_fail");
        fresh_start(0.93 / BandRatio ** 22.0);
        start_controller(32'h1);
        wait_state(6, 2000);
        expect_bands(" 16 24 28 30 31 32");
        repeat (300) @(posedge clk);
        expect_value("cp_en", cp_en, 0);
        expect_value("oe", oe, 0);
        expect_value("cycles in lock", states_seen[5], 0);
        end_case();

        begin_case("a ring that never runs: every count times out and the search fails");
        fresh_start(0.995);
        dead = 1'b1;
        start_controller(32'h1);
        wait_state(6, 4000);
        read_register(8'h20, data);
        expect_value("COUNT", data, 0);
        expect_value("oe", oe, 0);
        expect_value("lock", lock, 0);
        end_case();

        // DIVN writes during calibration
        begin_case("a DIVN write during the band search restarts it with the new ratio");
        fresh_start(0.995);
        start_controller(32'h1);
        while (counted_bands.size() < 3) @(posedge clk);
        counted_bands.delete();
        write_register(8'h04, 32'd18);
        wait_for("lock", WatchLock, 4000);
        $display("  bands counted after the write:%s", band_list());
        expect_value("first band counted after the write", counted_bands[0], 16);
        expect_value("counts after the write", counted_bands.size(), 6);
        expect_true("band within one count of the nearest", band_acceptable(band, 18));
        expect_value("4 M + A", 4 * m + a, 18);
        end_case();

        begin_case("a DIVN write during the trim restarts the calibration");
        fresh_start(0.995);
        start_controller(32'h1);
        wait_for("force_dn", WatchForceDn, 2000);
        repeat (50) @(posedge clk);
        foreach (states_seen[i]) states_seen[i] = 0;
        write_register(8'h04, 32'd15);
        wait_for("lock", WatchLock, 4000);
        expect_true("band search seen again", states_seen[2] > 400);
        expect_true("trim seen again", states_seen[3] > 500);
        expect_true("band within one count of the nearest", band_acceptable(band, 15));
        read_register(8'h24, data);
        up_count = data;
        read_register(8'h28, data);
        down_count = data;
        read_register(8'h14, data);
        expect_value("pump code from the new trim", data, trim_code(up_count, down_count));
        end_case();

        // Sweep the write across the cycle that the refused trim ends in, 266 cycles after force_dn rises
        begin_case("a DIVN write as a refused trim ends restarts the calibration, which locks with cal_fail clear");
        refusal_writes = 0;
        for (int delay = 255; delay < 265; delay++) begin
            fresh_start(0.995);
            pump_sign = -1.0;
            start_controller(32'h1);
            wait_for("force_dn", WatchForceDn, 2000);
            repeat (delay) @(posedge clk);
            write_register(8'h04, 32'd15);
            pump_sign = 1.0;
            wait_for("lock", WatchLock, 5000);
            read_register(8'h08, data);
            $display("  write started %0d cycles after force_dn: lock %0d, cal_done %0d, cal_fail %0d", delay, data[0],
                     data[2], data[3]);
            expect_value("STATUS.cal_fail", data[3], 0);
            expect_value("STATUS.cal_done", data[2], 1);
        end
        expect_true("a write landed in the cycle of the refusal", refusal_writes > 0);
        end_case();

        // Ratio changes in lock
        begin_case("N from 16 to 17 in lock: no search, band step, pump code and oe held, lol low");
        fresh_start(0.995);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        repeat (100) @(posedge clk);
        held_icp = icp;
        held_band = band;
        foreach (states_seen[i]) states_seen[i] = 0;
        lol_events = 0;
        band_steps = 0;
        band_step_errors = 0;
        fine_start = dut.fine_int;
        write_register(8'h04, 32'd17);
        relock_start = cycle;
        @(posedge clk);
        #100;
        expect_value("lock just after the write", lock, 0);

        // The restart after the handshake moves the fine code half a band step up
        waited = 1;
        while (!dut.sequencer.integral_restart && waited < 39) begin
            @(posedge clk);
            #100;
            waited++;
        end
        restart_fine = dut.fine_int;
        @(posedge clk);
        #100;
        waited++;
        $display("  restart %0d cycles after the write moves the fine code from %0d to %0d", waited - 1, restart_fine, dut.fine_int);
        expect_true("fine code half a band step up at the restart", dut.fine_int >= restart_fine + 214 && dut.fine_int <= restart_fine + 216);
        repeat (40 - waited) @(posedge clk);
        #100;
        $display("  fine code %0d to %0d in the 40 cycles after the write", fine_start, dut.fine_int);
        expect_true("fine code up by 150 LSB or more at the acquisition gain", dut.fine_int >= fine_start + 150);
        wait_for("lock", WatchLock, 2000);
        $display("  lock again %0d cycles after the write, band %0d to %0d", lock_cycle - relock_start, held_band, band);
        expect_value("cycles in band search or trim", states_seen[2] + states_seen[3], 0);
        expect_value("pump code", icp, held_icp);
        expect_true("band stepped up", band > held_band);
        expect_true("band steps seen", band_steps >= 1);
        expect_value("band steps that did not move the fine code by 430 the other way", band_step_errors, 0);
        expect_value("loss of lock events", lol_events, 0);
        expect_value("cycles with oe low", states_seen[4] > 0 && !oe, 0);
        expect_value("oe", oe, 1);
        read_register(8'h08, status);
        expect_value("STATUS.lol", status[1], 0);
        end_case();

        begin_case("N from 17 to 12 in lock: band search again without trim, pump code held");
        held_icp = icp;
        read_register(8'h24, data);
        trim_up_before = data;
        foreach (states_seen[i]) states_seen[i] = 0;
        oe_outside_acquisition = 0;
        watch_start();
        write_register(8'h04, 32'd12);
        wait_state(2, 5);
        expect_value("oe during the search", oe, 0);
        wait_for("lock", WatchLock, 3000);
        expect_true("band search seen", states_seen[2] > 400);
        expect_value("cycles in trim", states_seen[3], 0);
        expect_value("pump code", icp, held_icp);
        expect_true("band within one count of the nearest", band_acceptable(band, 12));
        expect_value("oe high outside acquisition", oe_outside_acquisition, 0);
        read_register(8'h24, data);
        expect_value("TRIMUP unchanged", data, trim_up_before);
        check_start();
        end_case();

        begin_case("a change of one before lock, then 17 to 13 in lock: each search without trim starts between its last two counts");
        fresh_start(0.995);
        start_controller(32'h1);
        wait_for("acquisition", WatchPfd, 2000);
        repeat (20) @(posedge clk);
        expect_value("lock before the write", lock, 0);
        foreach (states_seen[i]) states_seen[i] = 0;
        watch_start();
        write_register(8'h04, 32'd17);
        wait_state(2, 5);
        wait_for("lock", WatchLock, 3000);
        expect_true("band search seen", states_seen[2] > 400);
        expect_value("cycles in trim", states_seen[3], 0);
        expect_value("4 M + A", 4 * m + a, 17);
        check_start();
        expect_true("start away from mid-scale", start_fine != 512);
        repeat (100) @(posedge clk);
        watch_start();
        write_register(8'h04, 32'd13);
        wait_state(2, 5);
        wait_for("lock", WatchLock, 3000);
        expect_value("4 M + A", 4 * m + a, 13);
        expect_true("band within one count of the nearest", band_acceptable(band, 13));
        check_start();
        expect_true("start away from mid-scale", start_fine != 512);
        end_case();

        begin_case("two changes of one a few cycles apart in lock: a band search without trim, then lock at the new N");
        fresh_start(0.995);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        repeat (100) @(posedge clk);
        held_icp = icp;
        foreach (states_seen[i]) states_seen[i] = 0;
        write_register(8'h04, 32'd17);
        write_register(8'h04, 32'd18);
        relock_start = cycle;
        wait_for("lock", WatchLock, 1000);
        $display("  lock at 18 again %0d cycles after the second write", lock_cycle - relock_start);
        expect_true("band search seen", states_seen[2] > 400);
        expect_value("cycles in trim", states_seen[3], 0);
        expect_value("pump code", icp, held_icp);
        expect_value("4 M + A", 4 * m + a, 18);
        expect_true("band within one count of the nearest", band_acceptable(band, 18));
        repeat (100) @(posedge clk);
        foreach (states_seen[i]) states_seen[i] = 0;
        write_register(8'h04, 32'd17);
        repeat (20) @(posedge clk);
        write_register(8'h04, 32'd16);
        relock_start = cycle;
        wait_for("lock", WatchLock, 1000);
        $display("  lock at 16 again %0d cycles after the second write", lock_cycle - relock_start);
        expect_true("band search seen", states_seen[2] > 400);
        expect_value("cycles in trim", states_seen[3], 0);
        expect_value("4 M + A", 4 * m + a, 16);
        expect_true("band within one count of the nearest", band_acceptable(band, 16));
        end_case();

        // Relock watchdog
        begin_case("a change of one that never relocks: lol 500 cycles after the write, then a band search without trim");
        fresh_start(0.995);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        repeat (100) @(posedge clk);
        expect_relock_watchdog(0);
        end_case();

        begin_case("the same with auto_recal: lol, then a new calibration with trim");
        fresh_start(0.995);
        start_controller(32'h3);
        wait_for("lock", WatchLock, 4000);
        repeat (100) @(posedge clk);
        expect_relock_watchdog(1);
        end_case();

        begin_case("a cold start that never locks after a good calibration: lol 500 cycles into acquisition, then a search without trim");
        fresh_start(0.995);
        start_controller(32'h1);
        expect_acquisition_watchdog(0);
        expect_true("band within one count of the nearest", band_acceptable(band, 16));
        end_case();

        begin_case("the same with auto_recal: lol, then a new calibration with trim");
        fresh_start(0.995);
        start_controller(32'h3);
        expect_acquisition_watchdog(1);
        expect_true("band within one count of the nearest", band_acceptable(band, 16));
        end_case();

        begin_case("loss of lock with auto_recal whose new acquisition never locks: lol again 500 cycles into it");
        fresh_start(0.995);
        start_controller(32'h3);
        wait_for("lock", WatchLock, 4000);
        repeat (100) @(posedge clk);
        disturbance = 1.03;
        wait_state(2, 200);
        write_register(8'h08, 32'h2);
        expect_acquisition_watchdog(1);
        end_case();

        begin_case("a cold start that locks is not affected: lock held 600 cycles, no lol and no new search");
        fresh_start(0.995);
        start_controller(32'h3);
        wait_for("lock", WatchLock, 4000);
        expect_value("watchdog armed in lock", dut.sequencer.relock_armed, 0);
        foreach (states_seen[i]) states_seen[i] = 0;
        repeat (600) @(posedge clk);
        #100;
        $display("  lock %0d cycles into acquisition, held to %0d", lock_cycle - acquire_cycle, cycle - acquire_cycle);
        expect_value("lock", lock, 1);
        expect_value("oe", oe, 1);
        expect_value("cycles in lock", states_seen[5], 600);
        expect_value("loss of lock events", lol_events, 0);
        read_register(8'h08, status);
        expect_value("STATUS.lol", status[1], 0);
        expect_value("STATUS.state", status[11:8], 5);
        end_case();

        begin_case("manual mode and a cleared CTRL.enable in an acquisition that cannot lock: no lol");
        fresh_start(0.995);
        start_controller(32'h1);
        expect_watchdog_cleared(32'h5, 7);
        write_register(8'h00, 32'h1);
        wait_for("lock", WatchLock, 4000);
        expect_value("loss of lock events", lol_events, 0);
        fresh_start(0.995);
        start_controller(32'h1);
        expect_watchdog_cleared(32'h0, 0);
        end_case();

        // Loss of lock
        begin_case("a 3% frequency step in lock fires loss of lock: sticky lol, oe low, no recalibration");
        fresh_start(0.995);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        repeat (100) @(posedge clk);
        lol_events = 0;
        foreach (states_seen[i]) states_seen[i] = 0;
        disturbance = 1.03;
        repeat (200) @(posedge clk);
        expect_value("loss of lock events", lol_events, 1);
        expect_value("oe", oe, 0);
        read_register(8'h08, status);
        expect_value("STATUS.lol", status[1], 1);
        expect_value("cycles in band search", states_seen[2], 0);
        write_register(8'h08, 32'h2);
        read_register(8'h08, status);
        expect_value("STATUS.lol after write 1 to clear", status[1], 0);
        end_case();

        begin_case("loss of lock with auto_recal starts a new calibration and locks again");
        fresh_start(0.995);
        start_controller(32'h3);
        wait_for("lock", WatchLock, 4000);
        repeat (100) @(posedge clk);
        foreach (states_seen[i]) states_seen[i] = 0;
        disturbance = 1.03;
        wait_state(2, 200);
        wait_for("lock", WatchLock, 4000);
        expect_true("trim seen", states_seen[3] > 500);
        expect_value("oe", oe, 1);
        read_register(8'h08, status);
        expect_value("STATUS.lol", status[1], 1);
        expect_value("oe rising without lock", oe_without_lock, 0);
        end_case();

        // Settings
        begin_case("CALCFG written in lock takes effect at the next calibration, with trim windows of 256 or more");
        fresh_start(0.995);
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        gate_lengths.delete();
        write_register(8'h18, (BandStep << 16) | (2 << 4) | 5);
        write_register(8'h1c, 32'h0000_2570);
        repeat (300) @(posedge clk);
        expect_value("lock windows of 64 cycles before the next calibration", gate_lengths[1], 64);
        write_register(8'h00, 32'h0);
        repeat (3) @(posedge clk);
        gate_lengths.delete();
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        repeat (100) @(posedge clk);
        expect_value("band-search windows", gate_lengths[0], 32);
        expect_value("trim windows with log2 W_t = 2 raised to 8", gate_lengths[6], 256);
        expect_value("lock windows", gate_lengths[gate_lengths.size() - 1], 32);
        write_register(8'h18, (BandStep << 16) | (7 << 4) | 5);
        write_register(8'h00, 32'h0);
        repeat (3) @(posedge clk);
        gate_lengths.delete();
        start_controller(32'h1);
        wait_for("lock", WatchLock, 4000);
        expect_value("trim windows with log2 W_t = 7 raised to 8", gate_lengths[6], 256);
        write_register(8'h18, (BandStep << 16) | (9 << 4) | 5);
        write_register(8'h00, 32'h0);
        repeat (3) @(posedge clk);
        gate_lengths.delete();
        start_controller(32'h1);
        wait_for("lock", WatchLock, 5000);
        expect_value("trim windows with log2 W_t = 9", gate_lengths[6], 512);
        read_register(8'h18, data);
        expect_value("CALCFG reads back as written", data, (BandStep << 16) | (9 << 4) | 5);
        end_case();

        // Manual mode
        begin_case("manual mode takes the codes from BAND, FINE and ICP and holds the integral path");
        fresh_start(0.995);
        start_controller(32'h5);
        wait_state(7, 40);
        write_register(8'h0c, 32'd9);
        write_register(8'h10, 32'd600);
        write_register(8'h14, 32'd17);
        repeat (100) @(posedge clk);
        #100;
        expect_value("band", band, 9);
        expect_value("fine", fine, 600);
        expect_value("icp", icp, 17);
        expect_value("bias_en", bias_en, 1);
        expect_value("osc_en", osc_en, 1);
        expect_value("pfd_en", pfd_en, 1);
        expect_value("cp_en", cp_en, 1);
        expect_value("force_up", force_up, 0);
        expect_value("lock", lock, 0);
        expect_value("oe", oe, 0);
        forced_oe = 1'b1;
        write_register(8'h00, 32'hd);
        expect_value("oe with force_oe", oe, 1);
        forced_oe = 1'b0;
        write_register(8'h00, 32'h5);
        expect_value("oe without force_oe", oe, 0);
        end_case();

        begin_case("clearing CTRL.enable turns everything off");
        write_register(8'h00, 32'h0);
        @(posedge clk);
        #100;
        expect_value("bias_en", bias_en, 0);
        expect_value("osc_en", osc_en, 0);
        expect_value("cp_en", cp_en, 0);
        expect_value("oe", oe, 0);
        expect_value("lock", lock, 0);
        expect_value("state", dut.sequencer.state_code, 0);
        // pfd_en leaves on the falling edge
        expect_value("pfd_en before the falling edge", pfd_en, 1);
        @(negedge clk);
        #100;
        expect_value("pfd_en", pfd_en, 0);
        end_case();

        begin_case("fine_unit is the thermometer of fine[9:6] in every case");
        expect_value("cycles with fine_unit unequal to the thermometer", unit_mismatches, 0);
        expect_true("units checked", unit_checks > 1000);
        $display("  %0d cycles checked", unit_checks);
        end_case();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "pll_ctrl sequence testbench failed");
        $finish;
    end

endmodule

// Self-checking logic testbench around the loop model

`timescale 1ns/1fs

module logic_tb;

    localparam int BAND_BITS = 6;
    localparam int TOP_CODE = (1 << BAND_BITS) - 1;
    localparam real PERIOD_NS = 4.0;
    localparam real SETTLED_PS = 10.0;
    localparam int TARGET = 256;
    localparam int WINDOW = 276;
    localparam int DRIFT_SAMPLES = 16;
    localparam int DRIFT_HOLD = 512;
    localparam real PRESET_NS = 2000.0;

    logic rst_n;
    logic [1:0] addr;
    logic [7:0] wdata;
    logic we;
    logic [7:0] rdata;
    real temperature;
    real ring_scale;
    logic ref_run;
    logic ref_buf, lock, lol, stby;
    logic [BAND_BITS-1:0] band;
    real vctrl, phase_error, duty_p, duty_n, common_mode, f_ring;
    longint pairs, events;
    logic watch_arm, watch_duty;
    real settle_ns, longest_ns;
    int lol_count;
    longint missing;

    recolo_model #(.BAND_BITS(BAND_BITS)) model (.*);

    recolo_watch #(.LIMIT(SETTLED_PS * 1e-12)) watch (
        .clk(ref_buf),
        .arm(watch_arm),
        .check_duty(watch_duty),
        .pairs(pairs),
        .phase_error(phase_error),
        .duty_p(duty_p),
        .duty_n(duty_n),
        .lol(lol),
        .settle_ns(settle_ns),
        .longest_ns(longest_ns),
        .lol_count(lol_count),
        .missing(missing)
    );

    `include "model_tasks.svh"

    string case_name;
    int checks;
    int failures;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("check failed: %s: %s at %.1f ns", case_name, what, $realtime);
        end
    endtask

    // outputs to the analog top and the status pins
    function automatic logic [BAND_BITS+12:0] outputs();
        return {band, model.logic_top.m5, model.logic_top.m6, model.logic_top.pump_en, model.logic_top.preset,
                model.logic_top.ring_en, model.logic_top.div_rst, model.logic_top.dcc_en, model.logic_top.dcc_eq,
                model.logic_top.bias_en, lock, lol, stby, 1'b0};
    endfunction

    // Icarus reads $isunknown of a function result wrongly, so bits are tested one by one
    function automatic int unknown_bits(input logic [BAND_BITS+20:0] value);
        int count;
        count = 0;
        for (int i = 0; i < $bits(value); i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // Invariants held in every case: no unknown output once reset has been applied, never
    // pump and preset together, standby holds everything off but the bias and raises no flag,
    // and drift steps are single codes after 16 samples of the right comparator, 512 cycles
    // apart.
    logic monitor_on = 1'b0;
    int hi_run = 0;
    int lo_run = 0;
    longint cycle = 0;
    longint up_allowed = -1;
    longint down_allowed = -1;
    longint last_step = -100000;
    logic [BAND_BITS-1:0] last_band = '0;
    logic last_lol = 1'b0;
    int lock_rises = 0;
    logic last_lock = 1'b0;
    int since_override = 0;
    int running_edges = 0;

    // reference edges since the reference last returned
    always @(negedge ref_run)
        running_edges = 0;

    always @(posedge ref_buf) begin
        cycle++;
        if (monitor_on) begin
            if (unknown_bits({outputs(), rdata}) != 0)
                check(0, $sformatf("an output is unknown (%b, rdata %b)", outputs(), rdata));
            if (model.logic_top.pump_en && model.logic_top.preset)
                check(0, "pump enabled with preset held");
            if (stby)
                if (model.logic_top.ring_en || model.logic_top.pump_en || model.logic_top.dcc_en ||
                    !model.logic_top.preset || !model.logic_top.dcc_eq || !model.logic_top.bias_en ||
                    !model.logic_top.div_rst || lock)
                    check(0, "standby outputs");
            if (stby && lol && !last_lol)
                check(0, "lol raised in standby");
            if (running_edges > 8 && model.logic_top.ref_lost)
                check(0, "watchdog tripped with the reference running");

            // hi and lo as the logic samples them
            hi_run = model.logic_top.hi ? hi_run + 1 : 0;
            lo_run = model.logic_top.lo ? lo_run + 1 : 0;
            if (hi_run >= DRIFT_SAMPLES)
                up_allowed = cycle + 6;
            if (lo_run >= DRIFT_SAMPLES)
                down_allowed = cycle + 6;
            if (band != last_band && model.logic_top.tracking && since_override > 2) begin
                if (band == last_band + 1'b1)
                    check(cycle <= up_allowed, "band stepped up without 16 hi samples");
                else if (band == last_band - 1'b1)
                    check(cycle <= down_allowed, "band stepped down without 16 lo samples");
                else
                    check(0, $sformatf("drift moved the band from %0d to %0d", last_band, band));
                check(cycle - last_step > DRIFT_HOLD, "drift steps closer than the hold");
                last_step = cycle;
            end
        end
        running_edges++;
        if (lock && !last_lock)
            lock_rises++;
        last_lock = lock;
        last_band = band;
        last_lol = lol;
        since_override = model.logic_top.regs.override ? 0 : since_override + 1;
    end

    // fb count over a window at vmid for a code at the present scale and N
    function automatic real count_at(input int code, input int n);
        return TARGET * model.analog.ring_f[code][1][1] * ring_scale / (n * 250e6);
    endfunction

    function automatic real distance(input int code, input int n);
        real d;
        d = count_at(code, n) - TARGET;
        return d < 0.0 ? -d : d;
    endfunction

    // the nearest code in the table, which the search must find within one count
    function automatic int nearest(input int n);
        int best;
        best = 0;
        for (int c = 1; c <= TOP_CODE; c++)
            if (distance(c, n) < distance(best, n))
                best = c;
        return best;
    endfunction

    // ring frequency of a code at a table temperature and any vctrl, read as the model reads it
    function automatic real table_f(input int code, input int temp, input real v);
        real x;
        int i;
        x = v < model.analog.ring_vctrl[0] ? model.analog.ring_vctrl[0] : v;
        x = x > model.analog.ring_vctrl[model.analog.points-1] ? model.analog.ring_vctrl[model.analog.points-1] : x;
        i = 0;
        while (i < model.analog.points - 3 && x > model.analog.ring_vctrl[i+1])
            i++;
        return recolo_model_pkg::parabola(model.analog.ring_vctrl[i], model.analog.ring_f[code][temp][i],
                                          model.analog.ring_vctrl[i+1], model.analog.ring_f[code][temp][i+1],
                                          model.analog.ring_vctrl[i+2], model.analog.ring_f[code][temp][i+2], x)
             + recolo_model_pkg::parabola_slope(model.analog.ring_vctrl[i], model.analog.ring_f[code][temp][i],
                                                model.analog.ring_vctrl[i+1], model.analog.ring_f[code][temp][i+1],
                                                model.analog.ring_vctrl[i+2], model.analog.ring_f[code][temp][i+2], x)
               * (v - x);
    endfunction

    // Slowest fb after a stop in lock: every code that holds N x 250 MHz inside the window at a
    // table temperature, run at vctrl = 0 V.
    function automatic real slowest_fb();
        real lowest, target;
        lowest = 1.0;
        for (int temp = 0; temp < 3; temp++)
            for (int n = 16; n <= 24; n += 4)
                for (int c = 0; c <= TOP_CODE; c++) begin
                    target = n * 250e6;
                    if (table_f(c, temp, model.analog.vlo) <= target && table_f(c, temp, model.analog.vhi) >= target)
                        if (table_f(c, temp, 0.0) / target < lowest)
                            lowest = table_f(c, temp, 0.0) / target;
                end
        return lowest * 250e6;
    endfunction

    task automatic read_status(output logic [7:0] value);
        read_register(STATUS, value);
    endtask

    // power up at n_sel and wait for lock, checking the preset hold and the code found
    task automatic cold_lock(input int n_sel, output logic locked);
        int n, best;
        real t_release, t_open;
        logic [7:0] status;
        n = 16 + 4 * n_sel;
        power_up(n_sel);
        monitor_on = 1'b1;
        t_release = $realtime;
        while (model.logic_top.preset && $realtime - t_release < 40000.0)
            @(posedge ref_buf);
        t_open = $realtime;
        check(t_open - t_release >= PRESET_NS, $sformatf("preset opened %.0f ns after reset", t_open - t_release));
        wait_lock(20000, locked);
        check(locked, $sformatf("no lock at N = %0d", n));
        read_status(status);
        check(status[CAL_DONE_BIT] && !status[CAL_FAIL_BIT] && !status[LOL_BIT], "status after lock");
        check(model.logic_top.m5 == (n == 20) && model.logic_top.m6 == (n == 24), "m5 and m6");
        best = nearest(n);
        check(distance(band, n) <= distance(best, n) + 1.0,
              $sformatf("kept code %0d (%.1f counts), nearest %0d (%.1f)", band, count_at(band, n), best,
                        count_at(best, n)));
    endtask

    // cold start and lock, held for a while
    task automatic lock_case(input int n_sel);
        logic locked;
        logic [BAND_BITS-1:0] code;
        cold_lock(n_sel, locked);
        code = band;
        cycles(1500);
        check(lock && !lol && band == code, "lock held");
        check(phase_error * 1e12 < SETTLED_PS && phase_error * 1e12 > -SETTLED_PS,
              $sformatf("phase error %.2f ps in lock", phase_error * 1e12));
    endtask

    // 6.0 GHz placed between two bands at vmid, once nearer each
    task automatic between_case();
        int low;
        real share, f_low, f_high;
        logic locked;
        low = 46;
        for (int side = 0; side < 2; side++) begin
            share = side == 0 ? 0.7 : 0.3;
            f_low = model.analog.ring_f[low][1][1];
            f_high = model.analog.ring_f[low+1][1][1];
            ring_scale = 5.0e9 / (f_low + share * (f_high - f_low));
            cold_lock(1, locked);
            $display("logic: between bands: counts %.1f and %.1f, kept %0d", count_at(low, 20), count_at(low + 1, 20), band);
            check(band == (side == 0 ? low + 1 : low), $sformatf("kept %0d with the target %.0f%% of the way up", band,
                                                              share * 100));
        end
    endtask

    // a ring too slow for N = 24 at any code
    task automatic cal_fail_case();
        logic [7:0] status;
        ring_scale = 0.6;
        power_up(2);
        monitor_on = 1'b1;
        for (int i = 0; i < 20000 && !model.logic_top.cal_done; i++)
            @(posedge ref_buf);
        read_status(status);
        check(status[CAL_DONE_BIT] && status[CAL_FAIL_BIT], "cal_done and cal_fail after the search");
        check(band == TOP_CODE, $sformatf("search ended on code %0d", band));
        cycles(5000);
        read_status(status);
        check(status[CAL_FAIL_BIT] && !status[LOCK_BIT], "cal_fail kept and no lock");
        check(lock_rises == 0, "lock raised");
        check(!model.logic_top.pump_en, "pump enabled after a failed calibration");
    endtask

    // standby keeps the code and raises no lol; wake starts the loop from it without a search
    task automatic standby_case();
        logic locked;
        logic [BAND_BITS-1:0] code;
        logic [7:0] status, value;
        real t_wake, t_div, t_pump, t_lock;
        cold_lock(1, locked);
        cycles(500);
        code = band;
        write_register(STBY, 8'd1);
        cycles(2);
        check(stby, "stby pin");
        read_status(status);
        check(status[STBY_BIT] && !status[LOCK_BIT] && !status[LOL_BIT] && status[CAL_DONE_BIT], "status in standby");
        read_register(STBY, value);
        check(value == 8'd1, "STBY reads back");
        for (int i = 0; i < 5000; i++) begin
            @(posedge ref_buf);
            if (band != code || lol) begin
                check(0, "band or lol moved in standby");
                break;
            end
        end

        // wake, and watch the order of the wake
        watch_duty = 1'b1;
        watch_arm = 1'b1;
        write_register(STBY, 8'd0);
        t_wake = $realtime;
        t_div = 0.0;
        t_pump = 0.0;
        for (int i = 0; i < 3000 && !lock; i++) begin
            @(posedge ref_buf);
            #0.2;
            if (t_div == 0.0 && !model.logic_top.div_rst)
                t_div = $realtime;
            if (t_pump == 0.0 && model.logic_top.pump_en)
                t_pump = $realtime;
            check(model.logic_top.cal_done && !model.logic_top.searching, "a search ran on wake");
        end
        check(t_div > t_wake && t_pump > t_div, "dividers released, then the pump enabled");
        check(band == code || band == code + 1'b1 || band == code - 1'b1, "code kept through the wake");
        check(lock, "no lock after the wake");
        t_lock = $realtime;
        cycles(800);
        check(!lol, "lol after the wake");
        check(settle_ns < 1500.0, $sformatf("phase and duty settled %.0f ns after the wake", settle_ns));
        $display("logic: wake: lock flag %.0f ns after the write, phase and duty settled at %.0f ns", t_lock - t_wake,
                 settle_ns);
        watch_arm = 1'b0;
    endtask

    // scale the ring slowly until drift has stepped twice or the limit is reached
    task automatic drift_case(input logic up);
        logic locked;
        logic [BAND_BITS-1:0] code;
        int steps;
        cold_lock(2, locked);
        code = band;
        steps = 0;
        for (int i = 0; i < 30000 && steps < 2; i++) begin
            @(posedge ref_buf);
            ring_scale = ring_scale * (up ? 1.0 - 1.5e-5 : 1.0 + 1.5e-5);
            if (band != code) begin
                check(band == (up ? code + 1'b1 : code - 1'b1), $sformatf("drift stepped from %0d to %0d", code, band));
                code = band;
                steps++;
            end
        end
        check(steps == 2, $sformatf("%0d drift steps", steps));
        cycles(1000);
        check(lock && !lol, "lock kept through the drift steps");
        check(vctrl > model.analog.vlo && vctrl < model.analog.vhi, "vctrl back in the window");
    endtask

    // lock at an end code, then push beyond it
    task automatic limit_case(input logic top);
        logic locked;
        logic [7:0] status;
        int n;
        n = top ? 24 : 16;
        ring_scale = n * 250e6 / model.analog.ring_f[top ? TOP_CODE : 0][1][1];
        cold_lock(top ? 2 : 0, locked);
        check(band == (top ? TOP_CODE : 0), $sformatf("search kept %0d", band));
        for (int i = 0; i < 30000 && !model.logic_top.at_limit; i++) begin
            @(posedge ref_buf);
            ring_scale = ring_scale * (top ? 1.0 - 1.5e-5 : 1.0 + 1.5e-5);
        end
        read_status(status);
        check(status[AT_LIMIT_BIT], "at_limit");
        check(band == (top ? TOP_CODE : 0), "code moved past the end");
    endtask

    // restart written during the search runs the whole search again
    task automatic restart_case();
        logic locked;
        real t_restart, t_done;
        power_up(2);
        monitor_on = 1'b1;
        while (!model.logic_top.search_run)
            @(posedge ref_buf);
        cycles(3 * WINDOW);
        write_register(CTRL, 8'h06);
        t_restart = $realtime;
        for (int i = 0; i < 10 && band != 6'd32; i++)
            @(posedge ref_buf);
        check(band == 6'd32 && !model.logic_top.cal_done, "search restarted from the top bit");
        while (!model.logic_top.cal_done && $realtime - t_restart < 40000.0)
            @(posedge ref_buf);
        t_done = $realtime;
        check(t_done - t_restart > 7.0 * 272 * PERIOD_NS, $sformatf("search after the restart took %.0f ns", t_done - t_restart));
        wait_lock(20000, locked);
        check(locked && distance(band, 24) <= distance(nearest(24), 24) + 1.0, "lock at the nearest code after the restart");
    endtask

    // standby in the middle of the search, then a whole search on wake
    task automatic standby_search_case();
        logic locked;
        logic [7:0] status;
        power_up(2);
        monitor_on = 1'b1;
        while (!model.logic_top.search_run)
            @(posedge ref_buf);
        cycles(2 * WINDOW + 40);
        write_register(STBY, 8'd1);
        cycles(2);
        read_status(status);
        check(stby && status[STBY_BIT] && !status[CAL_DONE_BIT], "standby during the search");
        cycles(2000);
        write_register(STBY, 8'd0);
        for (int i = 0; i < 40 && band != 6'd32; i++)
            @(posedge ref_buf);
        check(band == 6'd32, "wake did not start a new search");
        wait_lock(20000, locked);
        check(locked && distance(band, 24) <= distance(nearest(24), 24) + 1.0, "lock after the search");
    endtask

    // the reference stops for 2 us in lock
    task automatic reference_case();
        logic locked;
        logic [7:0] status;
        logic dropped, searched;
        cold_lock(1, locked);
        write_register(STATUS, 8'h42);
        cycles(100);
        ref_run = 1'b0;
        #2000.0;
        check(lol && !lock, "lol and lock while the reference is stopped");
        ref_run = 1'b1;
        searched = 1'b0;
        for (int i = 0; i < 10 && !searched; i++) begin
            @(posedge ref_buf);
            searched = model.logic_top.searching;
        end
        check(searched, "no search after the reference returned");
        dropped = 1'b0;
        for (int i = 0; i < 3000 && !lol; i++) begin
            @(posedge ref_buf);
            dropped = dropped || !lock;
        end
        check(lol, "no lol after the reference stopped");
        for (int i = 0; i < 40000 && !(lock && dropped); i++) begin
            @(posedge ref_buf);
            dropped = dropped || !lock;
        end
        check(dropped && lock, "lock dropped and came back");
        check(distance(band, 20) <= distance(nearest(20), 20) + 1.0, $sformatf("lock at code %0d after the return", band));
        read_status(status);
        check(status[LOL_BIT] && lol, "lol is sticky");
        write_register(STATUS, 8'h02);
        cycles(2);
        read_status(status);
        check(!status[LOL_BIT] && !lol, "lol cleared by writing 1");
    endtask

    // The reference stops in lock at N = 16 and -40 C, and the ring is rescaled at every tick so
    // that fb runs at or below the slowest fb of the model's tables for the whole outage.
    task automatic outage_case();
        logic locked;
        real f_slow, t_last, t_lol, t_unlock, t_first_fb, t_last_fb;
        int n, fb_edges;
        logic fb_seen;
        n = 16;
        f_slow = slowest_fb();
        $display("logic: outage: slowest fb in lock %.1f MHz", f_slow * 1e-6);
        temperature = -40.0;
        cold_lock(0, locked);
        write_register(STATUS, 8'h42);
        cycles(100);
        check(lock && !lol, "lock and no lol before the outage");

        // slow the ring from the last edge on, then stop the reference after that edge
        @(posedge ref_buf);
        #3.5;
        ring_scale = n * f_slow * model.analog.curve_scale / model.analog.f0;
        @(posedge ref_buf);
        t_last = $realtime;
        ref_run = 1'b0;

        // hold fb at the slowest fb, and time lol and lock
        t_lol = 0.0;
        t_unlock = 0.0;
        fb_edges = 0;
        t_first_fb = 0.0;
        t_last_fb = 0.0;
        fb_seen = model.fb;
        while ($realtime - t_last < 2000.0) begin
            #0.1;
            if (model.analog.f0 > 0.0)
                ring_scale = n * f_slow * model.analog.curve_scale / model.analog.f0;
            if (model.fb && !fb_seen && t_lol == 0.0) begin
                if (fb_edges == 0)
                    t_first_fb = $realtime;
                t_last_fb = $realtime;
                fb_edges++;
            end
            fb_seen = model.fb;
            if (t_lol == 0.0 && lol)
                t_lol = $realtime;
            if (t_unlock == 0.0 && !lock)
                t_unlock = $realtime;
            if (t_lol > 0.0 && t_unlock > 0.0 && (!lol || lock)) begin
                check(0, "lock or lol moved back during the outage");
                break;
            end
            if (unknown_bits({outputs(), rdata}) != 0) begin
                check(0, "an output is unknown during the outage");
                break;
            end
        end
        $display("logic: outage: lol %.1f ns and lock clear %.1f ns after the last reference edge, fb %.1f MHz",
                 t_lol - t_last, t_unlock - t_last, (fb_edges - 1) / (t_last_fb - t_first_fb) * 1e3);
        check(t_lol > t_last && t_lol - t_last <= 100.0, $sformatf("lol set %.1f ns after the last edge", t_lol - t_last));
        check(t_unlock > t_last && t_unlock - t_last <= 100.0,
              $sformatf("lock cleared %.1f ns after the last edge", t_unlock - t_last));
        check(fb_edges > 2 && (fb_edges - 1) / (t_last_fb - t_first_fb) * 1e9 <= 1.01 * f_slow,
              "fb ran faster than the slowest fb before lol");
        check(lol && !lock, "lol and lock at the end of the outage");
    endtask

    // n_sel = 3 is refused whole, a write that changes nothing restarts nothing, a new n_sel does
    task automatic register_case();
        logic locked;
        logic [BAND_BITS-1:0] code;
        logic [7:0] status, value;
        cold_lock(1, locked);
        code = band;
        write_register(CTRL, 8'h01);
        cycles(300);
        check(model.logic_top.cal_done && lock && band == code, "rewriting n_sel restarted calibration");
        write_register(CTRL, 8'h07);
        cycles(300);
        read_status(status);
        check(status[REFUSED_BIT], "n_sel = 3 not flagged");
        read_register(CTRL, value);
        check(value == 8'h01, $sformatf("CTRL reads %02h after the refused write", value));
        check(model.logic_top.m5 && !model.logic_top.m6 && model.logic_top.cal_done && lock && band == code,
              "the refused write changed the loop");
        write_register(STATUS, 8'h40);
        cycles(2);
        read_status(status);
        check(!status[REFUSED_BIT], "refused not cleared");
        write_register(CTRL, 8'h02);
        cycles(3);
        check(!model.logic_top.cal_done && model.logic_top.m6 && !model.logic_top.m5, "new n_sel did not restart");
        wait_lock(20000, locked);
        check(locked && distance(band, 24) <= distance(nearest(24), 24) + 1.0, "lock at N = 24 after the change");
    endtask

    // a written code holds against drift until override is cleared
    task automatic override_case();
        logic locked;
        logic [BAND_BITS-1:0] code;
        logic [7:0] value;
        cold_lock(1, locked);
        code = band;
        write_register(BAND, 8'h80 | 8'(code + 2));
        cycles(3);
        read_register(BAND, value);
        check(band == code + 2 && value == (8'h80 | 8'(code + 2)), "override code");
        cycles(3000);
        check(band == code + 2, "override code moved");
        write_register(BAND, 8'h00);
        cycles(3);
        check(band == code, "live code after the override");
    endtask

    // a ring step the band cannot follow sends the sequencer back to a search
    task automatic fallback_case();
        logic locked;
        logic [BAND_BITS-1:0] code;
        logic searched;
        cold_lock(1, locked);
        code = band;
        ring_scale = 1.8;
        searched = 1'b0;
        for (int i = 0; i < 12 * WINDOW + 600 && !searched; i++) begin
            @(posedge ref_buf);
            searched = model.logic_top.searching;
        end
        check(searched, "no search after eight windows without lock");
        wait_lock(30000, locked);
        check(locked && distance(band, 20) <= distance(nearest(20), 20) + 1.0,
              $sformatf("lock at code %0d after the fallback", band));
    endtask

    // every output defined before the first clock edge of reset, later in it and after it
    task automatic reset_case();
        int unknown;
        logic [7:0] value;
        unknown = 0;
        rst_n = 1'b0;
        #1.0;
        unknown += unknown_bits({outputs(), rdata});
        cycles(3);
        #1.0;
        unknown += unknown_bits({outputs(), rdata});
        check(!model.logic_top.bias_en && model.logic_top.preset && model.logic_top.div_rst &&
              !model.logic_top.ring_en && !model.logic_top.pump_en && model.logic_top.dcc_eq && !lock && lol,
              "reset values");
        rst_n = 1'b1;
        cycles(3);
        #1.0;
        unknown += unknown_bits({outputs(), rdata});
        for (int a = 0; a < 4; a++) begin
            read_register(2'(a), value);
            unknown += unknown_bits({13'd0, value});
        end
        check(model.logic_top.bias_en && model.logic_top.preset && !model.logic_top.ring_en, "power-up preset");
        $display("unknown_outputs = %0d", unknown);
        check(unknown == 0, $sformatf("%0d output bits unknown after reset", unknown));
    endtask

    initial begin
        rst_n = 1'b1;
        watch_arm = 1'b0;
        watch_duty = 1'b0;
        addr = 2'd0;
        wdata = 8'd0;
        we = 1'b0;
        ref_run = 1'b1;
        ring_scale = 1.0;
        temperature = 25.0;
        checks = 0;
        failures = 0;
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "logic: no +case=NAME");
        $display("logic: case %s", case_name);

        // Icarus compares strings in a case statement wrongly, so cases are picked by if
        if (case_name == "reset") reset_case();
        else if (case_name == "lock_n16") lock_case(0);
        else if (case_name == "lock_n20") lock_case(1);
        else if (case_name == "lock_n24") lock_case(2);
        else if (case_name == "between_bands") between_case();
        else if (case_name == "cal_fail") cal_fail_case();
        else if (case_name == "standby_wake") standby_case();
        else if (case_name == "drift_up") drift_case(1'b1);
        else if (case_name == "drift_down") drift_case(1'b0);
        else if (case_name == "at_limit_top") limit_case(1'b1);
        else if (case_name == "at_limit_bottom") limit_case(1'b0);
        else if (case_name == "restart_search") restart_case();
        else if (case_name == "standby_search") standby_search_case();
        else if (case_name == "reference_stop") reference_case();
        else if (case_name == "reference_outage") outage_case();
        else if (case_name == "registers") register_case();
        else if (case_name == "override") override_case();
        else if (case_name == "fallback") fallback_case();
        else $fatal(1, "logic: no case %s", case_name);

        $display("logic: case %s: %0d checks, %0d failed, %.1f us simulated", case_name, checks, failures,
                 $realtime * 1e-3);
        $display("case_checks = %0d", checks);
        $display("case_failures = %0d", failures);
        $finish;
    end

endmodule

// Loop model runs for the model rows

`timescale 1ns/1fs

module model_tb;

    localparam int BAND_BITS = 6;
    localparam real PERIOD_NS = 4.0;
    localparam real SETTLED_PS = 10.0;
    localparam real RAMP_COLD = -40.0;
    localparam real RAMP_HOT = 125.0;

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

    // Read a temperature that the run must be given. None is assumed, since each corner's rows
    // run at the corner's own temperature.
    function automatic real plus_temp(input string key);
        real value;
        if (!$value$plusargs({key, "=%f"}, value))
            $fatal(1, "model: no +%s=T, and no temperature is assumed", key);
        return value;
    endfunction

    // cold start, band search and lock at one N
    task automatic lock_test(input int n_sel, input string name);
        int n;
        real band_ps, mean_f, lock_us;
        logic locked;
        n = 16 + 4 * n_sel;
        temperature = plus_temp("temp");
        $display("model: %s: cold start at %.1f C", name, temperature);
        power_up(n_sel);
        wait_lock(40000, locked);
        lock_us = $realtime * 1e-3;
        if (locked)
            cycles(400);
        measure_lock(20, band_ps, mean_f);
        locked = locked && !lol && band_ps <= 5.0 && (mean_f - n * 250e6) / (n * 250e6) < 1e-3
                 && (n * 250e6 - mean_f) / (n * 250e6) < 1e-3;
        $display("model: %s: lock flag at %.2f us, code %0d, vctrl %.1f mV, phase error %.2f ps, band %.2f ps, %.4f GHz, duty %.2f%% and %.2f%%, common mode %.1f mV",
                 name, lock_us, band, vctrl * 1e3, phase_error * 1e12, band_ps, mean_f * 1e-9, duty_p, duty_n,
                 common_mode * 1e3);
        $display("%s = %0d", name, locked);
        $display("%s_us = %.3f", name, lock_us);
    endtask

    // Move the locked loop slowly to within margin of one end of the window by scaling the
    // ring, as drift would carry it, and stop short of the trip point so that no band steps.
    task automatic move_to_edge(input logic high_end, input real margin);
        real target;
        target = high_end ? model.analog.vhi - margin : model.analog.vlo + margin;
        for (int i = 0; i < 200000 && (high_end ? vctrl < target : vctrl > target); i++) begin
            @(posedge ref_buf);
            ring_scale = ring_scale * (high_end ? 1.0 - 2e-6 : 1.0 + 2e-6);
        end
        cycles(2000);
    endtask

    // Watch one wake: the relock time runs from the wake write to the start of the run of
    // cycles, lasting to the end of the watch, that each give a PFD pair under the phase limit
    // with both duties within 50 +-2%.
    task automatic watch_wake(input real watch_ns, output real relock_ns);
        real t_wake;
        write_register(STBY, 8'd0);
        t_wake = $realtime;
        watch_duty = 1'b1;
        watch_arm = 1'b1;
        while ($realtime - t_wake < watch_ns)
            @(posedge ref_buf);
        relock_ns = settle_ns;
        watch_arm = 1'b0;
    endtask

    // Wake after a 25 C change in standby, from each end of the window, once warming and once
    // cooling. Each case first holds lock at its own starting temperature for 4000 cycles.
    task automatic relock_test();
        int n_sel;
        logic locked;
        real relock_ns, worst, from_temp, to_temp;
        real from_temps [0:1];
        real to_temps [0:1];
        string name;
        if (!$value$plusargs("n_sel=%d", n_sel))
            n_sel = 2;
        from_temps[0] = plus_temp("warmer_from");
        to_temps[0] = plus_temp("warmer_to");
        from_temps[1] = plus_temp("cooler_from");
        to_temps[1] = plus_temp("cooler_to");
        if (!(to_temps[0] > from_temps[0] && to_temps[1] < from_temps[1]))
            $fatal(1, "model: relock: warmer must rise and cooler must fall, not %.1f to %.1f and %.1f to %.1f C",
                   from_temps[0], to_temps[0], from_temps[1], to_temps[1]);

        temperature = from_temps[0];
        power_up(n_sel);
        wait_lock(40000, locked);
        if (!locked)
            $fatal(1, "model: relock: no lock at %.1f C before the first standby", temperature);
        worst = 0.0;
        for (int end_index = 0; end_index < 2; end_index++) begin
            for (int direction = 0; direction < 2; direction++) begin
                from_temp = from_temps[direction];
                to_temp = to_temps[direction];
                name = {end_index == 0 ? "hi" : "lo", direction == 0 ? "_warmer" : "_cooler"};
                temperature = from_temp;
                ring_scale = 1.0;
                write_register(STATUS, 8'h42);
                cycles(4000);
                if (!lock)
                    $fatal(1, "model: relock %s: no lock at %.1f C before standby", name, temperature);
                move_to_edge(end_index == 0, 5e-3);
                $display("model: relock %s, %.1f to %.1f C: before standby, code %0d, vctrl %.1f mV, lock %b",
                         name, from_temp, to_temp, band, vctrl * 1e3, lock);

                write_register(STBY, 8'd1);
                temperature = to_temp;
                cycles(2500);
                watch_wake(8000.0, relock_ns);
                $display("model: relock %s, %.1f to %.1f C: %.1f ns, code %0d, vctrl %.1f mV, phase error %.2f ps, lock %b, lol %b",
                         name, from_temp, to_temp, relock_ns, band, vctrl * 1e3, phase_error * 1e12, lock, lol);
                $display("relock_%s_ns = %.1f", name, relock_ns);
                if (relock_ns > worst)
                    worst = relock_ns;
            end
        end
        $display("relock_ns = %.1f", worst);
    endtask

    // cold start at -40 C, then -40 to 125 C and back at 20 C/ms
    task automatic ramp_test();
        int n_sel, steps;
        logic locked;
        logic [BAND_BITS-1:0] last_band;
        real step;
        if (!$value$plusargs("n_sel=%d", n_sel))
            n_sel = 2;
        temperature = RAMP_COLD;
        $display("model: ramp: cold start at %.1f C, then to %.1f C and back", RAMP_COLD, RAMP_HOT);
        power_up(n_sel);
        wait_lock(40000, locked);
        if (!locked)
            $fatal(1, "model: ramp: no lock at %.1f C", RAMP_COLD);
        write_register(STATUS, 8'h42);
        cycles(4);

        step = 20.0 / 1e6 * PERIOD_NS;
        steps = 0;
        last_band = band;
        watch_duty = 1'b0;
        watch_arm = 1'b1;
        for (int leg = 0; leg < 2; leg++) begin
            while (leg == 0 ? temperature < RAMP_HOT : temperature > RAMP_COLD) begin
                @(posedge ref_buf);
                // stop exactly at each end, which the ring table must cover
                if (leg == 0)
                    temperature = (temperature + step > RAMP_HOT) ? RAMP_HOT : temperature + step;
                else
                    temperature = (temperature - step < RAMP_COLD) ? RAMP_COLD : temperature - step;
                if (band != last_band)
                    steps++;
                last_band = band;
            end
            $display("model: ramp leg %0d ends at %.1f C, code %0d, vctrl %.1f mV, %0d band steps so far",
                     leg, temperature, band, vctrl * 1e3, steps);
        end
        $display("model: ramp: %0d cycles without a PFD pair", missing);
        $display("ramp_lol_count = %0d", lol_count);
        $display("ramp_settle_ns = %.1f", longest_ns);
        $display("ramp_band_steps = %0d", steps);
    endtask

    initial begin
        string test;
        rst_n = 1'b0;
        watch_arm = 1'b0;
        watch_duty = 1'b0;
        addr = 2'd0;
        wdata = 8'd0;
        we = 1'b0;
        ref_run = 1'b1;
        ring_scale = 1.0;
        if (!$value$plusargs("test=%s", test))
            $fatal(1, "model: no +test=NAME");
        $display("model: test %s", test);

        // Icarus compares strings in a case statement wrongly, so the tests are picked by if
        if (test == "lock_n16")
            lock_test(0, "lock_n16");
        else if (test == "lock_n20")
            lock_test(1, "lock_n20");
        else if (test == "lock_n24")
            lock_test(2, "lock_n24");
        else if (test == "relock")
            relock_test();
        else if (test == "ramp")
            ramp_test();
        else
            $fatal(1, "model: no test %s", test);

        $display("model: %0d events in %0d reference cycles, %.2f a cycle",
                 events, longint'($realtime / PERIOD_NS), events / ($realtime / PERIOD_NS));
        $finish;
    end

endmodule

// Real-number model of the analog top

`timescale 1ns/1fs

module recolo_analog #(
    parameter int BAND_BITS = 6
) (
    // to the logic
    output logic                 ref_buf,
    output logic                 fb,
    output logic                 hi,
    output logic                 lo,

    // from the logic
    input  logic [BAND_BITS-1:0] band,
    input  logic                 m5,
    input  logic                 m6,
    input  logic                 pump_en,
    input  logic                 preset,
    input  logic                 ring_en,
    input  logic                 div_rst,
    input  logic                 dcc_en,
    input  logic                 dcc_eq,
    input  logic                 bias_en,

    // conditions a testbench sets
    input  real                  temperature,
    input  real                  ring_scale,
    input  logic                 ref_run,

    // observations
    output real                  vctrl,
    output real                  phase_error,
    output longint               pairs,
    output real                  duty_p,
    output real                  duty_n,
    output real                  common_mode,
    output real                  f_ring,
    output longint               events
);

    import recolo_model_pkg::*;

    localparam int CODES = 1 << BAND_BITS;
    localparam int MAX_POINTS = 8;
    localparam int TEMPS = 3;
    localparam real NEVER = 1.0e30;

    // fitted parameters, SI units
    real vdd, f_ref, vlo, vmid, vhi;
    real r_filter, c1, c2, r_ladder;
    real icp [0:2];
    real div_first [0:2];
    real pfd_vctrl [0:2];
    real pfd_offset [0:2];
    real pfd_reset [0:2];
    real logic_delay;
    real dcc_tau, dcc_duty_start, dcc_duty_p, dcc_duty_n, dcc_cm;
    real servo_error, servo_settle;
    real vc1_start;
    int points;
    real ring_vctrl [0:MAX_POINTS-1];
    real ring_temp [0:TEMPS-1];
    real ring_f [0:CODES-1][0:TEMPS-1][0:MAX_POINTS-1];

    // state
    real t_now;
    real v2, v1;
    real phase, phase_next;
    real i_pump;
    real curve [0:MAX_POINTS-1];
    real curve_temp, curve_scale;
    int curve_code;
    int n_index, n_div;
    logic up, dn, released;
    real t_up, t_dn, t_reset;
    longint ref_index;
    real t_tick, t_controls, t_fall, t_fb_fall;
    real t_dcc_start;
    real t_pump_on;
    logic dcc_running;

    // controls as the analog blocks see them, from logic_delay after the reference edge
    logic preset_on, bias_on, ring_on, pump_on;

    // trajectory of vctrl (v2) and the C1 node (v1) from t_now, until the pump current, the
    // preset or an enable changes: v(t) = a + b t + c1 exp(-k1 t) + c2 exp(-k2 t)
    real a2, a1, slope_b, ck1, ck2, v2_c1, v2_c2, v1_c1, v1_c2;
    logic stale;

    // ring frequency and its slope at v2, for the phase over the next interval
    real f0, gain0;

    // preset eigenvalues and eigenvector slopes, fixed by R, C1, C2 and the ladder
    real preset_l1, preset_l2, preset_g11, preset_g12;

    // parameter file reader
    `include "recolo_model_params.svh"

    // Linearise the present curve at v. A parabola through the three nearest points is used
    // inside the table, and its end slope carries on outside it.
    task automatic linearise(input real v);
        real x, x0, x1, x2, y0, y1, y2;
        int i;
        if (!ring_on) begin
            f0 = 0.0;
            gain0 = 0.0;
            return;
        end
        x = v;
        if (x < ring_vctrl[0])
            x = ring_vctrl[0];
        if (x > ring_vctrl[points-1])
            x = ring_vctrl[points-1];
        i = 0;
        while (i < points - 3 && x > ring_vctrl[i+1])
            i++;
        x0 = ring_vctrl[i];
        x1 = ring_vctrl[i+1];
        x2 = ring_vctrl[i+2];
        y0 = curve[i];
        y1 = curve[i+1];
        y2 = curve[i+2];
        gain0 = parabola_slope(x0, y0, x1, y1, x2, y2, x);
        f0 = parabola(x0, y0, x1, y1, x2, y2, x) + gain0 * (v - x);
    endtask

    // frequencies of the band at the present temperature, interpolated in temperature
    task automatic load_curve();
        int low;
        int code;
        code = int'(band);

        // Stop outside the table's temperatures, where the interpolation would extrapolate.
        if (temperature < ring_temp[0] || temperature > ring_temp[TEMPS-1])
            $fatal(1, "model: %g C lies outside the ring table's %g to %g C", temperature, ring_temp[0],
                   ring_temp[TEMPS-1]);
        low = (temperature > ring_temp[1]) ? 1 : 0;
        for (int p = 0; p < points; p++)
            curve[p] = ring_scale * lerp(ring_temp[low], ring_f[code][low][p],
                                         ring_temp[low+1], ring_f[code][low+1][p], temperature);
        curve_code = code;
        curve_temp = temperature;
        curve_scale = ring_scale;
        linearise(v2);
    endtask

    task automatic preset_poles();
        real tr, det, disc;
        preset_g11 = -(1.0 / r_ladder + 1.0 / r_filter) / c2;
        preset_g12 = 1.0 / (r_filter * c2);
        tr = preset_g11 - 1.0 / (r_filter * c1);
        det = -preset_g11 / (r_filter * c1) - preset_g12 / (r_filter * c1);
        disc = $sqrt(0.25 * tr * tr - det);
        preset_l1 = 0.5 * tr + disc;
        preset_l2 = 0.5 * tr - disc;
    endtask

    // filter trajectory from the present state, pump current and preset
    task automatic trajectory();
        real ctot, d0, dinf, q0, vinf, s, alpha1, alpha2;
        if (preset_on) begin
            // vctrl tied to vmid through the ladder, C1 charging through R
            vinf = (bias_on ? vmid : 0.0) + i_pump * r_ladder;
            s = (v2 - vinf) / preset_g12;
            alpha1 = ((v1 - vinf) - s * (preset_l2 - preset_g11)) / (preset_l1 - preset_l2);
            alpha2 = s - alpha1;
            a2 = vinf;
            a1 = vinf;
            slope_b = 0.0;
            ck1 = -preset_l1;
            ck2 = -preset_l2;
            v2_c1 = alpha1 * preset_g12;
            v2_c2 = alpha2 * preset_g12;
            v1_c1 = alpha1 * (preset_l1 - preset_g11);
            v1_c2 = alpha2 * (preset_l2 - preset_g11);
        end else begin
            // charge on C1 + C2 integrates the pump current, the difference relaxes through R
            ctot = c1 + c2;
            q0 = c2 * v2 + c1 * v1;
            d0 = v2 - v1;
            dinf = i_pump * r_filter * c1 / ctot;
            a2 = (q0 + c1 * dinf) / ctot;
            a1 = (q0 - c2 * dinf) / ctot;
            slope_b = i_pump / ctot;
            ck1 = ctot / (r_filter * c1 * c2);
            ck2 = ck1;
            v2_c1 = c1 / ctot * (d0 - dinf);
            v2_c2 = 0.0;
            v1_c1 = -c2 / ctot * (d0 - dinf);
            v1_c2 = 0.0;
        end
        stale = 1'b0;
    endtask

    function automatic real vctrl_at(input real t);
        return a2 + slope_b * t + v2_c1 * $exp(-ck1 * t) + v2_c2 * $exp(-ck2 * t);
    endfunction

    // ring cycles in t, with f linearised about the interval's start
    function automatic real cycles_in(input real t);
        return f0 * t + gain0 * ((a2 - v2) * t + 0.5 * slope_b * t * t
                                 + v2_c1 * decay_integral(ck1, t) + v2_c2 * decay_integral(ck2, t));
    endfunction

    function automatic real frequency_at(input real t);
        return f0 + gain0 * (vctrl_at(t) - v2);
    endfunction

    // time from now at which the ring has run cycles more, or NEVER beyond horizon
    function automatic real crossing(input real cycles, input real horizon);
        real t, step, low, high, error, reach;
        if (cycles <= 0.0)
            return 0.0;
        if (f0 <= 0.0)
            return NEVER;

        // skip the exact test when even the fastest frequency on the way falls short
        reach = (slope_b < 0.0 ? -slope_b : slope_b) * horizon + (v2_c1 < 0.0 ? -v2_c1 : v2_c1)
              + (v2_c2 < 0.0 ? -v2_c2 : v2_c2);
        if ((f0 + (gain0 < 0.0 ? -gain0 : gain0) * reach) * horizon < cycles)
            return NEVER;
        if (cycles_in(horizon) < cycles)
            return NEVER;

        // Newton steps, kept inside a shrinking bracket
        low = 0.0;
        high = horizon;
        t = cycles / f0;
        if (t > high)
            t = 0.5 * high;
        for (int i = 0; i < 60; i++) begin
            error = cycles_in(t) - cycles;
            if (error > 0.0)
                high = t;
            else
                low = t;
            step = error / frequency_at(t);
            if (step < 1e-18 && step > -1e-18)
                return t - step;
            t = t - step;
            if (t <= low || t >= high)
                t = 0.5 * (low + high);
        end
        $fatal(1, "model: no fb edge found in %g s for %g cycles", horizon, cycles);
        return t;
    endfunction

    // advance the filter and the ring's phase to time t, moving the trajectory's origin with it
    task automatic advance(input real t);
        real dt, e1, e2, integral1, integral2;
        dt = t - t_now;
        if (dt > 0.0) begin
            e1 = $exp(-ck1 * dt);
            e2 = (v2_c2 != 0.0 || v1_c2 != 0.0) ? $exp(-ck2 * dt) : 0.0;
            integral1 = (ck1 * dt < 1e-9) ? dt : (1.0 - e1) / ck1;
            integral2 = (ck2 * dt < 1e-9) ? dt : (1.0 - e2) / ck2;
            phase = phase + f0 * dt + gain0 * ((a2 - v2) * dt + 0.5 * slope_b * dt * dt
                                               + v2_c1 * integral1 + v2_c2 * integral2);
            a2 = a2 + slope_b * dt;
            a1 = a1 + slope_b * dt;
            v2_c1 = v2_c1 * e1;
            v1_c1 = v1_c1 * e1;
            v2_c2 = v2_c2 * e2;
            v1_c2 = v1_c2 * e2;
            v2 = a2 + v2_c1 + v2_c2;
            v1 = a1 + v1_c1 + v1_c2;

            // the pump cannot drive vctrl beyond the rails
            if (v2 < 0.0 || v2 > vdd || v1 < 0.0 || v1 > vdd) begin
                v2 = v2 < 0.0 ? 0.0 : (v2 > vdd ? vdd : v2);
                v1 = v1 < 0.0 ? 0.0 : (v1 > vdd ? vdd : v1);
                stale = 1'b1;
            end
            linearise(v2);
        end
        t_now = t;
    endtask

    // pump offset and reset pulse at vctrl, linear between the pump points
    function automatic real offset_at(input real v);
        return three_point(pfd_vctrl[0], pfd_offset[0], pfd_vctrl[1], pfd_offset[1], pfd_vctrl[2], pfd_offset[2], v);
    endfunction

    function automatic real reset_at(input real v);
        return three_point(pfd_vctrl[0], pfd_reset[0], pfd_vctrl[1], pfd_reset[1], pfd_vctrl[2], pfd_reset[2], v);
    endfunction

    // The sink keeps the wake run's worst error until the servo has settled, since the
    // sink gate starts each enable from the standby copy's level, not the servo's.
    task automatic update_pump();
        real imbalance, current, sink, next;
        current = icp[n_index];
        imbalance = pump_imbalance(offset_at(v2), reset_at(v2));
        sink = current * (1.0 - 0.5 * imbalance);
        if (t_now - t_pump_on < servo_settle)
            sink = sink * (1.0 + servo_error);
        if (pump_on && bias_on)
            next = (up ? current * (1.0 + 0.5 * imbalance) : 0.0)
                 - (dn ? sink : 0.0);
        else
            next = 0.0;
        if (next != i_pump)
            stale = 1'b1;
        i_pump = next;
    endtask

    // phase-frequency detector edges
    task automatic pfd_edge(input logic is_ref);
        if (t_reset < NEVER)
            return;
        if (is_ref && !up) begin
            up = 1'b1;
            t_up = t_now;
        end
        if (!is_ref && !dn) begin
            dn = 1'b1;
            t_dn = t_now;
        end
        if (up && dn)
            t_reset = t_now + reset_at(v2);
    endtask

    // controls from the logic, which change only after a reference edge
    task automatic read_controls();
        if (preset != preset_on || bias_en != bias_on)
            stale = 1'b1;
        preset_on = preset;
        bias_on = bias_en;
        if (pump_en && !pump_on)
            t_pump_on = t_now;
        pump_on = pump_en;
        if (ring_en != ring_on) begin
            ring_on = ring_en;
            linearise(v2);
        end
        n_index = m6 ? 2 : (m5 ? 1 : 0);
        n_div = 16 + 4 * n_index;

        // the counter takes a new modulus at its next wrap
        if (div_rst) begin
            released = 1'b0;
            phase_next = NEVER;
        end else if (!released) begin
            released = 1'b1;
            phase = 0.0;
            phase_next = div_first[n_index];
        end

        if (dcc_en && !dcc_eq && !dcc_running) begin
            dcc_running = 1'b1;
            t_dcc_start = t_now;
        end
        if (!dcc_en || dcc_eq)
            dcc_running = 1'b0;
    endtask

    task automatic update_duty();
        real settle;
        if (dcc_running && ring_on) begin
            settle = $exp(-(t_now - t_dcc_start) / dcc_tau);
            duty_p = dcc_duty_p + (dcc_duty_start - dcc_duty_p) * settle;
            duty_n = dcc_duty_n + (dcc_duty_start - dcc_duty_n) * settle;
            common_mode = dcc_cm + (0.5 * vdd - dcc_cm) * settle;
        end else begin
            duty_p = 0.0;
            duty_n = 0.0;
            common_mode = 0.5 * vdd;
        end
    endtask

    task automatic wait_until(input real t);
        real delay;
        delay = t * 1e9 - $realtime;
        if (delay > 0.0)
            #(delay);
    endtask

    // event loop
    initial begin : kernel
        string path;
        real t_next, t_edge, period;
        int kind;

        ref_buf = 1'b0;
        fb = 1'b0;
        hi = 1'b0;
        lo = 1'b0;
        pairs = 0;
        events = 0;
        phase_error = 0.0;
        duty_p = 0.0;
        duty_n = 0.0;
        common_mode = 0.0;
        f_ring = 0.0;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        read_parameters(path);
        check_parameters();
        preset_poles();
        if (!$value$plusargs("vc1_start=%f", vc1_start))
            vc1_start = 0.0;

        period = 1.0 / f_ref;
        t_now = 0.0;
        v2 = vc1_start;
        v1 = vc1_start;
        vctrl = v2;
        phase = 0.0;
        phase_next = NEVER;
        released = 1'b0;
        up = 1'b0;
        dn = 1'b0;
        t_up = 0.0;
        t_dn = 0.0;
        t_reset = NEVER;
        i_pump = 0.0;
        n_index = 0;
        n_div = 16;
        preset_on = 1'b1;
        bias_on = 1'b0;
        ring_on = 1'b0;
        pump_on = 1'b0;
        t_pump_on = -NEVER;
        // a run that starts in lock has the bias, ring and pump on from the start
        if ($test$plusargs("start_running")) begin
            preset_on = 1'b0;
            bias_on = 1'b1;
            ring_on = 1'b1;
            pump_on = 1'b1;
        end
        stale = 1'b1;
        dcc_running = 1'b0;
        t_dcc_start = 0.0;
        ref_index = 1;
        t_tick = period;
        t_controls = NEVER;
        t_fall = NEVER;
        t_fb_fall = NEVER;
        // The bench sets the temperature in its own initial block at time 0, which may run
        // after this one: at ss a step test read 0 C here and stopped outside its table of
        // 75 to 175 C. Wait for the other time-0 statements before reading it.
        #0;
        load_curve();

        forever begin
            // earliest scheduled event
            t_next = t_tick;
            kind = 0;
            if (t_controls < t_next) begin t_next = t_controls; kind = 1; end
            if (t_fall < t_next) begin t_next = t_fall; kind = 2; end
            if (t_fb_fall < t_next) begin t_next = t_fb_fall; kind = 3; end
            if (t_reset < t_next) begin t_next = t_reset; kind = 4; end

            // an fb edge before it, from the ring's phase in closed form
            if (stale)
                trajectory();
            if (released && phase_next < NEVER) begin
                t_edge = crossing(phase_next - phase, t_next - t_now);
                if (t_edge < NEVER && t_now + t_edge <= t_next) begin
                    t_next = t_now + t_edge;
                    kind = 5;
                end
            end

            wait_until(t_next);
            advance(t_next);
            events++;

            case (kind)
                // reference rising edge
                0: begin
                    if (ref_run) begin
                        ref_buf = 1'b1;
                        pfd_edge(1'b1);
                        update_pump();
                    end
                    t_fall = t_now + 0.5 * period;
                    t_controls = t_now + logic_delay;
                    ref_index++;
                    t_tick = ref_index * period;
                    if (temperature != curve_temp || ring_scale != curve_scale)
                        load_curve();
                    update_duty();
                end

                // logic outputs
                1: begin
                    read_controls();
                    if (int'(band) != curve_code)
                        load_curve();
                    update_pump();
                    t_controls = NEVER;
                end

                // reference falling edge, where the window samples vctrl
                2: begin
                    if (ref_run) begin
                        hi = bias_on && v2 > vhi;
                        lo = bias_on && v2 < vlo;
                    end
                    ref_buf = 1'b0;
                    t_fall = NEVER;
                end

                3: begin
                    fb = 1'b0;
                    t_fb_fall = NEVER;
                end

                // PFD reset: both pulses end, and the pair gives one phase error
                4: begin
                    up = 1'b0;
                    dn = 1'b0;
                    t_reset = NEVER;
                    update_pump();
                    phase_error = t_dn - t_up;
                    pairs++;
                end

                // feedback rising edge
                5: begin
                    fb = 1'b1;
                    phase = 0.0;
                    phase_next = n_div;
                    f_ring = f0;
                    t_fb_fall = t_now + (f0 > 0.0 ? 0.5 * n_div / f0 : 0.5 * period);
                    pfd_edge(1'b0);
                    update_pump();
                end

                default: ;
            endcase
            vctrl = v2;
        end
    end

endmodule

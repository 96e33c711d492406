// Phase step of the loop model with the controls held, as in the loop bench's settling run

`timescale 1ns/1fs

module step_tb;

    localparam int BAND_BITS = 6;

    logic ref_buf, fb, hi, lo;
    logic [BAND_BITS-1:0] band;
    logic ref_run;
    real temperature, ring_scale;
    real vctrl, phase_error, duty_p, duty_n, common_mode, f_ring;
    longint pairs, events;
    int code, count;

    recolo_analog #(.BAND_BITS(BAND_BITS)) analog (
        .ref_buf(ref_buf),
        .fb(fb),
        .hi(hi),
        .lo(lo),
        .band(band),
        .m5(1'b0),
        .m6(1'b1),
        .pump_en(1'b1),
        .preset(1'b0),
        .ring_en(1'b1),
        .div_rst(1'b0),
        .dcc_en(1'b0),
        .dcc_eq(1'b1),
        .bias_en(1'b1),
        .temperature(temperature),
        .ring_scale(ring_scale),
        .ref_run(ref_run),
        .vctrl(vctrl),
        .phase_error(phase_error),
        .pairs(pairs),
        .duty_p(duty_p),
        .duty_n(duty_n),
        .common_mode(common_mode),
        .f_ring(f_ring),
        .events(events)
    );

    // one line for every PFD pair
    always @(pairs)
        if (pairs > 0)
            $display("step %0d %.4f %.4f", pairs - 1, $realtime, phase_error * 1e12);

    initial begin
        if (!$value$plusargs("code=%d", code))
            $fatal(1, "model: no +code=CODE");
        if (!$value$plusargs("temp=%f", temperature))
            $fatal(1, "model: no +temp=T");
        if (!$value$plusargs("cycles=%d", count))
            $fatal(1, "model: no +cycles=N");
        band = BAND_BITS'(code);
        ring_scale = 1.0;

        // The dividers are released at the first reference edge, which the PFD must not see,
        // so that the first pair is the step itself.
        ref_run = 1'b0;
        @(posedge analog.released);
        ref_run = 1'b1;
        repeat (count) @(pairs);
        $display("model: step test, %0d pairs, vctrl %.2f mV at the end", pairs, vctrl * 1e3);
        $finish;
    end

endmodule

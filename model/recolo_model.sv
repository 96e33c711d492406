// Loop model around the logic

`timescale 1ns/1fs

module recolo_model #(
    parameter int BAND_BITS = 6
) (
    input  logic                 rst_n,

    // register port, synchronous to ref_buf
    input  logic [1:0]           addr,
    input  logic [7:0]           wdata,
    input  logic                 we,
    output logic [7:0]           rdata,

    // conditions
    input  real                  temperature,
    input  real                  ring_scale,
    input  logic                 ref_run,

    // pins and observations
    output logic                 ref_buf,
    output logic                 lock,
    output logic                 lol,
    output logic                 stby,
    output logic [BAND_BITS-1:0] band,
    output real                  vctrl,
    output real                  phase_error,
    output longint               pairs,
    output real                  duty_p,
    output real                  duty_n,
    output real                  common_mode,
    output real                  f_ring,
    output longint               events
);

    logic fb, hi, lo;
    logic m5, m6, pump_en, preset, ring_en, div_rst, dcc_en, dcc_eq, bias_en;

    recolo_logic #(.BAND_BITS(BAND_BITS)) logic_top (
        .ref_buf(ref_buf),
        .rst_n(rst_n),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .fb(fb),
        .hi(hi),
        .lo(lo),
        .band(band),
        .m5(m5),
        .m6(m6),
        .pump_en(pump_en),
        .preset(preset),
        .ring_en(ring_en),
        .div_rst(div_rst),
        .dcc_en(dcc_en),
        .dcc_eq(dcc_eq),
        .bias_en(bias_en),
        .lock(lock),
        .lol(lol),
        .stby(stby)
    );

    recolo_analog #(.BAND_BITS(BAND_BITS)) analog (
        .ref_buf(ref_buf),
        .fb(fb),
        .hi(hi),
        .lo(lo),
        .band(band),
        .m5(m5),
        .m6(m6),
        .pump_en(pump_en),
        .preset(preset),
        .ring_en(ring_en),
        .div_rst(div_rst),
        .dcc_en(dcc_en),
        .dcc_eq(dcc_eq),
        .bias_en(bias_en),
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

    // Write one trace line per PFD pair only when the phase error has moved 0.1 ps or vctrl
    // 1 mV since the last line, or a flag or the code has changed, which keeps a
    // four-million-cycle run to a few thousand lines in lock.
    int trace_fd;
    real last_error, last_vctrl;
    logic [BAND_BITS+1:0] last_flags;

    initial begin
        string path;
        trace_fd = 0;
        last_error = 1.0;
        last_vctrl = -1.0;
        last_flags = '1;
        if ($value$plusargs("trace=%s", path)) begin
            trace_fd = $fopen(path, "w");
            if (trace_fd == 0)
                $fatal(1, "model: cannot write trace %s", path);
            $fdisplay(trace_fd, "# recolo model trace: time_ns phase_error_ps vctrl_mv code lock lol duty_p duty_n");
        end
    end

    always @(pairs) begin
        if (trace_fd != 0 && ((phase_error - last_error) >= 0.1e-12 || (last_error - phase_error) >= 0.1e-12 ||
                              (vctrl - last_vctrl) >= 1e-3 || (last_vctrl - vctrl) >= 1e-3 ||
                              {band, lock, lol} != last_flags)) begin
            $fdisplay(trace_fd, "%.4f %.2f %.1f %0d %0d %0d %.2f %.2f", $realtime, phase_error * 1e12,
                      vctrl * 1e3, band, lock, lol, duty_p, duty_n);
            last_error = phase_error;
            last_vctrl = vctrl;
            last_flags = {band, lock, lol};
        end
    end

endmodule

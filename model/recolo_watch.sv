// Phase error and duty watch

`timescale 1ns/1fs

module recolo_watch #(
    parameter real LIMIT = 10e-12,
    parameter real DUTY_LOW = 48.0,
    parameter real DUTY_HIGH = 52.0
) (
    input  logic   clk,
    input  logic   arm,
    input  logic   check_duty,
    input  longint pairs,
    input  real    phase_error,
    input  real    duty_p,
    input  real    duty_n,
    input  logic   lol,

    // from the arming edge: time to the start of the present good run, the longest run of
    // cycles at or above the limit, lol rises and cycles without a PFD pair
    output real    settle_ns,
    output real    longest_ns,
    output int     lol_count,
    output longint missing
);

    real t_mark, t_start;
    logic in_bad, was_lol;
    longint last_pairs;
    logic paired, phase_bad, cycle_bad;

    // A cycle without a PFD pair has no phase error, and counts as one at or above the limit.
    always @(posedge clk) begin
        paired = pairs != last_pairs;
        phase_bad = !paired || phase_error >= LIMIT || phase_error <= -LIMIT;
        cycle_bad = phase_bad || (check_duty && (duty_p < DUTY_LOW || duty_p > DUTY_HIGH ||
                                                 duty_n < DUTY_LOW || duty_n > DUTY_HIGH));
        if (!arm) begin
            t_mark = $realtime;
            settle_ns = 0.0;
            longest_ns = 0.0;
            lol_count = 0;
            missing = 0;
            in_bad = 1'b0;
        end else begin
            if (cycle_bad)
                settle_ns = $realtime - t_mark;
            if (phase_bad && !in_bad)
                t_start = $realtime;
            if (phase_bad || in_bad)
                if ($realtime - t_start > longest_ns)
                    longest_ns = $realtime - t_start;
            in_bad = phase_bad;
            if (!paired)
                missing++;
            if (lol && !was_lol)
                lol_count++;
        end
        was_lol = lol;
        last_pairs = pairs;
    end

endmodule

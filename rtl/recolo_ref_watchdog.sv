// Reference watchdog

module recolo_ref_watchdog #(
    parameter int QUIET_CYCLES = 9
) (
    input  logic fb,
    input  logic clear,
    input  logic heartbeat,
    output logic lost
);

    localparam int QUIET_BITS = $clog2(QUIET_CYCLES + 1);

    logic beat;
    logic beat_last;
    logic [QUIET_BITS-1:0] quiet;

    // bring the reference-side heartbeat into the fb domain
    recolo_sync beat_sync (
        .clk(fb),
        .clear(clear),
        .d(heartbeat),
        .q(beat)
    );

    // count fb cycles since the heartbeat last moved, and hold lost until cleared
    always_ff @(posedge fb or posedge clear) begin
        if (clear) begin
            beat_last <= 1'b0;
            quiet <= '0;
            lost <= 1'b0;
        end else begin
            beat_last <= beat;
            if (beat != beat_last)
                quiet <= '0;
            else if (quiet != QUIET_BITS'(QUIET_CYCLES))
                quiet <= quiet + 1'b1;
            if (beat == beat_last && quiet == QUIET_BITS'(QUIET_CYCLES - 1))
                lost <= 1'b1;
        end
    end

endmodule

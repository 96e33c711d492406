// Drift tracking

module recolo_drift #(
    parameter int BAND_BITS = 6,
    parameter int DRIFT_SAMPLES = 16,
    parameter int DRIFT_HOLD = 512
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 run,
    input  logic                 hi,
    input  logic                 lo,
    input  logic [BAND_BITS-1:0] code,
    output logic                 step_up,
    output logic                 step_down,
    output logic                 limit_hit
);

    localparam int SAMPLE_BITS = $clog2(DRIFT_SAMPLES + 1);
    localparam int HOLD_BITS = $clog2(DRIFT_HOLD + 1);
    localparam logic [BAND_BITS-1:0] TOP_CODE = '1;

    logic hi_sample;
    logic lo_sample;
    logic [SAMPLE_BITS-1:0] hi_run;
    logic [SAMPLE_BITS-1:0] lo_run;
    logic [HOLD_BITS-1:0] hold;

    // The comparators are clocked on the falling reference edge, so these flops see settled
    // outputs half a cycle later.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_sample <= 1'b0;
            lo_sample <= 1'b0;
        end else begin
            hi_sample <= hi;
            lo_sample <= lo;
        end
    end

    // hi means vctrl above the window, so the ring needs a faster band
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_run <= '0;
            lo_run <= '0;
            hold <= '0;
            step_up <= 1'b0;
            step_down <= 1'b0;
            limit_hit <= 1'b0;
        end else if (!run) begin
            hi_run <= '0;
            lo_run <= '0;
            hold <= '0;
            step_up <= 1'b0;
            step_down <= 1'b0;
            limit_hit <= 1'b0;
        end else begin
            step_up <= 1'b0;
            step_down <= 1'b0;
            limit_hit <= 1'b0;
            if (hold != '0) begin
                hold <= hold - 1'b1;
                hi_run <= '0;
                lo_run <= '0;
            end else if (hi_run == SAMPLE_BITS'(DRIFT_SAMPLES)) begin
                hi_run <= '0;
                hold <= HOLD_BITS'(DRIFT_HOLD);
                if (code == TOP_CODE)
                    limit_hit <= 1'b1;
                else
                    step_up <= 1'b1;
            end else if (lo_run == SAMPLE_BITS'(DRIFT_SAMPLES)) begin
                lo_run <= '0;
                hold <= HOLD_BITS'(DRIFT_HOLD);
                if (code == '0)
                    limit_hit <= 1'b1;
                else
                    step_down <= 1'b1;
            end else begin
                hi_run <= hi_sample ? hi_run + 1'b1 : '0;
                lo_run <= lo_sample ? lo_run + 1'b1 : '0;
            end
        end
    end

endmodule

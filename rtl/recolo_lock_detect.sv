// Lock and loss-of-lock detector

module recolo_lock_detect #(
    parameter int COUNT_BITS = 10,
    parameter int TARGET = 256,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOL_TOLERANCE = 2,
    parameter int FALLBACK_WINDOWS = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  run,
    output logic                  measure_start,
    input  logic                  measure_done,
    input  logic [COUNT_BITS-1:0] measure_count,
    output logic                  lock,
    output logic                  lol_event,
    output logic                  no_lock
);

    localparam int STREAK_BITS = $clog2(LOCK_WINDOWS + 1);
    localparam int MISS_BITS = $clog2(FALLBACK_WINDOWS + 1);

    logic [STREAK_BITS-1:0] streak;
    logic [MISS_BITS-1:0] misses;
    logic [COUNT_BITS:0] error;
    logic busy;

    assign error = (measure_count >= COUNT_BITS'(TARGET))
                 ? {1'b0, measure_count} - (COUNT_BITS + 1)'(TARGET)
                 : (COUNT_BITS + 1)'(TARGET) - {1'b0, measure_count};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            streak <= '0;
            misses <= '0;
            busy <= 1'b0;
            lock <= 1'b0;
            lol_event <= 1'b0;
            no_lock <= 1'b0;
            measure_start <= 1'b0;
        end else if (!run) begin
            streak <= '0;
            misses <= '0;
            busy <= 1'b0;
            lock <= 1'b0;
            lol_event <= 1'b0;
            no_lock <= 1'b0;
            measure_start <= 1'b0;
        end else begin
            lol_event <= 1'b0;
            no_lock <= 1'b0;
            measure_start <= 1'b0;

            // windows back to back
            if (!busy) begin
                measure_start <= 1'b1;
                busy <= 1'b1;
            end

            if (measure_done) begin
                busy <= 1'b0;
                if (lock) begin
                    if (error >= (COUNT_BITS + 1)'(LOL_TOLERANCE)) begin
                        lock <= 1'b0;
                        lol_event <= 1'b1;
                        streak <= '0;
                        misses <= '0;
                    end
                end else begin
                    if (error <= (COUNT_BITS + 1)'(LOCK_TOLERANCE)) begin
                        streak <= streak + 1'b1;
                        if (streak == STREAK_BITS'(LOCK_WINDOWS - 1)) begin
                            lock <= 1'b1;
                            misses <= '0;
                        end
                    end else begin
                        streak <= '0;
                    end

                    // give up on this code after FALLBACK_WINDOWS windows without lock
                    if (streak != STREAK_BITS'(LOCK_WINDOWS - 1) || error > (COUNT_BITS + 1)'(LOCK_TOLERANCE)) begin
                        if (misses == MISS_BITS'(FALLBACK_WINDOWS - 1)) begin
                            no_lock <= 1'b1;
                            misses <= '0;
                        end else begin
                            misses <= misses + 1'b1;
                        end
                    end
                end
            end
        end
    end

endmodule

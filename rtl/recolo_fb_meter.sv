// Feedback frequency meter

module recolo_fb_meter #(
    parameter int COUNT_BITS = 10,
    parameter int WINDOW_CYCLES = 256,
    parameter int READ_WAIT = 16
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  run,
    input  logic                  start,
    output logic                  done,
    output logic [COUNT_BITS-1:0] count,
    output logic                  fb_clear,
    output logic                  fb_enable,
    input  logic [COUNT_BITS-1:0] fb_count
);

    localparam int TIMER_BITS = $clog2(WINDOW_CYCLES + READ_WAIT + 1);

    typedef enum logic [1:0] {IDLE, ARM, COUNT, SETTLE} state_t;

    state_t state;
    logic [TIMER_BITS-1:0] timer;

    // The fb counter is cleared from this side and its clear is released while the enable is
    // low, so the release cannot race an fb edge into a count. The count is read READ_WAIT
    // cycles after the enable falls, when the two-flop enable has stopped it even at the
    // slowest fb of the search, so the bus is quiet when it crosses.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            done <= 1'b0;
            count <= '0;
            fb_clear <= 1'b1;
            fb_enable <= 1'b0;
        end else if (!run) begin
            state <= IDLE;
            timer <= '0;
            done <= 1'b0;
            fb_clear <= 1'b1;
            fb_enable <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE:
                    if (start) begin
                        fb_clear <= 1'b0;
                        state <= ARM;
                    end
                ARM: begin
                    fb_enable <= 1'b1;
                    timer <= TIMER_BITS'(WINDOW_CYCLES - 1);
                    state <= COUNT;
                end
                COUNT:
                    if (timer == '0) begin
                        fb_enable <= 1'b0;
                        timer <= TIMER_BITS'(READ_WAIT - 1);
                        state <= SETTLE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                SETTLE:
                    if (timer == '0) begin
                        count <= fb_count;
                        done <= 1'b1;
                        fb_clear <= 1'b1;
                        state <= IDLE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule

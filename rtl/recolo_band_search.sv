// Band search

module recolo_band_search #(
    parameter int BAND_BITS = 6,
    parameter int COUNT_BITS = 10,
    parameter int TARGET = 256,
    parameter int SETTLE_CYCLES = 16,
    parameter int CAL_LIMIT_SLOW = 8,
    parameter int CAL_LIMIT_FAST = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  run,
    output logic [BAND_BITS-1:0]  code,
    output logic                  measure_start,
    input  logic                  measure_done,
    input  logic [COUNT_BITS-1:0] measure_count,
    output logic                  done,
    output logic                  fail
);

    localparam int STEP_BITS = $clog2(BAND_BITS + 1);
    localparam int SETTLE_BITS = $clog2(SETTLE_CYCLES + 1);
    localparam logic [BAND_BITS-1:0] TOP_CODE = '1;
    localparam logic [BAND_BITS-1:0] FIRST_CODE = BAND_BITS'(1) << (BAND_BITS - 1);

    typedef enum logic [2:0] {START, SETTLE, MEASURE, NEIGHBOUR, FINISH, IDLE} state_t;

    state_t state;
    logic [STEP_BITS-1:0] step;
    logic [SETTLE_BITS-1:0] settle;
    logic [BAND_BITS-1:0] result;
    logic [BAND_BITS-1:0] first_code;
    logic [COUNT_BITS-1:0] first_count;
    logic neighbour_pass;

    // distance of a count from the target, and which side it lies on
    function automatic logic [COUNT_BITS:0] distance(input logic [COUNT_BITS-1:0] count);
        if (count >= COUNT_BITS'(TARGET))
            return {1'b0, count} - (COUNT_BITS + 1)'(TARGET);
        return (COUNT_BITS + 1)'(TARGET) - {1'b0, count};
    endfunction

    function automatic logic out_of_range(input logic [COUNT_BITS-1:0] count);
        if (count >= COUNT_BITS'(TARGET))
            return distance(count) > (COUNT_BITS + 1)'(CAL_LIMIT_FAST);
        return distance(count) > (COUNT_BITS + 1)'(CAL_LIMIT_SLOW);
    endfunction

    logic [COUNT_BITS-1:0] kept_count;
    logic [BAND_BITS-1:0] kept_code;
    logic [BAND_BITS-1:0] trial_kept;

    // keep the trial bit unless fb ran fast
    assign trial_kept = (measure_count > COUNT_BITS'(TARGET)) ? result : code;

    // On a tie the faster code is kept: its vctrl moves down, where the window holds more range.
    always_comb begin
        if (distance(measure_count) < distance(first_count) ||
            (distance(measure_count) == distance(first_count) && code > first_code)) begin
            kept_code = code;
            kept_count = measure_count;
        end else begin
            kept_code = first_code;
            kept_count = first_count;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            step <= '0;
            settle <= '0;
            result <= '0;
            code <= FIRST_CODE;
            first_code <= '0;
            first_count <= '0;
            neighbour_pass <= 1'b0;
            measure_start <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else if (!run) begin
            state <= START;
            measure_start <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            measure_start <= 1'b0;
            done <= 1'b0;
            case (state)
                // try the top bit first
                START: begin
                    result <= '0;
                    step <= STEP_BITS'(BAND_BITS - 1);
                    code <= FIRST_CODE;
                    neighbour_pass <= 1'b0;
                    fail <= 1'b0;
                    settle <= SETTLE_BITS'(SETTLE_CYCLES - 1);
                    state <= SETTLE;
                end

                // let the ring settle on the trial code, then count
                SETTLE:
                    if (settle == '0) begin
                        measure_start <= 1'b1;
                        state <= MEASURE;
                    end else begin
                        settle <= settle - 1'b1;
                    end

                MEASURE:
                    if (measure_done) begin
                        settle <= SETTLE_BITS'(SETTLE_CYCLES - 1);
                        if (neighbour_pass) begin
                            code <= kept_code;
                            fail <= out_of_range(kept_count);
                            state <= FINISH;
                        end else begin
                            result <= trial_kept;
                            if (step != '0) begin
                                step <= step - 1'b1;
                                code <= trial_kept | (BAND_BITS'(1) << (step - 1'b1));
                                state <= SETTLE;
                            end else begin
                                first_code <= code;
                                first_count <= measure_count;
                                state <= NEIGHBOUR;
                            end
                        end
                    end

                // measure the other code of the final pair, unless the search ended on the top code
                NEIGHBOUR: begin
                    if (result == code && code == TOP_CODE) begin
                        fail <= out_of_range(first_count);
                        state <= FINISH;
                    end else begin
                        code <= (result == code) ? code + 1'b1 : result;
                        neighbour_pass <= 1'b1;
                        state <= SETTLE;
                    end
                end

                FINISH: begin
                    done <= 1'b1;
                    state <= IDLE;
                end

                IDLE: ;

                default:
                    state <= START;
            endcase
        end
    end

endmodule

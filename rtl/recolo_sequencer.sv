// Start-up and standby sequencer

module recolo_sequencer #(
    parameter int PRESET_CYCLES = 512,
    parameter int RING_CYCLES = 4,
    parameter int PUMP_DELAY = 2,
    parameter int EQ_CYCLES = 2
) (
    input  logic clk,
    input  logic rst_n,

    // requests
    input  logic standby,
    input  logic restart,
    input  logic search_done,
    input  logic search_fail,
    input  logic no_lock,
    input  logic ref_lost,

    // sub-block runs
    output logic searching,
    output logic search_run,
    output logic tracking,
    output logic tracking_next,

    // analog controls
    output logic bias_en,
    output logic preset,
    output logic ring_en,
    output logic div_rst,
    output logic pump_en,
    output logic dcc_en,
    output logic dcc_eq,

    // status
    output logic stby,
    output logic cal_done,
    output logic cal_fail
);

    localparam int PRESET_BITS = $clog2(PRESET_CYCLES + 1);
    localparam int TIMER_BITS = $clog2((RING_CYCLES > PUMP_DELAY ? RING_CYCLES : PUMP_DELAY) + 1);
    localparam int EQ_BITS = $clog2(EQ_CYCLES + 1);

    typedef enum logic [2:0] {POWER, RING, SEARCH, ALIGN, PUMP, TRACK, FAIL, STANDBY} state_t;

    state_t state;
    state_t next;
    logic [PRESET_BITS-1:0] preset_age;
    logic [TIMER_BITS-1:0] timer;
    logic [EQ_BITS-1:0] eq_age;
    logic preset_ready;
    logic calibrate;
    logic corrector_on;

    assign preset_ready = preset_age == PRESET_BITS'(PRESET_CYCLES);
    assign calibrate = !cal_done || cal_fail;
    assign corrector_on = next != POWER && next != STANDBY;
    assign tracking_next = next == TRACK;

    // next state
    always_comb begin
        next = state;
        case (state)
            POWER:   if (preset_ready) next = RING;
            RING:
                if (timer == '0) begin
                    if (calibrate)
                        next = SEARCH;
                    else
                        next = PUMP;
                end
            SEARCH:
                if (search_done) begin
                    if (search_fail)
                        next = FAIL;
                    else
                        next = ALIGN;
                end
            ALIGN:   next = PUMP;
            PUMP:    if (timer == '0) next = TRACK;
            TRACK:   if (no_lock) next = SEARCH;
            FAIL:    next = FAIL;
            STANDBY: if (!standby) next = RING;
            default: next = POWER;
        endcase
        if (restart && state != POWER && state != RING && state != STANDBY)
            next = SEARCH;
        if (ref_lost && state == TRACK)
            next = SEARCH;
        if (standby)
            next = STANDBY;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= POWER;
            timer <= '0;
        end else begin
            state <= next;
            if (next != state)
                timer <= (next == RING) ? TIMER_BITS'(RING_CYCLES - 1) : TIMER_BITS'(PUMP_DELAY - 1);
            else if (timer != '0)
                timer <= timer - 1'b1;
        end
    end

    // calibration flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else if (restart || (next == SEARCH && state != SEARCH)) begin
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else if (state == SEARCH && search_done) begin
            cal_done <= 1'b1;
            cal_fail <= search_fail;
        end
    end

    // A restart inside the search drops search_run for one cycle, which sends the search and
    // the meter back to their start.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching <= 1'b0;
            search_run <= 1'b0;
            tracking <= 1'b0;
        end else begin
            searching <= next == SEARCH;
            search_run <= next == SEARCH && state == SEARCH && !restart && preset_ready;
            tracking <= next == TRACK;
        end
    end

    // analog controls, decoded from the next state so that each leaves a flop
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en <= 1'b0;
            preset <= 1'b1;
            ring_en <= 1'b0;
            div_rst <= 1'b1;
            pump_en <= 1'b0;
            dcc_en <= 1'b0;
            stby <= 1'b0;
        end else begin
            bias_en <= 1'b1;
            preset <= next != TRACK;
            ring_en <= corrector_on;
            div_rst <= next == POWER || next == STANDBY || next == RING || next == ALIGN;
            pump_en <= next == TRACK;
            dcc_en <= corrector_on;
            stby <= next == STANDBY;
        end
    end

    // preset age, for the hold before any search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            preset_age <= '0;
        else if (!preset)
            preset_age <= '0;
        else if (!preset_ready)
            preset_age <= preset_age + 1'b1;
    end

    // equalise the corrector's filter from the edge that stops it until EQ_CYCLES after it starts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            eq_age <= '0;
            dcc_eq <= 1'b1;
        end else if (!corrector_on) begin
            eq_age <= '0;
            dcc_eq <= 1'b1;
        end else if (eq_age != EQ_BITS'(EQ_CYCLES)) begin
            eq_age <= eq_age + 1'b1;
        end else begin
            dcc_eq <= 1'b0;
        end
    end

endmodule

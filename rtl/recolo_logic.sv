// Recolo PLL logic

module recolo_logic #(
    parameter int BAND_BITS = 6,
    parameter int COUNT_BITS = 10,
    parameter int WINDOW_CYCLES = 256,
    parameter int READ_WAIT = 16,
    parameter int SETTLE_CYCLES = 16,
    parameter int CAL_LIMIT_SLOW = 8,
    parameter int CAL_LIMIT_FAST = 12,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOL_TOLERANCE = 2,
    parameter int FALLBACK_WINDOWS = 8,
    parameter int DRIFT_SAMPLES = 16,
    parameter int DRIFT_HOLD = 512,
    parameter int PRESET_CYCLES = 512,
    parameter int RING_CYCLES = 4,
    parameter int PUMP_DELAY = 2,
    parameter int EQ_CYCLES = 2,
    parameter int WATCHDOG_CYCLES = 9
) (
    input  logic                 ref_buf,
    input  logic                 rst_n,

    // register port
    input  logic [1:0]           addr,
    input  logic [7:0]           wdata,
    input  logic                 we,
    output logic [7:0]           rdata,

    // from the analog top
    input  logic                 fb,
    input  logic                 hi,
    input  logic                 lo,

    // to the analog top
    output logic [BAND_BITS-1:0] band,
    output logic                 m5,
    output logic                 m6,
    output logic                 pump_en,
    output logic                 preset,
    output logic                 ring_en,
    output logic                 div_rst,
    output logic                 dcc_en,
    output logic                 dcc_eq,
    output logic                 bias_en,

    // status pins
    output logic                 lock,
    output logic                 lol,
    output logic                 stby
);

    logic rst_sync_n;
    logic restart;
    logic standby;
    logic override;
    logic [BAND_BITS-1:0] override_code;
    logic cal_done;
    logic cal_fail;
    logic at_limit;
    logic searching;
    logic search_run;
    logic tracking;
    logic tracking_next;
    logic search_start;
    logic search_done;
    logic search_fail;
    logic [BAND_BITS-1:0] search_code;
    logic lock_start;
    logic lock_flag;
    logic lol_event;
    logic no_lock;
    logic measure_done;
    logic [COUNT_BITS-1:0] measure_count;
    logic fb_clear;
    logic fb_enable;
    logic [COUNT_BITS-1:0] fb_count;
    logic step_up;
    logic step_down;
    logic limit_hit;
    logic [BAND_BITS-1:0] code;
    logic [1:0] heartbeat;
    logic watch_clear;
    // ref_lost holds the status pins asynchronously and is also synchronised back
    /* verilator lint_off SYNCASYNCNET */
    logic ref_lost;
    /* verilator lint_on SYNCASYNCNET */
    logic ref_lost_seen;
    logic lock_next;
    logic status_hold_n;

    recolo_reset_sync reset_sync (
        .clk(ref_buf),
        .rst_n(rst_n),
        .rst_sync_n(rst_sync_n)
    );

    recolo_regs #(.BAND_BITS(BAND_BITS)) regs (
        .clk(ref_buf),
        .rst_n(rst_sync_n),
        .addr(addr),
        .wdata(wdata),
        .we(we),
        .rdata(rdata),
        .lock(lock),
        .lol_set(lol_event || ref_lost_seen),
        .lol_hold_n(status_hold_n),
        .stby(stby),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .at_limit(at_limit),
        .band(band),
        .m5(m5),
        .m6(m6),
        .restart(restart),
        .standby(standby),
        .override(override),
        .override_code(override_code),
        .lol(lol)
    );

    recolo_sequencer #(
        .PRESET_CYCLES(PRESET_CYCLES),
        .RING_CYCLES(RING_CYCLES),
        .PUMP_DELAY(PUMP_DELAY),
        .EQ_CYCLES(EQ_CYCLES)
    ) sequencer (
        .clk(ref_buf),
        .rst_n(rst_sync_n),
        .standby(standby),
        .restart(restart),
        .search_done(search_done),
        .search_fail(search_fail),
        .no_lock(no_lock),
        .ref_lost(ref_lost_seen),
        .searching(searching),
        .search_run(search_run),
        .tracking(tracking),
        .tracking_next(tracking_next),
        .bias_en(bias_en),
        .preset(preset),
        .ring_en(ring_en),
        .div_rst(div_rst),
        .pump_en(pump_en),
        .dcc_en(dcc_en),
        .dcc_eq(dcc_eq),
        .stby(stby),
        .cal_done(cal_done),
        .cal_fail(cal_fail)
    );

    recolo_band_search #(
        .BAND_BITS(BAND_BITS),
        .COUNT_BITS(COUNT_BITS),
        .TARGET(WINDOW_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .CAL_LIMIT_SLOW(CAL_LIMIT_SLOW),
        .CAL_LIMIT_FAST(CAL_LIMIT_FAST)
    ) band_search (
        .clk(ref_buf),
        .rst_n(rst_sync_n),
        .run(search_run),
        .code(search_code),
        .measure_start(search_start),
        .measure_done(measure_done),
        .measure_count(measure_count),
        .done(search_done),
        .fail(search_fail)
    );

    recolo_lock_detect #(
        .COUNT_BITS(COUNT_BITS),
        .TARGET(WINDOW_CYCLES),
        .LOCK_WINDOWS(LOCK_WINDOWS),
        .LOCK_TOLERANCE(LOCK_TOLERANCE),
        .LOL_TOLERANCE(LOL_TOLERANCE),
        .FALLBACK_WINDOWS(FALLBACK_WINDOWS)
    ) lock_detect (
        .clk(ref_buf),
        .rst_n(rst_sync_n),
        .run(tracking),
        .measure_start(lock_start),
        .measure_done(measure_done),
        .measure_count(measure_count),
        .lock(lock_flag),
        .lol_event(lol_event),
        .no_lock(no_lock)
    );

    // one meter serves the search and the lock detector, and stops in standby
    recolo_fb_meter #(
        .COUNT_BITS(COUNT_BITS),
        .WINDOW_CYCLES(WINDOW_CYCLES),
        .READ_WAIT(READ_WAIT)
    ) fb_meter (
        .clk(ref_buf),
        .rst_n(rst_sync_n),
        .run(search_run || tracking),
        .start(search_start || lock_start),
        .done(measure_done),
        .count(measure_count),
        .fb_clear(fb_clear),
        .fb_enable(fb_enable),
        .fb_count(fb_count)
    );

    recolo_fb_counter #(.COUNT_BITS(COUNT_BITS)) fb_counter (
        .fb(fb),
        .clear(fb_clear),
        .enable(fb_enable),
        .count(fb_count)
    );

    recolo_drift #(
        .BAND_BITS(BAND_BITS),
        .DRIFT_SAMPLES(DRIFT_SAMPLES),
        .DRIFT_HOLD(DRIFT_HOLD)
    ) drift (
        .clk(ref_buf),
        .rst_n(rst_sync_n),
        .run(tracking && !override),
        .hi(hi),
        .lo(lo),
        .code(code),
        .step_up(step_up),
        .step_down(step_down),
        .limit_hit(limit_hit)
    );

    // live band code: the search's while it runs, then stepped by drift tracking
    always_ff @(posedge ref_buf or negedge rst_sync_n) begin
        if (!rst_sync_n)
            code <= '0;
        else if (searching)
            code <= search_code;
        else if (step_up)
            code <= code + 1'b1;
        else if (step_down)
            code <= code - 1'b1;
    end

    always_ff @(posedge ref_buf or negedge rst_sync_n) begin
        if (!rst_sync_n)
            band <= '0;
        else
            band <= override ? override_code : code;
    end

    // at_limit stays until the code moves or calibration starts again
    always_ff @(posedge ref_buf or negedge rst_sync_n) begin
        if (!rst_sync_n)
            at_limit <= 1'b0;
        else if (searching || step_up || step_down)
            at_limit <= 1'b0;
        else if (limit_hit)
            at_limit <= 1'b1;
    end

    // Lock follows the lock detector while the sequencer stays in the loop, so it falls on the
    // same edge as the loop is left, standby included.
    assign lock_next = lock_flag && tracking_next && !ref_lost_seen;

    // hold lock low and lol high, without a reference edge, in reset or with the reference lost
    assign status_hold_n = rst_sync_n && !ref_lost;

    always_ff @(posedge ref_buf or negedge status_hold_n) begin
        if (!status_hold_n)
            lock <= 1'b0;
        else
            lock <= lock_next;
    end

    // Flip the heartbeat on every second reference edge. In lock the fb edges fall on the
    // reference edges, so a heartbeat that moved on every edge would be sampled at each of
    // its transitions and could read unchanged for many fb cycles.
    always_ff @(posedge ref_buf or negedge rst_sync_n) begin
        if (!rst_sync_n)
            heartbeat <= '0;
        else
            heartbeat <= heartbeat + 1'b1;
    end

    // arm the watchdog only while lock is asserted
    always_ff @(posedge ref_buf or negedge rst_sync_n) begin
        if (!rst_sync_n)
            watch_clear <= 1'b1;
        else
            watch_clear <= !lock_next;
    end

    // WATCHDOG_CYCLES is sized at the slowest fb after a stop in lock. The PFD then holds dn
    // and vctrl falls to 0 V, where the ring at the kept code runs at 0.613 of its locked
    // frequency at worst in the model's tables (code 30 at N = 16 and -40 C, locked near vhi),
    // so fb falls to 153 MHz and 16 reference periods hold 9.8 fb cycles. The synchroniser
    // and the edge detector add up to three cycles, so lol rises at most 78 ns after the last
    // reference edge. A running reference moves the heartbeat every 8 ns, two fb cycles in lock
    // and 5.4 at the 670 MHz of the search, well inside nine.
    recolo_ref_watchdog #(.QUIET_CYCLES(WATCHDOG_CYCLES)) ref_watchdog (
        .fb(fb),
        .clear(watch_clear),
        .heartbeat(heartbeat[1]),
        .lost(ref_lost)
    );

    // bring the flag back when the reference returns, which starts a search
    recolo_sync lost_sync (
        .clk(ref_buf),
        .clear(!rst_sync_n),
        .d(ref_lost),
        .q(ref_lost_seen)
    );

endmodule

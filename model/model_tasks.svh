// Register access and loop helpers shared by the model testbenches

localparam logic [1:0] CTRL = 2'd0;
localparam logic [1:0] STBY = 2'd1;
localparam logic [1:0] BAND = 2'd2;
localparam logic [1:0] STATUS = 2'd3;

localparam int LOCK_BIT = 0;
localparam int LOL_BIT = 1;
localparam int STBY_BIT = 2;
localparam int CAL_DONE_BIT = 3;
localparam int CAL_FAIL_BIT = 4;
localparam int AT_LIMIT_BIT = 5;
localparam int REFUSED_BIT = 6;

task automatic cycles(input int count);
    repeat (count) @(posedge ref_buf);
endtask

task automatic write_register(input logic [1:0] where, input logic [7:0] value);
    @(posedge ref_buf);
    addr <= where;
    wdata <= value;
    we <= 1'b1;
    @(posedge ref_buf);
    we <= 1'b0;
endtask

task automatic read_register(input logic [1:0] where, output logic [7:0] value);
    @(posedge ref_buf);
    addr <= where;
    @(posedge ref_buf);
    @(negedge ref_buf);
    value = rdata;
endtask

// reset, then select N while the power-up preset holds
task automatic power_up(input int n_sel);
    rst_n = 1'b0;
    cycles(4);
    rst_n = 1'b1;
    cycles(4);
    write_register(CTRL, 8'(n_sel));
endtask

// wait up to limit reference cycles for the lock flag
task automatic wait_lock(input int limit, output logic locked);
    int waited;
    waited = 0;
    while (!lock && waited < limit) begin
        @(posedge ref_buf);
        waited++;
    end
    locked = lock;
endtask

// spread of the phase error and mean ring frequency over the next count PFD pairs
task automatic measure_lock(input int count, output real band_ps, output real mean_f);
    real low, high, sum;
    low = 1.0;
    high = -1.0;
    sum = 0.0;
    for (int i = 0; i < count; i++) begin
        @(pairs);
        if (phase_error < low) low = phase_error;
        if (phase_error > high) high = phase_error;
        sum += f_ring;
    end
    band_ps = (high - low) * 1e12;
    mean_f = sum / count;
endtask

// Register block

module recolo_regs #(
    parameter int BAND_BITS = 6
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [1:0]           addr,
    input  logic [7:0]           wdata,
    input  logic                 we,
    output logic [7:0]           rdata,

    // status in
    input  logic                 lock,
    input  logic                 lol_set,
    input  logic                 lol_hold_n,
    input  logic                 stby,
    input  logic                 cal_done,
    input  logic                 cal_fail,
    input  logic                 at_limit,
    input  logic [BAND_BITS-1:0] band,

    // controls out
    output logic                 m5,
    output logic                 m6,
    output logic                 restart,
    output logic                 standby,
    output logic                 override,
    output logic [BAND_BITS-1:0] override_code,
    output logic                 lol
);

    localparam logic [1:0] CTRL = 2'd0;
    localparam logic [1:0] STBY = 2'd1;
    localparam logic [1:0] BAND = 2'd2;
    localparam logic [1:0] STATUS = 2'd3;

    // BAND keeps override in bit 7, so the code must fit below it
    if (BAND_BITS > 7) begin : band_too_wide
        $error("BAND_BITS must be 7 or less for the BAND register");
    end

    logic [1:0] n_sel;
    logic refused;
    logic ctrl_write;
    logic bad_n_sel;
    logic lol_bit;
    logic lol_next;

    assign ctrl_write = we && addr == CTRL;
    assign bad_n_sel = wdata[1:0] == 2'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n_sel <= 2'd0;
            m5 <= 1'b0;
            m6 <= 1'b0;
            restart <= 1'b0;
            standby <= 1'b0;
            override <= 1'b0;
            override_code <= '0;
            refused <= 1'b0;
        end else begin
            restart <= 1'b0;

            // n_sel = 3 has no divider setting, so the whole write is refused
            if (ctrl_write) begin
                if (bad_n_sel) begin
                    refused <= 1'b1;
                end else begin
                    n_sel <= wdata[1:0];
                    m5 <= wdata[1:0] == 2'd1;
                    m6 <= wdata[1:0] == 2'd2;
                    restart <= wdata[2] || wdata[1:0] != n_sel;
                end
            end

            if (we && addr == STBY)
                standby <= wdata[0];

            if (we && addr == BAND) begin
                override <= wdata[7];
                override_code <= wdata[BAND_BITS-1:0];
            end

            // refused clears on writing 1, and a new refusal wins over the clear
            if (we && addr == STATUS && wdata[6])
                refused <= 1'b0;
            if (ctrl_write && bad_n_sel)
                refused <= 1'b1;
        end
    end

    // lol clears on writing 1, and a new event wins over the clear
    assign lol_next = lol_set || (lol_bit && !(we && addr == STATUS && wdata[1]));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            lol_bit <= 1'b0;
        else
            lol_bit <= lol_next;
    end

    // The lol pin copies the STATUS bit, but lol_hold_n sets it without a clock edge. One
    // asynchronous input serves both reset and the lost reference, because the synthesis
    // front end takes no flop with both set and reset, so the pin is also high in reset.
    always_ff @(posedge clk or negedge lol_hold_n) begin
        if (!lol_hold_n)
            lol <= 1'b1;
        else
            lol <= lol_next;
    end

    // read back
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CTRL: rdata <= {6'd0, n_sel};
                STBY: rdata <= {7'd0, standby};
                BAND: rdata <= {override, 7'(band)};
                default: rdata <= {1'b0, refused, at_limit, cal_fail, cal_done, stby, lol_bit, lock};
            endcase
        end
    end

endmodule

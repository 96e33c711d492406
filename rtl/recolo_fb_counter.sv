// Feedback edge counter

module recolo_fb_counter #(
    parameter int COUNT_BITS = 10
) (
    input  logic                  fb,
    input  logic                  clear,
    input  logic                  enable,
    output logic [COUNT_BITS-1:0] count
);

    logic counting;

    // bring the reference-side enable into the fb domain
    recolo_sync enable_sync (
        .clk(fb),
        .clear(clear),
        .d(enable),
        .q(counting)
    );

    // count fb edges while enabled, holding at full scale
    always_ff @(posedge fb or posedge clear) begin
        if (clear)
            count <= '0;
        else if (counting && count != '1)
            count <= count + 1'b1;
    end

endmodule

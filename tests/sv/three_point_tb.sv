// Known answers of the pump's three-point interpolation

`timescale 1ns/1fs

module three_point_tb;

    import recolo_model_pkg::*;

    // offsets in ps at 0.2, 0.3 and 0.45 V, unequal at every point
    function automatic real offset_ps(input real v);
        return three_point(0.2, -9.0, 0.3, -3.5, 0.45, -1.0, v);
    endfunction

    initial begin
        $display("below_vlo = %.6f", offset_ps(0.1));
        $display("at_vlo = %.6f", offset_ps(0.2));
        $display("quarter_vlo_mid = %.6f", offset_ps(0.225));
        $display("at_mid = %.6f", offset_ps(0.3));
        $display("half_mid_vhi = %.6f", offset_ps(0.375));
        $display("at_vhi = %.6f", offset_ps(0.45));
        $display("above_vhi = %.6f", offset_ps(0.6));
        $finish;
    end

endmodule

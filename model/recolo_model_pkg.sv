// Loop model equations

`timescale 1ns/1fs

package recolo_model_pkg;

    // (1 - exp(-k t)) / k, with its limit t at k = 0
    function automatic real decay_integral(input real k, input real t);
        if (k * t < 1e-9)
            return t * (1.0 - 0.5 * k * t);
        return (1.0 - $exp(-k * t)) / k;
    endfunction

    function automatic real lerp(input real x0, input real y0, input real x1, input real y1, input real x);
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    // linear between three rising points, held at the end values outside them
    function automatic real three_point(input real x0, input real y0, input real x1, input real y1,
                                        input real x2, input real y2, input real x);
        if (x <= x0)
            return y0;
        if (x >= x2)
            return y2;
        if (x <= x1)
            return lerp(x0, y0, x1, y1, x);
        return lerp(x1, y1, x2, y2, x);
    endfunction

    // Lagrange parabola through three points, its value and its slope at x
    function automatic real parabola(input real x0, input real y0, input real x1, input real y1,
                                     input real x2, input real y2, input real x);
        return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
             + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
             + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
    endfunction

    function automatic real parabola_slope(input real x0, input real y0, input real x1, input real y1,
                                           input real x2, input real y2, input real x);
        return y0 * ((x - x1) + (x - x2)) / ((x0 - x1) * (x0 - x2))
             + y1 * ((x - x0) + (x - x2)) / ((x1 - x0) * (x1 - x2))
             + y2 * ((x - x0) + (x - x1)) / ((x2 - x0) * (x2 - x1));
    endfunction

    // up/down current imbalance that puts zero net charge at a phase error of offset, for a
    // reset pulse of width reset (both in s)
    function automatic real pump_imbalance(input real offset, input real reset);
        return -offset / (reset + 0.5 * (offset < 0.0 ? -offset : offset));
    endfunction

endpackage

`timescale 1ns / 1ps

module decision_level
    import wta8_params::*;
(
    input  real a0, a1, a2, a3, a4, a5, a6, a7,
    input  real b1, b2, b3, b4, b5, b6, b7,
    input  real upper_offset, lower_offset,
    output real dhi, dlo, thr, tap
);
    function automatic real highest(input real x0, x1, x2, x3, x4, x5, x6, x7);
        real top;
        top = x0;
        if (x1 > top) top = x1;
        if (x2 > top) top = x2;
        if (x3 > top) top = x3;
        if (x4 > top) top = x4;
        if (x5 > top) top = x5;
        if (x6 > top) top = x6;
        if (x7 > top) top = x7;
        return top;
    endfunction

    real upper, lower;

    // replica a's winner and replica b's highest loser
    // replica b's winner has no input here, and a level is never below zero, so 0.0 fills its place
    assign upper = highest(a0, a1, a2, a3, a4, a5, a6, a7);
    assign lower = highest(0.0, b1, b2, b3, b4, b5, b6, b7);

    // followers and divider, with each path's own offset on top of the fitted one
    assign dhi = upper + HI_OFFSET + upper_offset + HI_SLOPE * (upper - HI_LEVEL);
    assign dlo = lower + LO_OFFSET + lower_offset + LO_SLOPE * (lower - LO_LEVEL);
    assign thr = dlo + DIVIDER * (dhi - dlo);
    assign tap = dlo + TAP * (dhi - dlo);

endmodule

`timescale 1ns / 1ps

module lazzaro_array
    import wta8_params::*;
(
    input  real i0, i1, i2, i3, i4, i5, i6, i7,
    output real u0, u1, u2, u3, u4, u5, u6, u7,
    output real v
);
    localparam int STEPS = 32;

    // equation numbers follow section 3 of "Designing a Winner-Loser Gap for WTA in Subthreshold.
    // Resolution Performance Revisited" (Marinov and Costea)

    // T, equation 12 with its drain on x and the barrier lowering of that drain
    function automatic real t_current(input real gate, input real drain);
        return T_I0 * $exp(T_KAPPA * gate / VT) * (1.0 - $exp(-drain / VT)) * $exp(T_ETA * drain / VT);
    endfunction

    // cascode K, equation 11 with its gate on vcn, its source on x and its body on ground,
    // and the barrier lowering of its own drain-source voltage
    function automatic real k_current(input real source, input real drain);
        return K_I0 * $exp(K_KAPPA * VCN / VT) * ($exp(-source / VT) - $exp(-drain / VT))
             * $exp(K_ETA * (drain - source) / VT);
    endfunction

    // T*, four units, equation 11 with the source on the common node
    function automatic real star_current(input real gate, input real source);
        return S_I0 * $exp(S_KAPPA * gate / VT) * ($exp(-source / VT) - $exp(-VDD / VT));
    endfunction

    // fixed tail and damping diode, the diode being equation 12 with gate and drain on the common node
    // and its barrier lowering folded into its kappa
    function automatic real tail_current(input real common);
        return FIXED_TAIL_I + FIXED_TAIL_G * (common - FIXED_TAIL_V)
             + D_I0 * $exp(D_KAPPA * common / VT) * (1.0 - $exp(-common / VT));
    endfunction

    // x: the drain at which T sinks the current
    function automatic real t_drain(input real current, input real common);
        real low, high, middle;
        low = 0.0;
        high = VDD;
        repeat (STEPS) begin
            middle = 0.5 * (low + high);
            if (t_current(common, middle) < current)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // u: the drain at which the cascode, its source on x, sinks the current
    function automatic real k_drain(input real current, input real source);
        real low, high, middle;
        low = source;
        high = VDD;
        repeat (STEPS) begin
            middle = 0.5 * (low + high);
            if (k_current(source, middle) < current)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // equation 18 for the stack of T and its cascode, solved for x and then u since the barrier
    // lowering leaves no closed form; a current that the stack cannot sink below VDD returns VDD
    function automatic real level(input real current, input real common);
        real x;
        if (current <= 0.0)
            return 0.0;
        if (t_current(common, VDD) <= current)
            return VDD;
        x = t_drain(current, common);
        if (k_current(x, VDD) <= current)
            return VDD;
        return k_drain(current, x);
    endfunction

    // equations 19 and 20 with I_C(V) from the fixed tail and the diode: G(V) falls with V and
    // I_C(V) rises, so bisect for G(V) = I_C(V)
    function automatic real common_node(input real c0, c1, c2, c3, c4, c5, c6, c7);
        real low, high, middle, drive;
        low = 0.0;
        high = VDD;
        repeat (STEPS) begin
            middle = 0.5 * (low + high);
            drive = star_current(level(c0, middle), middle) + star_current(level(c1, middle), middle)
                  + star_current(level(c2, middle), middle) + star_current(level(c3, middle), middle)
                  + star_current(level(c4, middle), middle) + star_current(level(c5, middle), middle)
                  + star_current(level(c6, middle), middle) + star_current(level(c7, middle), middle);
            if (drive > tail_current(middle))
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    assign v  = common_node(i0, i1, i2, i3, i4, i5, i6, i7);
    assign u0 = level(i0, v);
    assign u1 = level(i1, v);
    assign u2 = level(i2, v);
    assign u3 = level(i3, v);
    assign u4 = level(i4, v);
    assign u5 = level(i5, v);
    assign u6 = level(i6, v);
    assign u7 = level(i7, v);

endmodule

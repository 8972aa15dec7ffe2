`timescale 1ns / 1ps

module lazzaro_array
    import wta8_params::*;
(
    input  real           i0, i1, i2, i3, i4, i5, i6, i7, idark,
    input  logic [1727:0] shifts,
    output real           u0, u1, u2, u3, u4, u5, u6, u7, udark,
    output real           v
);
    localparam int STEPS = 32;
    localparam int CELLS = 8;
    localparam int DARK = 8;

    // threshold shifts in volts, each 64 bits of a real: T of cells 0 to 7, then their cascodes, then their T*,
    // then T and cascode of the dark sense and a slot that no device reads. Icarus takes no unpacked array as a
    // function argument, and a continuous assignment does not see what a function reads outside its arguments,
    // so the shifts travel as one vector.
    function automatic real shift_of(input logic [1727:0] bits, input int index);
        return $bitstoreal(bits[64 * index +: 64]);
    endfunction

    function automatic real t_shift_of(input logic [1727:0] bits, input int place);
        return shift_of(bits, place == DARK ? 24 : place);
    endfunction

    function automatic real k_shift_of(input logic [1727:0] bits, input int place);
        return shift_of(bits, place == DARK ? 25 : 8 + place);
    endfunction

    function automatic real s_shift_of(input logic [1727:0] bits, input int place);
        return shift_of(bits, 16 + place);
    endfunction

    // equation numbers follow section 3 of "Designing a Winner-Loser Gap for WTA in Subthreshold.
    // Resolution Performance Revisited" (Marinov and Costea)

    // T, equation 12 with its drain on x and the barrier lowering of that drain
    function automatic real t_current(input real gate, input real drain);
        return T_I0 * $exp(T_KAPPA * gate / VT) * (1.0 - $exp(-drain / VT)) * $exp(T_ETA * drain / VT);
    endfunction

    // cascode K, equation 11 with its gate on vcn, its source on x and its body on ground,
    // and the barrier lowering of its own drain-source voltage
    function automatic real k_current(input real source, input real drain, input real gate_shift);
        return K_I0 * $exp(K_KAPPA * (VCN - gate_shift) / VT) * ($exp(-source / VT) - $exp(-drain / VT))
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
    function automatic real t_drain(input real current, input real gate);
        real low, high, middle;
        low = 0.0;
        high = VDD;
        repeat (STEPS) begin
            middle = 0.5 * (low + high);
            if (t_current(gate, middle) < current)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // u: the drain at which the cascode, its source on x, sinks the current
    function automatic real k_drain(input real current, input real source, input real gate_shift);
        real low, high, middle;
        low = source;
        high = VDD;
        repeat (STEPS) begin
            middle = 0.5 * (low + high);
            if (k_current(source, middle, gate_shift) < current)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // equation 18 for the stack of T and its cascode, solved for x and then u since the barrier
    // lowering leaves no closed form; a current that the stack cannot sink below VDD returns VDD
    function automatic real level(input real current, input real common, input real t_shift, input real k_shift);
        real x;
        if (current <= 0.0)
            return 0.0;
        if (t_current(common - t_shift, VDD) <= current)
            return VDD;
        x = t_drain(current, common - t_shift);
        if (k_current(x, VDD, k_shift) <= current)
            return VDD;
        return k_drain(current, x, k_shift);
    endfunction

    // equations 19 and 20 with I_C(V) from the fixed tail and the diode: G(V) falls with V and
    // I_C(V) rises, so bisect for G(V) = I_C(V)
    function automatic real common_node(input real c0, c1, c2, c3, c4, c5, c6, c7,
                                        input logic [1727:0] bits);
        real low, high, middle, drive;
        real current [0:CELLS - 1];
        real t_shift [0:CELLS - 1];
        real k_shift [0:CELLS - 1];
        real s_shift [0:CELLS - 1];
        current[0] = c0; current[1] = c1; current[2] = c2; current[3] = c3;
        current[4] = c4; current[5] = c5; current[6] = c6; current[7] = c7;
        for (int k = 0; k < CELLS; k++) begin
            t_shift[k] = t_shift_of(bits, k);
            k_shift[k] = k_shift_of(bits, k);
            s_shift[k] = s_shift_of(bits, k);
        end
        low = 0.0;
        high = VDD;
        repeat (STEPS) begin
            middle = 0.5 * (low + high);
            drive = 0.0;

            // a cell with no input is left out: its u sits at ground and its T* is off
            for (int k = 0; k < CELLS; k++)
                if (current[k] > 0.0)
                    drive += star_current(level(current[k], middle, t_shift[k], k_shift[k]) - s_shift[k], middle);
            if (drive > tail_current(middle))
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    assign v     = common_node(i0, i1, i2, i3, i4, i5, i6, i7, shifts);
    assign u0    = level(i0, v, t_shift_of(shifts, 0), k_shift_of(shifts, 0));
    assign u1    = level(i1, v, t_shift_of(shifts, 1), k_shift_of(shifts, 1));
    assign u2    = level(i2, v, t_shift_of(shifts, 2), k_shift_of(shifts, 2));
    assign u3    = level(i3, v, t_shift_of(shifts, 3), k_shift_of(shifts, 3));
    assign u4    = level(i4, v, t_shift_of(shifts, 4), k_shift_of(shifts, 4));
    assign u5    = level(i5, v, t_shift_of(shifts, 5), k_shift_of(shifts, 5));
    assign u6    = level(i6, v, t_shift_of(shifts, 6), k_shift_of(shifts, 6));
    assign u7    = level(i7, v, t_shift_of(shifts, 7), k_shift_of(shifts, 7));
    // the dark sense's T and cascode against the dark reference; VDD when they cannot sink it, where the
    // transistors' catch holds udark a pfet's gate-source voltage above thr
    assign udark = level(idark, v, t_shift_of(shifts, DARK), k_shift_of(shifts, DARK));

endmodule

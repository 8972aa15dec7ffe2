wta8 levels, power-up transient through the test lists
.include $ROOT/circuits/wta8.spice

* steps are held to 0.25 us over the power-up and to 0.5 us up to 0.5 ms, over the end of the reference
* line's boost, by the breakpoints of vtick and vtock, because a long step that failed could leave dhi, dlo
* or thr on a false state of the poly resistor model at kilovolts
.option reltol=1e-4
Vtick tick 0 pulse(0 1 0 0.25u 0.25u 0.25u 1u 100)
Rtick tick 0 1k
Vtock tock 0 pulse(0 1 100u 0.5u 0.5u 0.5u 2u 200)
Rtock tock 0 1k

* supplies ramped from zero; pixel and reference currents come from their own rail
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpix vpix 0 pwl(0 0 10u {vdd})
Iref vpix iref 1n

* list select: 0 upper (winner 2), 1 lower (winner 5), 2 permuted (winner 3), 3 dim (winner 6),
* 4 dark and 5 quarter (udark holds valid low), 6 and 7 over range (20 and 50 nA on in2)
* the upper list is held for 1.5 ms after the power-up; the reference line's boost ends within about
* 0.4 ms and leaves vref within about a millivolt, which the 1 nA diode removes with a 2 ms time constant
Vsel sel 0 pwl(0 0 1.5m 0 1.501m 1 2.100m 1 2.101m 2 2.700m 2 2.701m 3 3.300m 3 3.301m 4 3.900m 4 3.901m 5 4.500m 5 4.501m 6 5.100m 6 5.101m 7)
B0 vpix in0 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 4n : v(sel) < 3.5 ? 0 : v(sel) < 4.5 ? 0 : v(sel) < 5.5 ? 0 : v(sel) < 6.5 ? 9n : 9n
B1 vpix in1 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 1n : v(sel) < 3.5 ? 0 : v(sel) < 4.5 ? 0 : v(sel) < 5.5 ? 0 : v(sel) < 6.5 ? 9n : 9n
B2 vpix in2 I = v(sel) < 0.5 ? 10n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 6n : v(sel) < 3.5 ? 0 : v(sel) < 4.5 ? 0 : v(sel) < 5.5 ? 0 : v(sel) < 6.5 ? 20n : 50n
B3 vpix in3 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 7n : v(sel) < 3.5 ? 0 : v(sel) < 4.5 ? 0 : v(sel) < 5.5 ? 0 : v(sel) < 6.5 ? 9n : 9n
B4 vpix in4 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 0 : v(sel) < 3.5 ? 0 : v(sel) < 4.5 ? 0 : v(sel) < 5.5 ? 0 : v(sel) < 6.5 ? 9n : 9n
B5 vpix in5 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 10n : v(sel) < 2.5 ? 3n : v(sel) < 3.5 ? 0 : v(sel) < 4.5 ? 0 : v(sel) < 5.5 ? 0 : v(sel) < 6.5 ? 9n : 9n
B6 vpix in6 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 5n : v(sel) < 3.5 ? 1n : v(sel) < 4.5 ? 0 : v(sel) < 5.5 ? 0.25n : v(sel) < 6.5 ? 9n : 9n
B7 vpix in7 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 2n : v(sel) < 3.5 ? 0 : v(sel) < 4.5 ? 0 : v(sel) < 5.5 ? 0 : v(sel) < 6.5 ? 9n : 9n
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* analog core with the comparators as its load, their clock held low; the logic plays no part in the
* levels, and its cosimulation can hang ngspice at the start of a transient
Rclk clkin clk 1k
Vclk clkin 0 0
Rpd vdd pd_n 1k
Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref pd_n u0 u1 u2 u3 u4 u5 u6 u7 udark dhi dlo thr vdd 0 wta8_core
Xcmp0 u0 thr clk pd_n q0 vdd 0 strongarm
Xcmp1 u1 thr clk pd_n q1 vdd 0 strongarm
Xcmp2 u2 thr clk pd_n q2 vdd 0 strongarm
Xcmp3 u3 thr clk pd_n q3 vdd 0 strongarm
Xcmp4 u4 thr clk pd_n q4 vdd 0 strongarm
Xcmp5 u5 thr clk pd_n q5 vdd 0 strongarm
Xcmp6 u6 thr clk pd_n q6 vdd 0 strongarm
Xcmp7 u7 thr clk pd_n q7 vdd 0 strongarm
Xcmpdark udark thr clk pd_n qdark vdd 0 strongarm
Cu0 u0 0 20f
Cu1 u1 0 20f
Cu2 u2 0 20f
Cu3 u3 0 20f
Cu4 u4 0 20f
Cu5 u5 0 20f
Cu6 u6 0 20f
Cu7 u7 0 20f
Cudark udark 0 20f

* a mismatch sample ends after the dark list, because the quarter and over-range lists are printed for the
* nominal block alone
.param tstop = {MC_MM_SWITCH > 0.5 ? 3.9m : 5.7m}
.tran 1u {tstop} 0 20u

.control
save v(sel) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7)
+ v(xdut.ua0) v(xdut.ua1) v(xdut.ua2) v(xdut.ua3) v(xdut.ua4) v(xdut.ua5) v(xdut.ua6) v(xdut.ua7)
+ v(xdut.ub0) v(xdut.ub1) v(xdut.ub2) v(xdut.ub3) v(xdut.ub4) v(xdut.ub5) v(xdut.ub6) v(xdut.ub7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(thr) v(dhi) v(dlo) v(udark) i(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata levels.dat v(sel) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7)
+ v(xdut.ua0) v(xdut.ua1) v(xdut.ua2) v(xdut.ua3) v(xdut.ua4) v(xdut.ua5) v(xdut.ua6) v(xdut.ua7)
+ v(xdut.ub0) v(xdut.ub1) v(xdut.ub2) v(xdut.ub3) v(xdut.ub4) v(xdut.ub5) v(xdut.ub6) v(xdut.ub7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(thr) v(dhi) v(dlo) v(udark) i(vdd)
.endc
.end

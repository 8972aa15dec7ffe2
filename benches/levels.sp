wta8 levels, power-up transient through the four test lists
.include $ROOT/circuits/wta8.spice

* steps are held to 0.25 us over the power-up by the breakpoints of vtick, because a long step that failed
* could leave dhi, dlo or thr on a false state of the poly resistor model at kilovolts
.option reltol=1e-4
Vtick tick 0 pulse(0 1 0 0.25u 0.25u 0.25u 1u 100)
Rtick tick 0 1k

* supplies ramped from zero; pixel and reference currents come from their own rail
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpix vpix 0 pwl(0 0 10u {vdd})
Iref vpix iref 1n

* list select: 0 upper (winner 2), 1 lower (winner 5), 2 permuted (winner 3), 3 dim (winner 6)
* the upper list is held for 12 ms because the reference gate line, about 50 pF of mirror gates
* charged from the 1 nA diode, settles with a time constant of about 2 ms after power-up
Vsel sel 0 pwl(0 0 12m 0 12.001m 1 12.6m 1 12.601m 2 13.2m 2 13.201m 3)
B0 vpix in0 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 4n : 0
B1 vpix in1 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 1n : 0
B2 vpix in2 I = v(sel) < 0.5 ? 10n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 6n : 0
B3 vpix in3 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 7n : 0
B4 vpix in4 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 0 : 0
B5 vpix in5 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 10n : v(sel) < 2.5 ? 3n : 0
B6 vpix in6 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 5n : 1n
B7 vpix in7 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : v(sel) < 2.5 ? 2n : 0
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
Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref u0 u1 u2 u3 u4 u5 u6 u7 dhi dlo thr vdd 0 wta8_core
Xcmp0 u0 thr clk q0 vdd 0 strongarm
Xcmp1 u1 thr clk q1 vdd 0 strongarm
Xcmp2 u2 thr clk q2 vdd 0 strongarm
Xcmp3 u3 thr clk q3 vdd 0 strongarm
Xcmp4 u4 thr clk q4 vdd 0 strongarm
Xcmp5 u5 thr clk q5 vdd 0 strongarm
Xcmp6 u6 thr clk q6 vdd 0 strongarm
Xcmp7 u7 thr clk q7 vdd 0 strongarm
Cu0 u0 0 20f
Cu1 u1 0 20f
Cu2 u2 0 20f
Cu3 u3 0 20f
Cu4 u4 0 20f
Cu5 u5 0 20f
Cu6 u6 0 20f
Cu7 u7 0 20f

.control
save v(sel) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7)
+ v(xdut.ua0) v(xdut.ua1) v(xdut.ua2) v(xdut.ua3) v(xdut.ua4) v(xdut.ua5) v(xdut.ua6) v(xdut.ua7)
+ v(xdut.ub0) v(xdut.ub1) v(xdut.ub2) v(xdut.ub3) v(xdut.ub4) v(xdut.ub5) v(xdut.ub6) v(xdut.ub7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(thr) v(dhi) v(dlo)
tran 1u 13.8m 0 20u
set wr_singlescale
set wr_vecnames
wrdata levels.dat v(sel) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7)
+ v(xdut.ua0) v(xdut.ua1) v(xdut.ua2) v(xdut.ua3) v(xdut.ua4) v(xdut.ua5) v(xdut.ua6) v(xdut.ua7)
+ v(xdut.ub0) v(xdut.ub1) v(xdut.ub2) v(xdut.ub3) v(xdut.ub4) v(xdut.ub5) v(xdut.ub6) v(xdut.ub7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(thr) v(dhi) v(dlo)
.endc
.end

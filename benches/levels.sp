wta8 levels, power-up transient through the three test lists
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

* supplies ramped from zero; pixel and reference currents come from their own rail
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpix vpix 0 pwl(0 0 10u {vdd})
Iref vpix iref 1n

* list select: 0 upper (winner 2), 1 lower (winner 5), 2 permuted (winner 3)
* the upper list is held for 12 ms because the reference gate line, about 50 pF of mirror gates
* charged from the 1 nA diode, settles with a time constant of about 2 ms after power-up
Vsel sel 0 pwl(0 0 12m 0 12.001m 1 12.6m 1 12.601m 2)
B0 vpix in0 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : 4n
B1 vpix in1 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : 1n
B2 vpix in2 I = v(sel) < 0.5 ? 10n : v(sel) < 1.5 ? 9n : 6n
B3 vpix in3 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : 7n
B4 vpix in4 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : 0
B5 vpix in5 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 10n : 3n
B6 vpix in6 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : 5n
B7 vpix in7 I = v(sel) < 0.5 ? 9n : v(sel) < 1.5 ? 9n : 2n
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* clock held low, logic out of reset
Rclk clkin clk 1k
Vclk clkin 0 0
Rrst rstin rst_n 1k
Vrst rstin 0 pwl(0 0 10u {vdd})

Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref clk rst_n code0 code1 code2 valid dhi dlo thr vdd 0 wta8
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cvalid valid 0 10f

.control
save v(sel) v(xdut.u0) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7)
+ v(xdut.xcore.ua0) v(xdut.xcore.ua1) v(xdut.xcore.ua2) v(xdut.xcore.ua3) v(xdut.xcore.ua4) v(xdut.xcore.ua5) v(xdut.xcore.ua6) v(xdut.xcore.ua7)
+ v(xdut.xcore.ub0) v(xdut.xcore.ub1) v(xdut.xcore.ub2) v(xdut.xcore.ub3) v(xdut.xcore.ub4) v(xdut.xcore.ub5) v(xdut.xcore.ub6) v(xdut.xcore.ub7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(thr) v(dhi) v(dlo)
tran 1u 13.2m 0 20u
set wr_singlescale
set wr_vecnames
wrdata levels.dat v(sel) v(xdut.u0) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7)
+ v(xdut.xcore.ua0) v(xdut.xcore.ua1) v(xdut.xcore.ua2) v(xdut.xcore.ua3) v(xdut.xcore.ua4) v(xdut.xcore.ua5) v(xdut.xcore.ua6) v(xdut.xcore.ua7)
+ v(xdut.xcore.ub0) v(xdut.xcore.ub1) v(xdut.xcore.ub2) v(xdut.xcore.ub3) v(xdut.xcore.ub4) v(xdut.xcore.ub5) v(xdut.xcore.ub6) v(xdut.xcore.ub7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(thr) v(dhi) v(dlo)
.endc
.end

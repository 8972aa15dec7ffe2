wta8 levels, operating point for each test list
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

* supplies; pixel and reference currents come from their own rail
* the first direct solve can leave the divider on a false state of the poly resistor model (thr at
* kilovolts, dhi above the supply) under mismatch, so the operating point is found by source stepping
* alone, from a guess along the divider at the tt levels, as in the stability bench
.option noopiter gminsteps=0
.nodeset v(dhi)=0.966 v(dlo)=0.204 v(thr)=0.585
.nodeset v(xdut.xcore.xdiv.upper1)=0.918 v(xdut.xcore.xdiv.upper2)=0.871 v(xdut.xcore.xdiv.upper3)=0.823
.nodeset v(xdut.xcore.xdiv.upper4)=0.776 v(xdut.xcore.xdiv.upper5)=0.728 v(xdut.xcore.xdiv.upper6)=0.680
.nodeset v(xdut.xcore.xdiv.upper7)=0.633 v(xdut.xcore.xdiv.lower1)=0.538 v(xdut.xcore.xdiv.lower2)=0.490
.nodeset v(xdut.xcore.xdiv.lower3)=0.442 v(xdut.xcore.xdiv.lower4)=0.395 v(xdut.xcore.xdiv.lower5)=0.347
.nodeset v(xdut.xcore.xdiv.lower6)=0.300 v(xdut.xcore.xdiv.lower7)=0.252

Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Iref vpix iref 1n

* list select: 0 upper (winner 2), 1 lower (winner 5), 2 permuted (winner 3)
Vsel sel 0 0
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
Vrst rstin 0 {vdd}

Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref clk rst_n code0 code1 code2 valid dhi dlo thr vdd 0 wta8
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cvalid valid 0 10f

.control
dc Vsel 0 2 1
set wr_singlescale
set wr_vecnames
wrdata levels.dat v(xdut.u0) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7)
+ v(xdut.xcore.ua0) v(xdut.xcore.ua1) v(xdut.xcore.ua2) v(xdut.xcore.ua3) v(xdut.xcore.ua4) v(xdut.xcore.ua5) v(xdut.xcore.ua6) v(xdut.xcore.ua7)
+ v(xdut.xcore.ub0) v(xdut.xcore.ub1) v(xdut.xcore.ub2) v(xdut.xcore.ub3) v(xdut.xcore.ub4) v(xdut.xcore.ub5) v(xdut.xcore.ub6) v(xdut.xcore.ub7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7) v(thr) v(dhi) v(dlo)
.endc
.end

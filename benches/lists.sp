wta8 lists, reset then the dark step and the upper, lower and permuted lists
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

* supplies; pixel and reference currents come from their own rail
Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Iref vpix iref 1n

* pixel currents with their 200 fF shunt
* in0 alone lit from the start and in1 dark until it takes over at 20 us, then the upper, lower
* and permuted lists for 260 us each
I0 vpix in0 pwl(0 1n 20u 1n 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 4n)
I1 vpix in1 pwl(0 0 20u 0 20.01u 1n 280u 1n 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 1n)
I2 vpix in2 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 10n 540u 10n 540.01u 9n 800u 9n 800.01u 6n)
I3 vpix in3 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 7n)
I4 vpix in4 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 0)
I5 vpix in5 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 10n 800u 10n 800.01u 3n)
I6 vpix in6 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 5n)
I7 vpix in7 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 2n)
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* expected code of each list, read by the measurement; -1 before the first list
Vexpect expect 0 pwl(0 -1 20u -1 20.01u 1 280u 1 280.01u 2 540u 2 540.01u 5 800u 5 800.01u 3)

* 100 kHz strobe with 10 ns edges, rising at 3 us past each 10 us
Vclk clkin 0 pulse(0 {vdd} 3u 10n 10n 4.99u 10u)
Rclk clkin clk 1k
Vrst rstin 0 pwl(0 0 15u 0 15.01u {vdd})
Rrst rstin rst_n 1k
Rpd vdd pd_n 1k

Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref clk rst_n pd_n code0 code1 code2 valid dhi dlo thr vdd 0 wta8
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cvalid valid 0 10f

.control
save v(clk) v(expect) v(code0) v(code1) v(code2) v(valid) v(thr) v(dhi) v(dlo)
+ v(xdut.u0) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7)
tran 20n 1060u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata lists.dat v(clk) v(expect) v(code0) v(code1) v(code2) v(valid) v(thr) v(dhi) v(dlo)
+ v(xdut.u0) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7)
.endc
.end

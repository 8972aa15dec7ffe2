wta8 lists, reset then the dark step, the upper, lower and permuted lists, a dark frame and three listed steps
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

* supplies; pixel and reference currents come from their own rail
Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Iref vpix iref 1n

* pixel currents with their 200 fF shunt
* in0 alone lit from the start and in1 dark until it takes over at 20 us, then the upper, lower and
* permuted lists and every input dark for 260 us each; then three steps outside the family that no row
* judges: in3 at 10.5 nA beside in2 at 10 nA, in3 down to 9.8 nA for 800 us, and a 0.5 nA winner,
* level with the dark reference
I0 vpix in0 pwl(0 1n 20u 1n 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 4n 1060u 4n 1060.01u 0 1320u 0 1320.01u 9n 1580u 9n 1580.01u 9n 2380u 9n 2380.01u 0)
I1 vpix in1 pwl(0 0 20u 0 20.01u 1n 280u 1n 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 1n 1060u 1n 1060.01u 0 1320u 0 1320.01u 9n 1580u 9n 1580.01u 9n 2380u 9n 2380.01u 0)
I2 vpix in2 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 10n 540u 10n 540.01u 9n 800u 9n 800.01u 6n 1060u 6n 1060.01u 0 1320u 0 1320.01u 10n 1580u 10n 1580.01u 10n 2380u 10n 2380.01u 0)
I3 vpix in3 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 7n 1060u 7n 1060.01u 0 1320u 0 1320.01u 10.5n 1580u 10.5n 1580.01u 9.8n 2380u 9.8n 2380.01u 0)
I4 vpix in4 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 0 1060u 0 1060.01u 0 1320u 0 1320.01u 9n 1580u 9n 1580.01u 9n 2380u 9n 2380.01u 0)
I5 vpix in5 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 10n 800u 10n 800.01u 3n 1060u 3n 1060.01u 0 1320u 0 1320.01u 9n 1580u 9n 1580.01u 9n 2380u 9n 2380.01u 0)
I6 vpix in6 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 5n 1060u 5n 1060.01u 0 1320u 0 1320.01u 9n 1580u 9n 1580.01u 9n 2380u 9n 2380.01u 0.5n)
I7 vpix in7 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 9n 540u 9n 540.01u 9n 800u 9n 800.01u 2n 1060u 2n 1060.01u 0 1320u 0 1320.01u 9n 1580u 9n 1580.01u 9n 2380u 9n 2380.01u 0)
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* expected code of each list, read by the measurement; -1 before the first list, 8 for valid low
Vexpect expect 0 pwl(0 -1 20u -1 20.01u 1 280u 1 280.01u 2 540u 2 540.01u 5 800u 5 800.01u 3 1060u 3 1060.01u 8 1320u 8 1320.01u 3 1580u 3 1580.01u 2 2380u 2 2380.01u 6)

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

* the listed steps run only at the 1.62 V corners, where they settle slowest, because their 146 strobes
* double the run time; elsewhere the run ends with the dark frame
.param tstop = {vdd < 1.7 ? 2780u : 1320u}
.tran 20n {tstop} 0 0.5u

.control
save v(clk) v(expect) v(code0) v(code1) v(code2) v(valid) v(thr) v(dhi) v(dlo)
+ v(xdut.u0) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7) v(xdut.udark)
run
set wr_singlescale
set wr_vecnames
wrdata lists.dat v(clk) v(expect) v(code0) v(code1) v(code2) v(valid) v(thr) v(dhi) v(dlo)
+ v(xdut.u0) v(xdut.u1) v(xdut.u2) v(xdut.u3) v(xdut.u4) v(xdut.u5) v(xdut.u6) v(xdut.u7) v(xdut.udark)
.endc
.end

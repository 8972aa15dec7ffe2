wta8 lists, a dark frame lit by one input, the dark step, the upper, lower and permuted lists, a dark frame and three listed steps
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

* supplies; pixel and reference currents come from their own rail
Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Iref vpix iref 1n

* pixel currents with their 200 fF shunt
* the run starts from the operating point of a dark frame. in7 leaks 20 pA in it, so that one dark pixel
* wins the array as on a die whose pedestals differ; it goes dark when in0 lights at 20 us. in1 takes over
* from in0 at 280 us, then come the upper, lower and permuted lists and every input dark for 260 us each;
* then three steps outside the family that no row judges: in3 at 10.5 nA beside in2 at 10 nA, in3 down to
* 9.8 nA for 800 us, and a 0.5 nA winner, level with the dark reference
I0 vpix in0 pwl(0 0 20u 0 20.01u 1n 280u 1n 280.01u 0 540u 0 540.01u 9n 800u 9n 800.01u 9n 1060u 9n 1060.01u 4n 1320u 4n 1320.01u 0 1580u 0 1580.01u 9n 1840u 9n 1840.01u 9n 2640u 9n 2640.01u 0)
I1 vpix in1 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 1n 540u 1n 540.01u 9n 800u 9n 800.01u 9n 1060u 9n 1060.01u 1n 1320u 1n 1320.01u 0 1580u 0 1580.01u 9n 1840u 9n 1840.01u 9n 2640u 9n 2640.01u 0)
I2 vpix in2 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 0 540u 0 540.01u 10n 800u 10n 800.01u 9n 1060u 9n 1060.01u 6n 1320u 6n 1320.01u 0 1580u 0 1580.01u 10n 1840u 10n 1840.01u 10n 2640u 10n 2640.01u 0)
I3 vpix in3 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 0 540u 0 540.01u 9n 800u 9n 800.01u 9n 1060u 9n 1060.01u 7n 1320u 7n 1320.01u 0 1580u 0 1580.01u 10.5n 1840u 10.5n 1840.01u 9.8n 2640u 9.8n 2640.01u 0)
I4 vpix in4 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 0 540u 0 540.01u 9n 800u 9n 800.01u 9n 1060u 9n 1060.01u 0 1320u 0 1320.01u 0 1580u 0 1580.01u 9n 1840u 9n 1840.01u 9n 2640u 9n 2640.01u 0)
I5 vpix in5 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 0 540u 0 540.01u 9n 800u 9n 800.01u 10n 1060u 10n 1060.01u 3n 1320u 3n 1320.01u 0 1580u 0 1580.01u 9n 1840u 9n 1840.01u 9n 2640u 9n 2640.01u 0)
I6 vpix in6 pwl(0 0 20u 0 20.01u 0 280u 0 280.01u 0 540u 0 540.01u 9n 800u 9n 800.01u 9n 1060u 9n 1060.01u 5n 1320u 5n 1320.01u 0 1580u 0 1580.01u 9n 1840u 9n 1840.01u 9n 2640u 9n 2640.01u 0.5n)
I7 vpix in7 pwl(0 20p 20u 20p 20.01u 0 280u 0 280.01u 0 540u 0 540.01u 9n 800u 9n 800.01u 9n 1060u 9n 1060.01u 2n 1320u 2n 1320.01u 0 1580u 0 1580.01u 9n 1840u 9n 1840.01u 9n 2640u 9n 2640.01u 0)
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* expected code of each list, read by the measurement; -1 before the first list, 8 for valid low
Vexpect expect 0 pwl(0 -1 20u -1 20.01u 0 280u 0 280.01u 1 540u 1 540.01u 2 800u 2 800.01u 5 1060u 5 1060.01u 3 1320u 3 1320.01u 8 1580u 8 1580.01u 3 1840u 3 1840.01u 2 2640u 2 2640.01u 6)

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
.param tstop = {vdd < 1.7 ? 3040u : 1580u}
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

wta8 wake-up after a supply ramp and after power-down, upper and dim lists
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

* supply ramps up at 0 and again at 1.1 ms after 60 us off; the pixel rail and the reference follow
Vdd vdd 0 pwl(0 0 10u {vdd} 1030u {vdd} 1040u 0 1090u 0 1100u {vdd})
Vpix vpix 0 pwl(0 0 10u {vdd} 1030u {vdd} 1040u 0 1090u 0 1100u {vdd})
Iref vpix iref 1n

* the upper list, then the dim list from 1.06 ms, the upper list from 2.18 ms and the dim list from
* 3.3 ms, each change while the block is off or powered down
I0 vpix in0 pwl(0 9n 1060u 9n 1060.01u 0 2180u 0 2180.01u 9n 3300u 9n 3300.01u 0)
I1 vpix in1 pwl(0 9n 1060u 9n 1060.01u 0 2180u 0 2180.01u 9n 3300u 9n 3300.01u 0)
I2 vpix in2 pwl(0 10n 1060u 10n 1060.01u 0 2180u 0 2180.01u 10n 3300u 10n 3300.01u 0)
I3 vpix in3 pwl(0 9n 1060u 9n 1060.01u 0 2180u 0 2180.01u 9n 3300u 9n 3300.01u 0)
I4 vpix in4 pwl(0 9n 1060u 9n 1060.01u 0 2180u 0 2180.01u 9n 3300u 9n 3300.01u 0)
I5 vpix in5 pwl(0 9n 1060u 9n 1060.01u 0 2180u 0 2180.01u 9n 3300u 9n 3300.01u 0)
I6 vpix in6 pwl(0 9n 1060u 9n 1060.01u 1n 2180u 1n 2180.01u 9n 3300u 9n 3300.01u 1n)
I7 vpix in7 pwl(0 9n 1060u 9n 1060.01u 0 2180u 0 2180.01u 9n 3300u 9n 3300.01u 0)
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* pd_n follows the supply, and is low from 2.12 to 2.24 ms and from 3.24 to 3.36 ms; rst_n is low for
* the first 15 us after each supply ramp
Vpd pdin 0 pwl(0 0 10u {vdd} 1030u {vdd} 1040u 0 1090u 0 1100u {vdd}
+ 2120u {vdd} 2120.01u 0 2240u 0 2240.01u {vdd} 3240u {vdd} 3240.01u 0 3360u 0 3360.01u {vdd})
Rpd pdin pd_n 1k
Vrst rstin 0 pwl(0 0 15u 0 15.01u {vdd} 1030u {vdd} 1040u 0 1115u 0 1115.01u {vdd})
Rrst rstin rst_n 1k

* expected code after each wake-up, 9 for power-down with code and valid low, -1 while the supply is off
Vexpect expect 0 pwl(0 2 1030u 2 1030.01u -1 1090u -1 1090.01u 6 2120u 6 2120.01u 9 2240u 9 2240.01u 2
+ 3240u 2 3240.01u 9 3360u 9 3360.01u 6)

* 100 kHz strobe with 10 ns edges, rising at 3 us past each 10 us; the clock driver keeps running
Vclk clkin 0 pulse(0 {vdd} 3u 10n 10n 4.99u 10u)
Rclk clkin clk 1k

Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref clk rst_n pd_n code0 code1 code2 valid dhi dlo thr vdd 0 wta8
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cvalid valid 0 10f

* steps of up to 2 us: the winner loops' ringing is judged by the winner bench, and this bench's figures
* are strobe times 10 us apart
.control
save v(clk) v(expect) v(code0) v(code1) v(code2) v(valid) v(thr) v(xdut.xcore.xbias.join)
tran 20n 4380u 0 2u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(expect) v(code0) v(code1) v(code2) v(valid) v(thr) v(xdut.xcore.xbias.join)
.endc
.end

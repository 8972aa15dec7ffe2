wta8 wake-up after a supply ramp and after power-down, every input dark, the dim list and the upper list
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

* supply ramps up at 0, 1.1 and 2.2 ms, each after 90 us off; the pixel rail and the reference follow
Vdd vdd 0 pwl(0 0 10u {vdd} 1000u {vdd} 1010u 0 1100u 0 1110u {vdd} 2100u {vdd} 2110u 0 2200u 0 2210u {vdd})
Vpix vpix 0 pwl(0 0 10u {vdd} 1000u {vdd} 1010u 0 1100u 0 1110u {vdd} 2100u {vdd} 2110u 0 2200u 0 2210u {vdd})
Iref vpix iref 1n

* every input dark, then the dim list from 1.05 ms, the upper list from 2.15 ms, the dim list again from
* 3.3 ms and the upper list from 4.5 ms, each change while the block is off or powered down
I0 vpix in0 pwl(0 0 2150u 0 2150.01u 9n 3300u 9n 3300.01u 0 4500u 0 4500.01u 9n)
I1 vpix in1 pwl(0 0 2150u 0 2150.01u 9n 3300u 9n 3300.01u 0 4500u 0 4500.01u 9n)
I2 vpix in2 pwl(0 0 2150u 0 2150.01u 10n 3300u 10n 3300.01u 0 4500u 0 4500.01u 10n)
I3 vpix in3 pwl(0 0 2150u 0 2150.01u 9n 3300u 9n 3300.01u 0 4500u 0 4500.01u 9n)
I4 vpix in4 pwl(0 0 2150u 0 2150.01u 9n 3300u 9n 3300.01u 0 4500u 0 4500.01u 9n)
I5 vpix in5 pwl(0 0 2150u 0 2150.01u 9n 3300u 9n 3300.01u 0 4500u 0 4500.01u 9n)
I6 vpix in6 pwl(0 0 1050u 0 1050.01u 1n 2150u 1n 2150.01u 9n 3300u 9n 3300.01u 1n 4500u 1n 4500.01u 9n)
I7 vpix in7 pwl(0 0 2150u 0 2150.01u 9n 3300u 9n 3300.01u 0 4500u 0 4500.01u 9n)
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* pd_n follows the supply, and is low from 3.2 to 3.4 ms and from 4.4 to 4.6 ms; rst_n is low for the
* first 15 us after each supply ramp
Vpd pdin 0 pwl(0 0 10u {vdd} 1000u {vdd} 1010u 0 1100u 0 1110u {vdd} 2100u {vdd} 2110u 0 2200u 0 2210u {vdd}
+ 3200u {vdd} 3200.01u 0 3400u 0 3400.01u {vdd} 4400u {vdd} 4400.01u 0 4600u 0 4600.01u {vdd})
Rpd pdin pd_n 1k
Vrst rstin 0 pwl(0 0 15u 0 15.01u {vdd} 1000u {vdd} 1010u 0 1115u 0 1115.01u {vdd} 2100u {vdd} 2110u 0 2215u 0
+ 2215.01u {vdd})
Rrst rstin rst_n 1k

* expected code from each wake-up: 8 for valid low, 9 for power-down with code and valid low, -1 where the
* supply is off
Vexpect expect 0 pwl(0 8 1000u 8 1000.01u -1 1100u -1 1100.01u 6 2100u 6 2100.01u -1 2200u -1 2200.01u 2
+ 3200u 2 3200.01u 9 3400u 9 3400.01u 6 4400u 6 4400.01u 9 4600u 9 4600.01u 2)

* 100 kHz strobe with 10 ns edges, rising at 3 us past each 10 us; the clock driver keeps running
Vclk clkin 0 pulse(0 {vdd} 3u 10n 10n 4.99u 10u)
Rclk clkin clk 1k

Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref clk rst_n pd_n code0 code1 code2 valid dhi dlo thr vdd 0 wta8
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cvalid valid 0 10f

.control
save v(clk) v(expect) v(code0) v(code1) v(code2) v(valid) v(thr) v(xdut.xcore.xbias.join) v(vdd)
tran 20n 5600u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(expect) v(code0) v(code1) v(code2) v(valid) v(thr) v(xdut.xcore.xbias.join) v(vdd)
.endc
.end

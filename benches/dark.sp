wta8 dark input, a pin dark since power-up becomes the 1 nA winner
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

* supplies ramped from zero; pixel and reference currents come from their own rail
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpix vpix 0 pwl(0 0 10u {vdd})
Iref vpix iref 1n

* in0 lit and the rest dark, then in1 takes over from in0 at 300 us
I0 vpix in0 pwl(0 1n 300u 1n 300.01u 0)
I1 vpix in1 pwl(0 0 300u 0 300.01u 1n)
I2 vpix in2 0
I3 vpix in3 0
I4 vpix in4 0
I5 vpix in5 0
I6 vpix in6 0
I7 vpix in7 0
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* 100 kHz strobe once the supply is up, reset released at 15 us
Vclk clkin 0 pulse(0 {vdd} 23u 10n 10n 4.99u 10u)
Rclk clkin clk 1k
Vrst rstin 0 pwl(0 0 15u 0 15.01u {vdd})
Rrst rstin rst_n 1k

Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref clk rst_n code0 code1 code2 valid dhi dlo thr vdd 0 wta8
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cvalid valid 0 10f

* high while the outputs read a valid code 1
Bright right 0 V = (v(valid) > {vdd/2} && v(code0) > {vdd/2} && v(code1) < {vdd/2} && v(code2) < {vdd/2}) ? 1 : 0
Bleft left 0 V = (v(valid) > {vdd/2} && v(code0) < {vdd/2} && v(code1) < {vdd/2} && v(code2) < {vdd/2}) ? 1 : 0

.control
save v(thr) v(xdut.u0) v(xdut.u1) v(in0) v(in1) v(in7) v(right) v(left)
tran 20n 600u 0 0.5u

* code 0 before the step, from power-up
meas tran before_code find v(left) at=299u

* analog decision: u1 above thr and u0 below it for good
meas tran u1_over when v(xdut.u1)=v(thr) rise=last from=300u
meas tran u0_under when v(xdut.u0)=v(thr) fall=last from=300u
let dark_settle_us = (max(u1_over, u0_under) - 300u) * 1e6
let u1_margin_mv = (v(xdut.u1)[length(time) - 1] - v(thr)[length(time) - 1]) * 1000
let u0_margin_mv = (v(thr)[length(time) - 1] - v(xdut.u0)[length(time) - 1]) * 1000

* valid code 1 for good
meas tran code_valid when v(right)=0.5 rise=last from=300u
meas tran after_code find v(right) at=599u
let dark_code_us = (code_valid - 300u) * 1e6

* dark pins before the step, and the lit one
meas tran dark_pin_v find v(in1) at=299u
meas tran other_dark_pin_v find v(in7) at=299u
meas tran lit_pin_v find v(in0) at=299u

echo "before_code = $&before_code"
echo "after_code = $&after_code"
echo "dark_settle_us = $&dark_settle_us"
echo "dark_code_us = $&dark_code_us"
echo "u1_margin_mv = $&u1_margin_mv"
echo "u0_margin_mv = $&u0_margin_mv"
echo "dark_pin_v = $&dark_pin_v"
echo "other_dark_pin_v = $&other_dark_pin_v"
echo "lit_pin_v = $&lit_pin_v"
.endc
.end

wta8 power-up with every input dark, then power-down with the pixels lit and the clock running
.include $ROOT/circuits/wta8.spice

* steps of at most 0.5 us: a longer step that failed at the end of the boost left dlo on a false state of
* the poly resistor model
.option reltol=1e-4

* the block's own rail ramped from zero; pixel and reference currents come from their own
Vdd vdd 0 pwl(0 0 10u {vdd})
Vpix vpix 0 pwl(0 0 10u {vdd})
Iref vpix iref 1n

* every input dark through the power-up, then the upper list from 0.6 ms
I0 vpix in0 pwl(0 0 600u 0 600.01u 9n)
I1 vpix in1 pwl(0 0 600u 0 600.01u 9n)
I2 vpix in2 pwl(0 0 600u 0 600.01u 10n)
I3 vpix in3 pwl(0 0 600u 0 600.01u 9n)
I4 vpix in4 pwl(0 0 600u 0 600.01u 9n)
I5 vpix in5 pwl(0 0 600u 0 600.01u 9n)
I6 vpix in6 pwl(0 0 600u 0 600.01u 9n)
I7 vpix in7 pwl(0 0 600u 0 600.01u 9n)
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* pd_n follows the supply and falls at 0.6 ms; the clock runs from then on
Vpd pdin 0 pwl(0 0 10u {vdd} 600u {vdd} 600.01u 0)
Rpd pdin pd_n 1k
Vclk clkin 0 pulse(0 {vdd} 603u 10n 10n 4.99u 10u)
Rclk clkin clk 1k

* analog core and comparators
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

.control
save i(Vdd) v(u2) v(udark) v(thr) v(in2) v(xdut.xbias.join)
tran 20n 1200u 0 0.5u

* the dark power-up: the boost must end, and udark must hold valid low
meas tran boost_end when v(xdut.xbias.join)=0.8 rise=1
meas tran dark_level find v(udark) at=590u
meas tran thr_level find v(thr) at=590u
let dark_boost_us = boost_end * 1e6
let dark_start_mv = (dark_level - thr_level) * 1e3
echo "dark_boost_us = $&dark_boost_us"
echo "dark_start_mv = $&dark_start_mv"

* power-down from 0.6 ms
let total = -i(Vdd)
meas tran supply avg total from=1100u to=1200u
meas tran u_max max v(u2) from=1100u to=1200u
meas tran thr_max max v(thr) from=1100u to=1200u
meas tran pin_min min v(in2) from=1100u to=1200u
let powerdown_na = supply * 1e9
let powerdown_u_mv = u_max * 1e3
let powerdown_thr_mv = thr_max * 1e3
echo "powerdown_na = $&powerdown_na"
echo "powerdown_u_mv = $&powerdown_u_mv"
echo "powerdown_thr_mv = $&powerdown_thr_mv"
echo "powerdown_pin_v = $&pin_min"
.endc
.end

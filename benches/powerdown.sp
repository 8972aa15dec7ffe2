wta8 supply current in power-down, with the clock running and the pixels lit
.include $ROOT/circuits/wta8.spice

* the block's own rail; pixel and reference currents come from their own
Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Iref vpix iref 1n

* upper list
I0 vpix in0 9n
I1 vpix in1 9n
I2 vpix in2 10n
I3 vpix in3 9n
I4 vpix in4 9n
I5 vpix in5 9n
I6 vpix in6 9n
I7 vpix in7 9n
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* pd_n held low by its driver; the clock keeps running
Vpd pdin 0 0
Rpd pdin pd_n 1k
Vclk clkin 0 pulse(0 {vdd} 3u 10n 10n 4.99u 10u)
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
save i(Vdd) v(u2) v(thr) v(dhi) v(dlo) v(in2) v(xdut.vref) v(xdut.vbp) v(xdut.vc)
tran 20n 200u 0 0.5u
let total = -i(Vdd)
meas tran supply avg total from=100u to=200u
meas tran u_max max v(u2) from=100u to=200u
meas tran thr_max max v(thr) from=100u to=200u
meas tran pin_min min v(in2) from=100u to=200u
let powerdown_na = supply * 1e9
let powerdown_u_mv = u_max * 1e3
let powerdown_thr_mv = thr_max * 1e3
echo "powerdown_na = $&powerdown_na"
echo "powerdown_u_mv = $&powerdown_u_mv"
echo "powerdown_thr_mv = $&powerdown_thr_mv"
echo "powerdown_pin_v = $&pin_min"
.endc
.end

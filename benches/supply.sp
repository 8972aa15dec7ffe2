wta8 supply current with the clock running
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

* analog core and comparators; the logic is cosimulated elsewhere and draws nothing from this rail
Vclk clkin 0 pulse(0 {vdd} 3u 10n 10n 4.99u 10u)
Rclk clkin clk 1k
Rpd vdd pd_n 1k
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
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Cq4 q4 0 5f
Cq5 q5 0 5f
Cq6 q6 0 5f
Cq7 q7 0 5f

.control
save i(Vdd)
tran 20n 130u 0 0.5u
let total = -i(Vdd)
meas tran supply avg total from=30u to=130u
let supply_ua = supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end

wta8 supply current with the clock running
.include $ROOT/circuits/wta8.spice
.include $ROOT/circuits/logic.spice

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

Vclk clkin 0 pulse(0 {vdd} 3u 10n 10n 4.99u 10u)
Rclk clkin clk 1k
Rrst rstin rst_n 1k
Vrst rstin 0 {vdd}

Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref clk rst_n code0 code1 code2 valid dhi dlo thr vdd 0 wta8
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cvalid valid 0 10f

.control
save i(Vdd)
tran 20n 130u 0 0.5u
let total = -i(Vdd)
meas tran supply avg total from=30u to=130u
let supply_ua = supply * 1e6
echo "supply_ua = $&supply_ua"
.endc
.end

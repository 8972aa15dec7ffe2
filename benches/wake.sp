wta8 wake-up after a supply ramp and after power-down, upper and dim lists
.include $ROOT/circuits/wta8.spice

* steps of at most 0.5 us: a longer step that failed at the end of a boost left dlo on a false state of
* the poly resistor model
.option reltol=1e-4

* supply ramps up at 0 and again at 0.58 ms after 50 us off; the pixel rail and the reference follow
Vdd vdd 0 pwl(0 0 10u {vdd} 520u {vdd} 530u 0 580u 0 590u {vdd})
Vpix vpix 0 pwl(0 0 10u {vdd} 520u {vdd} 530u 0 580u 0 590u {vdd})
Iref vpix iref 1n

* the upper list, then the dim list from 0.55 ms, the upper list from 1.16 ms and the dim list from
* 1.8 ms, each change while the block is off or powered down
I0 vpix in0 pwl(0 9n 550u 9n 550.01u 0 1160u 0 1160.01u 9n 1800u 9n 1800.01u 0)
I1 vpix in1 pwl(0 9n 550u 9n 550.01u 0 1160u 0 1160.01u 9n 1800u 9n 1800.01u 0)
I2 vpix in2 pwl(0 10n 550u 10n 550.01u 0 1160u 0 1160.01u 10n 1800u 10n 1800.01u 0)
I3 vpix in3 pwl(0 9n 550u 9n 550.01u 0 1160u 0 1160.01u 9n 1800u 9n 1800.01u 0)
I4 vpix in4 pwl(0 9n 550u 9n 550.01u 0 1160u 0 1160.01u 9n 1800u 9n 1800.01u 0)
I5 vpix in5 pwl(0 9n 550u 9n 550.01u 0 1160u 0 1160.01u 9n 1800u 9n 1800.01u 0)
I6 vpix in6 pwl(0 9n 550u 9n 550.01u 1n 1160u 1n 1160.01u 9n 1800u 9n 1800.01u 1n)
I7 vpix in7 pwl(0 9n 550u 9n 550.01u 0 1160u 0 1160.01u 9n 1800u 9n 1800.01u 0)
Cp0 in0 0 200f
Cp1 in1 0 200f
Cp2 in2 0 200f
Cp3 in3 0 200f
Cp4 in4 0 200f
Cp5 in5 0 200f
Cp6 in6 0 200f
Cp7 in7 0 200f

* pd_n follows the supply, and is low from 1.1 to 1.22 ms and from 1.74 to 1.86 ms
Vpd pdin 0 pwl(0 0 10u {vdd} 520u {vdd} 530u 0 580u 0 590u {vdd}
+ 1100u {vdd} 1100.01u 0 1220u 0 1220.01u {vdd} 1740u {vdd} 1740.01u 0 1860u 0 1860.01u {vdd})
Rpd pdin pd_n 1k

* expected code after each wake-up, 9 for power-down, -1 while the supply is off. Each wake-up is watched
* for 0.52 ms, so one that takes longer than that gives no figure and fails its 1 ms row
Vexpect expect 0 pwl(0 2 520u 2 520.01u -1 580u -1 580.01u 6 1100u 6 1100.01u 9 1220u 9 1220.01u 2
+ 1740u 2 1740.01u 9 1860u 9 1860.01u 6)

* strobe times of a 100 kHz clock rising at 3 us past each 10 us, on a node that drives nothing. The
* measurement takes each decision from u and thr just before a rising edge, as the comparators and the
* logic would, and the comparators stay in reset as the load. With the clocked comparators and the
* cosimulated logic, the run took about 18 minutes at tt and stopped on a time reversal in the Icarus
* shim at the pd_n edges
Vstrobe clk 0 pulse(0 {vdd} 3u 10n 10n 4.99u 10u)
Rstrobe clk 0 1meg
Vhold hold 0 0
Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref pd_n u0 u1 u2 u3 u4 u5 u6 u7 udark dhi dlo thr vdd 0 wta8_core
Xcmp0 u0 thr hold pd_n q0 vdd 0 strongarm
Xcmp1 u1 thr hold pd_n q1 vdd 0 strongarm
Xcmp2 u2 thr hold pd_n q2 vdd 0 strongarm
Xcmp3 u3 thr hold pd_n q3 vdd 0 strongarm
Xcmp4 u4 thr hold pd_n q4 vdd 0 strongarm
Xcmp5 u5 thr hold pd_n q5 vdd 0 strongarm
Xcmp6 u6 thr hold pd_n q6 vdd 0 strongarm
Xcmp7 u7 thr hold pd_n q7 vdd 0 strongarm
Xcmpdark udark thr hold pd_n qdark vdd 0 strongarm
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
save v(clk) v(expect) v(thr) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(udark) v(xdut.xbias.join)
tran 20n 2380u 0 0.5u
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(clk) v(expect) v(thr) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(udark)
+ v(xdut.xbias.join)
.endc
.end

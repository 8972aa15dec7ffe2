wta8 offset, trip point of in1 against in0 under mismatch
.include $ROOT/circuits/wta8.spice

* the first direct solve can overflow inside the poly resistor model and void the run, so the
* operating point is found by source stepping alone, from a guess along the divider at the tt levels
.option noopiter gminsteps=0
.nodeset v(dhi)=0.966 v(dlo)=0.204 v(thr)=0.585
.nodeset v(xdut.xdiv.upper1)=0.918 v(xdut.xdiv.upper2)=0.871 v(xdut.xdiv.upper3)=0.823
.nodeset v(xdut.xdiv.upper4)=0.776 v(xdut.xdiv.upper5)=0.728 v(xdut.xdiv.upper6)=0.680
.nodeset v(xdut.xdiv.upper7)=0.633 v(xdut.xdiv.lower1)=0.538 v(xdut.xdiv.lower2)=0.490
.nodeset v(xdut.xdiv.lower3)=0.442 v(xdut.xdiv.lower4)=0.395 v(xdut.xdiv.lower5)=0.347
.nodeset v(xdut.xdiv.lower6)=0.300 v(xdut.xdiv.lower7)=0.252

Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Iref vpix iref 1n

* in0 at 10 nA, in1 swept across it, the rest at 9 nA
I0 vpix in0 10n
I1 vpix in1 10n
I2 vpix in2 9n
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

* analog core alone: the comparators and logic draw no dc current and set no level
Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref u0 u1 u2 u3 u4 u5 u6 u7 dhi dlo thr vdd 0 wta8_core

.control
save v(u0) v(u1) v(dhi) v(dlo) v(thr)

* coarse sweep over +-6 sigma, then 10 pA steps across the crossing it finds
dc I1 8.5n 11.5n 0.2n
let lead = v(u1) - v(u0)
meas dc coarse when lead=0 cross=1
meas dc upper find v(dhi) at=10n
meas dc lower find v(dlo) at=10n
meas dc middle find v(thr) at=10n
let low = coarse - 0.2n
let high = coarse + 0.2n
set upper = "$&upper"
set lower = "$&lower"
set middle = "$&middle"
dc I1 $&low $&high 10p
let lead = v(u1) - v(u0)
meas dc trip when lead=0 cross=1

* a false operating point puts thr outside the two levels
if $middle > $upper or $middle < $lower
  echo "offset: thr $middle V lies outside dlo $lower V and dhi $upper V"
  quit 1
end
let offset_pct = (trip - 10n) / 10n * 100
let gap_mv = ($upper - $lower) * 1000
echo "offset_pct = $&offset_pct"
echo "level_gap_mv = $&gap_mv"
.endc
.end

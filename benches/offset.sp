wta8 offset, trip point of in1 against in0 under mismatch
.include $ROOT/circuits/wta8.spice
* a start away from the settled bias is caught below by the drift of thr before the ramp
.include $ROOT/benches/core_start.inc

Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Iref vpix iref 1n

* in0 at 10 nA and the rest at 9 nA; in1 held at 9 nA for 200 us, raised to 11 nA over 2 ms and lowered
* again over 2 ms, 1 pA/us, so the lag of the crossing on the way up cancels the one on the way down. The
* range covers the lag of about 0.32 nA and more than five sigma of the offset
I0 vpix in0 10n
I1 vpix in1 PWL(0 9n 200u 9n 2.2m 11n 4.2m 9n)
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

* analog core alone, with the clock stopped: an idle comparator draws no gate current and sets no level,
* so the trip is static; comparator kickback is a strobe-time effect, measured by the comparator and lists
* benches and not included here
Rpd vdd pd_n 1k
Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref pd_n u0 u1 u2 u3 u4 u5 u6 u7 udark dhi dlo thr vdd 0 wta8_core

.control
save v(u0) v(u1) v(dhi) v(dlo) v(thr)

* a transient follows the operating point from one input to the next; a dc sweep restarted Newton at
* every point, and a restart could end on a false state of the poly resistor model
* trapezoidal steps of at most 0.25 us, a tenth of the winner loop's period, so that a ringing loop
* would show as a second crossing
tran 0.1u 4.2m 0 0.25u
meas tran early find v(thr) at=50u
meas tran late find v(thr) at=200u
if abs(late - early) > 1m
  echo "offset: thr drifts before the ramp, the operating point was not settled"
  quit 1
end
let ahead = v(u1) - v(u0)
let tup = -1
let tdown = -1
meas tran tup when ahead=0 rise=1
meas tran tdown when ahead=0 fall=1
if tup < 0 or tdown < 0
  echo "offset: in1 does not cross in0 both ways between 8.5 and 11.5 nA"
  quit 1
end
let tup_again = -1
let tdown_again = -1
meas tran tup_again when ahead=0 rise=2
meas tran tdown_again when ahead=0 fall=2
if tup_again > 0 or tdown_again > 0
  echo "offset: u1 and u0 cross more than once each way"
  quit 1
end
meas tran upper find v(dhi) when ahead=0 rise=1
meas tran lower find v(dlo) when ahead=0 rise=1
meas tran middle find v(thr) when ahead=0 rise=1
set upper = "$&upper"
set lower = "$&lower"
set middle = "$&middle"

* a false operating point puts thr outside the two levels
if $middle > $upper or $middle < $lower
  echo "offset: thr $middle V lies outside dlo $lower V and dhi $upper V"
  quit 1
end
let rising = 9n + (tup - 200u) * 1n/1m
let falling = 11n - (tdown - 2.2m) * 1n/1m
let trip = (rising + falling) / 2
let offset_pct = (trip - 10n) / 10n * 100
let lag_pa = (rising - falling) / 2 * 1e12
let gap_mv = ($upper - $lower) * 1000
echo "offset_pct = $&offset_pct"
echo "lag_pa = $&lag_pa"
echo "level_gap_mv = $&gap_mv"
.endc
.end

wta8 near loser, one loser of the upper list raised towards the 10 nA winner
.include $ROOT/circuits/wta8.spice
.include $ROOT/benches/core_start.inc

Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
Iref vpix iref 1n

* upper list, winner in2; in3 is the loser that the sweeps raise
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

* analog core with the comparators as its load, their clock held low
Rclk clkin clk 1k
Vclk clkin 0 0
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

.control
* every operating point is found afresh, since continuation from the last point
* fails to converge here even for 1 pA steps; the bracket is kept in shell variables because each op
* starts a new plot

* every point goes into near_loser.dat for the datasheet's plot
echo "current_na margin_mv" > near_loser.dat

* fixed points, then the tie at 10 nA, where the margin must be negative
set above = 0
set below = 0
foreach current 9.0 9.5 9.8 9.9 10.0
  let amps = $current*1e-9
  alter @i3[dc] = amps
  op
  if v(thr) > v(dhi) or v(thr) < v(dlo) or v(dhi) > v(vdd)
    echo "Error: false operating point, thr outside dlo and dhi"
    quit 1
  end
  let margin_mv = 1000*(v(thr) - v(u3))
  let picoamps = 1000*$current
  set tag = "$&picoamps"
  echo "near_loser_margin_{$tag}pa_mv = $&margin_mv"
  echo "$current $&margin_mv" >> near_loser.dat
  if margin_mv >= 100
    if $below > 0
      echo "Error: the loser margin rises again above 100 mV at $current nA"
      quit 1
    end
    set above = $current
    set margin_above = "$&margin_mv"
  else
    if $below = 0
      set below = $current
      set margin_below = "$&margin_mv"
    end
  end
end
if $above = 0
  echo "Error: the loser margin is below 100 mV already at 9 nA"
  quit 1
end
if $below = 0
  echo "Error: the loser margin never falls to 100 mV"
  quit 1
end

* halve the bracket seven times, to at most 4 pA from the 0.5 nA of the widest step
repeat 7
  let middle = ($above + $below)/2
  let amps = middle*1e-9
  set middle = "$&middle"
  alter @i3[dc] = amps
  op
  if v(thr) > v(dhi) or v(thr) < v(dlo) or v(dhi) > v(vdd)
    echo "Error: false operating point, thr outside dlo and dhi"
    quit 1
  end
  let margin_mv = 1000*(v(thr) - v(u3))
  echo "$middle $&margin_mv" >> near_loser.dat
  if margin_mv >= 100
    set above = $middle
    set margin_above = "$&margin_mv"
  else
    set below = $middle
    set margin_below = "$&margin_mv"
  end
end

* linear within the last bracket
let share = ($margin_above - 100)/($margin_above - $margin_below)
let point_na = $above + share*($below - $above)
let width_pa = 1000*($below - $above)
let winner_mv = 1000*(v(u2) - v(thr))
echo "near_loser_na = $&point_na"
echo "near_loser_bracket_pa = $&width_pa"
echo "near_loser_winner_margin_mv = $&winner_mv"
* winner's t drain, which must stay some 4 U_T above ground to keep t saturated
let drain_mv = 1000*v(xdut.xarr.x2)
echo "near_loser_winner_drain_mv = $&drain_mv"
.endc
.end

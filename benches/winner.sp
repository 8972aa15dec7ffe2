wta8 winner loops, damping of each array and the ripple after a reference bump
.include $ROOT/circuits/wta8.spice
.include $ROOT/benches/core_start.inc
.option noopiter gminsteps=0

Vdd vdd 0 {vdd}
Vpix vpix 0 {vdd}
* reference raised 5% for 2 us at 20 us, for the bump transient
Iref vpix iref pwl(0 1n 20u 1n 20.01u 1.05n 22u 1.05n 22.01u 1n)

* upper list, winner in2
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

* comparators with their clock held low, and the u wires, as inside wta8
Rclk clkin clk 1k
Vclk clkin 0 0
Xdut in0 in1 in2 in3 in4 in5 in6 in7 iref u0 u1 u2 u3 u4 u5 u6 u7 dhi dlo thr vdd 0 wta8_core
Xcmp0 u0 thr clk q0 vdd 0 strongarm
Xcmp1 u1 thr clk q1 vdd 0 strongarm
Xcmp2 u2 thr clk q2 vdd 0 strongarm
Xcmp3 u3 thr clk q3 vdd 0 strongarm
Xcmp4 u4 thr clk q4 vdd 0 strongarm
Xcmp5 u5 thr clk q5 vdd 0 strongarm
Xcmp6 u6 thr clk q6 vdd 0 strongarm
Xcmp7 u7 thr clk q7 vdd 0 strongarm
Cu0 u0 0 20f
Cu1 u1 0 20f
Cu2 u2 0 20f
Cu3 u3 0 20f
Cu4 u4 0 20f
Cu5 u5 0 20f
Cu6 u6 0 20f
Cu7 u7 0 20f

* probes, one array at a time in the ac runs
* the bump reaches the tails only through the reference gate line, about 50 pF, which moves vc by a few
* microvolts, so the probes also draw 5% of each tail for the same 2 us to disturb every winner loop
Iprobe_main 0 xdut.vc dc 0 ac 0 pwl(0 0 20u 0 20.01u 15n 22u 15n 22.01u 0)
Iprobe_a 0 xdut.vca dc 0 ac 0 pwl(0 0 20u 0 20.01u 15n 22u 15n 22.01u 0)
Iprobe_b 0 xdut.vcb dc 0 ac 0 pwl(0 0 20u 0 20.01u 15n 22u 15n 22.01u 0)

.control
op
if length(v(dhi)) > 0
else
  echo "Error: no operating point"
  quit 1
end
print v(u2) v(xdut.ua0) v(xdut.ub0) v(xdut.vc) v(xdut.vca) v(xdut.vcb) v(thr)

* a false state of the poly resistor model puts thr outside the two levels
if v(thr) > v(dhi) or v(thr) < v(dlo) or v(dhi) > v(vdd)
  echo "Error: false operating point, thr outside dlo and dhi"
  quit 1
end

* the loop closes inside wta_array, so no port breaks it: the winner's u against a current into the
* common node is a second-order low pass, and its gain where the phase has turned by 90 degrees is
* the dc gain over twice the damping ratio; the phase margin is that of the equivalent loop

* main array, winner u2
alter @iprobe_main[acmag] = 1
ac dec 50 1k 10meg
let h = v(u2)
let mag = abs(h)
let turn = 180/pi*(cph(h) - cph(h)[0])
meas ac f0 when turn=-90
meas ac at_f0 find mag when turn=-90
if length(at_f0) > 0
else
  echo "Error: the main array's response never turns by 90 degrees"
  quit 1
end
let zeta = mag[0]/(2*at_f0)
let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let f0_khz = f0/1e3
echo "winner_loop_margin_main_deg = $&pm"
echo "winner_loop_damping_main = $&zeta"
echo "winner_loop_f0_main_khz = $&f0_khz"
set pm_main = "$&pm"
alter @iprobe_main[acmag] = 0

* replica a, winner ua0
alter @iprobe_a[acmag] = 1
ac dec 50 1k 10meg
let h = v(xdut.ua0)
let mag = abs(h)
let turn = 180/pi*(cph(h) - cph(h)[0])
meas ac f0 when turn=-90
meas ac at_f0 find mag when turn=-90
if length(at_f0) > 0
else
  echo "Error: the a array's response never turns by 90 degrees"
  quit 1
end
let zeta = mag[0]/(2*at_f0)
let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let f0_khz = f0/1e3
echo "winner_loop_margin_a_deg = $&pm"
echo "winner_loop_damping_a = $&zeta"
echo "winner_loop_f0_a_khz = $&f0_khz"
set pm_a = "$&pm"
alter @iprobe_a[acmag] = 0

* replica b, winner ub0
alter @iprobe_b[acmag] = 1
ac dec 50 1k 10meg
let h = v(xdut.ub0)
let mag = abs(h)
let turn = 180/pi*(cph(h) - cph(h)[0])
meas ac f0 when turn=-90
meas ac at_f0 find mag when turn=-90
if length(at_f0) > 0
else
  echo "Error: the b array's response never turns by 90 degrees"
  quit 1
end
let zeta = mag[0]/(2*at_f0)
let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let f0_khz = f0/1e3
echo "winner_loop_margin_b_deg = $&pm"
echo "winner_loop_damping_b = $&zeta"
echo "winner_loop_f0_b_khz = $&f0_khz"
set pm_b = "$&pm"
alter @iprobe_b[acmag] = 0

let worst = $pm_main
if $pm_a < worst
  let worst = $pm_a
end
if $pm_b < worst
  let worst = $pm_b
end
echo "winner_loop_margin_deg = $&worst"

* bump with trapezoidal steps of at most 0.1 us, then the ripple 300 to 400 us after it
tran 0.05u 422u 0 0.1u
let ripple = 0
foreach node u0 u1 u2 u3 u4 u5 u6 u7 xdut.ua0 xdut.ua1 xdut.ua2 xdut.ua3 xdut.ua4 xdut.ua5 xdut.ua6 xdut.ua7 xdut.ub0 xdut.ub1 xdut.ub2 xdut.ub3 xdut.ub4 xdut.ub5 xdut.ub6 xdut.ub7 dhi dlo thr
  meas tran swing pp v($node) from=322u to=422u
  if swing > ripple
    let ripple = swing
  end
end
meas tran kick_vc pp v(xdut.vc) from=19u to=40u
if kick_vc < 1e-3
  echo "Error: the bump does not show on vc"
  quit 1
end
let kick_vc_mv = 1000*kick_vc
echo "bump_vc_mv = $&kick_vc_mv"
meas tran kick_vca pp v(xdut.vca) from=19u to=40u
if kick_vca < 1e-3
  echo "Error: the bump does not show on vca"
  quit 1
end
let kick_vca_mv = 1000*kick_vca
echo "bump_vca_mv = $&kick_vca_mv"
meas tran kick_vcb pp v(xdut.vcb) from=19u to=40u
if kick_vcb < 1e-3
  echo "Error: the bump does not show on vcb"
  quit 1
end
let kick_vcb_mv = 1000*kick_vcb
echo "bump_vcb_mv = $&kick_vcb_mv"
let ripple_mv = 1000*ripple
echo "level_ripple_mv = $&ripple_mv"
.endc
.end

wta8 winner loops, damping of each array by ac and by a step, and the ripple after a reference bump
.include $ROOT/circuits/wta8.spice
.include $ROOT/benches/core_start.inc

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

* probes, one array at a time in the ac runs, and the common-node steps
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
echo "case margin_deg" > winner_ac.txt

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
echo "main $&pm" >> winner_ac.txt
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
echo "a $&pm" >> winner_ac.txt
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
echo "b $&pm" >> winner_ac.txt
alter @iprobe_b[acmag] = 0

* a step of 5 nA into each common node in turn, 30 us apart, with the bump held off; the post script
* reads the wrong-way move, the overshoot and the decay from the table
alter @iref[pwl] = [ 0 1n 1 1n ]
alter @iprobe_main[pwl] = [ 0 0 10u 0 10.01u 5n ]
alter @iprobe_a[pwl] = [ 0 0 40u 0 40.01u 5n ]
alter @iprobe_b[pwl] = [ 0 0 70u 0 70.01u 5n ]
save all @iprobe_main[current] @iprobe_a[current] @iprobe_b[current]
tran 0.05u 100u 0 0.05u
set wr_singlescale
set wr_vecnames
wrdata winner_step.dat @iprobe_main[current] @iprobe_a[current] @iprobe_b[current] v(u2) v(xdut.ua0) v(xdut.ub0)
meas tran rest_main find v(u2) at=9.9u
meas tran moved_main find v(u2) at=39.9u
meas tran rest_a find v(xdut.ua0) at=39.9u
meas tran moved_a find v(xdut.ua0) at=69.9u
meas tran rest_b find v(xdut.ub0) at=69.9u
meas tran moved_b find v(xdut.ub0) at=99.9u
let move_main = abs(moved_main - rest_main)
let move_a = abs(moved_a - rest_a)
let move_b = abs(moved_b - rest_b)
if move_main < 1e-5 or move_a < 1e-5 or move_b < 1e-5
  echo "Error: a common-node step does not move its winner"
  quit 1
end
set move_main = "$&move_main"
set move_a = "$&move_a"
set move_b = "$&move_b"

* bump with trapezoidal steps of at most 0.1 us, then the ripple 300 to 400 us after it
alter @iref[pwl] = [ 0 1n 20u 1n 20.01u 1.05n 22u 1.05n 22.01u 1n ]
alter @iprobe_main[pwl] = [ 0 0 20u 0 20.01u 15n 22u 15n 22.01u 0 ]
alter @iprobe_a[pwl] = [ 0 0 20u 0 20.01u 15n 22u 15n 22.01u 0 ]
alter @iprobe_b[pwl] = [ 0 0 20u 0 20.01u 15n 22u 15n 22.01u 0 ]
tran 0.05u 422u 0 0.1u
let ripple = 0
foreach node u0 u1 u2 u3 u4 u5 u6 u7 xdut.ua0 xdut.ua1 xdut.ua2 xdut.ua3 xdut.ua4 xdut.ua5 xdut.ua6 xdut.ua7 xdut.ub0 xdut.ub1 xdut.ub2 xdut.ub3 xdut.ub4 xdut.ub5 xdut.ub6 xdut.ub7 dhi dlo thr
  meas tran swing pp v($node) from=322u to=422u
  if swing > ripple
    let ripple = swing
  end
end
meas tran kick_vc pp v(xdut.vc) from=19u to=40u
meas tran kick_vca pp v(xdut.vca) from=19u to=40u
meas tran kick_vcb pp v(xdut.vcb) from=19u to=40u
let kick_vc_mv = 1000*kick_vc
let kick_vca_mv = 1000*kick_vca
let kick_vcb_mv = 1000*kick_vcb
echo "bump_vc_mv = $&kick_vc_mv"
echo "bump_vca_mv = $&kick_vca_mv"
echo "bump_vcb_mv = $&kick_vcb_mv"

* the diodes hold each common node within a few mV, so the bump is judged on each winner's u: its
* swing must reach a third of the static move that 15 nA gives by the step runs
meas tran kick_main pp v(u2) from=19u to=40u
meas tran kick_a pp v(xdut.ua0) from=19u to=40u
meas tran kick_b pp v(xdut.ub0) from=19u to=40u
let bump_main = kick_main/(3*$move_main)
let bump_a = kick_a/(3*$move_a)
let bump_b = kick_b/(3*$move_b)
echo "bump_main_share = $&bump_main"
echo "bump_a_share = $&bump_a"
echo "bump_b_share = $&bump_b"
if bump_main < 0.33 or bump_a < 0.33 or bump_b < 0.33
  echo "Error: the bump does not disturb every winner loop"
  quit 1
end
let ripple_mv = 1000*ripple
echo "level_ripple_mv = $&ripple_mv"

* dim winner, 1 nA on in6 and the rest dark, ac and a 1 nA step into the main common node
alter @iref[pwl] = [ 0 1n 1 1n ]
alter @iprobe_b[pwl] = [ 0 0 1 0 ]
alter @iprobe_a[pwl] = [ 0 0 1 0 ]
alter @iprobe_main[pwl] = [ 0 0 1 0 ]
alter @i0[dc] = 0
alter @i1[dc] = 0
alter @i2[dc] = 0
alter @i3[dc] = 0
alter @i4[dc] = 0
alter @i5[dc] = 0
alter @i6[dc] = 1n
alter @i7[dc] = 0
op
if v(thr) > v(dhi) or v(thr) < v(dlo) or v(dhi) > v(vdd)
  echo "Error: false operating point with the dim winner"
  quit 1
end
foreach node u0 u1 u2 u3 u4 u5 u7
  if v($node) > v(u6) - 0.1
    echo "Error: u6 does not win with the dim list"
    quit 1
  end
end
print v(u6) v(u2) v(xdut.vc) v(thr)

alter @iprobe_main[acmag] = 1
ac dec 50 1k 10meg
let h = v(u6)
let mag = abs(h)
let turn = 180/pi*(cph(h) - cph(h)[0])
meas ac f0 when turn=-90
meas ac at_f0 find mag when turn=-90
if length(at_f0) > 0
else
  echo "Error: the dim winner's response never turns by 90 degrees"
  quit 1
end
let zeta = mag[0]/(2*at_f0)
let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let f0_khz = f0/1e3
echo "winner_loop_margin_dim_deg = $&pm"
echo "winner_loop_damping_dim = $&zeta"
echo "winner_loop_f0_dim_khz = $&f0_khz"
echo "dim $&pm" >> winner_ac.txt
alter @iprobe_main[acmag] = 0

alter @iprobe_main[pwl] = [ 0 0 10u 0 10.01u 1n ]
tran 0.05u 40u 0 0.05u
wrdata winner_dim.dat @iprobe_main[current] v(u6)
.endc
.end

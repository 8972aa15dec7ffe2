main array alone at 8 and 32 cells, winner-loop damping and the open loop of 8 cells
.include $ROOT/benches/arrays_alone.spice

Vdd vdd 0 {vdd}

* each array has its own bias copies, so the three share nothing but the supply
X8 u8 vc8 vdd 0 alone8
X32 u32 vc32 vdd 0 alone32
Xopen uo star vco vdd 0 alone8_open

* current probes into the common nodes
Iprobe8 0 vc8 dc 0 ac 0
Iprobe32 0 vc32 dc 0 ac 0

* loop probe between the winner's u and its t* gates, voltage and current injection
Vprobe star uo dc 0 ac 0
Iprobe 0 uo dc 0 ac 0

.control
op
if length(v(u8)) > 0
else
  echo "Error: no operating point"
  quit 1
end
print v(u8) v(vc8) v(u32) v(vc32) v(uo) v(vco) v(x8.vcn) v(x8.x2)
foreach node x8.u1 x32.u1 x32.u31 xopen.u1
  if v($node) > v(u8) - 0.3
    echo "Error: loser $node is within 0.3 V of the winner"
    quit 1
  end
end
if abs(v(uo) - v(u8)) > 1e-3 or abs(v(vco) - v(vc8)) > 1e-3
  echo "Error: the open copy is not at the operating point of the closed one"
  quit 1
end

* closed loops: damping from the winner's u against a current into the common node, read as in the
* winner bench
alter @iprobe8[acmag] = 1
ac dec 50 1k 10meg
let h = v(u8)
let mag = abs(h)
let turn = 180/pi*(cph(h) - cph(h)[0])
meas ac f0 when turn=-90
meas ac at_f0 find mag when turn=-90
if length(at_f0) > 0
else
  echo "Error: the 8-cell response never turns by 90 degrees"
  quit 1
end
let zeta = mag[0]/(2*at_f0)
let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let f0_khz = f0/1e3
echo "margin_8_deg = $&pm"
echo "damping_8 = $&zeta"
echo "f0_8_khz = $&f0_khz"
alter @iprobe8[acmag] = 0

alter @iprobe32[acmag] = 1
ac dec 50 1k 10meg
let h = v(u32)
let mag = abs(h)
let turn = 180/pi*(cph(h) - cph(h)[0])
meas ac f0 when turn=-90
meas ac at_f0 find mag when turn=-90
if length(at_f0) > 0
else
  echo "Error: the 32-cell response never turns by 90 degrees"
  quit 1
end
let zeta = mag[0]/(2*at_f0)
let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let f0_khz = f0/1e3
echo "margin_32_deg = $&pm"
echo "damping_32 = $&zeta"
echo "f0_32_khz = $&f0_khz"
alter @iprobe32[acmag] = 0

* open loop of 8 cells, voltage then current injection, combined as in the stability bench
alter @vprobe[acmag] = 1
ac dec 50 10 100meg
let tv = -v(uo)/v(star)
set plot_v = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 10 100meg
let load = -i(vprobe)
let ti = (1 - load)/load
let t = ({$plot_v}.tv*ti - 1)/({$plot_v}.tv + ti + 2)
let gain = db(t)
let phase = 180/pi*cph(t)
meas ac crossover when gain=0 fall=1
meas ac phase_at find phase at=crossover
if length(phase_at) > 0
else
  echo "Error: the open loop has no unity-gain crossing"
  quit 1
end
let gain_dc = gain[0]
let pm_open = 180 + phase_at
let crossover_khz = crossover/1e3
echo "open_margin_8_deg = $&pm_open"
echo "open_crossover_8_khz = $&crossover_khz"
echo "open_gain_8_db = $&gain_dc"
.endc
.end

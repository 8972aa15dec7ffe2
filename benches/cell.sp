wta_array cell terms of the main array's winner loop
* core a rests on the upper list from ideal inputs and tails; core b holds every u node and the main
* common node at a's levels, so that its ac runs give the winner cell's terms with the loop open
.param iwin = 10n ilose = 9n iunit = 25n

Vdd vdd 0 {vdd}

* core a, upper list on all three arrays
Ia0 vdd au0 {ilose}
Ia1 vdd au1 {ilose}
Ia2 vdd au2 {iwin}
Ia3 vdd au3 {ilose}
Ia4 vdd au4 {ilose}
Ia5 vdd au5 {ilose}
Ia6 vdd au6 {ilose}
Ia7 vdd au7 {ilose}
Iad vdd audark 0.6n
Ira0 vdd ara0 {iwin}
Ira1 vdd ara1 {ilose}
Ira2 vdd ara2 {ilose}
Ira3 vdd ara3 {ilose}
Ira4 vdd ara4 {ilose}
Ira5 vdd ara5 {ilose}
Ira6 vdd ara6 {ilose}
Ira7 vdd ara7 {ilose}
Irb0 vdd arb0 {iwin}
Irb1 vdd arb1 {ilose}
Irb2 vdd arb2 {ilose}
Irb3 vdd arb3 {ilose}
Irb4 vdd arb4 {ilose}
Irb5 vdd arb5 {ilose}
Irb6 vdd arb6 {ilose}
Irb7 vdd arb7 {ilose}
Ita avc 0 {iunit}
Itra avca 0 {iunit}
Itrb avcb 0 {iunit}
Xa au0 au1 au2 au3 au4 au5 au6 au7 audark avc ara0 ara1 ara2 ara3 ara4 ara5 ara6 ara7 avca
+ arb0 arb1 arb2 arb3 arb4 arb5 arb6 arb7 avcb vcn vdda 0 wta_array
* core a's own supply carries only the t* currents, so that it gives the current of a winner's t* unit
Vdda vdda 0 {vdd}

* cascode gate, bias's copies of the cascode (XJ1) and t (XJ0) under a quarter unit, as XP4 gives
Icn vdd vcn {iunit/4}
XJ1 vcn vcn vxn 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XJ0 vxn vxn 0 0 sky130_fd_pr__nfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

* core b, main array held; the replicas rest as in core a
Vb0 bu0 0 0
Vb1 bu1 0 0
Vb2 bu2 0 dc 0 ac 0
Vb3 bu3 0 0
Vb4 bu4 0 0
Vb5 bu5 0 0
Vb6 bu6 0 0
Vb7 bu7 0 0
Vbd budark 0 0
Vbc bvc 0 dc 0 ac 0
Irc0 vdd bra0 {iwin}
Irc1 vdd bra1 {ilose}
Irc2 vdd bra2 {ilose}
Irc3 vdd bra3 {ilose}
Irc4 vdd bra4 {ilose}
Irc5 vdd bra5 {ilose}
Irc6 vdd bra6 {ilose}
Irc7 vdd bra7 {ilose}
Ird0 vdd brb0 {iwin}
Ird1 vdd brb1 {ilose}
Ird2 vdd brb2 {ilose}
Ird3 vdd brb3 {ilose}
Ird4 vdd brb4 {ilose}
Ird5 vdd brb5 {ilose}
Ird6 vdd brb6 {ilose}
Ird7 vdd brb7 {ilose}
Itrc bvca 0 {iunit}
Itrd bvcb 0 {iunit}
Xb bu0 bu1 bu2 bu3 bu4 bu5 bu6 bu7 budark bvc bra0 bra1 bra2 bra3 bra4 bra5 bra6 bra7 bvca
+ brb0 brb1 brb2 brb3 brb4 brb5 brb6 brb7 bvcb vcn vdd 0 wta_array

.control
op
if v(au2) < v(au1) + 0.5
  echo "Error: core a has no winner at u2"
  quit 1
end
foreach k 0 1 2 3 4 5 6 7
  let level = v(au$k)
  alter @vb$k[dc] = level
end
let level = v(audark)
alter @vbd[dc] = level
let level = v(avc)
alter @vbc[dc] = level
op
let held = abs(v(bvc) - v(avc)) + abs(v(bu2) - v(au2))
if held > 1u
  echo "Error: core b is not held at core a's levels"
  quit 1
end
let winner_v = v(bu2)
let common_v = v(bvc)
echo "winner_u_v = $&winner_v"
echo "common_v = $&common_v"
* the three winners' t* carry every t* current; four units each
let star_unit_na = -1e9*i(vdda)/12
echo "star_unit_na = $&star_unit_na"

* common node driven: t's transconductance and feed-forward into u, and the node's own terms
alter @vbc[acmag] = 1
ac lin 1 100k 100k
let w = 2*pi*100e3
let gmt_us = -1e6*real(i(vb2))
let x_ff = 1e15*imag(i(vb2))/w
let gc_us = -1e6*real(i(vbc))
let cc_pf = -1e12*imag(i(vbc))/w
set gmt = "$&gmt_us"
set x = "$&x_ff"
set gc = "$&gc_us"
set cc = "$&cc_pf"
alter @vbc[acmag] = 0

* winner's u driven: t*'s transconductance, and the cell's capacitance with the 20 fF u wire of the top level
alter @vb2[acmag] = 1
ac lin 1 100k 100k
let w = 2*pi*100e3
let gm_us = 1e6*real(i(vbc))
let cu_ff = -1e15*imag(i(vb2))/w + 20

let gmt_us = $gmt
let x_ff = $x
let gc_us = $gc
let cc_pf = $cc

* open-loop phase margin of l(s) = gm (gmt - s x) / (s cu (s cc + gc)) at its crossover
let wc = 1e5
let step = 0
while step < 200
  let mag = gm_us*sqrt(gmt_us^2 + (wc*x_ff*1e-9)^2)/(wc*cu_ff*1e-9*sqrt(gc_us^2 + (wc*cc_pf*1e-6)^2))
  if mag < 1
    break
  end
  let wc = wc*1.02
  let step = step + 1
end
let pm_deg = 90 - 180/pi*atan(wc*cc_pf*1e-6/gc_us) - 180/pi*atan(wc*x_ff*1e-9/gmt_us)
let fc_khz = wc/(2*pi*1e3)
echo "gmt_us = $&gmt_us"
echo "x_ff = $&x_ff"
echo "gm_us = $&gm_us"
echo "gc_us = $&gc_us"
echo "cc_pf = $&cc_pf"
echo "cu_ff = $&cu_ff"
echo "crossover_khz = $&fc_khz"
echo "cell_margin_deg = $&pm_deg"
.endc
.end

replica sources alone, excess of each replica's 10-unit input over its 9-unit inputs
* vref comes from a 1 nA reference into one unit, as bias's iref diode XR0 gives it
* every output is held at vpin through an ammeter, a parameter of each corner: the level at which the input
* cascodes hold the replica pins in the whole block's replica bench on the schematic (1.195 V at the 10 nA
* input and 1.186 V at the 9 nA inputs at tt, 1.292 and 1.283 V at ss, 1.069 and 1.061 V at ff)

Vdd vdd 0 {vdd}
Iref vdd vref 1n
XR0 vref vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdut vref pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 vdd 0 replica_sources

* ammeters to the pin level
Vpin pin 0 {vpin}
Va0 pa0 pin 0
Va1 pa1 pin 0
Va2 pa2 pin 0
Va3 pa3 pin 0
Va4 pa4 pin 0
Va5 pa5 pin 0
Va6 pa6 pin 0
Va7 pa7 pin 0
Vb0 pb0 pin 0
Vb1 pb1 pin 0
Vb2 pb2 pin 0
Vb3 pb3 pin 0
Vb4 pb4 pin 0
Vb5 pb5 pin 0
Vb6 pb6 pin 0
Vb7 pb7 pin 0

.control
op
foreach tag a b
  let nine = vector(7)
  foreach k 1 2 3 4 5 6 7
    let nine[$k - 1] = i(V{$tag}{$k})
  end
  let ten = i(V{$tag}0)
  let excess = (ten - vecmax(nine)) * 1e9
  let ten_na = ten * 1e9
  let nine_na = vecmax(nine) * 1e9
  echo "excess_{$tag}_na = $&excess"
  echo "ten_{$tag}_na = $&ten_na"
  echo "nine_max_{$tag}_na = $&nine_na"
end
.endc
.end

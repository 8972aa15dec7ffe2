wta8 replica sources under mismatch, every input's current
Vdd vdd 0 {vdd}
Iref vdd iref 1n

Rpd vdd pd_n 1k
Xbias iref vref vbp vbn vcas vcn vped vc vca vcb pd_n pd vdd 0 bias
Xrs vref pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 vdd 0 replica_sources

* ammeters between the sources and the replica cascodes
Va0 pa0 qa0 0
Va1 pa1 qa1 0
Va2 pa2 qa2 0
Va3 pa3 qa3 0
Va4 pa4 qa4 0
Va5 pa5 qa5 0
Va6 pa6 qa6 0
Va7 pa7 qa7 0
Vb0 pb0 qb0 0
Vb1 pb1 qb1 0
Vb2 pb2 qb2 0
Vb3 pb3 qb3 0
Vb4 pb4 qb4 0
Vb5 pb5 qb5 0
Vb6 pb6 qb6 0
Vb7 pb7 qb7 0
Xina qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 vcas vped pd vdd 0 inputs
Xinb qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 vcas vped pd vdd 0 inputs

* main array at the upper list, so the bias sees its usual load
Xin in0 in1 in2 in3 in4 in5 in6 in7 u0 u1 u2 u3 u4 u5 u6 u7 vcas vped pd vdd 0 inputs
I0 vdd in0 9n
I1 vdd in1 9n
I2 vdd in2 10n
I3 vdd in3 9n
I4 vdd in4 9n
I5 vdd in5 9n
I6 vdd in6 9n
I7 vdd in7 9n
* the catch held off, since no divider gives its tap here
Xdark vref vcas vped pd vdd udark vdd 0 dark_reference
Xarr u0 u1 u2 u3 u4 u5 u6 u7 udark vc ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 vca ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 vcb vcn vdd 0 wta_array

.control
op
foreach input a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7
  let source_na = 1e9*i(V$input)
  echo "source_{$input}_na = $&source_na"
end
.endc
.end

wta_array core alone, the three arrays on one list
* every array takes the upper list (input 2 wins) from ideal sources, and each common node the
* fixed part of bias's tail, one unit of 25 nA, from an ideal sink; each array's own diode carries
* the rest
* the levels are read at the end of a power-up transient, which needs no operating point and
* fails if a winner loop still rings
.param iwin = 10n ilose = 9n iunit = 25n itail = {iunit}
* the dark reference's half of the 1 nA reference and its 0.1 nA pedestal, into the dark sense
.param idark = 0.6n

* every ideal current ramps with the supply: at t = 0 the cascodes leave a u node no path, and a
* fixed input charges it to kilovolts, which the run cannot discharge
Vdd vdd 0 pwl(0 0 10u {vdd})

* inputs
Im0 vdd u0 pwl(0 0 10u {ilose})
Im1 vdd u1 pwl(0 0 10u {ilose})
Im2 vdd u2 pwl(0 0 10u {iwin})
Im3 vdd u3 pwl(0 0 10u {ilose})
Im4 vdd u4 pwl(0 0 10u {ilose})
Im5 vdd u5 pwl(0 0 10u {ilose})
Im6 vdd u6 pwl(0 0 10u {ilose})
Im7 vdd u7 pwl(0 0 10u {ilose})
Imdark vdd udark pwl(0 0 10u {idark})
Ia0 vdd ua0 pwl(0 0 10u {ilose})
Ia1 vdd ua1 pwl(0 0 10u {ilose})
Ia2 vdd ua2 pwl(0 0 10u {iwin})
Ia3 vdd ua3 pwl(0 0 10u {ilose})
Ia4 vdd ua4 pwl(0 0 10u {ilose})
Ia5 vdd ua5 pwl(0 0 10u {ilose})
Ia6 vdd ua6 pwl(0 0 10u {ilose})
Ia7 vdd ua7 pwl(0 0 10u {ilose})
Ib0 vdd ub0 pwl(0 0 10u {ilose})
Ib1 vdd ub1 pwl(0 0 10u {ilose})
Ib2 vdd ub2 pwl(0 0 10u {iwin})
Ib3 vdd ub3 pwl(0 0 10u {ilose})
Ib4 vdd ub4 pwl(0 0 10u {ilose})
Ib5 vdd ub5 pwl(0 0 10u {ilose})
Ib6 vdd ub6 pwl(0 0 10u {ilose})
Ib7 vdd ub7 pwl(0 0 10u {ilose})

* next-stage load of every node, the 20 fF of wire that the top level estimates for a u node
Cu0 u0 0 20f
Cu1 u1 0 20f
Cu2 u2 0 20f
Cu3 u3 0 20f
Cu4 u4 0 20f
Cu5 u5 0 20f
Cu6 u6 0 20f
Cu7 u7 0 20f
Cudark udark 0 20f
Cua0 ua0 0 20f
Cua1 ua1 0 20f
Cua2 ua2 0 20f
Cua3 ua3 0 20f
Cua4 ua4 0 20f
Cua5 ua5 0 20f
Cua6 ua6 0 20f
Cua7 ua7 0 20f
Cub0 ub0 0 20f
Cub1 ub1 0 20f
Cub2 ub2 0 20f
Cub3 ub3 0 20f
Cub4 ub4 0 20f
Cub5 ub5 0 20f
Cub6 ub6 0 20f
Cub7 ub7 0 20f

* tails
Itc vc 0 pwl(0 0 10u {itail})
Ita vca 0 pwl(0 0 10u {itail})
Itb vcb 0 pwl(0 0 10u {itail})

* cascode gate, bias's copies of the cascode (XJ1) and t (XJ0) under a quarter unit, as XP4 gives
Icn vdd vcn pwl(0 0 10u {iunit/4})
XJ1 vcn vcn vxn 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XJ0 vxn vxn 0 0 sky130_fd_pr__nfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58

Xdut u0 u1 u2 u3 u4 u5 u6 u7 udark vc ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 vca ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 vcb vcn vdd 0 wta_array

.save v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(ua0) v(ua1) v(ua2) v(ua3) v(ua4) v(ua5) v(ua6) v(ua7)
+ v(ub0) v(ub1) v(ub2) v(ub3) v(ub4) v(ub5) v(ub6) v(ub7) v(udark) v(vc) v(vca) v(vcb)

* gear integration: trapezoidal steps rang the loser nodes at half the step rate (a 0.2 us period) at ss,
* a numerical ringing of nodes driven by ideal sources; the winner loops' own ringing is for the winner bench
.option method=gear

.control
tran 0.05u 600u 0 0.1u
foreach common vc vca vcb
  meas tran ring pp v($common) from=500u to=600u
  if ring > 100u
    echo "Error: $common still moves by $&ring V at the end of the run"
    quit 1
  end
end

* highest and second highest node of each array
foreach array u ua ub
  let high = 0
  let second = 0
  foreach k 0 1 2 3 4 5 6 7
    let wave = v($array$k)
    let node = wave[length(wave) - 1]
    if node > high
      let second = high
      let high = node
    else
      if node > second
        let second = node
      end
    end
  end
  let {$array}_high = high
  let {$array}_loser = second
end

let winner_match = abs(u_high - ua_high) * 1000
let loser_match = abs(u_loser - ub_loser) * 1000
let dark = v(udark)
let dark_level = dark[length(dark) - 1]
let core_match = winner_match
if loser_match > winner_match
  let core_match = loser_match
end
echo "main_winner_v = $&u_high"
echo "main_loser_v = $&u_loser"
echo "main_dark_v = $&dark_level"
echo "winner_match_mv = $&winner_match"
echo "loser_match_mv = $&loser_match"
echo "core_match_mv = $&core_match"
.endc
.end

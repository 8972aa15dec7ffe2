wta_array core alone, the three arrays on one list
* every array takes the upper list (input 2 wins) from ideal sources, and each common node
* a 300 nA tail from an ideal sink
* the levels are read at the operating point. A transient from a supply ramp ends in a limit
* cycle of the winner loop with these ideal sources (vc swinging 0.06 to 0.48 V at tt), and
* it gives no level to compare.
.param iwin = 10n ilose = 9n itail = 300n

Vdd vdd 0 {vdd}

* inputs
Im0 vdd u0 {ilose}
Im1 vdd u1 {ilose}
Im2 vdd u2 {iwin}
Im3 vdd u3 {ilose}
Im4 vdd u4 {ilose}
Im5 vdd u5 {ilose}
Im6 vdd u6 {ilose}
Im7 vdd u7 {ilose}
Ia0 vdd ua0 {ilose}
Ia1 vdd ua1 {ilose}
Ia2 vdd ua2 {iwin}
Ia3 vdd ua3 {ilose}
Ia4 vdd ua4 {ilose}
Ia5 vdd ua5 {ilose}
Ia6 vdd ua6 {ilose}
Ia7 vdd ua7 {ilose}
Ib0 vdd ub0 {ilose}
Ib1 vdd ub1 {ilose}
Ib2 vdd ub2 {iwin}
Ib3 vdd ub3 {ilose}
Ib4 vdd ub4 {ilose}
Ib5 vdd ub5 {ilose}
Ib6 vdd ub6 {ilose}
Ib7 vdd ub7 {ilose}

* tails
Itc vc 0 {itail}
Ita vca 0 {itail}
Itb vcb 0 {itail}

Xdut u0 u1 u2 u3 u4 u5 u6 u7 vc ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 vca ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 vcb vdd 0 wta_array

.save v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(ua0) v(ua1) v(ua2) v(ua3) v(ua4) v(ua5) v(ua6) v(ua7)
+ v(ub0) v(ub1) v(ub2) v(ub3) v(ub4) v(ub5) v(ub6) v(ub7) v(vc) v(vca) v(vcb)

.control
op

* highest and second highest node of each array
foreach array u ua ub
  let high = 0
  let second = 0
  foreach k 0 1 2 3 4 5 6 7
    let node = v($array$k)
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
let core_match = winner_match
if loser_match > winner_match
  let core_match = loser_match
end
echo "main_winner_v = $&u_high"
echo "main_loser_v = $&u_loser"
echo "winner_match_mv = $&winner_match"
echo "loser_match_mv = $&loser_match"
echo "core_match_mv = $&core_match"
.endc
.end

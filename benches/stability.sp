level follower loop stability
* winner level of replica A from the nominal supply of each corner
.param ua_win = {vdd < 1.7 ? 1.09 : (vdd > 1.9 ? 0.85 : 0.98)}
.param ua_lose = 0.055

* gmin stepping, and a cold start of each ac run, can land the xhigh_po divider and the
* comparator gates on a false point of tens to thousands of volts, so the operating point
* is found by source stepping alone, from a guess along the divider
.option noopiter gminsteps=0 reltol=1e-4
.param dlo_guess = 0.06
.nodeset v(dhi)={ua_win} v(dlo)={dlo_guess} v(thr)={(ua_win + dlo_guess)/2}
.nodeset v(xdivider.upper1)={ua_win - (ua_win - dlo_guess)*1/16} v(xdivider.lower1)={(ua_win + dlo_guess)/2 - (ua_win - dlo_guess)*1/16}
.nodeset v(xdivider.upper2)={ua_win - (ua_win - dlo_guess)*2/16} v(xdivider.lower2)={(ua_win + dlo_guess)/2 - (ua_win - dlo_guess)*2/16}
.nodeset v(xdivider.upper3)={ua_win - (ua_win - dlo_guess)*3/16} v(xdivider.lower3)={(ua_win + dlo_guess)/2 - (ua_win - dlo_guess)*3/16}
.nodeset v(xdivider.upper4)={ua_win - (ua_win - dlo_guess)*4/16} v(tap)={(ua_win + dlo_guess)/2 - (ua_win - dlo_guess)*4/16}
.nodeset v(xdivider.upper5)={ua_win - (ua_win - dlo_guess)*5/16} v(xdivider.lower5)={(ua_win + dlo_guess)/2 - (ua_win - dlo_guess)*5/16}
.nodeset v(xdivider.upper6)={ua_win - (ua_win - dlo_guess)*6/16} v(xdivider.lower6)={(ua_win + dlo_guess)/2 - (ua_win - dlo_guess)*6/16}
.nodeset v(xdivider.upper7)={ua_win - (ua_win - dlo_guess)*7/16} v(xdivider.lower7)={(ua_win + dlo_guess)/2 - (ua_win - dlo_guess)*7/16}

Vdd vdd 0 {vdd}
Vdd_hi vdd_hi 0 {vdd}
Vdd_lo vdd_lo 0 {vdd}

* bias lines, with a 5% step of 2 us for the bump run
Ibias_p vbp 0 dc 25n pulse(25n 26.25n 10u 10n 10n 2u 1)
XBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibias_n vdd vbn dc 25n pulse(25n 26.25n 10u 10n 10n 2u 1)
XBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica a levels
Vua0 ua0 0 {ua_lose}
Vua1 ua1 0 {ua_lose}
Vua2 ua2 0 {ua_lose}
Vua3 ua3 0 {ua_lose}
Vua4 ua4 0 {ua_lose}
Vua5 ua5 0 {ua_win}
Vua6 ua6 0 {ua_lose}
Vua7 ua7 0 {ua_lose}

* replica b losers, spread over the 55 to 60 mV that the cascoded losers sit at (levels bench, every corner),
* with the highest on ub4
Vub1 ub1 0 0.052
Vub2 ub2 0 0.057
Vub3 ub3 0 0.055
Vub4 ub4 0 0.062
Vub5 ub5 0 0.053
Vub6 ub6 0 0.059
Vub7 ub7 0 0.056

* upper level
Xshift_hi ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 dhi sh_hi shfb_hi vbn 0 vdd_hi 0 shifter
Xfollow_hi sh_hi inn_hi dhi vbp vbn 0 vdd_hi 0 follower
Vprobe_hi inn_hi shfb_hi dc 0 ac 0
Iprobe_hi 0 shfb_hi dc 0 ac 0

* lower level, maximum loop broken at its feedback gates
Xmax_lo ub1 ub2 ub3 ub4 ub5 ub6 ub7 max_lo maxfb_lo vbp vbn 0 vdd_lo 0 lower_max
Vprobe_max maxfb_lo max_lo dc 0 ac 0
Iprobe_max 0 max_lo dc 0 ac 0
Cmax_lo max_lo 0 10f
Xfollow_lo max_lo inn_lo dlo vbp vbn 0 vdd_lo 0 follower
Vprobe_lo inn_lo dlo dc 0 ac 0
Iprobe_lo 0 dlo dc 0 ac 0

* threshold and comparator load
Xdivider dhi dlo thr tap 0 divider
Vclk clk 0 0
Vu u 0 {ua_lose}
Xcomp0 u thr clk vdd out0 vdd 0 strongarm
Xcomp1 u thr clk vdd out1 vdd 0 strongarm
Xcomp2 u thr clk vdd out2 vdd 0 strongarm
Xcomp3 u thr clk vdd out3 vdd 0 strongarm
Xcomp4 u thr clk vdd out4 vdd 0 strongarm
Xcomp5 u thr clk vdd out5 vdd 0 strongarm
Xcomp6 u thr clk vdd out6 vdd 0 strongarm
Xcomp7 u thr clk vdd out7 vdd 0 strongarm
Xcomp8 u thr clk vdd out8 vdd 0 strongarm

* settle the idle latches, since an operating point can rest on their metastable point
.nodeset v(out0)=0 v(xcomp0.outb)={vdd}
.nodeset v(out1)=0 v(xcomp1.outb)={vdd}
.nodeset v(out2)=0 v(xcomp2.outb)={vdd}
.nodeset v(out3)=0 v(xcomp3.outb)={vdd}
.nodeset v(out4)=0 v(xcomp4.outb)={vdd}
.nodeset v(out5)=0 v(xcomp5.outb)={vdd}
.nodeset v(out6)=0 v(xcomp6.outb)={vdd}
.nodeset v(out7)=0 v(xcomp7.outb)={vdd}
.nodeset v(out8)=0 v(xcomp8.outb)={vdd}

.control
* operating point
op
if length(v(dhi)) > 0
else
  echo "Error: no operating point"
  quit 1
end
let ua_max = v(ua0)
foreach node ua1 ua2 ua3 ua4 ua5 ua6 ua7
  let ua_max = (ua_max + v($node) + abs(ua_max - v($node)))/2
end
let ub_max = v(ub1)
foreach node ub2 ub3 ub4 ub5 ub6 ub7
  let ub_max = (ub_max + v($node) + abs(ub_max - v($node)))/2
end
let dhi_error = 1000*(v(dhi) - ua_max)
let dlo_error = 1000*(v(dlo) - ub_max)
let tail_hi = 1e9*@m.xfollow_hi.xm1.msky130_fd_pr__pfet_01v8[id]
let tail_lo = 1e9*@m.xfollow_lo.xm1.msky130_fd_pr__pfet_01v8[id]
let supply_hi = -1e9*i(vdd_hi)
let supply_lo = -1e9*i(vdd_lo)
print v(dhi) v(dlo) v(thr) v(sh_hi) v(shfb_hi) v(max_lo)

* the xhigh_po pieces can settle on a false point of hundreds of volts, so every divider node
* must lie between the two levels and the levels inside the supply
let rail_low = -0.05
let rail_high = {vdd} + 0.05
foreach node dhi dlo thr sh_hi shfb_hi max_lo
  if v($node) < rail_low
    echo "Error: node $node below the supply"
    quit 1
  end
  if v($node) > rail_high
    echo "Error: node $node above the supply"
    quit 1
  end
end
let span_low = v(dlo) - 0.01
let span_high = v(dhi) + 0.01
foreach node thr xdivider.upper1 xdivider.upper2 xdivider.upper3 xdivider.upper4 xdivider.upper5 xdivider.upper6 xdivider.upper7 xdivider.lower1 xdivider.lower2 xdivider.lower3 tap xdivider.lower5 xdivider.lower6 xdivider.lower7
  if v($node) < span_low
    echo "Error: divider node $node below dlo"
    quit 1
  end
  if v($node) > span_high
    echo "Error: divider node $node above dhi"
    quit 1
  end
end
let thr_mid = 1000*(v(thr) - (v(dhi) + v(dlo))/2)
if abs(thr_mid) > 5
  echo "Error: thr is $&thr_mid mV off the midpoint"
  quit 1
end
let dhi_op = v(dhi)
let dlo_op = v(dlo)
set dhi_op = "$&dhi_op"
set dlo_op = "$&dlo_op"
set dhi_error = "$&dhi_error"
set dlo_error = "$&dlo_error"
set tail_hi = "$&tail_hi"
set tail_lo = "$&tail_lo"
set supply_hi = "$&supply_hi"
set supply_lo = "$&supply_lo"

* upper loop, voltage then current injection
alter @vprobe_hi[acmag] = 1
ac dec 20 0.1 100meg
let tv_hi = -v(shfb_hi)/v(inn_hi)
set plot_v = $curplot
alter @vprobe_hi[acmag] = 0
alter @iprobe_hi[acmag] = 1
ac dec 20 0.1 100meg
let load_hi = -i(vprobe_hi)
let ti_hi = (1 - load_hi)/load_hi
let t_hi = ({$plot_v}.tv_hi*ti_hi - 1)/({$plot_v}.tv_hi + ti_hi + 2)
let gain_hi = db(t_hi)
let phase_hi = 180/pi*cph(t_hi)
meas ac ugf_hi when gain_hi=0 fall=1
meas ac phase_ugf_hi find phase_hi at=ugf_hi
if length(phase_ugf_hi) > 0
else
  echo "Error: upper loop has no unity-gain crossing"
  quit 1
end
let pm_hi = 180 + phase_ugf_hi
let ugf_hi_khz = ugf_hi/1e3
set pm_hi = "$&pm_hi"
set ugf_hi = "$&ugf_hi_khz"
alter @iprobe_hi[acmag] = 0

* lower loop, voltage then current injection
alter @vprobe_lo[acmag] = 1
ac dec 20 0.1 100meg
let tv_lo = -v(dlo)/v(inn_lo)
set plot_v = $curplot
alter @vprobe_lo[acmag] = 0
alter @iprobe_lo[acmag] = 1
ac dec 20 0.1 100meg
let load_lo = -i(vprobe_lo)
let ti_lo = (1 - load_lo)/load_lo
let t_lo = ({$plot_v}.tv_lo*ti_lo - 1)/({$plot_v}.tv_lo + ti_lo + 2)
let gain_lo = db(t_lo)
let phase_lo = 180/pi*cph(t_lo)
meas ac ugf_lo when gain_lo=0 fall=1
meas ac phase_ugf_lo find phase_lo at=ugf_lo
if length(phase_ugf_lo) > 0
else
  echo "Error: lower loop has no unity-gain crossing"
  quit 1
end
let pm_lo = 180 + phase_ugf_lo
let ugf_lo_khz = ugf_lo/1e3
set pm_lo = "$&pm_lo"
set ugf_lo = "$&ugf_lo_khz"
alter @iprobe_lo[acmag] = 0

* lower maximum loop, voltage then current injection
alter @vprobe_max[acmag] = 1
ac dec 20 0.1 100meg
let tv_max = -v(max_lo)/v(maxfb_lo)
set plot_v = $curplot
alter @vprobe_max[acmag] = 0
alter @iprobe_max[acmag] = 1
ac dec 20 0.1 100meg
let load_max = -i(vprobe_max)
let ti_max = (1 - load_max)/load_max
let t_max = ({$plot_v}.tv_max*ti_max - 1)/({$plot_v}.tv_max + ti_max + 2)
let gain_max = db(t_max)
let phase_max = 180/pi*cph(t_max)
meas ac ugf_max when gain_max=0 fall=1
meas ac phase_ugf_max find phase_max at=ugf_max
if length(phase_ugf_max) > 0
else
  echo "Error: lower maximum loop has no unity-gain crossing"
  quit 1
end
let pm_max = 180 + phase_ugf_max
let ugf_max_khz = ugf_max/1e3
set pm_max = "$&pm_max"
set ugf_max = "$&ugf_max_khz"
alter @iprobe_max[acmag] = 0

* the ac runs solve their own operating point, which must be the one checked above
op
let drift = 1000*(abs(v(dhi) - $dhi_op) + abs(v(dlo) - $dlo_op))
if drift > 2
  echo "Error: operating point moved by $&drift mV during the ac runs"
  quit 1
end

* bump run, trapezoidal with short steps so that ringing is not damped away
tran 0.1u 150u 0 0.1u
foreach node dhi dlo max_lo
  meas tran {$node}_rest find v($node) at=9u
  meas tran {$node}_top max v($node) from=10u to=30u
  meas tran {$node}_bottom min v($node) from=10u to=30u
  meas tran {$node}_late_top max v($node) from=100u to=150u
  meas tran {$node}_late_bottom min v($node) from=100u to=150u
end
let bump_dhi = 1000*(dhi_top - dhi_bottom)
let bump_dlo = 1000*(dlo_top - dlo_bottom)
let bump_max = 1000*(max_lo_top - max_lo_bottom)
let ripple_dhi = 1000*(dhi_late_top - dhi_late_bottom)
let ripple_dlo = 1000*(dlo_late_top - dlo_late_bottom)
let ripple_max = 1000*(max_lo_late_top - max_lo_late_bottom)
if bump_dlo < 0.1
  echo "Error: the bump run shows no response on dlo"
  quit 1
end

* figures
let pm_level = ($pm_hi + $pm_lo - abs($pm_hi - $pm_lo))/2
let pm_min = (pm_level + $pm_max - abs(pm_level - $pm_max))/2
echo "phase_margin_deg = $&pm_min"
echo "phase_margin_dhi_deg = $pm_hi"
echo "phase_margin_dlo_deg = $pm_lo"
echo "phase_margin_lower_max_deg = $pm_max"
echo "unity_gain_dhi_khz = $ugf_hi"
echo "unity_gain_dlo_khz = $ugf_lo"
echo "unity_gain_lower_max_khz = $ugf_max"
echo "bump_dhi_mv = $&bump_dhi"
echo "bump_dlo_mv = $&bump_dlo"
echo "bump_lower_max_mv = $&bump_max"
echo "ripple_dhi_mv = $&ripple_dhi"
echo "ripple_dlo_mv = $&ripple_dlo"
echo "ripple_lower_max_mv = $&ripple_max"
echo "dhi_error_mv = $dhi_error"
echo "dlo_error_mv = $dlo_error"
echo "tail_dhi_na = $tail_hi"
echo "tail_dlo_na = $tail_lo"
echo "supply_dhi_na = $supply_hi"
echo "supply_dlo_na = $supply_lo"
.endc
.end

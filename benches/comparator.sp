strongarm comparator testbench

* supplies, one per comparator
Vsupply1 vdd1 0 {vdd}
Vsupply2 vdd2 0 {vdd}
Vsupply3 vdd3 0 {vdd}
Vsupply4 vdd4 0 {vdd}

* strobe through the clock driver impedance
Vclock clksrc 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
Rclock clksrc clk 1k

* swept comparator, inp ladder against three thresholds
Vpos1 inpsrc1 0 PWL(0 0.35 11u 0.35 11.1u 0.47 21u 0.47 21.1u 0.43 31u 0.43 31.1u 0.47 41u 0.47 41.1u 0.03
+ 51u 0.03 51.1u 1.2 61u 1.2 61.1u 0.43 71u 0.43 71.1u 0.45 81u 0.45 81.1u 0.57 91u 0.57 91.1u 0.53
+ 101u 0.53 101.1u 0.57 111u 0.57 111.1u 0.03 121u 0.03 121.1u 1.2 131u 1.2 131.1u 0.53 141u 0.53 141.1u 0.6
+ 151u 0.6 151.1u 0.72 161u 0.72 161.1u 0.68 171u 0.68 171.1u 0.72 181u 0.72 181.1u 0.03 191u 0.03 191.1u 1.2
+ 201u 1.2 201.1u 0.68)
Rpos1 inpsrc1 inp1 1Meg
Cpos1 inp1 0 60f
Vneg1 innsrc1 0 PWL(0 0.45 71u 0.45 71.1u 0.55 141u 0.55 141.1u 0.7)
Rneg1 innsrc1 inn1 2.5Meg
Cneg1 inn1 0 1p
Xcomparator1 inp1 inn1 clk vdd1 out1 vdd1 0 strongarm
Cout1 out1 0 10f

* floating u nodes, a near loser and a deep loser
Vpos2 inpsrc2 0 0.43
Rpos2 inpsrc2 inp2 100Meg
Cpos2 inp2 0 60f
Vneg2 innsrc2 0 0.45
Rneg2 innsrc2 inn2 2.5Meg
Cneg2 inn2 0 1p
Xcomparator2 inp2 inn2 clk vdd2 out2 vdd2 0 strongarm
Cout2 out2 0 10f

Vpos3 inpsrc3 0 0.03
Rpos3 inpsrc3 inp3 100Meg
Cpos3 inp3 0 60f
Vneg3 innsrc3 0 0.7
Rneg3 innsrc3 inn3 2.5Meg
Cneg3 inn3 0 1p
Xcomparator3 inp3 inn3 clk vdd3 out3 vdd3 0 strongarm
Cout3 out3 0 10f

* trip point search
Vpos4 inpsrc4 0 0.55
Rpos4 inpsrc4 inp4 1Meg
Cpos4 inp4 0 60f
Vneg4 innsrc4 0 0.55
Rneg4 innsrc4 inn4 2.5Meg
Cneg4 inn4 0 1p
Xcomparator4 inp4 inn4 clk vdd4 out4 vdd4 0 strongarm
Cout4 out4 0 10f

* gear integration, because trapezoidal steps leave false charge on the
* floating tail and latch nodes and drive them below ground
.option method=gear

* start every sr latch low instead of at its metastable point
.ic v(out1)=0 v(out2)=0 v(out3)=0 v(out4)=0

.control
save v(vdd1) v(inpsrc1) v(inp1) v(out1) v(inp2) v(out2) v(inp3) v(out3) v(out4) i(Vsupply1) i(Vsupply3)
tran 2n 215u 0 5n

* linearize puts every vector on the 2 ns grid of tran, so a time is an index
linearize
let step = 2e-9
let supply = v(vdd1)[0]
let high = 0.8*supply
let low = 0.2*supply

* decision, hold and delay at every strobe
compose expect values 2 1 0 1 0 1 0 2 1 0 1 0 1 0 2 1 0 1 0 1 0
let errors = 0
let decide = 0
let kick = 0
let residual = 0
let k = 0
repeat 21
  let rise = 5e-6 + 10e-6*k
  let first = rise/step
  let sample = (rise + 4.9e-6)/step
  let last = (rise + 9.99e-6)/step
  let held = v(out1)[sample,last]
  if expect[k] = 1
    if vecmin(held) < high
      let errors = errors + 1
    end
    let wrong = v(out1)[first,sample] lt supply/2
    let delay = mean(wrong)*length(wrong)*step - 5e-9
    if delay > decide
      let decide = delay
    end
  end
  if expect[k] = 0
    if vecmax(held) > low
      let errors = errors + 1
    end
    let wrong = v(out1)[first,sample] gt supply/2
    let delay = mean(wrong)*length(wrong)*step - 5e-9
    if delay > decide
      let decide = delay
    end
  end
  if vecmax(v(out2)[sample,last]) > low
    let errors = errors + 1
  end
  if vecmax(v(out3)[sample,last]) > low
    let errors = errors + 1
  end

  let begin = (rise - 3e-6)/step
  let end = (rise + 5.9e-6)/step
  let kicked = vecmax(abs(v(inp1)[begin,end] - v(inpsrc1)[begin,end]))
  if kicked > kick
    let kick = kicked
  end
  let before = (rise - 10e-9)/step
  let left = abs(v(inp2)[before] - 0.43)
  if left > residual
    let residual = left
  end
  let left = abs(v(inp3)[before] - 0.03)
  if left > residual
    let residual = left
  end
  let k = k + 1
end

* floating nodes after the first strobe
let begin = 4e-6/step
let floating = vecmax(abs(v(inp2)[begin,length(time)-1] - 0.43))
let deep = vecmax(abs(v(inp3)[begin,length(time)-1] - 0.03))
if deep > floating
  let floating = deep
end

* supply over whole periods
let current = -mean(i(Vsupply1)[5e-6/step,215e-6/step])
let steady = -mean(i(Vsupply3)[5e-6/step,215e-6/step])
let idle = -mean(i(Vsupply3)[213e-6/step,214.9e-6/step])
let settled = -mean(i(Vsupply3)[208e-6/step,209.9e-6/step])
if settled > idle
  let idle = settled
end

let kickback_mv = 1000*kick
let floating_mv = 1000*floating
let residual_mv = 1000*residual
let supply_na = 1e9*current
let steady_na = 1e9*steady
let idle_na = 1e9*idle
let decide_ns = 1e9*decide
let halfway = supply/2
set errors = "$&errors"
set kickback = "$&kickback_mv"
set floatingkick = "$&floating_mv"
set residual = "$&residual_mv"
set supply = "$&supply_na"
set steady = "$&steady_na"
set idle = "$&idle_na"
set decide = "$&decide_ns"
set halfway = "$&halfway"

* trip point by bisection, with the 1 Mohm source and with a floating node
* every tran opens a new plot, so the search state is kept in shell variables
set failed = 0
foreach source 1e6 100e6
  alter rpos4 = $source
  set lower = -0.1
  set upper = 0.1
  set trial = -0.1
  set count = 0
  repeat 11
    let level = 0.55 + $trial
    alter vpos4 dc = $&level
    tran 2n 10u 0 5n
    linearize v(out4)
    let decided = v(out4)[4950] gt $halfway
    if $count = 0
      if decided = 1
        set failed = 1
      end
      set trial = 0.1
    else
      if $count = 1
        if decided = 0
          set failed = 1
        end
      else
        if decided = 1
          set upper = "$trial"
        else
          set lower = "$trial"
        end
      end
      let middle = ($lower + $upper)/2
      set trial = "$&middle"
    end
    let next = $count + 1
    set count = "$&next"
  end
  let trip = 1000*($lower + $upper)/2
  if $source = 1e6
    set offset = "$&trip"
  else
    set floating = "$&trip"
  end
end
if $failed = 1
  echo "error: trip point outside the search range"
  quit 1
end

echo "comparator_errors = $errors"
echo "kickback_mv = $kickback"
echo "kickback_floating_mv = $floatingkick"
echo "kickback_residual_mv = $residual"
echo "supply_na = $supply"
echo "supply_steady_na = $steady"
echo "idle_na = $idle"
echo "decide_ns = $decide"
echo "offset_mv = $offset"
echo "offset_floating_mv = $floating"
.endc
.end

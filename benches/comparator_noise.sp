strongarm input-referred noise, an estimate from .noise at the start of a decision

* comparator frozen with clk high and both inputs at a threshold level, so that the
* latch sits at its metastable point and .noise sees the input pair's gain
Vsupply1 vdd1 0 {vdd}
Vhigh clkhigh 0 {vdd}
Vthr1 inn1 0 0.56
Vin inp1 inn1 dc 0 ac 1
Xfrozen inp1 inn1 clkhigh vdd1 out1 vdd1 0 strongarm
Cout1 out1 0 10f

* clocked comparator at 1 mV overdrive, for the decision time
Vsupply2 vdd2 0 {vdd}
Vclock clksrc 0 PULSE(0 {vdd} 5u 10n 10n 4.99u 10u)
Rclock clksrc clk 1k
Vpos2 possrc2 0 0.561
Rpos2 possrc2 inp2 1Meg
Cpos2 inp2 0 60f
Vneg2 negsrc2 0 0.56
Rneg2 negsrc2 inn2 2.5Meg
Cneg2 inn2 0 1p
Xclocked inp2 inn2 clk vdd2 out2 vdd2 0 strongarm
Cout2 out2 0 10f

* gear and a low start, as in the comparator bench
.option method=gear
.ic v(out2)=0

.control
op
if abs(v(xfrozen.o1) - v(xfrozen.o2)) > 1e-3
  echo "frozen comparator is not at its metastable point"
  quit 1
end
noise v(xfrozen.o1, xfrozen.o2) Vin dec 20 1k 10g

* decision time, from the clock edge to half a supply between the latch nodes
tran 0.1n 11u 0 0.2n
let half = v(vdd2)[0] / 2
let split = abs(v(xclocked.o1) - v(xclocked.o2))
meas tran clock_rise when v(clk)=$&half rise=1
meas tran decided when split=$&half rise=1
let decision_ns = (decided - clock_rise) * 1e9
let bandwidth = 1 / (2 * (decided - clock_rise))
set bandwidth = $&bandwidth
print decision_ns bandwidth

* input-referred noise power from 1 kHz up to 1/(2 t_decision)
setplot noise1
let psd = inoise_spectrum * inoise_spectrum
let power = 0
let k = 1
while k < length(frequency)
  if frequency[k] <= $bandwidth
    let power = power + 0.5 * (psd[k] + psd[k - 1]) * (frequency[k] - frequency[k - 1])
  end
  let k = k + 1
end
let comparator_noise_mv = 1000 * sqrt(power)
let density_10meg_nv = 1e9 * inoise_spectrum[80]
print comparator_noise_mv density_10meg_nv
.endc
.end

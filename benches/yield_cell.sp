wta8 cell devices under mismatch, each diode-connected at its operating current
Vdd vdd 0 {vdd}

* t, 10 nA
It0 vdd t0 10n
XT0 t0 t0 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
It1 vdd t1 10n
XT1 t1 t1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
It2 vdd t2 10n
XT2 t2 t2 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
It3 vdd t3 10n
XT3 t3 t3 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
It4 vdd t4 10n
XT4 t4 t4 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
It5 vdd t5 10n
XT5 t5 t5 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
It6 vdd t6 10n
XT6 t6 t6 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
It7 vdd t7 10n
XT7 t7 t7 0 0 sky130_fd_pr__nfet_01v8 w=6 l=8.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode, 10 nA
Ik0 vdd k0 10n
XK0 k0 k0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ik1 vdd k1 10n
XK1 k1 k1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ik2 vdd k2 10n
XK2 k2 k2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ik3 vdd k3 10n
XK3 k3 k3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ik4 vdd k4 10n
XK4 k4 k4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ik5 vdd k5 10n
XK5 k5 k5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ik6 vdd k6 10n
XK6 k6 k6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ik7 vdd k7 10n
XK7 k7 k7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* t*, four units at 98 nA each
Is0 vdd s0 392n
XS0_0 s0 s0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0_1 s0 s0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0_2 s0 s0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS0_3 s0 s0 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Is1 vdd s1 392n
XS1_0 s1 s1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_1 s1 s1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_2 s1 s1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1_3 s1 s1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Is2 vdd s2 392n
XS2_0 s2 s2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_1 s2 s2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_2 s2 s2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2_3 s2 s2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Is3 vdd s3 392n
XS3_0 s3 s3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_1 s3 s3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_2 s3 s3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3_3 s3 s3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Is4 vdd s4 392n
XS4_0 s4 s4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_1 s4 s4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_2 s4 s4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4_3 s4 s4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Is5 vdd s5 392n
XS5_0 s5 s5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_1 s5 s5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_2 s5 s5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS5_3 s5 s5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Is6 vdd s6 392n
XS6_0 s6 s6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6_1 s6 s6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6_2 s6 s6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS6_3 s6 s6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Is7 vdd s7 392n
XS7_0 s7 s7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7_1 s7 s7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7_2 s7 s7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS7_3 s7 s7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
foreach node t0 t1 t2 t3 t4 t5 t6 t7 k0 k1 k2 k3 k4 k5 k6 k7 s0 s1 s2 s3 s4 s5 s6 s7
  let gate_mv = 1000*v($node)
  echo "gate_{$node}_mv = $&gate_mv"
end
.endc
.end

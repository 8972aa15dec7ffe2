* wta8 top level and its analog core

.subckt wta8_core in0 in1 in2 in3 in4 in5 in6 in7 iref pd_n u0 u1 u2 u3 u4 u5 u6 u7 udark dhi dlo thr vdd vss

* bias, cascodes and replica sources
Xbias iref vref vbp vbn vcas vcn vped vc vca vcb pd_n pd vdd vss bias
Xin in0 in1 in2 in3 in4 in5 in6 in7 u0 u1 u2 u3 u4 u5 u6 u7 vcas vped pd vdd vss inputs
Xina pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 vcas vped pd vdd vss inputs
Xinb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 vcas vped pd vdd vss inputs
Xrs vref pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 vdd vss replica_sources
Xdark vref vcas vped pd catch udark vdd vss dark_reference

* main array and replicas
Xarr u0 u1 u2 u3 u4 u5 u6 u7 udark vc ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 vca ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 vcb vcn vdd vss wta_array

* upper level, highest node of replica a
Xshhi ua0 ua1 ua2 ua3 ua4 ua5 ua6 ua7 dhi shhi shfbhi vbn pd vdd vss shifter
Xfhi shhi shfbhi dhi vbp vbn pd vdd vss follower

* lower level, highest loser of replica b
Xmaxlo ub1 ub2 ub3 ub4 ub5 ub6 ub7 maxlo maxlo vbp vbn pd vdd vss lower_max
Xflo maxlo dlo dlo vbp vbn pd vdd vss follower

* threshold
Xdiv dhi dlo thr catch vss divider

* estimated wire loads
* replica nodes: about 150 um to the shifter or the lower maximum
Cua0 ua0 vss 15f
Cua1 ua1 vss 15f
Cua2 ua2 vss 15f
Cua3 ua3 vss 15f
Cua4 ua4 vss 15f
Cua5 ua5 vss 15f
Cua6 ua6 vss 15f
Cua7 ua7 vss 15f
Cub0 ub0 vss 15f
Cub1 ub1 vss 15f
Cub2 ub2 vss 15f
Cub3 ub3 vss 15f
Cub4 ub4 vss 15f
Cub5 ub5 vss 15f
Cub6 ub6 vss 15f
Cub7 ub7 vss 15f
* lower maximum to its follower, about 100 um
Cmaxlo maxlo vss 10f
* thr, dhi, dlo: about 400 um along the comparator row and 200 um each from the followers
Cthr thr vss 40f
Cdhi dhi vss 20f
Cdlo dlo vss 20f
.ends wta8_core

.subckt wta8 in0 in1 in2 in3 in4 in5 in6 in7 iref clk rst_n pd_n code0 code1 code2 valid dhi dlo thr vdd vss
Xcore in0 in1 in2 in3 in4 in5 in6 in7 iref pd_n u0 u1 u2 u3 u4 u5 u6 u7 udark dhi dlo thr vdd vss wta8_core

* comparators
Xcmp0 u0 thr clk pd_n q0 vdd vss strongarm
Xcmp1 u1 thr clk pd_n q1 vdd vss strongarm
Xcmp2 u2 thr clk pd_n q2 vdd vss strongarm
Xcmp3 u3 thr clk pd_n q3 vdd vss strongarm
Xcmp4 u4 thr clk pd_n q4 vdd vss strongarm
Xcmp5 u5 thr clk pd_n q5 vdd vss strongarm
Xcmp6 u6 thr clk pd_n q6 vdd vss strongarm
Xcmp7 u7 thr clk pd_n q7 vdd vss strongarm
Xcmpdark udark thr clk pd_n qdark vdd vss strongarm

* encoder and validity check
Xlogic q0 q1 q2 q3 q4 q5 q6 q7 qdark clk rst_n pd_n code0 code1 code2 valid vdd vss logic

* estimated wire loads
* u: about 200 um of metal 2 from the array past the cascode to the comparator, 0.1 fF/um
Cu0 u0 vss 20f
Cu1 u1 vss 20f
Cu2 u2 vss 20f
Cu3 u3 vss 20f
Cu4 u4 vss 20f
Cu5 u5 vss 20f
Cu6 u6 vss 20f
Cu7 u7 vss 20f
Cudark udark vss 20f
* clk and pd_n: about 600 um to nine comparators and the logic
Cclk clk vss 60f
Cpd pd_n vss 60f
.ends wta8

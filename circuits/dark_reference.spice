* dark reference, half of iref against the dark sense's copy of the winner's current

.subckt dark_reference vref vcas vped pd catch udark vdd vss

* half a unit
XN0 dn vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ two iref units in series carry half of iref
XN1 dd vref dn vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* turn-round, the replica sources' stacks
XPD0 dd1 dd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD1 dd2 dd dd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD2 dd3 dd dd2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD3 dd dd dd3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO0 do1 dd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO1 do2 dd do1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO2 do3 dd do2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO3 pdark dd do3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode and pedestal of a pixel input, so that the flag trips where a pixel, pedestal included, carries
* as much
XC0 udark vcas pdark pdark sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE0 pdark vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* catch
* a dark frame leaves udark a pfet's gate-source voltage above the divider's quarter point, about 0.3 to
* 0.45 V above thr, instead of near vdd. A lit pixel's current then has less to pull down before valid can
* rise, and a winner change that passes through a dark-looking state leaves less to undo
XL0 vss catch udark udark sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ well of its own on udark, no body effect at ss and 0 C

* power-down
XG0 udark pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dark_reference

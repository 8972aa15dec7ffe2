* bias: every current a mirror of iref

.subckt bias iref vbp vbn vcas vcn vped vc vca vcb vdd vss

* reference
XR0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same unit as the replica sources
XR1 vbp iref vss vss sky130_fd_pr__nfet_01v8 w=125 l=20 ad=36.25 as=36.25 pd=250.58 ps=250.58  $ 25 units wide, 25 nA

* gate lines
XP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pfet unit diode, 25 nA
XP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nfet unit diode, 25 nA

* cascode gate
* vcas is a replica winner level plus about 0.2 V, less a pfet diode matched to the cascodes, so
* every pin stays that far above the winner through the nfet and pfet corners alike
XP2 vwin vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two units, 25 nA to the stack and 25 nA to the pfet diode
XP3 vwin vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK0 vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ t's length at 35 times its density, most of the 0.2 V
XK1 vwin vwin vtail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one t* unit at about a quarter of a winner unit's 98 nA, body effect as in the cell
XK2 vcas vcas vwin vwin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ cascode's length at a quarter of its density
XN1 vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* t cascode gate
* vcn is a copy of t under a copy of the cascode, both at a quarter of a 10 nA winner's density, so the
* winner's t drain sits about 0.1 V below its common node at every corner
XP4 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a quarter unit, about 6 nA
XJ1 vcn vcn vxn vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ cascode at 2.5 times its width
XJ0 vxn vxn vss vss sky130_fd_pr__nfet_01v8 w=15 l=8.5 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ t at 2.5 times its width

* pedestal line, 1 nA
XD0 vped iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one iref unit
XD1 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ ten copies of the pin device, since one wide diode falls in another model bin
XD2 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD8 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD9 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD10 vped vped vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the capacitor holds vped low while the supply rises, so the pedestals charge every pin at power-up.
* Without it vped follows vdd, and a dark pin takes milliseconds to reach its level at 0.1 nA.
XCD0 vped vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 2 pF with XCD1, a tenth of its charge for each pin's 200 fF
XCD1 vped vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* fixed tails, one unit each
* the damping diode in each array carries the rest of the tail in proportion to the winner, so the fixed
* unit is what keeps an array biased when every input is dark
XM0 vc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the loop of a dark array
XA0 vca vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0 vcb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias

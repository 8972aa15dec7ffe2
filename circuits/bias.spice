* bias: every current a mirror of iref

.subckt bias iref vref vbp vbn vcas vcn vped vc vca vcb pd_n pd vdd vss

* reference
* the iref diode keeps a node of its own, and a switch joins it to the mirror gates on vref once the
* boost below has brought vref to it; in power-down it goes on sinking iref from the pin
XR0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same unit as the replica sources
XW0 iref join vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ carries no current once settled
XR1 vbp vref vss vss sky130_fd_pr__nfet_01v8 w=125 l=20 ad=36.25 as=36.25 pd=250.58 ps=250.58  $ 25 units wide, 25 nA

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
XD0 vped vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one iref unit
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
* reference line boost
* about 100 pF of mirror gates hang on vref, which the 1 nA diode alone charges with a time constant of
* about 2 ms. After power-up or power-down a follower drives vref to iref's level; once its pair is nearly
* balanced, det falls and a timer ends the boost about 150 us later, which closes XW0
XB2 bt en bs vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1 bs iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 50 nA at iref's level, no accuracy needed
XB3 bt bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ bias unit
XB4 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail, ten units, about 0.5 uA for a follower time constant near 10 us on 100 pF
XB5 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB6 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB7 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB8 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB18 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB19 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB20 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB21 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB22 btail bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB9 nd iref btail vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 um2, about 1.5 mV of offset, which vref keeps for a few ms
XB10 vref vref btail vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches xb9, unity-gain feedback
XB11 nd nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16 um2 for the balance that det reads
XB12 vref nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches xb11
XB13 det nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about a tenth of the reference side
XB14 det bt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about a thirtieth of the tail, so det falls once about a quarter of the tail is on the reference side
XB16 det en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds det high while the follower is off
XB17 bt en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB24 btail join vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ keeps the pair's sources off while the follower is off
XB25 btail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCB0 det vdd sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ to vdd, so det starts high at power-up

* timer
* tmr starts low from its capacitor at power-up and from XT3 in power-down. Once det has fallen, a weak copy
* of the tail charges it, and once it is high the boost is off and XT4 holds it. At an operating point the
* boost cannot stay on, since the balanced follower lets det fall, so only the settled state remains
XT2 t1 det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1 tmr bt t1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ about 12 nA into 2 pF, about 150 us
XT13 t1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds t1 while the boost is off, so it never floats
XCT0 tmr vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ about 2 pF
XT3 tmr pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT4 tmr en t5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT5 t5 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6 tmrb tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT7 tmrb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT8 tmrq tmrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT9 tmrq tmrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost state
* en runs the follower, join closes XW0
XL10 en1 tmrq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ en = nor(tmrq, pd)
XL11 en pd en1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL12 en tmrq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL13 en pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL6 join1 tmrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ join = nor(tmrb, pd)
XL7 join pd join1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL8 join tmrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL9 join pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
XL14 pd pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL15 pd pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ0 vref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, leaks little beside 1 nA
XQ1 vbp pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ2 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ3 vcas pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ input cascodes on, so the pins sink the pixel currents into the grounded u nodes
XQ4 vcn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ5 vped pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ6 vwin pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ7 vc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ8 vca pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQ9 vcb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias

* nfet level shifter, the highest input wins
.subckt shifter in0 in1 in2 in3 in4 in5 in6 in7 fb sh shfb vbn pd vdd vss

* input followers
XM0 vdd in0 sh vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 80 um2 for matching to xm10, vgs about 0.65 V
XM1 vdd in1 sh vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm0
XM2 vdd in2 sh vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm0
XM3 vdd in3 sh vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm0
XM4 vdd in4 sh vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm0
XM5 vdd in5 sh vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm0
XM6 vdd in6 sh vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm0
XM7 vdd in7 sh vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm0
XM8 sh vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 50 nA halves the tail mismatch
XM9 sh vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit

* feedback follower
XM10 vdd fb shfb vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the winning input follower
XM11 shfb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, equal to xm8 and xm9
XM12 shfb vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail unit

* power-down
XMP1 sh pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 shfb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

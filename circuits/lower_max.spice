* lower maximum, one comparison amplifier a loser onto a shared follower node
.subckt lower_max in1 in2 in3 in4 in5 in6 in7 out fb vbp vbn pd vdd vss

* loser 1
XT1 tail1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 25 nA
XA1 diode1 in1 tail1 tail1 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the tail sits 0.5 V or more above drive at every corner; 40 um2 for offset
XB1 drive1 fb tail1 tail1 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XD1 diode1 diode1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 um2 for offset, clear of the 4-8 um bin
XE1 drive1 diode1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XF1 vdd drive1 out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide and short for a low vgs, its mismatch is divided by the loop gain
XC1 drive1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, loop unity gain near 30 kHz

* loser 2
XT2 tail2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xt1
XA2 diode2 in2 tail2 tail2 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XB2 drive2 fb tail2 tail2 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XD2 diode2 diode2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XE2 drive2 diode2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XF2 vdd drive2 out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xf1
XC2 drive2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches xc1

* loser 3
XT3 tail3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xt1
XA3 diode3 in3 tail3 tail3 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XB3 drive3 fb tail3 tail3 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XD3 diode3 diode3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XE3 drive3 diode3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XF3 vdd drive3 out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xf1
XC3 drive3 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches xc1

* loser 4
XT4 tail4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xt1
XA4 diode4 in4 tail4 tail4 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XB4 drive4 fb tail4 tail4 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XD4 diode4 diode4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XE4 drive4 diode4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XF4 vdd drive4 out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xf1
XC4 drive4 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches xc1

* loser 5
XT5 tail5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xt1
XA5 diode5 in5 tail5 tail5 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XB5 drive5 fb tail5 tail5 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XD5 diode5 diode5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XE5 drive5 diode5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XF5 vdd drive5 out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xf1
XC5 drive5 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches xc1

* loser 6
XT6 tail6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xt1
XA6 diode6 in6 tail6 tail6 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XB6 drive6 fb tail6 tail6 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XD6 diode6 diode6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XE6 drive6 diode6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XF6 vdd drive6 out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xf1
XC6 drive6 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches xc1

* loser 7
XT7 tail7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xt1
XA7 diode7 in7 tail7 tail7 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XB7 drive7 fb tail7 tail7 sky130_fd_pr__pfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xa1
XD7 diode7 diode7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XE7 drive7 diode7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xd1
XF7 vdd drive7 out vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xf1
XC7 drive7 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matches xc1

* shared sink
* the amplifier whose loser lies above fb drives its follower up and the others cut theirs off, so out
* is the highest input to within its offset and n*U_T*ln(7) over the loop gain
XS1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 50 nA puts the second pole near 100 kHz
XS2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sink unit

* power-down
XMP1 drive1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 drive2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 drive3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP4 drive4 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP5 drive5 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP6 drive6 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP7 drive7 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP8 out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

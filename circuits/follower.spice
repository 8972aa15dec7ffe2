* level follower, pfet-input two-stage miller amplifier
.subckt follower inp inn out vbp vbn pd vdd vss

* first stage
* vbn belongs to the shared bias bus and is not used in this block
XM1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 25 nA tail
XM2 mirror inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion for headroom, 40 um2 for offset
XM3 gate inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xm2
XM4 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 64 um2 for offset, clear of the 4-8 um bin
XM5 gate mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xm4

* second stage
XM6 out gate vss vss sky130_fd_pr__nfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror current density, sinks the load and the divider, 245 nA at 60 mV at low passives
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six units, 150 nA leaves xm6 55 nA beside the divider's 95 nA at low passives
XM8 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load unit
XM9 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load unit
XM10 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load unit
XM11 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load unit
XM12 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load unit

* compensation
XC1 zero gate sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, unity gain near 25 kHz
XR1 zero split vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ half of 1.5 MOhm, above 1/gm of xm6
XR2 split out vss sky130_fd_pr__res_xhigh_po_0p35 l=100 $ other half

* power-down
XMP1 gate pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 out pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the divider and thr follow to ground
.ends

* threshold divider
.subckt divider hi lo thr tap vss

* upper half
XR1 hi upper1 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ 0.81 MOhm a piece, 11 MOhm in all at the low corner
XR2 upper1 upper2 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ equal piece, small voltage coefficient
XR3 upper2 upper3 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ equal piece, small voltage coefficient
XR4 upper3 upper4 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ equal piece, small voltage coefficient
XR5 upper4 upper5 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ equal piece, small voltage coefficient
XR6 upper5 upper6 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ equal piece, small voltage coefficient
XR7 upper6 upper7 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ equal piece, small voltage coefficient
XR8 upper7 thr vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ equal piece, small voltage coefficient

* lower half, tapped at a quarter of the way up from lo for the dark reference's catch
XR9 thr lower1 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ matches the upper half
XR10 lower1 lower2 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ matches the upper half
XR11 lower2 lower3 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ matches the upper half
XR12 lower3 tap vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ matches the upper half
XR13 tap lower5 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ matches the upper half
XR14 lower5 lower6 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ matches the upper half
XR15 lower6 lower7 vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ matches the upper half
XR16 lower7 lo vss sky130_fd_pr__res_xhigh_po_0p35 l=110 $ matches the upper half

* kickback reservoir
XC1 vss thr sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against comparator kickback
.ends

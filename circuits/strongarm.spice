* strongarm comparator with sr latch
.subckt strongarm inp inn clk pd_n out vdd vss

* clock gate, nand of clk and pd_n, so the latch stays reset in power-down
XM1 clkb clk clks vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l, low crowbar on 10 ns edges
XM2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l, low crowbar on 10 ns edges
XM26 clks pd_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM27 clkb pd_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail and input pair
XM3 tail clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak tail, slower tail rise and less kickback
XM4 x1 inp tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 um2 for offset, small gate for kickback
XM5 x2 inn tail vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm4

* regenerative latch
XM6 o1 o2 x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l above minimum for matching
XM7 o2 o1 x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm6
XM8 o1 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ l above minimum for matching
XM9 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm8

* reset while clk is low
* the x nodes are cleared too, so that no charge from the last decision is left
XM10 x1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small switch, l for leakage at ff
XM11 x2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small switch, l for leakage at ff
XM12 o1 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small switch, l for leakage at ff
XM13 o2 clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small switch, l for leakage at ff

* output buffers
* the sr latch is driven through inverters so that its state never loads o1 and o2 unequally
XM14 resetb o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ strong against xm15
XM15 resetb o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, threshold above the latch common mode
XM16 setb o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm14
XM17 setb o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xm15

* sr latch
XM18 out setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l for leakage at ff
XM19 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l for leakage at ff
XM20 out setb stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l for leakage at ff
XM21 stack1 outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l for leakage at ff
XM22 outb resetb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l for leakage at ff
XM23 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l for leakage at ff
XM24 outb resetb stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l for leakage at ff
XM25 stack2 out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, l for leakage at ff

.ends

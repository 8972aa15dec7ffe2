Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and its fix. Figures name
the run that gave them. All runs are on the schematic with estimated wire loads.

Winner loop rings up with a large T
-----------------------------------

The first array used one T device of 20/20 um (400 um2) per cell. A transient of the main array with its
cascodes and ideal input currents (``tran`` at tt, no clock) ran the winner node above 5 V within 4 us and
collapsed all three arrays. The kit's model gives that device a drain transcapacitance C_dg of -0.40 pF at
10 nA, so a rise of the common node pushes every u node up. The damping of the winner loop is then about
g*(C_u - C_dg), which is negative while C_u is below C_dg, and C_u is only about 60 fF.

Attempts, each a transient of the three arrays with ideal tails and the permuted list stepped to the upper
list at 20 us (arrays alone, tt unless stated):

=====================================================  ==========================================================
Change                                                 Result
=====================================================  ==========================================================
20/20 single device, 20 fF on u                       runaway to 8.5 V
three 16/8.5 in series (C_dg 0.12 pF), 40 fF on u      stable at rest, limit cycle of 0 to 1.2 V after the step
three 16/8.5 in series, 90 fF on u                     stable at rest at tt, ss and ff, limit cycle after the step
five 10/8.5 in series, 90 fF on u                      limit cycle after the step
three 16/8.5 in series, 160 fF on u                    growing oscillation after the step
one 12/8.5 (102 um2), 40 fF on u                       settles, old winner below 0.5 V after 90, 120 and 64 us
                                                       at tt, ss and ff
=====================================================  ==========================================================

The array now uses one 12/8.5 device for T and a 40 fF MIM capacitor on every u node. This misses the
design review's T area of 400 um2 (finding R1), which stands on the pending list. With the kit's mismatch
model (vth0 only, 3.356 mV um) the pair sigma of a 102 um2 T is 0.47 mV, about 1.3% of I_M at tt. The voff
term that R1 adds is not in the kit's combined library, so the offset bench cannot show it.

Offset sweep takes minutes a sample
-----------------------------------

The offset bench first swept the whole circuit in 10 pA steps. Each of the 301 points fell back to gmin
stepping, so one sample took 11 to 13 minutes. The comparators and logic carry no dc current, so the bench
now sweeps the analog core alone. The fallback remained, and it went away only when the follower was
replaced by an ideal amplifier (11 points in 3.4 s), so the follower's operating point is what Newton cannot
track from one point to the next. The bench now sweeps 8.5 to 11.5 nA in 0.1 nA steps and then the crossing
it finds in 5 pA steps, 72 points in all.

Follower nulling resistors joined
---------------------------------

Both followers named the node between their two nulling resistors ``null``, which ngspice treats as global.
The two followers leaked 90 nA into each other and dhi stuck at 0.46 V. The node is now ``split``.

False operating points with the divider
---------------------------------------

In 1 of 30 mismatch samples of the stability bench, the res_xhigh_po divider and the comparator gates settled
at a thr of 26 V to 4.8 kV. The stability bench finds its operating point by source stepping alone
(``noopiter gminsteps=0``) from node sets along the divider, and checks that every divider node lies between
dlo and dhi. The offset bench checks that thr lies between the two levels.

Comparator decisions
--------------------

The comparator bench at tt gave wrong decisions at 20 mV until the following were changed. Trapezoidal
integration put false charge on the floating tail and drain nodes, so the comparator bench runs with
``method=gear``. The input-pair drains kept charge from the last decision, so they are reset to ground with
the latch. A tail of L = 1 um charged the drains in about 1 ns and the kickback landed during the decision,
so the tail is L = 4 um. An SR latch of NOR gates on the latch outputs loaded the two sides unequally, so
inverters with a threshold above the latch's common mode now drive a NAND latch. Devices of L = 0.15 um
leaked 6 to 21 nA at ff and 70 C, so the latch uses L = 0.35 um.

Marker ramp read as extra lists
-------------------------------

The lists measurement takes each list's expected code from a marker waveform in the bench. Its 10 ns ramps
pass through intermediate codes, which the first measurement read as five extra lists. Spans shorter than
1 us are now dropped.

One analysis for each run with the logic
----------------------------------------

With the d_cosim logic in the netlist, a second analysis in the same ngspice run (an ``op`` followed by a
``tran``) left the co-simulation with no inputs, and ngspice only warned. Every deck that includes the logic
runs exactly one analysis.

Reset in the logic bench
------------------------

The Icarus bench started rst_n at 0, which gives no falling edge, so the asynchronous reset never fired and
the outputs stayed unknown. The bench now drives rst_n from unknown to 0.

Open items
----------

dlo follows a soft maximum. The seven nfet followers of the lower shifter share one tail, so with seven
nearly equal losers sh sits about n U_T ln 7 above the single-input level of the feedback side. The levels
bench reads dlo 78 to 95 mV above the highest loser of replica B at the three corners, which lifts thr by half
that. The margins still exceed 300 mV. The lower_tracking row is pending.

The comparator's offset sigma is 11.8 mV in 30 samples of its own bench at tt (3 sigma 35.3 mV against a
budget of 35 mV). A larger input pair would close it at the cost of more kickback.

The offset bench needed source stepping alone (``noopiter gminsteps=0``) because in 8 of 30 samples the first
direct solve overflowed inside the poly resistor model, and ngspice's error voids the run.

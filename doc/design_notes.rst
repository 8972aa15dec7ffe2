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

Offset sweep
------------

The offset bench first swept the whole circuit in 10 pA steps. Each of the 301 points fell back to gmin
stepping, so one sample took 11 to 13 minutes. The comparators and logic carry no dc current, so the bench
sweeps the analog core alone. The fallback remained, and it went away only when the follower was replaced
by an ideal amplifier (11 points in 3.4 s), so the follower's operating point is what Newton cannot track
from one point to the next. The bench then swept 8.5 to 11.5 nA in 0.2 nA steps and the crossing it found
in 10 pA steps, with source stepping alone (``noopiter gminsteps=0``).

In the clean-clone CI run of that bench, 3 of 30 samples (16, 20 and 22) gave no value. Every sweep point
fell back to source stepping from zero, and some climbs ended on false states: thr at 10^6 to 10^7 V, or dhi
at 1.87 V. Raising ITL2 to 1000 kept the fallback at every point. With ngspice's own chain (direct solve,
then gmin stepping) 29 of 30 samples gave a value and sample 14 still ended on a false point, thr at 2.2 kV.

The bench now ramps in1 in a transient, 8.5 to 11.5 nA and back at 1 pA/us, and averages the currents at the
two crossings; a transient carries the operating point from one input to the next and never restarts Newton.
Two more faults met on the way:

* With source stepping alone, the transient's own operating point started with vbp at 1.08 V instead of
  0.89 V and both levels near 0.31 V, and the circuit was still drifting 1 ms later. ngspice's own chain
  gives the same operating point as a separate ``op``.
* Under trapezoidal integration 10 of 30 samples rang the winner loop by hundreds of millivolts and the u
  nodes crossed several times, giving offsets up to 15% of I_M. With ``method=gear`` the u nodes move
  smoothly.

Result (``signoff sim`` of the offset bench at tt, schematic, 30 samples): sigma 1.03% of I_M, every sample
with a value, the lag of each crossing 74 to 76 pA, 1 min 24 s on 8 cores. In the 29 samples where the dc
sweep with ngspice's own chain gave a value, the two benches agree within 0.0052% of I_M.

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

False operating points of the levels bench under mismatch
---------------------------------------------------------

The levels bench found its operating point by ngspice's own chain. Run over 30 fixed-seed samples at tt
(``signoff sim`` of the levels bench with ``--samples 30``), 3 samples were voided by an overflow inside the
poly resistor model's voltage term ("out of range for ^") and sample 8 ended on a false state with thr at
4.1 kV, dhi at 2.8 V and dlo at -0.96 V, which read as a dlo error of 1127 mV. Node sets along the divider
alone left one void and the false state of sample 8. A pseudo-transient operating point (``optran``, 3 ms)
took over 12 minutes for some samples and was stopped. The bench now uses source stepping alone from the
node sets, as the stability bench does: 29 of 30 samples give a value, and sample 26 is still voided by the
overflow. The figures without mismatch at tt moved by at most 0.3 mV.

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

The array attempts under "Winner loop rings up with a large T" ran with trapezoidal integration, which rang
the winner loop in the offset bench (see "Offset sweep"). A fourth attempt repeated the 20/20 um T (400 um2,
40 fF on u) in the whole circuit under gear integration: ``signoff sim`` of the lists bench at tt, in a
scratch copy with T and ``method=gear`` changed, gave 0 of 3 lists. From 48 us on, all eight u nodes sat at
one level 260 to 600 mV below thr, with single nodes lifting briefly, so the collapse is not an artefact of
trapezoidal steps. The t_area item stays on the pending list.

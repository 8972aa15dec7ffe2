Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. The table
keeps each finding with its failing case, its severity, the fix taken and the bench or run that covers it,
with the result of the circuit as it now stands. Results name the run. Whole-circuit figures come from
``signoff run signoff/wta8.toml`` with the core (wta_array) extracted from its layout and every other block
on the schematic, at tt, ss, ff and the crossings fs, 1.62 V, 70 C (fs_hot_low) and ff, 1.98 V, 0 C (ff_cold).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench and result
   * - R1
     - The offset budget left out the voff mismatch of nfet_01v8. A T of 64 um2 gives about 3.75% of I_M
       pair sigma at tt against the 2% row.
     - serious
     - The premise does not hold for the library that the sign-off simulates (finding F7), so the area rule
       was dropped. T is 6/8.5 um (51 um2), outside the 4 to 8 um bin, a size set by the winner loop's
       damping (findings F2 and G1).
     - offset bench, 30 samples at tt (offset row): sigma 1.48% of I_M, met against 2%. The stretch row
       (1.4%) is missed and listed.
   * - R2
     - The winner level at 1.62 V lies above the pfet pair's input range, so dhi's follower has no gain.
     - serious
     - dhi's follower compares nfet-shifted copies of replica A's highest node and of dhi (shifter). Pins
       are held at least 0.15 V above the winner.
     - levels bench: dhi_error_mv (upper_tracking row), pin_headroom_mv (pin_headroom row); stability
       bench at ss.
   * - R3
     - A 9 nA replica input can overtake the 10 nA one and collapse a decision level.
     - serious
     - D̄ is replica A's highest node through the shifter. The replica sources are unit mirrors sized for a
       sigma of 0.15 nA for the excess of the 10 nA input over the 9 nA inputs.
     - replica bench, 30 samples (replica_excess_a and replica_excess_b rows); offset bench prints
       level_gap_mv for every sample.
   * - R4
     - Replica inputs without cascodes shift D̲ by 20 to 190 mV at ss against the main losers.
     - serious
     - Every replica input passes through the same cascode block as a main input.
     - levels bench: upper_match_mv and lower_match_mv (upper_match and lower_match rows).
   * - R5
     - With 400 um2 gates the winner loop's damping falls to about 0.23 at 150 nA.
     - serious
     - A fixed tail of 25 nA and a damping diode in each array, 40 fF on every main u node and 150 fF on
       every replica u node, and a T of 51 um2 (findings F2, F7 and G1).
     - winner bench: phase margin 52.4 deg at worst for the main array against 45
       (winner_loop_margin, met), ripple 0.00 mV at most after a bump (level_ripple, met). Lists bench:
       6 of 6 lists, settle 179 µs at ss. Supply 2.448 µA at tt.
   * - R6
     - Kickback of a 0.5 um2 input pfet on a 60 fF node is 40 to 100 mV against a 20 mV budget.
     - minor
     - Kickback budget of 100 mV, recovered before the next strobe.
     - lists bench prints kickback_mv and u - thr at each strobe; the comparator bench prints kickback_mv
       and counts wrong decisions over its input ladder and on two losers held through 100 MOhm
       (comparator_decisions row).
   * - R7
     - The CPU estimate was made for a shorter lists run.
     - minor
     - 1060 us with the dark step, 10 ns clock edges, 0.5 us maximum step.
     - CI time recorded in the README.
   * - R8
     - About 1.07 V across 5.1 MOhm at ss is 210 nA of divider current, beyond the follower budgets.
     - minor
     - Divider of at least 10 MOhm at the low resistor corner. dlo sinks it at 40 mV.
     - levels bench: dlo_error_mv; stability bench with the divider as load; crossing runs with the
       passives against the transistors (``make crossings``, table in the crossing runs document).

Second reading of the plan
--------------------------

Three more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Fix
     - Status
   * - S1
     - No configuration checks the core as extracted, so a drawn array with two u wires swapped or with
       60 mV of coupling loss would pass the schematic rows with no DRC or LVS.
     - A second configuration of kind analog for wta_array, whose levels and lists benches run the whole
       circuit around the extracted core at all three corners with the same limits.
     - Built. signoff/wta_array.toml passes DRC (KLayout and Magic), LVS and its core_match row, and every
       bench of signoff/wta8.toml runs around the extracted core.
   * - S2
     - D̲ taken at one fixed 9 nA node of replica B misses the highest loser when the seven differ by
       mismatch, so thr can sit 0.2 V below the midpoint at ss.
     - The highest of the seven losers is taken by a maximum circuit whose output buffer is dlo's
       follower.
     - Built, with a maximum that has gain (finding F5). The levels bench compares dlo with the highest
       of ub1 to ub7: 0.94 to 2.12 mV at the five corners (lower_tracking) and at most 4.81 mV in 30
       fixed-seed samples at tt, ss and ff (lower_tracking_mismatch), both met.
   * - S3
     - Only the 24 T devices were planned in the common-centroid pattern, so a gradient shifts the main T*
       devices against the replica T* devices.
     - All 48 devices in one common-centroid pattern, each main T* split into four units of the replica T*
       size.
     - The schematic already splits each main T* into four units of the replica size. The layout is not
       drawn yet; the rule stands in the layout entry of the pending list.

Second review, after the first circuit
--------------------------------------

The first transistor-level circuit was read against the specification and the plan, with two cases run in
simulation and the crossings run outside CI. Every finding has its repair and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Covering bench and result
   * - F1
     - A 0 nA pin falls to its u node, and a dark input that becomes a 1 nA winner gave a valid code after
       389 us at ss.
     - serious
     - A pedestal of about 0.1 nA into each of the 24 pins, mirrored from iref, keeps every cascode on.
     - lists bench with the dark step after the lit dark frame (in0 lit, then in1): 6 of 6 lists at every
       corner, dark step right after 179 µs at ss (settle row, met).
   * - F2
     - Replica B's winner loop ran into a limit cycle of about 185 kHz, moving dlo by 50 to 90 mV.
     - serious
     - Replica cells equal to the main cell, tail and capacitor included, and T cut to 60 um2 (51 um2 since
       finding G1).
     - winner bench: phase margin 16.7 to 27.9 deg against 45 before the cell rework, and 52.7 to 57.4 deg
       for the main array since (finding G1 below, winner_loop_margin, met); ripple
       on every u node, dhi, dlo and thr 300 to 400 us after a 5% iref bump of 2 us, with 5% of each tail
       drawn for the same 2 us so that every loop sees about 3 mV, under 0.1 us steps (level_ripple,
       met). The offset bench now runs with trapezoidal steps of 0.25 us and fails a sample whose u nodes
       cross twice.
   * - F3
     - Pin headroom of 115 mV against 150 mV at fs, 1.62 V, 70 C.
     - serious
     - vcas from a copy of the winner level less a pfet diode matched to the cascodes.
     - levels bench at the corner fs_hot_low, now part of the configuration: 202.3 mV. The crossing runs
       found ff, 1.98 V, 0 C at 148.9 mV after T was cut, so the vcas stack was raised and that crossing is
       the corner ff_cold, now at 164.4 mV (design notes).
   * - F4
     - 1 or 2 of 30 levels samples voided at most corners by the poly resistor model.
     - serious
     - The levels bench ramps the supply from zero and reads each list after it has settled, with no node
       sets.
     - levels bench: every one of 30 samples gave a value at tt, ss and ff (lower_tracking_mismatch,
       winner_margin_mismatch and loser_margin_mismatch rows). This run is also the start-up proof.
   * - F5
     - dlo followed a soft maximum 78 to 95 mV above replica B's highest loser.
     - serious
     - One comparison amplifier a loser onto a shared follower node.
     - levels bench: lower_tracking at most 2.12 mV and lower_tracking_mismatch at most 4.81 mV (tt, ss and
       ff), met.
   * - F6
     - ``make`` built only the logic.
     - minor
     - The default goal is the lists run.
     - ``make`` in a fresh clone runs the lists bench at tt and prints every strobe.
   * - F7
     - The voff mismatch term of the first review is not in the library that the sign-off simulates.
     - minor
     - The T area rule was dropped. The offset row holds with the combined library, which varies vth0
       alone; the discrete library's voff term would raise the offset, and the datasheet gives that as an
       estimate.
     - offset row, 1.48% of I_M in 30 samples at tt, met.
   * - F8
     - upper_match_mv prints below 1 mV at some corners and read as a unit slip.
     - minor
     - Every levels and winner figure that can print below 1 mV is listed in the bench's as_printed.
     - levels and winner benches at every corner, no figure refused.

Third review, and the review of the revised plan
------------------------------------------------

The block as it stood after the second review was read again on the extracted core, and the plan for the cell
rework was then checked by arithmetic. Findings G1 to G5 come from the first reading and P2 to P4 from the
second. P1 and P5 concern the 32-input version and stand with it. Results come from the clean-clone CI run of
26 December 2026 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Repair
     - Covering bench and result
   * - G1
     - The winner loops were underdamped. The common node fed about 84 fF into u (T's drain transcapacitance
       and T*'s gate-source capacitance) against about 105 fF of C_u. A 10 nA step into each common node at tt
       moved the winner's u the wrong way by 37% (main) and 40% (replica B) first, with 51% and 65% overshoot,
       and the phase margin was 16.7 to 27.9 deg.
     - serious
     - A diode-connected nfet at each common node, a scaled copy of T at T's gate voltage (8 fingers of 10/1
       um), adds to the common node's conductance without adding to X and carries about 365 nA that follows
       the winner's current. One fixed 25 nA unit stays in each tail. T was cut to 6/8.5 um, and every replica
       u node carries about 150 fF. The attempts are in the design notes.
     - winner bench, the worse of the ac and the step figure. Main array 52.4 (ff_cold) to 57.1 deg, replica A
       77.6 to 79.7 deg, replica B 71.2 to 75.4 deg and the dim list's winner 54.2 to 60.7 deg at the five
       corners, the ac figure being the worse throughout. A 5 nA step moves the main winner the wrong way by
       20 to 24%, with at most 1.4% overshoot. The arrays-alone bench gives 46.6 deg (tt) and 47.8 deg (ss) for
       one array of 32 cells.
   * - G2
     - A near loser's level rode on T's barrier lowering (80 mV per 1% of current). A 9.6 nA loser beside the
       10 nA winner had -49 mV (tt) and -75 mV (ss) of margin, which the 30-sample rows cannot see.
     - serious
     - An nfet cascode of 2/1 um on T's drain in every cell, with its gate vcn from copies of T and the
       cascode at a quarter of a winner's density.
     - near-loser bench, the loser current at which the loser margin falls to 100 mV: 9.9925 nA (ss) to 9.9936
       nA at the five corners against 9.8 nA, and a 9.5 nA loser keeps 392 to 484 mV. The yield record
       (``make yield``, real-number model, 26 December 2026) covers G2 with the mismatch sources that it
       names drawn: 17,000 lists a corner at tt, ss and ff, none below 100 mV and none invalid or wrong,
       lowest loser margins 437.3 mV (tt), 461.8 mV (ss) and 380.2 mV (ff).
   * - G3
     - The lower maximum lost headroom at ss when dlo was high, and lower_tracking_mismatch ran at tt alone.
     - moderate
     - The cascode keeps dlo at 57 to 61 mV at the five corners, so no change of the lower maximum was needed.
     - levels bench, lower_tracking_mismatch in 30 samples at tt, ss and ff: 4.19, 4.10 and 4.37 mV at worst
       against 10 mV.
   * - G4
     - dlo spread from 0.10 to 0.63 V over 30 samples of the offset bench, which is G2 seen in replica B.
     - part of G2
     - as G2
     - offset bench, 30 samples at tt: dlo 52 to 123 mV at the trip point, dhi 1.004 to 1.023 V.
   * - G5
     - CI hung in the model bench's transistor run, on a lost wakeup in ngspice's Icarus shim, in 7 of 30
       corner runs on the review machine.
     - serious
     - The levels bench, the supply bench and the model bench's transistor run use the analog core with the
       comparators and their loads and no cosimulated logic, and the model bench refuses a deck with d_cosim.
       The lists bench keeps the logic.
     - the model bench's transistor run ended at every corner in each of the five clean-clone CI runs made
       after the change (25 corner runs).
   * - P2
     - An offset small enough for the yield needs a T whose drain transcapacitance stops the loop.
     - serious
     - The cascode (G2) takes the loser margin off the offset. T was cut to 51 um2 for the loops, within the
       2% offset row.
     - offset row, 1.48% of I_M in 30 samples at tt against 2%, and the near-loser row as G2.
   * - P3
     - A tail that grows with the winner's current makes a dim winner invalid on a bad die.
     - serious
     - The diode's share of the tail follows the winner, but one fixed unit stays. A dim list (one 1 nA input,
       the rest dark) joins the levels bench, its nominal rows and its mismatch rows.
     - levels bench: the dim list's winner sets the worst winner margin, 207.7 mV (ff) to 361.6 mV (ss)
       nominal, and 271.1 (tt), 303.2 (ss) and 195.0 mV (ff) at worst over 30 samples, against 100 mV. The
       yield record's dim lists give 257.0 mV (tt) and 280.2 mV (ss) at worst over 8,000 lists each (``make yield``, 26 December 2026).
   * - P4
     - A stacked T or a cascode does not shrink X, and the damping formula overstates the C_u lever.
     - serious
     - X is taken from the cell's simulated vc-to-u transfer. The cell bench prints the cell's terms and the
       open-loop margin they give, and the formula was calibrated on a C_u sweep (design notes).
     - cell bench at tt: X 93.0 fF, 59.0 deg open loop at 185 kHz (``signoff sim``, extracted core).

Fourth review, after the cell rework
------------------------------------

The cell rework was read again on the extracted core with operating points and transients. The findings,
their fixes and the benches that now cover them follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench and result
   * - H1
     - A dark frame reported a valid code. With every input at 0 nA, one dark pin ended above thr in all 8
       mismatch samples at ss and ff, and after a 3 ms dark power-up one dark node sat 239 to 245 mV above
       thr at ss.
     - serious
     - A dark flag with its own comparator; the logic holds valid low while it is high. It was first a
       ninth main-array cell fed with half of iref, and is now the dark sense (J1): a copy of T and its
       cascode that sinks the winner's current from udark against half of iref and a pedestal.
     - levels bench: udark sits 271.5 (fs_hot_low) to 464.0 mV (ss) above thr with every input dark and
       449.7 to 561.7 mV below it beside the dim list's 1 nA winner (dark_frame row); 320.3 mV at worst over
       30 samples at tt, ss and ff (dark_frame_mismatch). Lists bench: the dark frame after the permuted
       list drops valid after 109 µs at ss. Clean-clone CI run of 26 December 2026. Yield record: the dark
       list on every die, H5.
   * - H2
     - Settling grows as the winner's gap over the next input shrinks, and the datasheet gave 200 µs without its condition.
       in3 from 10.5 to 9.8 nA beside in2 at 10 nA took about 715 µs at ss, and a step to a 0.5 nA winner did
       not settle in 260 µs.
     - minor
     - The datasheet states the settling for steps within the family, and the lists bench runs both steps
       as listed cases with no row.
     - lists bench at ss and fs_hot_low: in3 from 10.5 to 9.8 nA is right after 729 and 679 µs; beside the
       0.5 nA winner udark holds valid low from 109 µs on. The datasheet gives 200 µs for the family only.
   * - H3
     - An over-range winner lowers the pin headroom and raises the supply: a 50 nA winner left 110 to 133 mV
       of headroom, and the supply rose to about 4 µA at tt.
     - minor
     - The levels bench prints a 20 nA and a 50 nA winner beside 9 nA losers, and the datasheet's operating
       conditions give the behaviour.
     - levels bench, printed: a 20 nA winner decodes with 142.8 to 170.4 mV of pin headroom and 2.71 to
       2.83 µA of supply, a 50 nA winner with 109.1 to 132.4 mV and 3.88 to 4.11 µA, at the five corners.
   * - H4
     - The datasheet's worst winner-loop figure was not the worst over the corners and the crossings.
     - minor
     - The datasheet names the worst over both, with its run.
     - winner bench and ``make crossings``: the worst winner-loop margin over the five corners and the five
       crossings is 51.9 deg at ss, 1.62 V, 0 C with low passives (crossing runs of 26 December 2026), against
       52.4 deg at ff_cold, the worst corner. The datasheet's winner-loop section gives both.
   * - H5
     - The yield record skipped ff, where the dim winner's margin is lowest, and claimed every mismatch
       source as drawn.
     - minor
     - ``make yield`` runs tt, ss and ff with the dark list added, and doc/yield.rst names the sources that
       are drawn and those that are not.
     - ``make yield`` of 26 December 2026 on the real-number model: 17,000 lists a corner at tt, ss and ff
       (upper and dim lists on every cell and the dark list, 1000 dies), none below 100 mV, none invalid or
       wrong, no dark list valid; the lowest margins are 175.7 mV (dim winner) and 341.9 mV (udark in the
       dark list) at ff. doc/yield.rst lists the sources drawn and the seven that are not.

Fifth review, dark frames and settling
--------------------------------------

Two findings on the block with the dark flag and power-down.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering bench and result
   * - J1
     - A settled dark frame lit by one 1 nA input took 324 µs at ss; the dark cell held the common node.
     - serious
     - A dark sense outside the array, with a catch on udark.
     - lists bench at ss: 159 µs (settle_dark_lit).
   * - J2
     - The datasheet's 200 µs settling read as true of every die; under mismatch some steps at ss take longer.
     - minor
     - The Operation section names nominal devices and the mismatch case.
     - none; the datasheet alone.

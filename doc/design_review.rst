Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. The table
keeps each finding with its failing case, its severity, the fix taken and the bench or run that covers it,
with the result of the first transistor-level circuit. Results name the run. All are on the schematic.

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
     - T of at least 400 um2 with L of at least 8 um, outside the 4 to 8 um bin. The first circuit misses
       the area: a T of 400 um2 rings the winner loop up in the kit's model (design notes, winner loop), so
       T is 12/8.5 um (102 um2). The kit's combined library varies vth0 alone.
     - offset bench, 30 samples at tt (offset row): sigma 1.03% of I_M in ``signoff sim`` at tt, met. The
       area rule stands on the pending list.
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
     - Main tail of 300 nA, replica T* and tails at a quarter. The loop also needed 40 fF on every u node
       and a smaller T (design notes).
     - lists bench: settle_us, u - thr at each strobe (function_typical, unique_winner, settle rows);
       supply bench (supply row).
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
     - 800 us with reset, 10 ns clock edges, 0.5 us maximum step.
     - CI time recorded in the README.
   * - R8
     - About 1.07 V across 5.1 MOhm at ss is 210 nA of divider current, beyond the follower budgets.
     - minor
     - Divider of at least 10 MOhm at the low resistor corner. dlo sinks it at 40 mV.
     - levels bench: dlo_error_mv; stability bench with the divider as load. The crossing runs with
       passives against transistors are not run yet (pending).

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
     - The core is not drawn yet. The rule stands in the layout entry of the pending list.
   * - S2
     - D̲ taken at one fixed 9 nA node of replica B misses the highest loser when the seven differ by
       mismatch, so thr can sit 0.2 V below the midpoint at ss.
     - The seven losers are raised by pfet followers (lifter) and their highest is taken by nfet followers
       sharing one source, with a matched pair in dlo's feedback path.
     - Built. The levels bench compares dlo with the highest of ub1 to ub7 without mismatch
       (lower_tracking row) and in 30 fixed-seed samples at tt (lower_tracking_mismatch row). The nfet
       followers share one tail, so dlo follows a soft maximum: 78 to 95 mV high without mismatch at tt, ss
       and ff, and 5.1 to 61 mV high in 29 of 30 samples (``signoff sim`` of the levels bench). The case's
       error of about 0.4 V does not appear. Both rows are pending.
   * - S3
     - Only the 24 T devices were planned in the common-centroid pattern, so a gradient shifts the main T*
       devices against the replica T* devices.
     - All 48 devices in one common-centroid pattern, each main T* split into four units of the replica T*
       size.
     - The schematic already splits each main T* into four units of the replica size. The layout is not
       drawn yet; the rule stands in the layout entry of the pending list.

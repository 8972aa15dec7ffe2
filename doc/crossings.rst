Crossing runs
=============

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

Run on 25 December 2026, on the project as committed, with the drawn core extracted. Each block's shortest bench was run once, nominal (no mismatch samples), at each crossing: ss_hot (ss, 1.62 V, 70 C, high passives), ff_hot_low (ff, 1.62 V, 70 C, low passives), ff_cold (ff, 1.98 V, 0 C, low passives), sf_cold_low (sf, 1.62 V, 0 C, typical passives), ss_low_passives (ss, 1.62 V, 0 C, low passives), ff_high_passives (ff, 1.98 V, 70 C, high passives).
The crossing fs, 1.62 V, 70 C with high passives is a corner of the configuration and is run by CI.

Each run is ``signoff sim signoff/wta8.toml BENCH --corner CROSSING --samples 0`` in a copy of the project whose configuration holds the crossings as corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Result
     - Rows
   * - levels
     - ss_hot
     - pass
     - winner_margin met 400.013 mV; loser_margin met 423.362 mV; upper_tracking met 0.0577213 mV; lower_tracking met 0.749571 mV; upper_match met 1.6632 mV; lower_match met 1.67125 mV; pin_headroom met 185.332 mV
   * - levels
     - ff_hot_low
     - pass
     - winner_margin met 366.015 mV; loser_margin met 389.492 mV; upper_tracking met 0.0974291 mV; lower_tracking met 0.849111 mV; upper_match met 2.14252 mV; lower_match met 1.3847 mV; pin_headroom met 168.776 mV
   * - levels
     - ff_cold
     - FAIL
     - winner_margin met 402.071 mV; loser_margin met 426.105 mV; upper_tracking met 0.0321351 mV; lower_tracking met 0.1283 mV; upper_match met 2.59744 mV; lower_match met 6.29264 mV; pin_headroom missed 148.851 mV
   * - levels
     - sf_cold_low
     - pass
     - winner_margin met 397.748 mV; loser_margin met 419.2 mV; upper_tracking met 0.0248647 mV; lower_tracking met 0.046068 mV; upper_match met 0.343979 mV; lower_match met 5.70658 mV; pin_headroom met 153.744 mV
   * - levels
     - ss_low_passives
     - pass
     - winner_margin met 415.185 mV; loser_margin met 438.323 mV; upper_tracking met 0.0315033 mV; lower_tracking met 0.512093 mV; upper_match met 0.299617 mV; lower_match met 8.30697 mV; pin_headroom met 160.581 mV
   * - levels
     - ff_high_passives
     - pass
     - winner_margin met 364.732 mV; loser_margin met 390.413 mV; upper_tracking met 0.0665305 mV; lower_tracking met 0.811109 mV; upper_match met 4.1858 mV; lower_match met 1.49577 mV; pin_headroom met 171.57 mV
   * - winner
     - ss_hot
     - FAIL
     - winner_loop_margin missed 27.8749 deg; level_ripple met 0.000132907 mV
   * - winner
     - ff_hot_low
     - FAIL
     - winner_loop_margin missed 21.7795 deg; level_ripple met 0.000352072 mV
   * - winner
     - ff_cold
     - FAIL
     - winner_loop_margin missed 16.6843 deg; level_ripple met 0.000212491 mV
   * - winner
     - sf_cold_low
     - FAIL
     - winner_loop_margin missed 19.9985 deg; level_ripple met 0.000167994 mV
   * - winner
     - ss_low_passives
     - FAIL
     - winner_loop_margin missed 17.5367 deg; level_ripple met 0.00015335 mV
   * - winner
     - ff_high_passives
     - FAIL
     - winner_loop_margin missed 27.4128 deg; level_ripple met 0.000199117 mV
   * - stability
     - ss_hot
     - pass
     - stability met 74.802 deg
   * - stability
     - ff_hot_low
     - pass
     - stability met 70.4132 deg
   * - stability
     - ff_cold
     - pass
     - stability met 70.5307 deg
   * - stability
     - sf_cold_low
     - pass
     - stability met 72.5957 deg
   * - stability
     - ss_low_passives
     - pass
     - stability met 70.4304 deg
   * - stability
     - ff_high_passives
     - pass
     - stability met 74.8894 deg
   * - comparator
     - ss_hot
     - pass
     - comparator_decisions met 0 errors
   * - comparator
     - ff_hot_low
     - pass
     - comparator_decisions met 0 errors
   * - comparator
     - ff_cold
     - pass
     - comparator_decisions met 0 errors
   * - comparator
     - sf_cold_low
     - pass
     - comparator_decisions met 0 errors
   * - comparator
     - ss_low_passives
     - pass
     - comparator_decisions met 0 errors
   * - comparator
     - ff_high_passives
     - pass
     - comparator_decisions met 0 errors
   * - replica
     - ss_hot
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=1.0137, replica_excess_b_na=1.0137, replica_ten_a_na=10.246, replica_ten_b_na=10.246
   * - replica
     - ff_hot_low
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=1.0206, replica_excess_b_na=1.0206, replica_ten_a_na=10.312, replica_ten_b_na=10.312
   * - replica
     - ff_cold
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=1.0475, replica_excess_b_na=1.0475, replica_ten_a_na=10.585, replica_ten_b_na=10.585
   * - replica
     - sf_cold_low
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=0.99446, replica_excess_b_na=0.99446, replica_ten_a_na=10.053, replica_ten_b_na=10.053
   * - replica
     - ss_low_passives
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=0.9917, replica_excess_b_na=0.9917, replica_ten_a_na=10.029, replica_ten_b_na=10.029
   * - replica
     - ff_high_passives
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=1.0588, replica_excess_b_na=1.0588, replica_ten_a_na=10.697, replica_ten_b_na=10.697

30 runs, 7 with a row missed or no result.

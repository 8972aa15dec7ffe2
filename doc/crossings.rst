Crossing runs
=============

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

Run on 25 December 2026, on the project as committed, with the drawn core extracted. Each block's shortest bench was run once, nominal (no mismatch samples), at each crossing: ss_hot (ss, 1.62 V, 70 C, high passives), ff_hot_low (ff, 1.62 V, 70 C, low passives), sf_cold_low (sf, 1.62 V, 0 C, typical passives), ss_low_passives (ss, 1.62 V, 0 C, low passives), ff_high_passives (ff, 1.98 V, 70 C, high passives).
The crossings fs, 1.62 V, 70 C with high passives and ff, 1.98 V, 0 C with low passives are corners of the configuration and are run by CI.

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
     - winner_margin met 246.706 mV; loser_margin met 453.121 mV; upper_tracking met 0.285431 mV; lower_tracking met 1.34433 mV; upper_match met 3.00881 mV; lower_match met 0.323041 mV; pin_headroom met 207.05 mV
   * - levels
     - ff_hot_low
     - pass
     - winner_margin met 208.94 mV; loser_margin met 416.751 mV; upper_tracking met 0.21168 mV; lower_tracking met 1.36491 mV; upper_match met 3.66228 mV; lower_match met 0.348232 mV; pin_headroom met 177.737 mV
   * - levels
     - sf_cold_low
     - pass
     - winner_margin met 310.496 mV; loser_margin met 475.474 mV; upper_tracking met 0.224023 mV; lower_tracking met 0.906405 mV; upper_match met 0.633897 mV; lower_match met 0.372963 mV; pin_headroom met 164.084 mV
   * - levels
     - ss_low_passives
     - pass
     - winner_margin met 361.448 mV; loser_margin met 524.881 mV; upper_tracking met 0.182306 mV; lower_tracking met 0.968512 mV; upper_match met 0.415245 mV; lower_match met 0.435273 mV; pin_headroom met 187.287 mV
   * - levels
     - ff_high_passives
     - pass
     - winner_margin met 206.926 mV; loser_margin met 417.512 mV; upper_tracking met 0.295475 mV; lower_tracking met 1.32104 mV; upper_match met 7.33968 mV; lower_match met 0.310009 mV; pin_headroom met 182.211 mV
   * - winner
     - ss_hot
     - pass
     - winner_loop_margin met 57.5502 deg; level_ripple met 0.000130936 mV
   * - winner
     - ff_hot_low
     - pass
     - winner_loop_margin met 53.9692 deg; level_ripple met 0.000131936 mV
   * - winner
     - sf_cold_low
     - pass
     - winner_loop_margin met 55.0765 deg; level_ripple met 0.000151179 mV
   * - winner
     - ss_low_passives
     - pass
     - winner_loop_margin met 52.2312 deg; level_ripple met 0.000151729 mV
   * - winner
     - ff_high_passives
     - pass
     - winner_loop_margin met 57.9493 deg; level_ripple met 0.000132183 mV
   * - near_loser
     - ss_hot
     - pass
     - near_loser met 9.99414 nA
   * - near_loser
     - ff_hot_low
     - pass
     - near_loser met 9.994 nA
   * - near_loser
     - sf_cold_low
     - pass
     - near_loser met 9.99312 nA
   * - near_loser
     - ss_low_passives
     - pass
     - near_loser met 9.99313 nA
   * - near_loser
     - ff_high_passives
     - pass
     - near_loser met 9.99402 nA
   * - stability
     - ss_hot
     - pass
     - stability met 77.8347 deg
   * - stability
     - ff_hot_low
     - pass
     - stability met 74.9323 deg
   * - stability
     - sf_cold_low
     - pass
     - stability met 75.1119 deg
   * - stability
     - ss_low_passives
     - pass
     - stability met 73.1765 deg
   * - stability
     - ff_high_passives
     - pass
     - stability met 77.9131 deg
   * - comparator
     - ss_hot
     - pass
     - comparator_decisions met 0 errors
   * - comparator
     - ff_hot_low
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
     - no row judged (exit 0), figures replica_excess_a_na=1.0134, replica_excess_b_na=1.0134, replica_ten_a_na=10.243, replica_ten_b_na=10.243
   * - replica
     - ff_hot_low
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=1.0205, replica_excess_b_na=1.0205, replica_ten_a_na=10.311, replica_ten_b_na=10.311
   * - replica
     - sf_cold_low
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=0.99433, replica_excess_b_na=0.99433, replica_ten_a_na=10.052, replica_ten_b_na=10.052
   * - replica
     - ss_low_passives
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=0.99094, replica_excess_b_na=0.99094, replica_ten_a_na=10.025, replica_ten_b_na=10.025
   * - replica
     - ff_high_passives
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=1.0587, replica_excess_b_na=1.0587, replica_ten_a_na=10.697, replica_ten_b_na=10.697

30 runs, 0 with a row missed or no result.

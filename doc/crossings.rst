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
     - winner_margin met 247.446 mV; loser_margin met 451.838 mV; upper_tracking met 0.287784 mV; lower_tracking met 1.33424 mV; upper_match met 0.942868 mV; lower_match met 0.313182 mV; pin_headroom met 205.486 mV; dark_frame met 207.499 mV
   * - levels
     - ff_hot_low
     - pass
     - winner_margin met 209.656 mV; loser_margin met 415.432 mV; upper_tracking met 0.215632 mV; lower_tracking met 1.36379 mV; upper_match met 1.49385 mV; lower_match met 0.343 mV; pin_headroom met 176.245 mV; dark_frame met 169.582 mV
   * - levels
     - sf_cold_low
     - pass
     - winner_margin met 310.639 mV; loser_margin met 475.038 mV; upper_tracking met 0.223892 mV; lower_tracking met 0.90265 mV; upper_match met 0.295556 mV; lower_match met 0.384137 mV; pin_headroom met 163.617 mV; dark_frame met 278.475 mV
   * - levels
     - ss_low_passives
     - pass
     - winner_margin met 361.65 mV; loser_margin met 524.411 mV; upper_tracking met 0.180816 mV; lower_tracking met 0.967089 mV; upper_match met 0.593601 mV; lower_match met 0.443381 mV; pin_headroom met 186.772 mV; dark_frame met 329.712 mV
   * - levels
     - ff_high_passives
     - pass
     - winner_margin met 207.662 mV; loser_margin met 416.183 mV; upper_tracking met 0.302812 mV; lower_tracking met 1.31419 mV; upper_match met 5.19117 mV; lower_match met 0.295862 mV; pin_headroom met 180.647 mV; dark_frame met 169.393 mV
   * - winner
     - ss_hot
     - pass
     - winner_loop_margin met 57.2084 deg; level_ripple met 0.000116029 mV
   * - winner
     - ff_hot_low
     - pass
     - winner_loop_margin met 53.6426 deg; level_ripple met 0.000113876 mV
   * - winner
     - sf_cold_low
     - pass
     - winner_loop_margin met 54.6706 deg; level_ripple met 0.000130836 mV
   * - winner
     - ss_low_passives
     - pass
     - winner_loop_margin met 51.8605 deg; level_ripple met 0.000143232 mV
   * - winner
     - ff_high_passives
     - pass
     - winner_loop_margin met 57.5954 deg; level_ripple met 0.000120056 mV
   * - near_loser
     - ss_hot
     - pass
     - near_loser met 9.99348 nA
   * - near_loser
     - ff_hot_low
     - pass
     - near_loser met 9.99328 nA
   * - near_loser
     - sf_cold_low
     - pass
     - near_loser met 9.99253 nA
   * - near_loser
     - ss_low_passives
     - pass
     - near_loser met 9.99249 nA
   * - near_loser
     - ff_high_passives
     - pass
     - near_loser met 9.99331 nA
   * - stability
     - ss_hot
     - pass
     - stability met 77.8378 deg
   * - stability
     - ff_hot_low
     - pass
     - stability met 74.937 deg
   * - stability
     - sf_cold_low
     - pass
     - stability met 75.1148 deg
   * - stability
     - ss_low_passives
     - pass
     - stability met 73.1811 deg
   * - stability
     - ff_high_passives
     - pass
     - stability met 77.9161 deg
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
     - no row judged (exit 0), figures replica_excess_a_na=0.97245, replica_excess_b_na=0.97245, replica_ten_a_na=9.828, replica_ten_b_na=9.828
   * - replica
     - ff_hot_low
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=0.97754, replica_excess_b_na=0.97754, replica_ten_a_na=9.8757, replica_ten_b_na=9.8757
   * - replica
     - sf_cold_low
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=0.98534, replica_excess_b_na=0.98534, replica_ten_a_na=9.9611, replica_ten_b_na=9.9611
   * - replica
     - ss_low_passives
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=0.9811, replica_excess_b_na=0.9811, replica_ten_a_na=9.9254, replica_ten_b_na=9.9254
   * - replica
     - ff_high_passives
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=1.0143, replica_excess_b_na=1.0143, replica_ten_a_na=10.247, replica_ten_b_na=10.247
   * - powerdown
     - ss_hot
     - pass
     - powerdown_supply met 2.8297 nA; boost_end_dark met 375.9 µs; dark_start met 190.489 mV
   * - powerdown
     - ff_hot_low
     - pass
     - powerdown_supply met 3.14124 nA; boost_end_dark met 258.17 µs; dark_start met 158.589 mV
   * - powerdown
     - sf_cold_low
     - pass
     - powerdown_supply met 2.03198 nA; boost_end_dark met 197.191 µs; dark_start met 187.112 mV
   * - powerdown
     - ss_low_passives
     - pass
     - powerdown_supply met 2.10224 nA; boost_end_dark met 157.656 µs; dark_start met 235.462 mV
   * - powerdown
     - ff_high_passives
     - pass
     - powerdown_supply met 3.51117 nA; boost_end_dark met 366.865 µs; dark_start met 163.503 mV

35 runs, 0 with a row missed or no result.

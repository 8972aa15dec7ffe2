Crossing runs
=============

This file is written by ``make crossings`` (scripts/crossings.py). Do not edit it by hand.

Run on 26 December 2026, on the project as committed, with the drawn core extracted. Each block's shortest bench was run once, nominal (no mismatch samples), at each crossing: ss_hot (ss, 1.62 V, 70 C, high passives), ff_hot_low (ff, 1.62 V, 70 C, low passives), sf_cold_low (sf, 1.62 V, 0 C, typical passives), ss_low_passives (ss, 1.62 V, 0 C, low passives), ff_high_passives (ff, 1.98 V, 70 C, high passives).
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
     - winner_margin met 247.442 mV; loser_margin met 451.837 mV; upper_tracking met 0.287759 mV; lower_tracking met 1.33404 mV; upper_match met 0.938918 mV; lower_match met 0.312799 mV; pin_headroom met 205.485 mV; dark_frame met 342.732 mV
   * - levels
     - ff_hot_low
     - pass
     - winner_margin met 209.652 mV; loser_margin met 415.435 mV; upper_tracking met 0.215662 mV; lower_tracking met 1.36399 mV; upper_match met 1.50201 mV; lower_match met 0.342564 mV; pin_headroom met 176.249 mV; dark_frame met 334.414 mV
   * - levels
     - sf_cold_low
     - pass
     - winner_margin met 310.638 mV; loser_margin met 475.035 mV; upper_tracking met 0.223853 mV; lower_tracking met 0.90203 mV; upper_match met 0.298612 mV; lower_match met 0.37506 mV; pin_headroom met 163.616 mV; dark_frame met 510.679 mV
   * - levels
     - ss_low_passives
     - pass
     - winner_margin met 361.647 mV; loser_margin met 524.413 mV; upper_tracking met 0.180789 mV; lower_tracking met 0.966701 mV; upper_match met 0.581294 mV; lower_match met 0.440147 mV; pin_headroom met 186.783 mV; dark_frame met 464.018 mV
   * - levels
     - ff_high_passives
     - pass
     - winner_margin met 207.653 mV; loser_margin met 416.19 mV; upper_tracking met 0.302859 mV; lower_tracking met 1.31408 mV; upper_match met 5.20852 mV; lower_match met 0.295851 mV; pin_headroom met 180.656 mV; dark_frame met 334.943 mV
   * - winner
     - ss_hot
     - pass
     - winner_loop_margin met 57.243 deg; level_ripple met 0.000115011 mV
   * - winner
     - ff_hot_low
     - pass
     - winner_loop_margin met 53.6779 deg; level_ripple met 0.000114363 mV
   * - winner
     - sf_cold_low
     - pass
     - winner_loop_margin met 54.7067 deg; level_ripple met 0.000130259 mV
   * - winner
     - ss_low_passives
     - pass
     - winner_loop_margin met 51.9038 deg; level_ripple met 0.000142189 mV
   * - winner
     - ff_high_passives
     - pass
     - winner_loop_margin met 57.6274 deg; level_ripple met 0.000118377 mV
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
     - no row judged (exit 0), figures replica_excess_a_na=1.0143, replica_excess_b_na=1.0143, replica_ten_a_na=10.246, replica_ten_b_na=10.246
   * - powerdown
     - ss_hot
     - pass
     - powerdown_supply met 2.81902 nA; boost_end_dark met 379.409 µs; dark_start met 329.6 mV
   * - powerdown
     - ff_hot_low
     - pass
     - powerdown_supply met 3.1259 nA; boost_end_dark met 272.38 µs; dark_start met 326.003 mV
   * - powerdown
     - sf_cold_low
     - pass
     - powerdown_supply met 2.02528 nA; boost_end_dark met 187.168 µs; dark_start met 461.775 mV
   * - powerdown
     - ss_low_passives
     - pass
     - powerdown_supply met 2.09563 nA; boost_end_dark met 141.389 µs; dark_start met 391.623 mV
   * - powerdown
     - ff_high_passives
     - pass
     - powerdown_supply met 3.49406 nA; boost_end_dark met 386.84 µs; dark_start met 329.931 mV

35 runs, 0 with a row missed or no result.

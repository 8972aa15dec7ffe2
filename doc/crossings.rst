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
     - winner_margin met 247.446 mV; loser_margin met 451.836 mV; upper_tracking met 0.287775 mV; lower_tracking met 1.33424 mV; upper_match met 0.939313 mV; lower_match met 0.313188 mV; pin_headroom met 205.484 mV; dark_frame met 207.498 mV
   * - levels
     - ff_hot_low
     - pass
     - winner_margin met 209.655 mV; loser_margin met 415.436 mV; upper_tracking met 0.215661 mV; lower_tracking met 1.36379 mV; upper_match met 1.50165 mV; lower_match met 0.343008 mV; pin_headroom met 176.249 mV; dark_frame met 169.583 mV
   * - levels
     - sf_cold_low
     - pass
     - winner_margin met 310.639 mV; loser_margin met 475.035 mV; upper_tracking met 0.223876 mV; lower_tracking met 0.902652 mV; upper_match met 0.299948 mV; lower_match met 0.376723 mV; pin_headroom met 163.615 mV; dark_frame met 278.474 mV
   * - levels
     - ss_low_passives
     - pass
     - winner_margin met 361.649 mV; loser_margin met 524.412 mV; upper_tracking met 0.180829 mV; lower_tracking met 0.967087 mV; upper_match met 0.590491 mV; lower_match met 0.440126 mV; pin_headroom met 186.774 mV; dark_frame met 329.713 mV
   * - levels
     - ff_high_passives
     - pass
     - winner_margin met 207.659 mV; loser_margin met 416.19 mV; upper_tracking met 0.302858 mV; lower_tracking met 1.31419 mV; upper_match met 5.20812 mV; lower_match met 0.295854 mV; pin_headroom met 180.655 mV; dark_frame met 169.396 mV
   * - winner
     - ss_hot
     - pass
     - winner_loop_margin met 57.2084 deg; level_ripple met 0.000115671 mV
   * - winner
     - ff_hot_low
     - pass
     - winner_loop_margin met 53.6426 deg; level_ripple met 0.000114019 mV
   * - winner
     - sf_cold_low
     - pass
     - winner_loop_margin met 54.6706 deg; level_ripple met 0.000129706 mV
   * - winner
     - ss_low_passives
     - pass
     - winner_loop_margin met 51.8605 deg; level_ripple met 0.000141138 mV
   * - winner
     - ff_high_passives
     - pass
     - winner_loop_margin met 57.5954 deg; level_ripple met 0.000119149 mV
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
     - powerdown_supply met 2.82973 nA; boost_end_dark met 379.583 µs; dark_start met 190.532 mV
   * - powerdown
     - ff_hot_low
     - pass
     - powerdown_supply met 3.14123 nA; boost_end_dark met 271.948 µs; dark_start met 158.705 mV
   * - powerdown
     - sf_cold_low
     - pass
     - powerdown_supply met 2.03189 nA; boost_end_dark met 187.271 µs; dark_start met 187.117 mV
   * - powerdown
     - ss_low_passives
     - pass
     - powerdown_supply met 2.10214 nA; boost_end_dark met 141.382 µs; dark_start met 235.697 mV
   * - powerdown
     - ff_high_passives
     - pass
     - powerdown_supply met 3.5112 nA; boost_end_dark met 386.836 µs; dark_start met 163.694 mV

35 runs, 0 with a row missed or no result.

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
     - winner_margin met 400.014 mV; loser_margin met 423.359 mV; upper_tracking met 0.0577428 mV; lower_tracking met 0.747914 mV; upper_match met 1.65174 mV; lower_match met 1.67847 mV; pin_headroom met 229.305 mV
   * - levels
     - ff_hot_low
     - pass
     - winner_margin met 366.023 mV; loser_margin met 389.488 mV; upper_tracking met 0.0974457 mV; lower_tracking met 0.848548 mV; upper_match met 2.13963 mV; lower_match met 1.38436 mV; pin_headroom met 201.508 mV
   * - levels
     - sf_cold_low
     - pass
     - winner_margin met 397.753 mV; loser_margin met 419.201 mV; upper_tracking met 0.0248766 mV; lower_tracking met 0.0456303 mV; upper_match met 0.338746 mV; lower_match met 5.70716 mV; pin_headroom met 179.149 mV
   * - levels
     - ss_low_passives
     - pass
     - winner_margin met 415.072 mV; loser_margin met 438.421 mV; upper_tracking met 0.031006 mV; lower_tracking met 0.514164 mV; upper_match met 0.258599 mV; lower_match met 8.56291 mV; pin_headroom met 199.692 mV
   * - levels
     - ff_high_passives
     - pass
     - winner_margin met 364.736 mV; loser_margin met 390.409 mV; upper_tracking met 0.0665193 mV; lower_tracking met 0.808638 mV; upper_match met 4.184 mV; lower_match met 1.49315 mV; pin_headroom met 204.573 mV
   * - winner
     - ss_hot
     - FAIL
     - winner_loop_margin missed 27.8608 deg; level_ripple met 0.000128947 mV
   * - winner
     - ff_hot_low
     - FAIL
     - winner_loop_margin missed 21.7589 deg; level_ripple met 0.000130139 mV
   * - winner
     - sf_cold_low
     - FAIL
     - winner_loop_margin missed 19.9812 deg; level_ripple met 0.000178275 mV
   * - winner
     - ss_low_passives
     - FAIL
     - winner_loop_margin missed 17.5102 deg; level_ripple met 0.000218751 mV
   * - winner
     - ff_high_passives
     - FAIL
     - winner_loop_margin missed 27.3991 deg; level_ripple met 0.000129017 mV
   * - stability
     - ss_hot
     - pass
     - stability met 74.802 deg
   * - stability
     - ff_hot_low
     - pass
     - stability met 70.4132 deg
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
     - no row judged (exit 0), figures replica_excess_a_na=0.99434, replica_excess_b_na=0.99434, replica_ten_a_na=10.052, replica_ten_b_na=10.052
   * - replica
     - ss_low_passives
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=0.99098, replica_excess_b_na=0.99098, replica_ten_a_na=10.026, replica_ten_b_na=10.026
   * - replica
     - ff_high_passives
     - pass
     - no row judged (exit 0), figures replica_excess_a_na=1.0587, replica_excess_b_na=1.0587, replica_ten_a_na=10.697, replica_ten_b_na=10.697

25 runs, 5 with a row missed or no result.

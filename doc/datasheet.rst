wta8 datasheet
==============

wta8 is an eight-input winner-take-all for SKY130. It compares eight pixel currents of 0 to 10 nA and
reports the index of the largest as a 3-bit code with a valid flag, once every clock period. The inputs
drive a subthreshold Lazzaro array, whose node u of the winning input rises near 1 V while every loser's u
stays near 0.1 V. Eight StrongARM comparators compare each u with a threshold thr, and the encoder and
validity check register the result on the falling edge of the clock.

The threshold is not fixed. Two replica arrays, identical to the main array and drawn beside it, are fed on
chip with one input of 10 nA and seven of 9 nA from unit mirrors of the 1 nA reference. Replica A's winner
gives the smallest winner level of the family (dhi), and replica B's highest loser gives the largest loser
level (dlo). A resistor divider takes their midpoint as thr. Because the replicas use the same devices as the
main array, thr follows process, supply and temperature with the levels that it separates.

.. code-block:: text

    in0..in7 -> cascodes -> main array ---------- u0..u7 ------------------------> 8 StrongARM -> logic -> code[2:0]
    iref -> bias --+-- replica sources -> replica A -> shifter -> follower -> dhi --+             ^ clk          valid
                   +-- replica sources -> replica B -> lower maximum -> follower -> dlo --+-- divider -> thr

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - in0 .. in7
     - current in
     - pixel currents, 0 to 10 nA each, sourced into the pin from a pixel node of about 200 fF
   * - iref
     - current in
     - reference current Δ of 1 nA, sourced into the pin
   * - clk
     - in
     - strobe, 100 kHz; the comparators decide on the rising edge
   * - rst_n
     - in
     - asynchronous reset of the logic, active low
   * - code0 .. code2
     - out
     - index of the winner, registered on the falling edge of clk and held while valid is low
   * - valid
     - out
     - high when exactly one comparator was high at the last strobe
   * - dhi, dlo, thr
     - out
     - decision levels and threshold, for observation only; no external load on them is characterised
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - 0 to 70 C
   * - full scale I_M
     - 10 nA
   * - smallest step Δ between the two largest inputs
     - 1 nA (iref)
   * - clock
     - 100 kHz, edges of about 10 ns
   * - input source
     - a current source with 200 fF shunt at each pin

Every input pin also receives a pedestal of about 0.1 nA from the block, which keeps a dark input's cascode
conducting. An input list whose two largest currents are at least Δ apart gives a unique winner. The block
has no trim.

Operation
---------

After the supply and iref are applied, the reference gate line settles with a time constant of about 2 ms
(a 20 ms run of the levels bench, recorded in the design notes),
so the first valid codes should not be used until about 10 ms after power-up. While rst_n is low, code is 0
and valid is low.

At every rising edge of clk each comparator compares its u node with thr. Its latch holds the decision
until the next rising edge. At the falling edge the logic registers valid, which is high when exactly one
comparator is high, and, when it is high, the index of that comparator as code. A code is therefore read
half a period after the strobe that made it. When the inputs change so that another input wins, code and
valid are correct again within 200 µs, the settling that the array's 200 fF pixel nodes allow at nanoamp
currents.

Results
-------

Unless a row says otherwise, each figure comes from the clean-clone CI run of ``signoff run
signoff/wta8.toml`` on 25 December 2026. In that run the core (wta_array, the three arrays) is extracted
from its layout and every other block is simulated from its schematic with estimated wire loads. The
corners are tt (1.80 V, 27 C), ss (1.62 V, 0 C, high passives), ff (1.98 V, 70 C, low passives), fs_hot_low
(fs, 1.62 V, 70 C, high passives) and ff_cold (ff, 1.98 V, 0 C, low passives). Mismatch rows use 30
fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 40 17 18 25

   * - Figure
     - Limit
     - Result
     - Where
   * - correct lists (dark step, upper, lower, permuted)
     - at least 3
     - 4
     - every corner, lists bench
   * - worst winner above thr
     - at least 100 mV
     - 364.8 mV
     - ff, levels bench
   * - worst loser below thr
     - at least 100 mV
     - 390.4 mV
     - ff, levels bench
   * - worst winner above thr, each of 30 samples
     - at least 100 mV
     - 131.3 mV
     - tt, ss, ff, levels bench
   * - worst loser below thr, each of 30 samples
     - at least 100 mV
     - 112.6 mV
     - tt, ss, ff, levels bench
   * - settling after a winner change, dark step included
     - at most 200 µs
     - 179 µs
     - ss, lists bench
   * - input-referred offset sigma
     - at most 2% of I_M
     - 1.53%
     - tt, 30 samples, offset bench
   * - input-referred offset sigma, stretch
     - at most 1.4% of I_M
     - 1.53%, missed
     - tt, 30 samples, offset bench
   * - supply current, input and reference currents excluded
     - at most 2.6 µA
     - 2.13 µA
     - tt, supply bench
   * - model's worst winner margin against the transistors'
     - at most 15 mV
     - 6.7 mV
     - every corner, model bench
   * - follower and lower-maximum phase margin
     - at least 60 deg
     - 70.5 deg
     - every corner, stability bench
   * - winner-loop phase margin, from the closed-loop damping
     - at least 45 deg
     - 16.7 deg, missed
     - every corner, winner bench
   * - ripple 300 to 400 µs after a 5% bump of iref and every tail
     - at most 1 mV
     - 0.0063 mV
     - every corner, winner bench
   * - dhi against replica A's highest node
     - at most 10 mV
     - 0.09 mV
     - every corner, levels bench
   * - dlo against replica B's highest loser
     - at most 10 mV
     - 0.87 mV (6.3 mV in 30 samples)
     - every corner (tt), levels bench
   * - replica A's highest node against the main winner
     - at most 10 mV
     - 4.1 mV
     - every corner, levels bench
   * - replica B's highest loser against the main array's highest loser
     - at most 10 mV
     - 8.6 mV
     - every corner, levels bench
   * - winner's pin above its u node
     - at least 150 mV
     - 176.9 mV
     - every corner, levels bench
   * - replica excess (10 nA input over the highest 9 nA input), each of 30 samples
     - at least 0.4 nA
     - A 0.63 nA, B 0.72 nA
     - tt, replica bench
   * - wrong StrongARM decisions
     - 0
     - 0
     - every corner, comparator bench
   * - logic bench failures, vectors, unknown bits after reset
     - 0, 256, 0
     - 0, 256, 0
     - Icarus, logic bench
   * - setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 2500.14 ns
     - flow bench
   * - hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.27 ns
     - flow bench
   * - violations after detailed routing
     - 0
     - 0
     - flow bench
   * - core area
     - none
     - 4445 µm²
     - signoff/wta_array.toml

The two missed rows are listed in signoff/pending. The winner loops settle, but their damping is below the
45 degree row. Three attempts to damp them are recorded in the design notes, and more u-node capacitance
slows the dark step past the settling row. The stretch row on offset is missed by 0.13% of I_M, because T was
kept at 60 µm² for the same loops.

Decision levels against corner
------------------------------

.. image:: levels_corners.png

The table gives the levels at the end of the levels bench's three lists (upper, lower, permuted) at each
corner, nominal, with the core extracted (``signoff sim signoff/wta8.toml levels --corner
tt,ss,ff,fs_hot_low,ff_cold --samples 0``, 25 December 2026, the run of the plot above). dhi, dlo and thr
differ by at most 0.2 mV between the lists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst winner (V)
     - dhi (V)
     - thr (V)
     - dlo (V)
     - Highest loser (V)
     - Winner margin (mV)
     - Loser margin (mV)
   * - tt
     - 0.9746
     - 0.9934
     - 0.5610
     - 0.1284
     - 0.1242
     - 413.6
     - 436.8
   * - ss
     - 1.0731
     - 1.0888
     - 0.6581
     - 0.2272
     - 0.2203
     - 415.0
     - 437.8
   * - ff
     - 0.8411
     - 0.8644
     - 0.4763
     - 0.0882
     - 0.0860
     - 364.8
     - 390.4
   * - fs_hot_low
     - 0.9449
     - 0.9662
     - 0.5333
     - 0.1004
     - 0.0978
     - 411.7
     - 435.5
   * - ff_cold
     - 0.9969
     - 1.0149
     - 0.5948
     - 0.1746
     - 0.1687
     - 402.1
     - 426.1

The winner level falls most at ff, 70 C, and thr follows it, so the margins are smallest there. Both margins
stay within 50 mV of each other at every corner because thr is the midpoint of levels that move with the
main array's own.

The loser level is set by the barrier lowering of T. A loser at 9 nA against a 10 nA winner sits where T's
current has fallen by 10% from the winner's drain voltage to its own, and that fall is small for a long T,
so dlo moves strongly with the ratio of replica B's two largest currents. Under mismatch, dlo spreads from
0.10 to 0.63 V over 30 samples at tt (offset bench, extracted core), with dhi between 0.98 and 1.00 V. The
levels bench's mismatch rows hold every sample: the worst winner margin is 131.3 mV and the worst loser
margin 112.6 mV, both at ss.

Settling
--------

.. image:: lists_ss.png

The plot follows the lists bench at ss (``signoff sim signoff/wta8.toml lists --corner ss --samples 0``,
25 December 2026, extracted core). The bench applies a dark step first (in0 at 1 nA, then in1 at 1 nA as well
from 20 µs), then the upper, lower and permuted lists, each through a 200 fF pixel node. The u nodes and the
pixel nodes are charged by the input currents themselves. The settling row is judged at ss (1.62 V, 0 C),
where the last list settles in 179 µs against 200 µs, and every later strobe is correct.

At the first correct strobe after a change, the old winner lies only 6.4 mV (ff) to 22.4 mV (ss) below thr
(the lists bench's strobe_loser_margin_mv), so a comparator with an offset beyond that would take one more
strobe (10 µs). The comparator's offset sigma is 11.8 mV (30 samples of the comparator bench at tt, recorded
in the design notes). The static margins of the levels bench are unaffected. The StrongARM's kickback moves a u node by at most 19.3 mV at ss and 42.8 mV at
ff during a decision (lists bench). The margins at the strobes are read 10 ns before each rising edge, so
they include whatever is left of the last decision's kickback.

Offset
------

.. image:: offset_samples.png

The input-referred offset is the spread of the trip point of in1 against in0 at 10 nA, with the other six
inputs at 9 nA. In 30 fixed-seed samples at tt it is 1.53% of I_M (offset bench, extracted core). T carries
almost all of it: a threshold spread of 3.356 mV·µm over the 60 µm² of T gives 0.43 mV a device, and
√2 · 0.43 mV · κ/U_T with κ = 0.66 at tt is 1.57% of the current.

Supply current
--------------

The block draws 2.13 µA from vdd at tt with the upper list applied and the clock running, the input and
reference currents excluded (supply bench). The three array tails take about 1.0 µA of it (0.33 µA each at tt in the model
bench's bias run), and the followers, the lower maximum and the replica sources most of the rest.

Logic timing
------------

The encoder and validity check (rtl/wta8_logic.sv) go through the PDK's stock OpenROAD flow on sky130hd
(scripts/flow.sh, flow bench) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a
5% derate and a 10 µs clock. The comparator outputs are constrained to arrive up to 1 µs after the rising
edge, and code and valid to be read up to 1 µs before the next one.

.. list-table::
   :header-rows: 1

   * - Check
     - Worst slack
     - Path
   * - setup and recovery
     - 2500.14 ns
     - recovery of rst_n, fast corner (data paths 3997.08 ns, slow corner)
   * - hold and removal
     - 0.27 ns
     - the code register's hold loop, fast corner
   * - routing
     - 0 violations
     - after detailed routing

Model
-----

A real-number SystemVerilog model (model/) solves the static equations of each array (section 3 of
"Designing a Winner-Loser Gap for WTA in Subthreshold. Resolution Performance Revisited", equations 18 to
20) by bisection on the common node. T carries a barrier-lowering factor exp(η U/U_T), which sets the loser
levels. The model adds the follower offsets and the divider's midpoint, and runs the comparators and the
synthesisable logic at each strobe. Its parameters come from block simulations that the model bench runs at
the same corner: T and T* of the extracted core's cell 0, the tail and pin currents of the bias, cascode and
replica-source blocks, and the two level paths with the divider.

The model bench (``model`` in signoff/wta8.toml) then runs the levels bench's three lists on the model,
and the levels bench itself on the transistors, at the same corner. The agreement row compares the worst
winner margin of the two (clean-clone CI run, 25 December 2026).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Difference (mV)
     - Fit error of T, T* (ln I)
   * - tt
     - 416.6
     - 413.6
     - 3.0
     - 0.025, 0.39
   * - ss
     - 413.6
     - 415.0
     - 1.4
     - 0.022, 0.50
   * - ff
     - 358.1
     - 364.8
     - 6.7
     - 0.040, 0.35
   * - fs_hot_low
     - 406.6
     - 411.7
     - 5.0
     - 0.039, 0.37
   * - ff_cold
     - 407.9
     - 402.1
     - 5.8
     - 0.022, 0.51

The fit error is the largest difference in ln I over the fit window. T is fitted where it carries 1 to 20 nA,
at drains of 0.08 to 1.3 V. T* bends toward moderate inversion above its working current of about 80 nA a unit, so
it is fitted only from a third to three times the tail current, which is where the winner's T* works. The model
codes every list correctly, and its own margins are at least 358.1 mV (winner) and 383.3 mV (loser), both at
ff.

The model bench also serves as a check of the replica sources. With one of replica B's 9 nA inputs built
from ten unit mirrors (the planted fault tests/faults/replica_b_ten_units_at_nine.patch), replica B has two
10 nA inputs, dlo rises to the winner level, and the model's winner margin falls below zero.

The long record (``make model-record``, doc/model_record.rst) runs 10,000 random lists of the family at
each corner on the model, with the offset bench's sigma drawn on every input. No list gave a wrong or invalid code at any corner, so
the rate of wrong or invalid codes is below 3 in 10,000 with 95% confidence. The worst winner margin over the
record is 325.0 mV (ff). The worst loser margin falls to 69.4 mV (ss) and 74.8 mV (ff_cold), below that of
the test lists, because an offset can bring the two largest inputs closer than Δ and the loser level rises
steeply as their ratio approaches 1.

Estimates
---------

These figures cannot be measured by the sign-off, so they are estimates and are marked as such.

Comparator noise. ngspice has no periodic noise analysis, and its devices are silent in a transient. The
comparator_noise bench freezes a StrongARM with clk high and both inputs at 0.56 V, which holds its latch at
the metastable point, and integrates the input-referred noise from .noise between 1 kHz and 1/(2 t_d), where
t_d is the decision time at 1 mV overdrive. At tt, t_d is 13.0 ns and the estimate is 8.6 mV rms
(``signoff sim signoff/wta8.toml comparator_noise --corner tt``, 25 December 2026), against the smallest
static margin of 112.6 mV under mismatch. The sign-off does not run this bench, because no row uses its
figures.

Offset under the discrete library. The sign-off simulates the PDK's combined library, whose nfet_01v8 varies
the threshold alone (3.356 mV·µm). The older discrete library adds a voff term of 7.0 mV·µm, which acts as a
threshold shift in weak inversion. Under it the spread of T would be 7.76 mV·µm, or 1.01 mV a device, and by
the relation above the offset would be about 3.6% of I_M at tt. This is an estimate, scaled from the
measured 1.53%, and it misses the 2% row.

Layout
------

.. image:: wta_array_layout.png

The three arrays are drawn as one common-centroid block of 4445 µm² by layout/wta_array.py, with the rows of
the main array and both replicas interleaved. It passes DRC in the KLayout deck and in Magic's full rules and
LVS, and its core_match row (replica levels against the main array's with equal bench currents, at most
10 mV) at tt, ss and ff (signoff/wta_array.toml, extracted).

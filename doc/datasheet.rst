wta8 datasheet
==============

wta8 is an eight-input winner-take-all for SKY130. It compares eight pixel currents of 0 to 10 nA and
reports the index of the largest as a 3-bit code with a valid flag, once every clock period. The inputs
drive a subthreshold Lazzaro array, whose node u of the winning input rises near 1 V while every loser's u
stays near 60 mV. A StrongARM comparator for each u node compares it with a threshold thr, and the encoder and
validity check register the result on the falling edge of the clock.

The threshold is not fixed. Two replica arrays, identical to the main array and drawn beside it, are fed on
chip with one input of 10 nA and seven of 9 nA from unit mirrors of the 1 nA reference. Replica A's winner
gives the smallest winner level of the family (dhi), and replica B's highest loser gives the largest loser
level (dlo). A resistor divider takes their midpoint as thr. Because the replicas use the same devices as the
main array, thr follows process, supply and temperature with the levels that it separates.

The dark sense, a copy of the main array's current sink at the end of the array, compares the winner's
current with half of iref. While every input is below about Δ/2 its node udark rises above thr, and its own
comparator then holds valid low, so a dark frame reports no pixel. The pin
pd_n powers the block down to a few nanoamperes, and a boost on the reference line brings the block back
within a fraction of a millisecond.

.. code-block:: text

    in0..in7 -> cascodes -> main array ---------- u0..u7, udark ----------------> 9 StrongARM -> logic -> code[2:0]
    iref -> bias --+-- dark reference -> udark <- dark sense on vc                   ^ clk, pd_n    valid
                   +-- replica sources -> replica A -> shifter -> follower -> dhi --+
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
   * - pd_n
     - in
     - power-down, active low; low turns off every bias, tail, amplifier and pedestal, stops the
       comparators and clears code and valid asynchronously
   * - code0 .. code2
     - out
     - index of the winner, registered on the falling edge of clk and held while valid is low
   * - valid
     - out
     - high when exactly one input comparator and not the dark sense's comparator was high at the last
       strobe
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
conducting. An input list whose winner carries at least 1 nA and leads every other input by at least Δ gives
a unique winner with valid high. While every input is below about Δ/2, valid is low. The block has no trim.

Inputs above full scale still decode. The levels bench holds a 20 nA and a 50 nA winner beside 9 nA losers
and prints their operating point (levels bench, clean-clone CI run of 26 December 2026). The damping
diode's current follows the winner's, so the supply rises with an over-range winner, and the winner's pin comes closer to its u node. A 50 nA winner
leaves less pin headroom than the 150 mV that the family keeps.

.. list-table::
   :header-rows: 1

   * - Corner
     - List
     - Code
     - Valid
     - Winner margin (mV)
     - Loser margin (mV)
     - Pin headroom (mV)
     - Supply (µA)
   * - tt
     - over20
     - 2
     - 1
     - 537.5
     - 520.3
     - 158.6
     - 2.782
   * - tt
     - over50
     - 2
     - 1
     - 625.8
     - 529.6
     - 123.5
     - 3.995
   * - ss
     - over20
     - 2
     - 1
     - 581.6
     - 567.0
     - 165.7
     - 2.707
   * - ss
     - over50
     - 2
     - 1
     - 664.0
     - 575.8
     - 132.4
     - 3.876
   * - ff
     - over20
     - 2
     - 1
     - 481.1
     - 456.5
     - 150.1
     - 2.826
   * - ff
     - over50
     - 2
     - 1
     - 579.8
     - 466.5
     - 109.1
     - 4.106
   * - fs_hot_low
     - over20
     - 2
     - 1
     - 533.3
     - 506.9
     - 170.4
     - 2.752
   * - fs_hot_low
     - over50
     - 2
     - 1
     - 631.7
     - 517.0
     - 129.3
     - 3.997
   * - ff_cold
     - over20
     - 2
     - 1
     - 541.9
     - 530.5
     - 142.8
     - 2.780
   * - ff_cold
     - over50
     - 2
     - 1
     - 624.2
     - 539.3
     - 109.9
     - 3.965

   * - Corner
     - List
     - Code
     - Valid
     - Winner margin (mV)
     - Loser margin (mV)
     - Pin headroom (mV)
     - Supply (µA)
   * - tt
     - over20
     - 2
     - 1
     - 537.5
     - 520.3
     - 158.6
     - 2.782
   * - tt
     - over50
     - 2
     - 1
     - 625.8
     - 529.6
     - 123.5
     - 3.995
   * - ss
     - over20
     - 2
     - 1
     - 581.6
     - 567.0
     - 165.7
     - 2.707
   * - ss
     - over50
     - 2
     - 1
     - 664.0
     - 575.8
     - 132.4
     - 3.876
   * - ff
     - over20
     - 2
     - 1
     - 481.1
     - 456.5
     - 150.1
     - 2.826
   * - ff
     - over50
     - 2
     - 1
     - 579.8
     - 466.5
     - 109.1
     - 4.106
   * - fs_hot_low
     - over20
     - 2
     - 1
     - 533.3
     - 506.9
     - 170.4
     - 2.752
   * - fs_hot_low
     - over50
     - 2
     - 1
     - 631.7
     - 517.0
     - 129.3
     - 3.997
   * - ff_cold
     - over20
     - 2
     - 1
     - 541.9
     - 530.5
     - 142.8
     - 2.780
   * - ff_cold
     - over50
     - 2
     - 1
     - 624.2
     - 539.3
     - 109.9
     - 3.965

Operation
---------

At every rising edge of clk each comparator compares its u node with thr. Its latch holds the decision
until the next rising edge. At the falling edge the logic registers valid, which is high when exactly one
input comparator is high and the dark sense's comparator is low, and, when it is high, the index of that
comparator as code. A code is therefore read half a period after the strobe that made it. While rst_n or
pd_n is low, code is 0 and valid is low.

On a die without mismatch, code and valid are right again within 200 µs when the inputs change within the
family (a winner of at least 1 nA that leads every other input by at least Δ), and when such a winner lights
a settled dark frame. That is the settling that the 200 fF pixel nodes allow at nanoamp currents. Settling
grows as the gap between the two largest inputs shrinks, because the old winner's pixel node must discharge
through its own u node. An offset between the two largest inputs narrows their gap, so under mismatch some
steps at ss take longer than 200 µs. Steps outside the family are not covered by that figure, and the lists
bench prints three of them (Settling, below).

Power-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~

The block needs no sequence beyond its supply, iref and pd_n. After the supply ramps up, or when pd_n
rises, a boost drives the reference line to the iref diode's level and then hands the line back to the
diode (Reference line boost, below). The first right code comes within 53 to 213 µs of a supply ramp or of
pd_n rising at the five corners (wake bench, clean-clone CI run of 26 December 2026). Apply rst_n low for at
least one clock period after the supply has ramped, so that the logic starts from a known state.

In power-down (pd_n low) the block draws 2.1 to 3.5 nA from vdd with the pixels lit and the clock running
(powerdown bench). The input pins sink their pixel currents to vss through their cascodes and sit at about
0.7 to 0.8 V, and iref keeps flowing through its diode to vss, so neither source needs to be stopped. The
clock may keep running; it is gated inside each comparator.

Dark flag
~~~~~~~~~

The dark sense is a copy of T and its cascode at the end of the main array, with no T* and no capacitor, so
it takes no part in the array. Its T sits on the common node vc and sinks a copy of the winner's current
from udark. The dark reference feeds udark with half of iref, from two iref units in series, through an input
cascode and a pedestal of its own, so the flag trips where the winner's current, pedestal included, equals
the reference's. Beside a winner of at least 1 nA the copy outweighs the reference and udark sits near
ground, about 450 mV below thr. With every input below about Δ/2 the reference wins and udark rises, its
comparator holds valid low, and a pfet catch takes the excess current. The catch's gate sits on the divider
a quarter of the way up from dlo, so a dark udark stays 0.27 to 0.46 V above thr instead of rising to vdd,
and a pixel that lights has less to pull down. At exactly Δ/2 either outcome can occur, and a 0.5 nA winner
with the other inputs dark is one of the listed steps of the lists bench.

In a dark frame the inputs share the array on their pedestals, so their u nodes can lie above thr, and valid
is low for udark alone. When a dim winner moves to another input (the lists bench's dark step), the old
winner holds vc at its pedestal while the new winner's u node charges, so udark rises for a while and valid
is low until the new winner has taken over and udark has fallen again.

The levels bench holds every input dark, then a 0.25 nA winner with the rest dark, and the dim list, and
prints udark against thr (levels bench, nominal, clean-clone CI run of 26 December 2026):

.. list-table::
   :header-rows: 1

   * - Corner
     - udark, every input dark (V)
     - thr (V)
     - Flag margin, every input dark (mV)
     - Flag margin, 0.25 nA winner (mV)
     - udark below thr, dim list (mV)
   * - tt
     - 0.9473
     - 0.5353
     - 412.0
     - 387.1
     - 513.9
   * - ss
     - 1.0451
     - 0.5811
     - 464.0
     - 438.2
     - 561.7
   * - ff
     - 0.8081
     - 0.4732
     - 335.0
     - 309.1
     - 449.7
   * - fs_hot_low
     - 0.7951
     - 0.5236
     - 271.5
     - 244.7
     - 500.8
   * - ff_cold
     - 1.0005
     - 0.5446
     - 455.9
     - 431.2
     - 524.3

In 30 mismatch samples at each of tt, ss and ff the smaller of the two flag margins is 320.3 mV at worst
(ff, dark_frame_mismatch row, same run).

Array cell
----------

The main array and the two replicas are built from the same cell. Each array has eight cells and one common
node (vc in the main array, vca and vcb in the replicas), which carries the gates of the eight T devices,
the sources of every T*, a damping diode and one fixed tail unit. A cell's input current flows from its u
node through the cascode into T's drain x. The winner's u rises until its T* units lift the common node so
far that T sinks the winner's current. Every other T then sinks more than its input supplies, so a loser's T
and cascode fall into their triode regions and its u stays about 60 mV above ground.

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 42

   * - Device
     - Size (W/L)
     - Connection
     - Reason
   * - T, nfet, each cell
     - 6/8.5 µm (51 µm²)
     - drain x, gate on the common node
     - Its area sets the offset. A larger gate couples more of the common node into u and takes damping from
       the winner loop.
   * - cascode, nfet, each cell
     - 2/1 µm
     - from u to x, gate vcn
     - It shields u from T's drain x, so a loser's u no longer follows T's barrier lowering.
   * - T*, nfet, each cell
     - 4 units of 2/1 µm
     - drain vdd, gate u, source on the common node
     - The winner's four units carry the tail and the diode current, about 98 nA a unit at tt, near the top
       of weak inversion.
   * - u capacitor, MIM, each cell
     - 4.4 × 4.4 µm, about 40 fF (main); 8.6 × 8.6 µm, about 150 fF (replicas)
     - u to vss
     - It damps the winner loop. The main array's is kept small so that a 1 nA winner still charges its u
       within the settling time, and the replicas' inputs are static, so their u nodes can carry more.
   * - damping diode, nfet, each array
     - 8 fingers of 10/1 µm
     - diode-connected on the common node
     - A scaled copy of T at T's gate voltage. Its conductance damps the winner loop without coupling more
       charge into u, and its current follows the winner's.
   * - fixed tail, each array
     - one 25 nA unit of bias
     - common node to vss
     - It keeps the loop of a dark array biased.

The cascode gate vcn comes from the bias block. A copy of T (15/8.5 µm) under a copy of the cascode (5/1 µm)
is fed with about 6 nA by a quarter-unit pfet (1/8 µm) on the vbp line, so both copies run at a quarter of a
10 nA winner's current density and vcn follows the winner over process, supply and temperature. vcn must
keep x_w well below thr and still hold the winner's T in saturation, about 4 U_T above ground. At the
near-loser bench's 100 mV point, x_w lies between 246 mV (ff) and 366 mV (ss), at least 200 mV below thr
(clean-clone CI run of 26 December 2026).

With the upper list at tt, C_u is 104.5 fF including the 20 fF u wire, and each T* unit carries 97.6 nA, so
the winner's 390 nA is the fixed 25 nA and about 365 nA through the damping diode (``signoff sim
signoff/wta8.toml cell --corner tt``, 25 December 2026, extracted core).

Results
-------

Unless a row says otherwise, each figure comes from the clean-clone CI run of 26 December 2026 of ``signoff run
signoff/wta8.toml``. In that run the core (wta_array, the three arrays and the dark sense) and the replica
sources are extracted from their
layouts and every other block is simulated from its schematic with estimated wire loads. The corners are tt
(1.80 V, 27 C), ss (1.62 V, 0 C, high passives), ff (1.98 V, 70 C, low passives), fs_hot_low (fs, 1.62 V,
70 C, high passives) and ff_cold (ff, 1.98 V, 0 C, low passives). Mismatch rows use 30 fixed-seed samples.

.. list-table::
   :header-rows: 1
   :widths: 40 17 18 25

   * - Figure
     - Limit
     - Result
     - Where
   * - correct lists (lit dark frame, dark step, upper, lower, permuted, dark frame)
     - at least 3
     - 6
     - every corner, lists bench
   * - worst winner above thr (upper, lower, permuted and dim lists)
     - at least 100 mV
     - 207.7 mV
     - levels bench
   * - worst loser below thr, udark included
     - at least 100 mV
     - 416.2 mV
     - levels bench
   * - worst winner above thr, each of 30 samples
     - at least 100 mV
     - 195.0 mV
     - tt, ss, ff, levels bench
   * - worst loser below thr, each of 30 samples
     - at least 100 mV
     - 402.9 mV
     - tt, ss, ff, levels bench
   * - udark above thr with every input dark, and below thr beside the dim list's winner
     - at least 100 mV
     - 271.5 mV
     - every corner, levels bench
   * - the same, each of 30 samples
     - at least 100 mV
     - 320.3 mV
     - tt, ss, ff, levels bench
   * - loser current beside a 10 nA winner at which its margin falls to 100 mV
     - at least 9.8 nA
     - 9.9925 nA
     - every corner, near-loser bench
   * - settling after a winner change, the lit dark frame, dark step and dark frame included
     - at most 200 µs
     - 179 µs
     - ss, lists bench
   * - settling after one input of a settled dark frame lights to 1 nA
     - at most 200 µs
     - 159 µs
     - ss, lists bench
   * - input-referred offset sigma
     - at most 2% of I_M
     - 1.48%
     - tt, 30 samples, offset bench
   * - input-referred offset sigma, stretch
     - at most 1.4% of I_M
     - 1.48%, missed
     - tt, 30 samples, offset bench
   * - supply current, input and reference currents excluded
     - at most 2.6 µA
     - 2.448 µA
     - tt, supply bench
   * - supply current in power-down
     - at most 10 nA
     - 3.49 nA
     - every corner, powerdown bench
   * - first right decision after pd_n rises, upper and dim lists
     - at most 1000 µs
     - 213 µs
     - every corner, wake bench
   * - first right decision after a supply ramp, upper and dim lists
     - at most 1000 µs
     - 113 µs
     - every corner, wake bench
   * - end of the boost after a supply ramp or pd_n
     - at most 1000 µs
     - 382 µs
     - every corner, wake bench
   * - end of the boost after a supply ramp with every input dark
     - at most 1000 µs
     - 355 µs
     - every corner, powerdown bench
   * - udark above thr 0.59 ms after that power-up
     - at least 100 mV
     - 264.3 mV
     - every corner, powerdown bench
   * - model's worst winner margin against the transistors'
     - at most 15 mV
     - 5.90 mV
     - every corner, model bench
   * - follower and lower-maximum phase margin
     - at least 60 deg
     - 73.3 deg
     - every corner, stability bench
   * - winner-loop phase margin, worse of the ac damping and a common-node step
     - at least 45 deg
     - 52.4 deg
     - every corner, winner bench
   * - ripple 300 to 400 µs after a 5% bump of iref and every tail
     - at most 1 mV
     - 0.00 mV
     - every corner, winner bench
   * - dhi against replica A's highest node
     - at most 10 mV
     - 0.29 mV
     - every corner, levels bench
   * - dlo against replica B's highest loser
     - at most 10 mV
     - 2.11 mV (4.37 mV in 30 samples)
     - every corner (tt, ss, ff), levels bench
   * - replica A's highest node against the main winner
     - at most 10 mV
     - 5.11 mV
     - every corner, levels bench
   * - replica B's highest loser against the main array's highest loser
     - at most 10 mV
     - 0.46 mV
     - every corner, levels bench
   * - winner's pin above its u node
     - at least 150 mV
     - 163.9 mV
     - every corner, levels bench
   * - replica excess (10 nA input over the highest 9 nA input), each of 30 samples
     - at least 0.4 nA
     - A 0.59 nA, B 0.63 nA
     - tt, replica bench
   * - wrong StrongARM decisions
     - 0
     - 0
     - every corner, comparator bench
   * - logic bench failures, vectors, unknown bits after reset
     - 0, 256, 0
     - 0, 512, 0
     - Icarus, logic bench
   * - setup slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 2500.05 ns
     - flow bench
   * - hold slack, slow and fast corners, 5% derate
     - at least 0 ns
     - 0.26 ns
     - flow bench
   * - violations after detailed routing
     - 0
     - 0
     - flow bench
   * - core area and replica sources' area
     - none
     - 7364 µm², 31519 µm²
     - signoff/wta_array.toml, signoff/replica_sources.toml

The stretch row on offset is missed and listed in signoff/pending. T was cut to 51 µm² so that the winner
loops reach their phase margin, and a larger T takes damping from them. With the cascode on T's drain, the
offset no longer sets the loser margin of a list whose two largest inputs are Δ apart.

Decision levels against corner
------------------------------

.. image:: levels_corners.png

The table gives the levels at the end of the levels bench's four lists of the family (upper, lower, permuted
and dim) at each corner, nominal, with both drawn blocks extracted (clean-clone CI run of 26 December 2026).
dhi, thr and dlo are those of the upper list. The plot above is drawn from the same run.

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
     - 0.8334
     - 1.0128
     - 0.5353
     - 0.0578
     - 0.0565
     - 298.1
     - 478.9
   * - ss
     - 0.9428
     - 1.1042
     - 0.5811
     - 0.0580
     - 0.0567
     - 361.6
     - 524.4
   * - ff
     - 0.6810
     - 0.8887
     - 0.4740
     - 0.0592
     - 0.0575
     - 207.7
     - 416.2
   * - fs_hot_low
     - 0.7846
     - 0.9877
     - 0.5243
     - 0.0608
     - 0.0585
     - 260.9
     - 465.6
   * - ff_cold
     - 0.8669
     - 1.0324
     - 0.5446
     - 0.0568
     - 0.0555
     - 322.3
     - 489.1

The worst winner is the dim list's 1 nA input, which sits 0.16 to 0.20 V below the 10 nA winners and sets
the winner margin at every corner. thr follows the 10 nA winner of replica A, so the dim winner's margin is
smallest at ff, 70 C, where the winner levels fall most.

A loser's T and its cascode work in their triode regions, so its u node sits about 60 mV above ground at every
corner. It rises toward the winner only when its current comes within about 0.07% of the winner's
(near-loser bench), so the loser margin no longer follows the ratio of the two largest inputs. Under mismatch,
dlo spreads from 52 to 123 mV over 30 samples at tt (offset bench, extracted core), with dhi between 1.004 and
1.023 V. The levels bench's mismatch rows hold every sample: the worst winner margin is 195.0 mV (dim list)
and the worst loser margin 402.9 mV, both at ff (same run).

Settling
--------

.. image:: lists_ss.png

The lists bench starts from the operating point of a dark frame in which in7 leaks 20 pA, so that one dark
pixel wins the array as on a die whose pedestals differ. At 20 µs in0 lights to 1 nA and in7 goes dark. The
bench then applies the dark step (in0 dark and in1 at 1 nA from 280 µs), the upper, lower and permuted lists
and a dark frame, each for 260 µs and through a 200 fF pixel node. The u nodes and the pixel nodes are
charged by the input currents themselves. The settling row is judged at ss (1.62 V, 0 C) and holds the
latest of these lists, from its step to the first strobe from which code and valid stay right. The lit dark
frame has a row of its own (settle_dark_lit). The plot above is drawn from the same run.

.. list-table::
   :header-rows: 1

   * - List
     - tt
     - ss
     - ff
     - fs_hot_low
     - ff_cold
   * - dark frame lit by in0 at 1 nA
     - 139 µs
     - 159 µs
     - 109 µs
     - 129 µs
     - 139 µs
   * - dark step, in0 to in1 at 1 nA
     - 159 µs
     - 179 µs
     - 129 µs
     - 159 µs
     - 159 µs
   * - upper list
     - 159 µs
     - 179 µs
     - 129 µs
     - 159 µs
     - 149 µs
   * - lower list
     - 149 µs
     - 169 µs
     - 129 µs
     - 159 µs
     - 139 µs
   * - permuted list
     - 59 µs
     - 59 µs
     - 49 µs
     - 59 µs
     - 49 µs
   * - dark frame, valid low
     - 99 µs
     - 109 µs
     - 99 µs
     - 109 µs
     - 99 µs

The figures come from the clean-clone CI run of 26 December 2026 (lists bench, nominal, extracted core).
The strobes fall every 10 µs, so each figure is a strobe time and a step at another clock phase can take up
to 10 µs more. In the lit dark frame in0's u node charges with the 1 nA by which in0 leads the dark pixel
and then udark falls below thr. In the dark step valid is low for a few strobes between the two codes, since
udark rises while the new winner's u node charges (Dark flag, above). In the dark frame valid falls once the
old winner's u node drops below thr or udark rises above it.

At the 1.62 V corners (ss and fs_hot_low) the bench goes on with three steps outside the family, which no row
judges because settling grows without bound as the gap between the two largest inputs shrinks:

.. list-table::
   :header-rows: 1

   * - Step
     - ss
     - fs_hot_low
   * - in3 from 9 to 10.5 nA beside in2 at 10 nA, the other inputs at 9 nA
     - right after 19 µs
     - right after 19 µs
   * - in3 from 10.5 to 9.8 nA, so in2 wins by 0.2 nA
     - right after 729 µs
     - right after 679 µs
   * - every input dark but in6 at 0.5 nA, level with the dark reference
     - valid low from 109 µs on
     - valid low from 109 µs on

In the last step the old code 2 stays valid until u2 falls below thr, and then udark, above thr beside the
0.5 nA input, holds valid low, so a 0.5 nA winner with the other inputs dark is reported as a dark frame
(lists bench, clean-clone CI run of 26 December 2026).

At the first correct strobe after a change, the old winner lies only 6.5 mV (ff_cold) to 59.3 mV (tt) below
thr (the lists bench's strobe_loser_margin_mv, same run), so a comparator with an offset beyond that would
take one more strobe (10 µs). The comparator's offset sigma is 11.8 mV (30 samples of the comparator bench
at tt, recorded in the design notes). The static margins of the levels bench are unaffected. The StrongARM's
kickback moves a pixel's u node by 16.4 mV (ss) to 36.5 mV (ff) during a decision, and udark, which carries
no capacitor, by up to 94.9 mV (ff). The lists bench's kickback_mv gives the worst of all nine nodes, and
the pixel nodes' figures come from the same run's tables. The margins at the strobes are read 10 ns before
each rising edge, so they include whatever is left of the last decision's kickback.

Winner loops
------------

.. image:: winner_step_tt.png

Each array's winner closes a loop through the common node. T* follows u onto the common node, and the
common node sets the current that T sinks from u. Charge that the common node couples into u through T and
T* works against the damping of this loop, and the damping diode adds conductance at the common node without
adding to that charge.

The winner bench measures each loop with the upper list applied and the comparators as load, in two ways.
The ac figure comes from the damping of the winner's u against an ac current into the common node, and the
step figure from the decay after a 5 nA step into it (1 nA for the dim list's winner, u6 at 1 nA with the
other inputs dark). Each damping ratio is given as the phase margin of the equivalent second-order loop.
The row takes the worse of the two, which is the ac figure at every corner. The table gives the margins in
degrees (winner bench, clean-clone CI run of 26 December 2026, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Main array, ac / step
     - Replica A, ac / step
     - Replica B, ac / step
     - Dim winner, ac / step
     - Main array's step, wrong way and overshoot
   * - tt
     - 54.7 / 74.9
     - 78.7 / 85.7
     - 73.4 / 85.4
     - 57.3 / 76.9
     - 22.5%, 0.8%
   * - ss
     - 56.0 / 75.6
     - 79.2 / 86.1
     - 74.6 / 85.6
     - 57.9 / 76.4
     - 20.8%, 0.6%
   * - ff
     - 53.6 / 74.5
     - 78.2 / 84.0
     - 72.1 / 85.1
     - 57.5 / 77.1
     - 24.2%, 1.0%
   * - fs_hot_low
     - 57.1 / 76.9
     - 79.7 / 84.7
     - 75.4 / 86.1
     - 60.7 / 78.7
     - 20.3%, 0.6%
   * - ff_cold
     - 52.4 / 72.6
     - 77.6 / 84.9
     - 71.2 / 83.2
     - 54.2 / 74.7
     - 24.3%, 1.4%

The worst margin over the corners is 52.4 deg (main array, ff_cold). Over the five crossings that
``make crossings`` runs it is 51.9 deg, at ss, 1.62 V, 0 C with low passives (crossing runs of 26 December
2026, doc/crossings.rst), which is the worst over both.

The plot above shows the winner's u after each step at tt as a share of its final move, which is about
0.5 mV (winner bench at tt in the same run). The main array's winner first moves the wrong way by about 23%
of its final move and settles within about 2 µs. The replicas' larger u capacitors slow their loops and
damp them more. The dim winner's loop is the slowest, with a natural frequency of 75 kHz against 504 kHz for
the main array's by the step fit, and settles within about 15 µs.

Loser margin against loser current
----------------------------------

.. image:: near_loser_corners.png

The near-loser bench raises one loser of the upper list (in3) toward the 10 nA winner (in2) and finds, by
bisection to within 0.8 pA, the current at which the loser's margin below thr falls to 100 mV. The row
asks for at least 9.8 nA. The table gives the margins in mV and the 100 mV point (near-loser bench,
clean-clone CI run of 26 December 2026, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - 9.0 nA
     - 9.5 nA
     - 9.8 nA
     - 9.9 nA
     - 100 mV point
   * - tt
     - 479
     - 448
     - 360
     - 291
     - 9.9931 nA
   * - ss
     - 524
     - 484
     - 360
     - 287
     - 9.9925 nA
   * - ff
     - 415
     - 392
     - 341
     - 292
     - 9.9933 nA
   * - fs_hot_low
     - 465
     - 439
     - 376
     - 315
     - 9.9936 nA
   * - ff_cold
     - 489
     - 454
     - 347
     - 277
     - 9.9926 nA

A loser keeps 100 mV of margin until its current is within 0.06 to 0.07% of the winner's, so the loser
margin of a list whose two largest inputs are Δ apart does not depend on their ratio. The margin falls by
124 to 238 mV between 9 and 9.9 nA, and by a further 177 to 215 mV over the next 0.1 nA to the 100 mV point.
At a tie the two u nodes share the winner level, 380 mV (ff) to 497 mV (ss) above thr. The plot, drawn from
the same run, shows every operating point that the bench solved, against the winner's current less the
loser's on a logarithmic scale.

Offset
------

.. image:: offset_samples.png

The input-referred offset is the spread of the trip point of in1 against in0 at 10 nA, with the other six
inputs at 9 nA. In 30 fixed-seed samples at tt it is 1.48% of I_M (offset bench, clean-clone CI run of 26
December 2026, extracted core), and the plot above is drawn from the same run. T carries almost all of the
offset. A threshold spread of 3.356 mV·µm over the 51 µm² of T gives 0.47 mV a device, and √2 · 0.47 mV ·
κ/U_T with κ = 0.66 at tt is 1.70% of the current. A 30-sample sigma is itself uncertain by about 13%: the
same seeds gave 1.71% before the dark sense replaced the dark cell, because the extracted core's devices
then drew their shifts in another order, and the pair devices themselves did not change.

Yield
-----

.. image:: yield_margins_ss.png

The 30-sample rows cannot show the tail of the margin distribution, so the yield record runs the
real-number model of 1000 dies a corner at tt, ss and ff. Each die draws a threshold shift of T, T* and the
cascode of each of the 24 cells and of T and the cascode of the dark sense, the error of each of the 16
replica sources and the offsets of the two level paths, each sigma fitted from 30-sample block runs at the
same corner. The comparator offset, the fixed tails, the damping diodes, the cascode-gate bias, the input
cascodes and pedestals, the dark reference's mirror and catch and the divider are not drawn. Every die runs
the upper list and the dim list with the lit input on each cell in turn, and the dark list, 17,000 lists a
corner. The histogram above shows the upper and dim lists' margins at ss (``make yield``, 26 December 2026).

.. list-table::
   :header-rows: 1

   * - Corner
     - Lists
     - Below 100 mV
     - Invalid or wrong
     - Worst winner margin, upper and dim lists
     - Worst udark margin, dark list
     - Worst loser margin, upper and dim lists
   * - tt
     - 17,000
     - 0
     - 0
     - 257.0 mV
     - 417.5 mV
     - 437.3 mV
   * - ss
     - 17,000
     - 0
     - 0
     - 280.2 mV
     - 468.4 mV
     - 461.8 mV
   * - ff
     - 17,000
     - 0
     - 0
     - 175.7 mV
     - 341.9 mV
     - 380.2 mV

The target of at most 10⁻³ of lists below 100 mV with none invalid or wrong is met at every corner, and no
dark list gave valid high. The dim list's winner sets the low end of the winner margins, at ff, where the
winner levels fall most. In the dark list valid is low for udark alone, whatever the inputs' u nodes, so its
margin is udark above thr, which the model holds at the catch above the divider's tap. The comparator
offset (11.8 mV sigma) is not drawn, because the margins are taken at the comparator inputs. The model's
spread was checked against 30 transistor samples of the near-loser bench at ss, as doc/yield.rst records.

Supply current
--------------

The block draws 2.44844 µA from vdd at tt with the upper list applied and the clock running, the input and
reference currents excluded (supply bench, clean-clone CI run of 26 December 2026). The three arrays take about 1.17 µA of it, each winner's
T* carrying about 390 nA at tt (four units of about 98 nA), that is 25 nA of fixed tail and the rest through
the damping diode. Each level follower draws 25 nA in its input stage and 150 nA in its output stage, whose
six load units also feed the divider. The lower maximum and the replica sources draw most of the remainder.
The reference line's boost draws about 0.6 µA while it runs, for 0.2 to 0.4 ms after a supply ramp or a rise
of pd_n, and nothing afterwards.

In power-down, with the upper list still applied to the pins and the clock running, the block draws:

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current in power-down (nA)
     - Pin voltage, 10 nA input (V)
     - Boost ended after a dark power-up (µs)
     - udark above thr 0.59 ms after that power-up (mV)
   * - tt
     - 2.37
     - 0.80
     - 240
     - 384.1
   * - ss
     - 2.10
     - 0.87
     - 177
     - 391.1
   * - ff
     - 3.49
     - 0.69
     - 301
     - 329.9
   * - fs_hot_low
     - 2.76
     - 0.66
     - 355
     - 264.3
   * - ff_cold
     - 2.38
     - 0.85
     - 206
     - 413.8

The limit is 10 nA at every corner (powerdown bench, clean-clone CI run of 26 December 2026). The bench first
ramps the supply with every input dark, which shows that the boost ends and udark holds valid low after a
cold start, then
asserts pd_n, applies the upper list and reads the supply current from 0.5 to 0.6 ms into power-down with
the clock running. Every gate is driven to a rail in power-down except the replica sources' pfet turn-round
gates and the damping diodes' common nodes, which their own diodes hold at a rail with no current.

Logic timing
------------

The encoder and validity check (rtl/wta8_logic.sv) take the eight comparators, the dark sense's comparator,
rst_n and pd_n. rst_n and pd_n share one asynchronous clear. The logic goes through the PDK's stock OpenROAD
flow on sky130hd
(scripts/flow.sh, flow bench) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries, a
5% derate and a 10 µs clock. The comparator outputs are constrained to arrive up to 1 µs after the rising
edge, and code and valid to be read up to 1 µs before the next one. pd_n is timed like rst_n, and the dark
comparator like the others (flow bench, clean-clone CI run of 26 December 2026).

.. list-table::
   :header-rows: 1

   * - Check
     - Worst slack
     - Path
   * - setup and recovery
     - 2500.05 ns
     - recovery of the clear that rst_n and pd_n share, fast corner (data paths 3996.75 ns, slow corner)
   * - hold and removal
     - 0.26 ns
     - the code register's hold loop, fast corner
   * - routing
     - 0 violations
     - after detailed routing

Model
-----

A real-number SystemVerilog model (model/) with power pins (vdd and vss as real inputs) and pd_n stands for
the block in chip simulations. With vdd - vss outside 1.62 to 1.98 V, or pd_n low, valid is low and code is 0.
It solves the static equations of each array (section 3 of
"Designing a Winner-Loser Gap for WTA in Subthreshold. Resolution Performance Revisited", equations 18 to
20) by bisection on the common node. T carries a barrier-lowering factor exp(η x/U_T) on its drain x, the
cascode on x sets u, and the common node's load is the fixed tail and the damping diode. The model adds the follower offsets and the divider's midpoint, and runs the comparators and the
synthesisable logic at each strobe. Its parameters come from block simulations that the model bench runs at
the same corner: T, the cascode, T* and the damping diode of the extracted core, the tail and pin currents of the bias, cascode and
replica-source blocks, and the two level paths with the divider.

The dark sense is T and the cascode of a cell sinking from udark against the dark reference's current (half
of iref and a pedestal). It takes no part in the common node, and a dark udark is held at the catch's
height above the divider's tap. The model bench takes the reference's current and the catch's height from a
simulation of the dark reference at the same corner, and the tap from the level-path simulation. The model
bench (``model`` in signoff/wta8.toml) then runs the levels bench's lists on the model, and the levels bench
itself on the transistors, at the same corner, and checks that the model holds valid low on the dark and
quarter lists and with pd_n low or the supply out of range. The agreement row compares the worst winner
margin of the two (clean-clone CI run of 26 December 2026).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Difference (mV)
     - Fit error of T, cascode, T*, diode (ln I)
   * - tt
     - 294.4
     - 298.1
     - 3.7
     - 0.080, 0.038, 0.132, 0.022
   * - ss
     - 358.9
     - 361.6
     - 2.8
     - 0.066, 0.047, 0.150, 0.021
   * - ff
     - 201.9
     - 207.7
     - 5.8
     - 0.096, 0.044, 0.101, 0.021
   * - fs_hot_low
     - 255.0
     - 260.9
     - 5.9
     - 0.095, 0.045, 0.098, 0.018
   * - ff_cold
     - 318.9
     - 322.3
     - 3.3
     - 0.066, 0.043, 0.192, 0.022

The fit error is the largest difference in ln I over the fit window. T and the cascode are fitted where
they carry 0.5 to 20 nA, T at drains of 0.04 to 0.6 V, from the losers' x to the winners'. Only the winner's
T* conducts, and it carries the tail, so T* is fitted where its current lies within a factor of two of the
tail at its own source. The model codes every list correctly, holds valid low on the dark and quarter
lists, and its own margins are at least 201.9 mV (winner, dim list) and 408.7 mV (loser), both at ff.

The model bench also checks the dark reference. With the reference built from one whole iref unit (the
planted fault tests/faults/dark_reference_full_unit.patch), the reference outweighs the dim list's 1 nA
winner, so udark stays 371 mV above thr and the model codes the dim list invalid, and its loser margin, which
counts udark, falls to -371 mV at ff (``signoff sim`` of the model bench on a patched copy, 26 December
2026).

The long record (``make model-record``, doc/model_record.rst, 26 December 2026) runs 10,000 random lists of
the family at each corner on the model, with the offset bench's sigma of 1.48% of I_M drawn on every input.
No list gave a wrong or invalid code at any corner, so the rate of wrong or invalid codes is below 3 in
10,000 with 95% confidence. The worst winner margin over the record is 314.3 mV and the worst loser margin
393.0 mV, both at ff. An offset can bring the two largest inputs closer than Δ, but with the cascode a
loser's level stays low until it is within about 0.07% of the winner, so the record's loser margins stay
near those of the test lists.

Estimates
---------

These figures cannot be measured by the sign-off, so they are estimates and are marked as such.

Comparator noise. ngspice has no periodic noise analysis, and its devices are silent in a transient. The
comparator_noise bench freezes a StrongARM with clk high and both inputs at 0.56 V, which holds its latch at
the metastable point, and integrates the input-referred noise from .noise between 1 kHz and 1/(2 t_d), where
t_d is the decision time at 1 mV overdrive. At tt, t_d is 13.0 ns and the estimate is 8.6 mV rms
(``signoff sim signoff/wta8.toml comparator_noise --corner tt``, 25 December 2026), against the smallest
static margin of 195.0 mV under mismatch. The sign-off does not run this bench, because no row uses its
figures.

Offset under the discrete library. The sign-off simulates the PDK's combined library, whose nfet_01v8 varies
the threshold alone (3.356 mV·µm). The older discrete library adds a voff term of 7.0 mV·µm, which acts as a
threshold shift in weak inversion. Under it the spread of T would be 7.76 mV·µm, or 1.09 mV a device, and by
the relation above the offset would be about 3.9% of I_M at tt, or 3.4% scaled from the measured 1.48%.
This is an estimate, and it misses the 2% row either way.

Layout
------

.. image:: wta_array_layout.png

.. image:: replica_sources_layout.png

The three arrays and the dark sense are drawn as one common-centroid block of 7364 µm² by
layout/wta_array.py, with the rows of the main array and both replicas interleaved, a cascode above each T,
the dark sense (T and its cascode) at the end of row 0, and the three damping diodes in one row of 10/1 µm
fingers under the
cells. The replica sources are drawn as a block of 31519 µm² by layout/replica_sources.py: the 146 unit
mirrors (5/20 µm) in five rows, placed so that every input's units have their centroid at the array's
centre, and the pfet turn-round stacks of each input above them. Both blocks pass DRC in the KLayout deck and
in Magic's full rules, LVS and their LEF check (build/lef, written by layout/lef.py), and each has its own
row on the extracted netlist at tt, ss and ff: core_match for wta_array (replica levels against the main
array's with equal bench currents, at most 10 mV) and the excess of each replica's 10-unit input over its
largest 9-unit input in 30 samples for replica_sources (at least 0.4 nA) (signoff/wta_array.toml and
signoff/replica_sources.toml, clean-clone CI run of 26 December 2026). Every whole-circuit row of
signoff/wta8.toml simulates both blocks extracted.

# wta8

wta8 is a hard analog block for SKY130 that finds the brightest of eight nanoamp pixel currents and reports its
index as a 3-bit code with a valid flag. It is a subthreshold Lazzaro winner-take-all built from nfet_01v8 and
pfet_01v8 devices. Its threshold is not fixed. Two replica arrays, fed on chip with one input of 10 nA and seven
of 9 nA from unit mirrors of the 1 nA reference, produce the smallest winner level (dhi, from replica A's highest
node) and the largest loser level (dlo, from replica B's highest loser). A resistor divider takes their midpoint
as the threshold of the StrongARM comparators, so the threshold follows process, supply and temperature. The
encoder and validity check are SystemVerilog, cosimulated in ngspice through Icarus.

The dark sense, a copy of the main array's current sink, compares the winner's current with half of the
reference and holds valid low while every input is below about 0.5 nA. The pin pd_n powers the block down to a
few nanoamperes, and a boost on the reference line brings it back within a fraction of a millisecond, as it
does after a supply ramp.

The reference manual is doc/datasheet.rst: pins, operating conditions, power-down and wake-up, results against
corner, the model, the logic's timing and the estimates that the sign-off cannot measure.

```
 in0..in7 -> cascodes -> main array ---------- u0..u7, udark ---------------------> 9 StrongARM -> logic -> code[2:0]
 (200 fF pixel)  ^ pedestal  ^ tail                                                 ^   ^ clk, pd_n (Icarus)  valid
 iref -> bias ---+-----------+-- dark reference -> udark <- dark sense on vc        |
  (boost) +- replica sources -> cascodes -> replica A -> ua0..ua7 -> shifter -> follower -> dhi -+
          +- replica sources -> cascodes -> replica B -> ub1..ub7 -> lower maximum -> follower -> dlo -+- divider -> thr
```

In every cell of the three arrays a cascode holds the drain of the cell's input transistor T, so a near loser
stays low until it is within about 0.07% of the winner. Each array's common node carries a diode-connected
copy of T that damps the winner loop. The three arrays (wta_array) are drawn as one common-centroid block by
layout/wta_array.py, and the replica sources (replica_sources) by layout/replica_sources.py. Every other block is
a hand-written subcircuit in circuits/.

## Results

Figures come from `signoff run` in the clean-clone CI run of 26 December 2026, described below. In
signoff/wta8.toml the core (wta_array) and the replica sources (replica_sources) are extracted from their layouts and every other block is simulated
from its schematic with estimated wire loads, at the corners tt (1.80 V, 27 C), ss (1.62 V, 0 C, high
passives), ff (1.98 V, 70 C, low passives), fs_hot_low (fs, 1.62 V, 70 C, high passives) and ff_cold (ff,
1.98 V, 0 C, low passives). Where a row names fewer corners, only those were run. Mismatch rows use 30
fixed-seed samples. The model's figures come from the real-number model with parameters from block simulations
at the same corner.

| Figure | Limit | Result | Where |
|---|---|---|---|
| correct lists (lit dark frame, dark step, upper, lower, permuted, dark frame) | at least 3 | 6 | all five corners |
| worst winner above thr (levels: upper, lower, permuted and dim lists) | at least 100 mV | 207.7 mV | all five corners |
| worst loser below thr, udark included (levels) | at least 100 mV | 416.2 mV | all five corners |
| worst winner above thr, each of 30 samples | at least 100 mV | 195.0 mV | tt, ss, ff |
| worst loser below thr, each of 30 samples | at least 100 mV | 402.9 mV | tt, ss, ff |
| dark flag: udark above thr with every input dark, below thr beside the dim list's winner | at least 100 mV | 271.5 mV | all five corners |
| the same, each of 30 samples | at least 100 mV | 320.3 mV | tt, ss, ff |
| lists with a margin below 100 mV, and invalid or wrong codes, in the yield record's lists of drawn dies | at most 10⁻³, none | 0 of 17,000 a corner, none | tt, ss, ff, `make yield` on the real-number model |
| loser current beside a 10 nA winner at which its margin falls to 100 mV | at least 9.8 nA | 9.9925 nA | all five corners |
| settling after a winner change, the lit dark frame, dark step and dark frame included | at most 200 us | 179 us | ss |
| settling after one input of a settled dark frame lights to 1 nA | at most 200 us | 159 us | ss |
| supply current, inputs and reference excluded | at most 2.6 uA | 2.448 uA | tt |
| supply current in power-down, pixels lit and clock running | at most 10 nA | 3.49 nA | all five corners |
| first right decision after pd_n rises, upper and dim lists | at most 1000 us | 213 us | all five corners |
| the same after a supply ramp | at most 1000 us | 113 us | all five corners |
| end of the reference line's boost after a supply ramp or pd_n, upper and dim lists | at most 1000 us | 382 us | all five corners |
| the same after a supply ramp with every input dark, and udark above thr after it | at most 1000 us, at least 100 mV | 355 us, 264.3 mV | all five corners |
| follower and lower-maximum phase margin | at least 60 deg | 73.3 deg | all five corners |
| winner-loop phase margin, worse of the closed-loop ac damping and a common-node step | at least 45 deg | 52.4 deg | all five corners |
| ripple 300 to 400 us after a 5% bump of iref and of each tail | at most 1 mV | 0.00 mV | all five corners |
| input-referred offset sigma | at most 2% of I_M (stretch 1.4%) | 1.48%, stretch missed | tt, 30 samples |
| replica excess (10 nA input over the highest 9 nA input), smallest of 30 samples | at least 0.4 nA | A 0.59 nA, B 0.63 nA | tt |
| dhi against replica A's highest node | at most 10 mV | 0.29 mV | all five corners |
| dlo against replica B's highest loser | at most 10 mV | 2.11 mV | all five corners |
| the same, each of 30 samples | at most 10 mV | 4.37 mV | tt, ss, ff |
| replica A's highest node against the main winner | at most 10 mV | 5.11 mV | all five corners |
| replica B's highest loser against the main array's highest loser | at most 10 mV | 0.46 mV | all five corners |
| winner's pin above its u node | at least 150 mV | 163.9 mV | all five corners |
| wrong StrongARM decisions over an input ladder and on two high-impedance losers | 0 | 0 | all five corners |
| logic bench failures, vectors, unknown bits after reset | 0, 256, 0 | 0, 512, 0 | Icarus |
| model's worst winner margin against the transistors' | at most 15 mV | 5.90 mV | all five corners, model bench |
| model's worst winner and loser margins, and wrong codes | at least 100 mV, 0 | 201.9 mV, 408.7 mV, 0 | all five corners, model bench |
| setup and hold slack of the logic, slow and fast libraries, 5% derate | at least 0 ns | 2500.05 ns, 0.26 ns | OpenROAD flow on sky130hd |
| violations after detailed routing | 0 | 0 | OpenROAD flow on sky130hd |

The core alone (signoff/wta_array.toml) and the replica sources alone (signoff/replica_sources.toml) pass DRC
in the KLayout deck and in Magic's full rules, LVS and the LEF check, and their own rows on the extracted
netlist at tt, ss and ff: core_match for the core (replica levels against the main array's with equal bench
currents, at most 10 mV, 1.3·10⁻⁷ mV at worst) and the excess of each replica's 10-unit input over its largest 9-unit
input in 30 samples (at least 0.4 nA, A 0.625 nA and B 0.567 nA at worst). They cover 7364 um2 and 31519 um2. Their pictures are
doc/wta_array_layout.png and doc/replica_sources_layout.png, made by `make layout-png`.

Rows not met and parts not built are listed in signoff/pending, which CI prints; wta32, the 32-input version,
stands there with each of its rows. The design notes record each failure met on the way, the design review
keeps the review findings with the bench that covers each, and the crossing runs (`make crossings`) and the
yield record (`make yield`) are tabled with their date and commands; all are under doc/.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic and both layouts and runs the lists bench at tt, printing code and valid at every strobe |
| `make test` | what CI runs: builds the logic and the layouts, checks the generated netlists, runs the unit tests, `signoff run signoff/wta_array.toml`, `signoff run signoff/replica_sources.toml` and `signoff run signoff/wta8.toml` |
| `make crossings` | runs each block's shortest bench at the crossings outside CI and writes doc/crossings.rst |
| `make arrays-alone` | runs the main array alone at 8 and 32 cells (benches/arrays_alone.spice, typed out by scripts/netlists.py) at tt and ss, and prints each winner loop's damping and the open-loop phase margin of 8 cells |
| `make layout`, `make layout-png` | draws build/gds/wta_array.gds and build/gds/replica_sources.gds with their LEF in build/lef, and their pictures in doc/ |
| `make flow` | runs the PDK's stock OpenROAD flow on the logic for sky130hd into build/flow and prints its slack and routing violations |
| `make model-record` | runs 10,000 random lists at each corner on the real-number model and writes doc/model_record.rst (about 20 minutes) |
| `make yield` | fits the drawn mismatch sources from 30-sample block runs at tt, ss and ff, runs the upper, dim and dark lists on 1000 drawn dies a corner on the real-number model, with the 30-sample near-loser run at ss as a cross-check, and writes doc/yield.rst |
| `make plots` | runs the benches behind the datasheet's plots and draws them into doc/ (installs python3-matplotlib if it is missing) |
| `make plots-yield` | draws the datasheet's histogram of the yield record's margins at ss, after `make yield` |

CI is `.ci/run`, which calls `make test` and prints signoff/pending. The last whole run on a clean clone (26
December 2026, on the circuits, benches and model as they stand) passed, with SIGNOFF PASS for wta_array,
replica_sources and wta8, and took 59 min 37 s on 8 cores, twice the 30 minutes aimed at. An earlier run the
same day took 69 min and failed only because four rows on signoff/pending no longer failed; they were
removed. The design notes give what the time is made of.

The project needs `signoff`, the sign-off tool of the machine image, along with ngspice 45 with d_cosim, Icarus
Verilog 13, the SKY130 PDK under $PDK_ROOT, a Python with KLayout's module named by $PYTHON_EXE, and
OpenROAD, Yosys and OpenROAD-flow-scripts under $FLOW_HOME for the flow bench. The last line of `signoff run` decides: only SIGNOFF PASS is
signed off, and SIGNOFF OPEN means that everything failing is on the pending list.

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block; wta_array and replica_sources are typed out by scripts/netlists.py |
| rtl/ | encoder and validity check |
| model/ | the real-number SystemVerilog model, one module a file |
| flow/ | the OpenROAD flow's configuration, constraints and per-corner slack report for the logic |
| benches/ | ngspice decks, the Icarus benches, the model bench and the measurement scripts |
| signoff/ | the locked limits of wta8 and wta32, the configuration of the whole block with the project's own rows, the configurations of the two drawn blocks, and the pending list |
| tests/ | unit tests of the measurement scripts, their cases, and planted faults |
| layout/ | the klayout.db scripts that draw wta_array and replica_sources, their shared drawing helpers, the LEF writer and the picture script |
| scripts/ | the netlist generator, the crossing runs, the flow script, the model record and the plots |
| mk/ | the Makefile's rules for the logic, layout, flow, model record and plots |
| doc/ | datasheet, design notes, design review, crossing runs, model record, yield record and the plots |

# wta8

wta8 is a hard analog block for SKY130 that finds the brightest of eight nanoamp pixel currents and reports its
index as a 3-bit code with a valid flag. It is a subthreshold Lazzaro winner-take-all built from nfet_01v8 and
pfet_01v8 devices. Its threshold is not fixed. Two replica arrays, fed on chip with one input of 10 nA and seven
of 9 nA from unit mirrors of the 1 nA reference, produce the smallest winner level (dhi, from replica A's highest
node) and the largest loser level (dlo, from replica B's highest loser). A resistor divider takes their midpoint
as the threshold of eight StrongARM comparators, so the threshold follows process, supply and temperature. The
encoder and validity check are SystemVerilog, cosimulated in ngspice through Icarus.

```
 in0..in7 -> cascodes -> main array ---------- u0..u7 -------------------------> 8 StrongARM -> logic -> code[2:0]
 (200 fF pixel)  ^ pedestal  ^ tail                                               ^   ^ clk     (Icarus)  valid
 iref -> bias ---+-----------+                                                    |
          +- replica sources -> cascodes -> replica A -> ua0..ua7 -> shifter -> follower -> dhi -+
          +- replica sources -> cascodes -> replica B -> ub1..ub7 -> lower maximum -> follower -> dlo -+- divider -> thr
```

The three arrays (wta_array) are drawn as one common-centroid block by layout/wta_array.py. Every other
block is a hand-written subcircuit in circuits/.

## Results

Figures come from `signoff run signoff/wta8.toml` in the clean-clone CI run of 24 December 2026, on the schematic
with estimated wire loads, at the corners tt (1.80 V, 27 C), ss (1.62 V, 0 C, high passives) and ff (1.98 V, 70 C,
low passives). Where a row names fewer corners, only those were run. Mismatch rows use 30 fixed-seed samples at tt;
the mismatch row of dlo gave no figure in that run because one sample was voided, and its range comes from the
29 sample logs of the same run. The core is not drawn, so no figure is from an extracted layout, and there is
no model yet.

| Figure | Limit | Result | Corners |
|---|---|---|---|
| correct lists (upper, lower, permuted) | 3 | 3 | tt, ss, ff |
| worst winner above thr (levels) | at least 100 mV | 304 mV | tt, ss, ff |
| worst loser below thr (levels) | at least 100 mV | 424 mV | tt, ss, ff |
| settling after a winner change | at most 200 us | 129 us | ss |
| supply current, inputs and reference excluded | at most 2.6 uA | 1.68 uA | tt |
| follower phase margin | at least 60 deg | 80.8 deg | tt, ss, ff |
| input-referred offset sigma | at most 2% of I_M (stretch 1.4%) | 1.03% | tt, 30 samples |
| replica excess (10 nA input over the highest 9 nA input), smallest of 30 samples | at least 0.4 nA | A 0.60 nA, B 0.66 nA | tt |
| dhi against replica A's highest node | at most 10 mV | 0.12 mV | tt, ss, ff |
| dlo against replica B's highest loser | at most 10 mV | 95 mV, pending | tt, ss, ff |
| the same under mismatch | at most 10 mV | 61 mV in 29 of 30 samples, one voided, pending | tt, 30 samples |
| replica A's highest node against the main winner | at most 10 mV | 3.7 mV | tt, ss, ff |
| replica B's highest loser against the main array's highest loser | at most 10 mV | 8.9 mV | tt, ss, ff |
| winner's pin above its u node | at least 150 mV | 206 mV | tt, ss, ff |
| wrong StrongARM decisions over an input ladder and on two high-impedance losers | 0 | 0 | tt, ss, ff |
| logic bench failures, vectors, unknown bits after reset | 0, 256, 0 | 0, 256, 0 | Icarus |

Rows not met and parts not built are listed in signoff/pending, which CI prints. The design notes record each
failure met on the way, and the design review keeps the review findings with the bench that covers each; both
are under doc/.

## Use

| Command | What it does |
|---|---|
| `make` | builds the logic and runs the lists bench at tt, printing code and valid at every strobe |
| `make test` | what CI runs: builds the logic, checks the generated netlists, runs the unit tests and `signoff run signoff/wta8.toml` |

CI is `.ci/run`, which calls `make test` and prints signoff/pending. One whole run on a clean clone took 4 min 17 s on 8 cores (24 December 2026).

The project needs `signoff`, the sign-off tool of the machine image, along with ngspice 45 with d_cosim, Icarus
Verilog 13 and the SKY130 PDK under $PDK_ROOT. The last line of `signoff run` decides: only SIGNOFF PASS is
signed off, and SIGNOFF OPEN means that everything failing is on the pending list.

## Files

| Path | Contents |
|---|---|
| circuits/ | one subcircuit a block; wta_array and replica_sources are typed out by scripts/netlists.py |
| rtl/ | encoder and validity check |
| benches/ | ngspice decks, the Icarus bench and the measurement script of the levels and lists benches |
| signoff/ | the locked limits, the configuration with the project's own rows, and the pending list |
| tests/ | unit tests of the measurement script, their cases, and planted faults |

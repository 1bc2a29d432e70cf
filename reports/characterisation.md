# Liberty characterisation of the row cells

splitdelay.characterise writes lib/splitdelay_tt.lib and lib/splitdelay_ss.lib from the netlists that `signoff extract` writes. Every transient runs on one thread at a 5 ps maximum step with ngspice's KLU solver, and every input edge has the library's shape, the `[models]` waveform of signoff/splitdelay.toml (Library Input Edge Shape).

## 1 Runs

Each corner takes the runs below, 257 transients and 13 operating points. The five slices at both corners take 514 transients.

| Run | Per corner | Transients each |
|---|---:|---:|
| Arc decks: one grid point of a group of arcs, both output edges | 96 | 1 |
| Pin capacitance | 9 | 1 |
| Setup and hold, bisected to 1 ps | 8 | 12 |
| Minimum pulse width, both data edges, bisected to 1 ps | 4 | 14 |
| Leakage, one operating point per legal state | 5 | 0 |

The arcs of a pair of pins share a deck, because both pins switch in it: A_N to Y with A to Y_N, and D to Q with D_N to Q. D_N's setup and hold are D's with the edges exchanged, taken from the same runs. The bisections run one transient after another, so they are started first.

## 2 Time

The characterisation's time is given below for the five slices at both corners. Each figure was read from the run's own closing line (wall time, and core time as the sum of the runs' times) on this machine with no other work running.

| Code | Cores | Wall time | Core time | Command |
|---|---:|---:|---:|---|
| This release | 8 | 43 s | 5.6 min | `python3 -m splitdelay.characterise --out build/timing8/char --lib build/timing8/lib --verilog build/timing8/verilog -j 8` |
| This release | 2 | 177 s | 5.9 min | `taskset -c 0,1 python3 -m splitdelay.characterise --out build/timing2/char --lib build/timing2/lib --verilog build/timing2/verilog -j 2` |
| Commit b3167de, 1 ps step | 8 | 233 s | 29.2 min | `python3 -m splitdelay.characterise --netlists build/extracted -j 8`, run in a worktree of that commit |

A second run of the same command on 8 cores took 35 s and 4.6 core-minutes, and the characterisation inside two whole `make` runs took 35 s and 46 s (4.6 and 6.1 core-minutes), their closing lines say. The core time of commit b3167de is the sum of ngspice's analysis times over its 434 transients, because that code recorded no times of its own, so it leaves out each run's start. Both runs of this release wrote libraries that equal lib/ in every figure. The sampler architecture budgets 24 core-minutes, or 3 minutes on 8 cores, for this step. The bisections set the floor on 8 cores: a setup bisection of the sampling latch at ss is 12 transients of about 1 s in a row.

## 3 Step and solver

The step test of the characterisation (`tests/test_char_accuracy.py`, run by `make test`) repeats one delay, one transition and one setup at a 1 ps step with and without KLU. The figures of the last run are given below. The bound is 0.5 ps.

| Figure | 5 ps, KLU | 1 ps, KLU | 1 ps, no KLU |
|---|---:|---:|---:|
| sds_clock_delay A to Y at ss, 0.06 ns, 6 fF, Y rising | 209.260 ps | 209.248 ps | 209.248 ps |
| Same, Y falling | 166.660 ps | 166.605 ps | 166.605 ps |
| Same, transition rising | 62.446 ps | 62.308 ps | 62.308 ps |
| Same, transition falling | 77.455 ps | 77.369 ps | 77.369 ps |
| sds_deskew_latch setup, D rising, tt | 39.453 ps | 39.453 ps | 39.453 ps |

## 4 Energy window

Energy is integrated from just before the input edge until every output is within 1% of its rail. The same test compares that window with one three times as long, at ss with a 0.35 ns edge and 35 fF, where the latches' CK to Q output is slowest. The bound is 2%.

| Arc at ss, 0.35 ns, 35 fF | Settled window | Three times as long | Change |
|---|---:|---:|---:|
| sds_sample_latch CK to Q, Q rising | 0.34264 pJ | 0.34282 pJ | +0.05% |
| sds_sample_latch CK to Q, Q falling | 0.34046 pJ | 0.34105 pJ | +0.17% |
| sds_deskew_latch CK to Q, Q rising | 0.11816 pJ | 0.11845 pJ | +0.25% |
| sds_deskew_latch CK to Q, Q falling | 0.12527 pJ | 0.12574 pJ | +0.38% |

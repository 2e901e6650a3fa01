# Trim bench transient step and solver

The trim bench ends with a ring-down of the extracted resonator: a differential and a common-mode current kick
together at 0.5 us, `tran 1n 4.05u 0 1n`, then a one-point noise analysis at the trimmed centre frequency. The
transient takes most of the bench's time, and CI runs the bench 43 times (three corners and 40 Monte Carlo samples).
This study measures what a larger maximum time step and the KLU matrix solver of ngspice do to the four ring-down
figures (`decay_per_us`, `cm_decay_per_us`, `ring_ratio`, `cm_ring_ratio`) and to the run time.

The bench is not changed. The study runs copies of its deck at fixed trimmed codes, so that every run of a corner
simulates exactly the same circuit.

## Running it

You need the bench deck and the extracted top, which the project's build makes:

```
make netlists decks layout tables JOBS=4 build/extracted/resonator.spice
python3 study/trim_step/trim_step.py
```

The script writes a scratch configuration and one deck a run under `build/scratch/trim_step/`, runs each deck with
`signoff sim ... --samples 0` in a run folder of its own, four at a time, each pinned to one of the cores 4 to 7
with one ngspice thread, and prints the tables below. The 63 runs take about 28 minutes. `--only TEXT` runs only
the benches whose name holds the text, `--measure-only` reads the run folders again without running, and
`--runs NAME` keeps the run folders in another folder (the runs timed one at a time below used `--runs solo --jobs
1`). Nothing under `build/` is committed.

## Method

Each study deck is `build/bench/trim.spice` with its codes fixed and its control block replaced. The codes are set
as the bench sets them, gcode by the parameters `g0` to `g3` and fcode and qcode by the gains of the `Ef*` and `Eq*`
sources.

| corner | conditions | gcode | fcode | qcode |
|---|---|---|---|---|
| tt | tt, 1.8 V, 27 C | 5 | 1 | 3 |
| slow_hot | ss, 1.62 V, 125 C, res and cap high | 10 | 15 | 4 |
| fast_cold | ff, 1.98 V, -40 C, res and cap low | 3 | 24 | 3 |
| ff_typical_high | ff, 1.8 V, 27 C, res and cap high | 5 | 1 | 3 |
| ss_cold | ss, 1.62 V, -40 C, res and cap nominal | 5 | 1 | 3 |
| tt_low | tt, 1.62 V, 27 C (the Monte Carlo supply) | 5 | 1 | 3 |

The control block runs, in order:

1. The operating point, printed under the bench's names and its `final_` names, and written as an ASCII raw file.
2. The bench's 201-point AC from 23 to 27 MHz (`trim_ac.data`). Its phase crossing sets the noise frequency, or 25
   MHz where the centre lies outside the sweep.
3. A 13-point AC from 22 to 28 MHz, for the solver comparison.
4. `tran STEP 4.05u 0 STEP` and `wrdata trim_tran.data vd vc vcb`, exactly as the bench writes it.
5. The bench's noise line. Where KLU is on, the noise is repeated after `option sparse`.

The kick, its time and the 3.55 us after it are the bench's. The solvers are Sparse 1.3 (ngspice's default, no
option), `.option klu` and `.option klu cshunt=1e-18`.

The figures are taken by `trim_figures` in `sawband/resonance.py` with the kick at 0.5 us and `vc` and `vcb` as the
common-mode traces, which is what `sawband measure trim --kick 5e-7` does. At ff_typical_high and ss_cold the tt
codes leave no -3 dB band inside 23 to 27 MHz, so `trim_figures` can't read the AC there. The four ring-down
figures are then taken with `envelope` from the same module, the call that `trim_figures` makes for them. A run in
which ngspice reports "Timestep too small" or aborts the transient counts as failed, however much of the waveform
it wrote.

The rules are:

| lever | met where |
|---|---|
| maximum step above 1 ns | both decay rates within 2 % of the 1 ns Sparse run, and neither ring ratio below it, at tt, slow_hot and fast_cold |
| `.option klu` | the transient runs through; the figures are compared with Sparse at the same step (within 1 % is marked) |
| `.option klu cshunt=1e-18` | all four figures within 1 % of Sparse at tt, slow_hot and fast_cold |

Four times are given a run. `transient` and `total` are ngspice's "Transient analysis time" and "Total analysis
time" from `rusage all`, `elapsed` is ngspice's "Total elapsed time" for the whole process, and `wall` is the time
of the `signoff sim` command, which adds signoff's own steps, the extraction of the top among them (about 6 s
together).

## Results

The figures come from the script at commit e1f90d7, on the build of the bench deck and the extracted top of that
tree (the project's sources there are those of 4b9a223), run on 2026-12-24 from 00:02 to 00:30 UTC. An earlier run
of the same decks at commit 69c5036 (2026-12-23, 23:43 UTC, without the 1.1 ns step and tt_low) gave the same four
figures in every run the two share.

The times were taken with four runs at once, while other jobs were running on the machine (load average 4 to 5).
The transient time of one deck differed between the two runs by -17 % to +58 %, so a time in these tables is good
to a few tens of percent. The tt runs timed one at a time, further below, are the better measure of the saving.
Compare times within a corner, not with the 84 s that the bench's transient took earlier.

### tt

| step | solver | decay_per_us | change | cm_decay_per_us | change | ring_ratio | change | cm_ring_ratio | change | transient (s) | total (s) | elapsed (s) | wall (s) | rule |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ns | sparse | 2.505 | +0.00 % | 0.8284 | +0.00 % | 0.001683 | +0.00 % | 0.02951 | +0.00 % | 151.7 | 156.7 | 159.2 | 165.6 | reference |
| 1.1 ns | sparse | 2.502 | -0.13 % | 0.8267 | -0.21 % | 0.00171 | +1.57 % | 0.02951 | +0.00 % | 122.2 | 126.5 | 129.0 | 134.7 | step rule met |
| 1.25 ns | sparse | 2.497 | -0.34 % | 0.8278 | -0.07 % | 0.001726 | +2.56 % | 0.02953 | +0.09 % | 105.2 | 109.2 | 111.2 | 117.1 | step rule met |
| 1.5 ns | sparse | 2.485 | -0.80 % | 0.8285 | +0.01 % | 0.00176 | +4.57 % | 0.02955 | +0.16 % | 91.2 | 96.6 | 98.8 | 104.8 | step rule met |
| 2 ns | sparse | 2.46 | -1.79 % | 0.8295 | +0.13 % | 0.001834 | +8.99 % | 0.02964 | +0.46 % | 75.1 | 78.9 | 80.8 | 86.1 | step rule met |
| 2.5 ns | sparse | 2.427 | -3.12 % | 0.8285 | +0.01 % | 0.002041 | +21.27 % | 0.02965 | +0.47 % | 59.8 | 64.7 | 66.8 | 72.9 | step rule not met |
| 1 ns | klu | 2.505 | -0.01 % | 0.8284 | +0.00 % | 0.001684 | +0.03 % | 0.02951 | -0.00 % | 106.6 | 109.1 | 111.7 | 117.8 | within 1 % of Sparse |
| 1.1 ns | klu | 2.502 | -0.11 % | 0.8267 | -0.21 % | 0.001709 | +1.57 % | 0.02951 | +0.00 % | 71.0 | 73.2 | 75.0 | 79.6 | within 1 % of Sparse, step rule met |
| 1.25 ns | klu | 2.497 | -0.34 % | 0.8278 | -0.07 % | 0.001727 | +2.59 % | 0.02953 | +0.09 % | 63.0 | 65.5 | 68.1 | 73.1 | within 1 % of Sparse, step rule met |
| 1.5 ns | klu | 2.485 | -0.79 % | 0.8285 | +0.01 % | 0.00176 | +4.56 % | 0.02955 | +0.16 % | 54.5 | 56.8 | 58.8 | 63.2 | within 1 % of Sparse, step rule met |
| 2 ns | klu | - | - | - | - | - | - | - | - | 104.4 | 54.7 | 56.8 | 61.2 | fails: transient stopped: time = 4.04999e-06, timestep = 2.5e-21: trouble with node "xdut.x4.p2" |
| 2.5 ns | klu | 2.426 | -3.17 % | 0.8285 | +0.01 % | 0.002042 | +21.35 % | 0.02965 | +0.48 % | 38.0 | 40.5 | 42.6 | 47.8 | within 1 % of Sparse, step rule not met |
| 1 ns | klu_cshunt | 1.435 | -42.71 % | 0.8316 | +0.38 % | 0.01502 | +792.16 % | 0.02958 | +0.25 % | 111.7 | 115.1 | 117.5 | 123.7 | not within 1 % of Sparse |
| 1.1 ns | klu_cshunt | 1.397 | -44.25 % | 0.8291 | +0.08 % | 0.01621 | +863.37 % | 0.02946 | -0.17 % | 72.7 | 75.5 | 77.5 | 81.8 | not within 1 % of Sparse, step rule not met |
| 1.25 ns | klu_cshunt | 1.339 | -46.56 % | 0.8294 | +0.12 % | 0.01815 | +978.12 % | 0.02951 | -0.01 % | 81.2 | 84.0 | 86.1 | 90.7 | not within 1 % of Sparse, step rule not met |
| 1.5 ns | klu_cshunt | 1.249 | -50.13 % | 0.8303 | +0.22 % | 0.02206 | +1210.71 % | 0.02947 | -0.14 % | 65.1 | 68.0 | 70.0 | 74.6 | not within 1 % of Sparse, step rule not met |
| 2 ns | klu_cshunt | 1.094 | -56.33 % | 0.8278 | -0.08 % | 0.03038 | +1704.94 % | 0.02952 | +0.04 % | 48.9 | 52.1 | 54.1 | 58.6 | not within 1 % of Sparse, step rule not met |
| 2.5 ns | klu_cshunt | 0.9787 | -60.93 % | 0.8296 | +0.14 % | 0.03823 | +2171.36 % | 0.0298 | +0.99 % | 41.3 | 44.2 | 46.3 | 51.1 | not within 1 % of Sparse, step rule not met |

### slow_hot

| step | solver | decay_per_us | change | cm_decay_per_us | change | ring_ratio | change | cm_ring_ratio | change | transient (s) | total (s) | elapsed (s) | wall (s) | rule |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ns | sparse | 2.464 | +0.00 % | 0.8705 | +0.00 % | 0.001823 | +0.00 % | 0.02494 | +0.00 % | 153.4 | 158.8 | 161.6 | 169.1 | reference |
| 1.1 ns | sparse | 2.46 | -0.13 % | 0.8695 | -0.12 % | 0.001831 | +0.45 % | 0.02494 | +0.00 % | 133.3 | 139.5 | 141.9 | 148.2 | step rule met |
| 1.25 ns | sparse | 2.455 | -0.33 % | 0.8704 | -0.02 % | 0.001848 | +1.36 % | 0.02495 | +0.06 % | 128.4 | 134.2 | 136.5 | 142.3 | step rule met |
| 1.5 ns | sparse | 2.445 | -0.77 % | 0.8695 | -0.12 % | 0.001969 | +8.02 % | 0.02497 | +0.11 % | 94.6 | 99.5 | 101.4 | 106.9 | step rule met |
| 2 ns | sparse | 2.42 | -1.77 % | 0.8707 | +0.02 % | 0.002056 | +12.77 % | 0.02501 | +0.29 % | 72.3 | 76.9 | 79.0 | 85.0 | step rule met |
| 2.5 ns | sparse | 2.388 | -3.07 % | 0.8697 | -0.09 % | 0.002269 | +24.45 % | 0.02501 | +0.30 % | 55.6 | 60.4 | 62.5 | 68.2 | step rule not met |
| 1 ns | klu | 2.462 | -0.05 % | 0.8703 | -0.02 % | 0.001823 | +0.01 % | 0.02494 | +0.02 % | 88.6 | 91.2 | 93.4 | 98.2 | within 1 % of Sparse |
| 1.1 ns | klu | 2.461 | -0.11 % | 0.8694 | -0.13 % | 0.001831 | +0.45 % | 0.02493 | -0.02 % | 97.1 | 100.3 | 102.4 | 107.5 | within 1 % of Sparse, step rule not met |
| 1.25 ns | klu | 2.456 | -0.31 % | 0.8703 | -0.02 % | 0.001844 | +1.12 % | 0.02496 | +0.09 % | 82.0 | 84.7 | 86.8 | 92.0 | within 1 % of Sparse, step rule met |
| 1.5 ns | klu | 2.443 | -0.85 % | 0.8696 | -0.11 % | 0.001972 | +8.15 % | 0.02498 | +0.16 % | 59.5 | 61.7 | 63.5 | 67.7 | within 1 % of Sparse, step rule met |
| 2 ns | klu | 2.419 | -1.79 % | 0.871 | +0.05 % | 0.002056 | +12.76 % | 0.02502 | +0.33 % | 55.5 | 58.2 | 60.0 | 64.6 | within 1 % of Sparse, step rule met |
| 2.5 ns | klu | 2.384 | -3.22 % | 0.8695 | -0.12 % | 0.002283 | +25.20 % | 0.02502 | +0.32 % | 36.9 | 39.5 | 41.4 | 45.7 | within 1 % of Sparse, step rule not met |
| 1 ns | klu_cshunt | 2.472 | +0.35 % | 0.8743 | +0.43 % | 0.001829 | +0.30 % | 0.02493 | -0.03 % | 78.8 | 81.7 | 83.6 | 88.0 | within 1 % of Sparse |
| 1.1 ns | klu_cshunt | 2.476 | +0.49 % | 0.8723 | +0.21 % | 0.001851 | +1.53 % | 0.02492 | -0.07 % | 97.4 | 100.5 | 102.6 | 107.9 | not within 1 % of Sparse, step rule not met |
| 1.25 ns | klu_cshunt | 2.47 | +0.27 % | 0.872 | +0.17 % | 0.001888 | +3.57 % | 0.02486 | -0.30 % | 77.7 | 81.5 | 84.1 | 89.5 | not within 1 % of Sparse, step rule not met |
| 1.5 ns | klu_cshunt | 2.459 | -0.18 % | 0.8729 | +0.28 % | 0.001974 | +8.27 % | 0.02495 | +0.03 % | 57.6 | 60.7 | 62.9 | 67.1 | within 1 % of Sparse, step rule met |
| 2 ns | klu_cshunt | 2.379 | -3.43 % | 0.8739 | +0.38 % | 0.002302 | +26.24 % | 0.02493 | -0.05 % | 57.8 | 61.3 | 64.0 | 70.2 | not within 1 % of Sparse, step rule not met |
| 2.5 ns | klu_cshunt | 2.148 | -12.83 % | 0.8729 | +0.28 % | 0.003729 | +104.51 % | 0.02493 | -0.03 % | 32.0 | 35.0 | 37.0 | 41.4 | not within 1 % of Sparse, step rule not met |

### fast_cold

| step | solver | decay_per_us | change | cm_decay_per_us | change | ring_ratio | change | cm_ring_ratio | change | transient (s) | total (s) | elapsed (s) | wall (s) | rule |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ns | sparse | 2.448 | +0.00 % | 0.8448 | +0.00 % | 0.001881 | +0.00 % | 0.008752 | +0.00 % | 134.6 | 140.3 | 142.2 | 147.2 | reference |
| 1.1 ns | sparse | 2.445 | -0.13 % | 0.8449 | +0.02 % | 0.001891 | +0.52 % | 0.008741 | -0.13 % | 120.1 | 126.9 | 129.0 | 135.0 | step rule not met |
| 1.25 ns | sparse | 2.44 | -0.33 % | 0.8448 | +0.00 % | 0.001995 | +6.06 % | 0.008742 | -0.12 % | 121.9 | 127.7 | 129.8 | 135.6 | step rule not met |
| 1.5 ns | sparse | 2.43 | -0.76 % | 0.845 | +0.02 % | 0.00203 | +7.91 % | 0.008717 | -0.40 % | 88.1 | 94.1 | 96.1 | 102.4 | step rule not met |
| 2 ns | sparse | 2.404 | -1.82 % | 0.8463 | +0.18 % | 0.00213 | +13.21 % | 0.008683 | -0.78 % | 78.9 | 86.1 | 88.6 | 95.7 | step rule not met |
| 2.5 ns | sparse | 2.373 | -3.10 % | 0.8454 | +0.07 % | 0.002361 | +25.48 % | 0.008643 | -1.25 % | 53.6 | 58.9 | 60.8 | 66.1 | step rule not met |
| 1 ns | klu | 2.448 | -0.00 % | 0.8449 | +0.02 % | 0.00188 | -0.06 % | 0.008759 | +0.08 % | 74.7 | 78.0 | 79.8 | 84.0 | within 1 % of Sparse |
| 1.1 ns | klu | 2.445 | -0.14 % | 0.845 | +0.02 % | 0.001892 | +0.59 % | 0.008742 | -0.12 % | 76.8 | 80.6 | 82.9 | 88.0 | within 1 % of Sparse, step rule not met |
| 1.25 ns | klu | 2.44 | -0.33 % | 0.8449 | +0.02 % | 0.001994 | +5.97 % | 0.00875 | -0.02 % | 74.1 | 77.6 | 79.8 | 85.0 | within 1 % of Sparse, step rule not met |
| 1.5 ns | klu | 2.431 | -0.72 % | 0.8451 | +0.04 % | 0.00203 | +7.90 % | 0.008719 | -0.38 % | 60.6 | 63.7 | 65.6 | 70.1 | within 1 % of Sparse, step rule not met |
| 2 ns | klu | 2.404 | -1.83 % | 0.8443 | -0.05 % | 0.002126 | +12.99 % | 0.008685 | -0.76 % | 59.2 | 63.3 | 65.5 | 71.1 | within 1 % of Sparse, step rule not met |
| 2.5 ns | klu | 2.374 | -3.04 % | 0.8462 | +0.17 % | 0.002312 | +22.88 % | 0.008657 | -1.08 % | 36.9 | 40.3 | 42.3 | 46.8 | not within 1 % of Sparse, step rule not met |
| 1 ns | klu_cshunt | 1.962 | -19.88 % | 0.8523 | +0.90 % | 0.005903 | +213.77 % | 0.008113 | -7.30 % | 81.4 | 85.8 | 87.7 | 92.1 | not within 1 % of Sparse |
| 1.1 ns | klu_cshunt | 1.889 | -22.84 % | 0.8514 | +0.79 % | 0.006648 | +253.40 % | 0.008149 | -6.89 % | 77.5 | 82.0 | 84.5 | 89.2 | not within 1 % of Sparse, step rule not met |
| 1.25 ns | klu_cshunt | 1.779 | -27.35 % | 0.8505 | +0.67 % | 0.008552 | +354.59 % | 0.008016 | -8.41 % | 78.1 | 82.4 | 84.6 | 89.9 | not within 1 % of Sparse, step rule not met |
| 1.5 ns | klu_cshunt | 1.6 | -34.66 % | 0.8499 | +0.61 % | 0.01235 | +556.71 % | 0.007958 | -9.07 % | 61.8 | 65.6 | 67.4 | 71.5 | not within 1 % of Sparse, step rule not met |
| 2 ns | klu_cshunt | 1.297 | -47.01 % | 0.8504 | +0.67 % | 0.02558 | +1259.58 % | 0.008138 | -7.02 % | 60.6 | 65.9 | 68.7 | 74.3 | not within 1 % of Sparse, step rule not met |
| 2.5 ns | klu_cshunt | 1.032 | -57.84 % | 0.8493 | +0.54 % | 0.04687 | +2391.30 % | 0.008663 | -1.02 % | 45.5 | 49.7 | 51.9 | 56.5 | not within 1 % of Sparse, step rule not met |

### ff_typical_high

| step | solver | decay_per_us | change | cm_decay_per_us | change | ring_ratio | change | cm_ring_ratio | change | transient (s) | total (s) | elapsed (s) | wall (s) | rule |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ns | sparse | 2.392 | +0.00 % | 0.8907 | +0.00 % | 0.002246 | +0.00 % | 0.03525 | +0.00 % | 124.9 | 129.1 | 131.0 | 136.0 | reference |
| 1 ns | klu | 2.392 | +0.01 % | 0.8907 | -0.00 % | 0.002245 | -0.02 % | 0.03525 | -0.00 % | 77.9 | 80.4 | 82.4 | 86.7 | within 1 % of Sparse |
| 1 ns | klu_cshunt | 1.701 | -28.88 % | 0.8926 | +0.21 % | 0.008668 | +286.00 % | 0.03537 | +0.34 % | 82.9 | 85.7 | 87.6 | 91.9 | not within 1 % of Sparse |

### ss_cold

| step | solver | decay_per_us | change | cm_decay_per_us | change | ring_ratio | change | cm_ring_ratio | change | transient (s) | total (s) | elapsed (s) | wall (s) | rule |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ns | sparse | 2.54 | +0.00 % | 0.9005 | +0.00 % | 0.001495 | +0.00 % | 0.0246 | +0.00 % | 129.1 | 133.2 | 135.1 | 140.3 | reference |
| 1 ns | klu | - | - | - | - | - | - | - | - | 16.0 | 10.5 | 12.7 | 17.9 | fails: transient stopped: initial timepoint: trouble with node "xdut.x77.p2" |
| 1 ns | klu_cshunt | 1.289 | -49.23 % | 0.9012 | +0.08 % | 0.01922 | +1185.34 % | 0.02463 | +0.09 % | 83.3 | 86.0 | 87.9 | 92.3 | not within 1 % of Sparse |

### tt_low

| step | solver | decay_per_us | change | cm_decay_per_us | change | ring_ratio | change | cm_ring_ratio | change | transient (s) | total (s) | elapsed (s) | wall (s) | rule |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ns | sparse | 2.634 | +0.00 % | 0.8032 | +0.00 % | 0.001181 | +0.00 % | 0.02511 | +0.00 % | 128.9 | 133.5 | 135.4 | 140.7 | reference |
| 1 ns | klu | 2.634 | +0.01 % | 0.8032 | +0.00 % | 0.001179 | -0.10 % | 0.02511 | -0.00 % | 77.8 | 80.4 | 82.4 | 87.0 | within 1 % of Sparse |
| 1 ns | klu_cshunt | 1.454 | -44.80 % | 0.8048 | +0.20 % | 0.0131 | +1009.75 % | 0.02516 | +0.17 % | 86.2 | 89.4 | 91.3 | 95.8 | not within 1 % of Sparse |

### Solver checks at 1 ns

The operating point is compared on every node voltage, the 13-point AC on |H| at each point, and the noise against
the Sparse run's `vn_nv`. The fc column is the centre of the 201-point AC (it has none at ff_typical_high and
ss_cold).

| corner | solver | op: largest node difference | op: idd change | 13-point ac: largest change | fc | vn under KLU | vn after option sparse | change |
|---|---|---|---|---|---|---|---|---|
| tt | klu | 0.073 nV | +0.00 % | +0.00 % | 24.9934 against 24.9934 MHz | refused | 14.65 | +0.00 % |
| tt | klu_cshunt | 0.038 nV | +0.00 % | +8.40 % | 24.9597 against 24.9934 MHz | refused | 14.65 | +0.04 % |
| slow_hot | klu | 0.13 nV | -0.00 % | +0.00 % | 25.0167 against 25.0167 MHz | refused | 20.2 | +0.00 % |
| slow_hot | klu_cshunt | 0.15 nV | -0.00 % | +12.74 % | 24.9665 against 25.0167 MHz | refused | 20.22 | +0.07 % |
| fast_cold | klu | 0.04 nV | +0.00 % | +0.00 % | 25.0263 against 25.0263 MHz | refused | 11.77 | +0.00 % |
| fast_cold | klu_cshunt | 0.052 nV | +0.00 % | +20.89 % | 24.9441 against 25.0263 MHz | refused | 11.78 | +0.12 % |
| ff_typical_high | klu | 0.066 nV | +0.00 % | +0.00 % | - | refused | 14.59 | +0.00 % |
| ff_typical_high | klu_cshunt | 0.093 nV | +0.00 % | +6.93 % | - | refused | 14.6 | +0.04 % |
| ss_cold | klu | 0.073 nV | -0.00 % | +0.00 % | - | refused | 12.48 | +0.00 % |
| ss_cold | klu_cshunt | 0.081 nV | -0.00 % | +10.02 % | - | refused | 12.48 | -0.00 % |
| tt_low | klu | 0.038 nV | +0.00 % | +0.00 % | 24.6412 against 24.6412 MHz | refused | 14.73 | +0.00 % |
| tt_low | klu_cshunt | 0.07 nV | +0.00 % | +7.25 % | 24.6089 against 24.6412 MHz | refused | 14.74 | +0.04 % |

### Times of runs one at a time

These tt runs were repeated with `--runs solo --jobs 1` at commit 09bb53f on 2026-12-24 from 00:31 to 00:42 UTC,
one at a time on core 4, while the machine's load average was about 2. Their four figures equal those above.

| step | solver | transient timepoints | transient (s) | of which factor and solve (s) | total (s) | elapsed (s) | wall (s) |
|---|---|---|---|---|---|---|---|
| 1 ns | sparse | 4078 | 134.7 | 39.8 | 138.9 | 140.9 | 146.8 |
| 1 ns | klu | 4078 | 86.4 | 4.6 | 88.7 | 91.3 | 97.8 |
| 1.5 ns | klu | 2730 | 62.7 | 3.3 | 64.9 | 66.9 | 71.6 |
| 2 ns | sparse | 2055 | 73.3 | 22.0 | 77.6 | 79.6 | 85.1 |

## Maximum time step

No step above 1 ns meets the rule at all three corners, so the bench's 1 ns stays.

At tt and slow_hot every step up to 2 ns meets it. The differential decay reads 1.8 % slow at 2 ns and 3.1 % slow at
2.5 ns, against 1.8 % on the RLC deck, and the differential ring ratio reads 9 to 13 % high at 2 ns and 21 to 25 %
high at 2.5 ns. The 2 % limit on the decay therefore stops the step between 2 and 2.5 ns at both corners.

At fast_cold the common-mode ring ratio reads lower at every larger step, by 0.13 % at 1.1 ns, 0.12 % at 1.25 ns,
0.40 % at 1.5 ns, 0.78 % at 2 ns and 1.25 % at 2.5 ns. That ratio comes from node B's common mode (`vcb`), whose
envelope decays at about 1.5 per us there. Its last microsecond reads lower with the step while its peak stays, and
its decay rate reads 0.1 to 0.5 % faster, so the trapezoidal rule errs on the unsafe side for this trace. The change
is small against the 0.05 limit of the ringing rows (the ratio is 0.0088), but the rule allows no lower reading.
Note that KLU and Sparse at 1 ns differ by up to 0.08 % in the same ratio, so the drop at 1.1 and 1.25 ns is close
to the noise of the figure, but the drop grows with the step beyond that.

## KLU solver

Plain KLU runs the transient through at tt, slow_hot and fast_cold at every step except one, and at 1 ns its four
figures are within 0.1 % of Sparse at every corner where it runs (tt, slow_hot, fast_cold, ff_typical_high and
tt_low). Its operating point is within 0.2 nV of Sparse on every node, and its 13-point AC and centre frequency are
the same to the printed digits. It cuts the transient's factor and solve time from 39.8 s to 4.6 s and its
transient time at tt by 36 % (134.7 s to 86.4 s one at a time) on the same 4078 time points. In the runs four at a
time the saving was 30 to 45 % at every corner, within the scatter noted above. At larger steps KLU also follows
Sparse within 1 %, except at fast_cold with 2.5 ns, where its differential ring ratio reads 2.1 % below the Sparse
run of that step.

It fails in three ways:

- The noise analysis does not run under KLU. ngspice refuses it ("Noise simulation is not (yet) supported with
  'option KLU'"), and any ngspice error voids a sign-off run. After `option sparse` in the control block the same
  noise line runs and gives the Sparse `vn_nv` to the printed digits at every corner, so a bench that uses KLU must
  switch back before its noise line.
- At ss_cold (ss, -40 C, 1.62 V, nominal passives) the transient stops at its first point: "Timestep too small;
  initial timepoint: trouble with node xdut.x77.p2". X77 is a `cap_var_lvt` of bank bit 5 on `outp`, and p2 is the
  model's inner node between its charge-defined capacitor `cg` and its series resistor `rg`.
- At tt with a 2 ns step the transient stops at 4.04999 us, 10 ps before its end, on the like node of X4 (the bank
  bit 5 varactor on `outn`). The Sparse run of the same deck runs through. The transient time that ngspice gives
  for this run (104.4 s) exceeds its total analysis time (54.7 s), so it is not a usable time.

At ff_typical_high (ff, 1.8 V, 27 C, passives high), where a stop was reported before, KLU ran through at the tt
codes and a 1 ns step in this study. Other codes were not tried there.

With `cshunt=1e-18` KLU runs through everywhere, ss_cold included, but it does not meet its rule. Its operating
point does not move (within 0.2 nV), yet the centre frequency falls by 0.13 to 0.33 %, |H| of the 13-point AC moves
by 7 to 21 %, and at 1 ns the differential decay reads 43 % slow at tt and 20 % slow at fast_cold (0.4 % fast at
slow_hot), with the differential ring ratio 9 and 3 times that of Sparse. At the extra corners the decay reads 29 to
49 % slow. In the tt run the last microsecond of `vd` carries a point-to-point sawtooth (largest second difference
0.39 mV, against 1.3 uV without the shunts), which looks like trapezoidal ringing on nodes whose only capacitance is
the 1 aF shunt. That was not traced further.

## Recommendation

Keep the maximum step at 1 ns, because no larger step meets the rule at fast_cold.

Plain KLU at 1 ns meets the 1 % agreement at the three corners and at the Monte Carlo supply (tt_low, without
mismatch), and saves about a third of the transient time. It can be adopted only with `option sparse` before the
noise line, because ngspice refuses the noise under KLU. Note that it stops at ss, -40 C, 1.62 V and once at a 2 ns
step; such a stop voids the run, so it would show as a failed sample and never as a pass. The Monte Carlo samples
themselves (with mismatch) were not run under KLU. `cshunt=1e-18` is not allowed, because it changes the differential
decay rate by up to 43 % at the three corners.

At 1 ns the saving under KLU is about 48 s of transient a trim at tt (the runs one at a time), or about 35 minutes
of simulation for the 43 runs of CI if every corner and sample saves the same. On the 84 s transient measured
before, the same 36 % would be about 30 s a trim. The code search ahead of the transient was not run under KLU, so
any saving there is not counted.

## Later runs on converged operating points

The fast_cold verdict above rests on transients that start from an operating point solved to ngspice's default
tolerance, whose residue of some 80 uV at the common-mode loops' trim gates relaxes into node B's slow common-mode
tail after the kick. Run again with `reltol` 1e-5 before the transient (Sparse 1.3, the decks of commit fe20f43,
`build/scratch/step2`), every larger step reads both ring ratios higher at all three corners, and 2 ns keeps both
decay rates within 1.8 % of 1 ns. The bench now runs its transient so (design review, "Bench convergence and CI
time", K6 and K7). Under mismatch the KLU transient stopped at the kick in 2 of 4 samples and read a ring ratio
1.33 % low in a third, so the transient runs on Sparse 1.3 and KLU serves only the code search.

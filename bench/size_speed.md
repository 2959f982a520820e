# Sizing loop speed (`bench/size_speed.py`)

One evaluation = draw (generator + rule table) -> Magic DRC of [tap | cell | tap] and Magic R+C
extraction (one Magic run) -> three ngspice runs (typ step: energy + settle times; typ toggle:
one instance driven at f0 x {0.9 .. 1.35} in turn; slow: bit pattern at the bench frequency).

## Per stage, quiet machine (load ~5 on 8 cores, 2026-12-16 02:28-02:33)

From the stage times every trial records (`user_attrs["seconds"]`) in the 400 evaluations of the
`sorl_drv_1` studies (4 workers), score version 1:

| stage | mean per evaluation |
|---|---|
| draw + rule check + GDS | 2 ms |
| Magic DRC + R/C extraction (one run) | 1.06-1.16 s |
| ngspice (3 runs) | 1.26-1.39 s |
| **total** | **2.44 s -> 24.6 post-layout evaluations per core-minute** |

Single evaluations in one process at that time: `sorl_drv_1` 2.25 s (magic 1.10, simulate 1.15);
`sorl_mux4_1` (its generator as it stood uncommitted, 28 devices + 112 R + 97 C extracted) 4.3 s
(magic 1.2, simulate 3.1) -> about 14 evaluations per core-minute, above the target of 10.

## Speed-up

The 4-worker runs completed 92.6 and 93.5 evaluations/min. Against one core at 2.25 s per
evaluation (26.7/min, an upper bound for one worker) that is **>= 0.87 x linear at 4 workers**.
Inside the 4-worker runs the per-worker evaluation time (2.44 s) and the throughput agree within
5 %, so the SQLite ask/tell costs little. 2 workers were not measured on a quiet machine.

## What dominated, and what was done

- ngspice, first: the toggle-rate run had one DUT copy per frequency in one deck (10, then 6
  copies): cost grows with devices x time points, and idle copies count at every point. Now one
  copy is driven at each frequency in turn, and the maximum time step follows the shortest half
  period (it was a fixed 10 ps, which forced ~5000 points on the slow mux): mux simulate
  8.1 s -> 3.1 s.
- Magic: DRC and R/C extraction share one Magic start and one GDS read (1.73 s -> 1.18 s).
- ngspice is linked with OpenMP (libgomp): with several workers its threads only spin against
  each other. Every evaluation sets `OMP_NUM_THREADS=1` (one evaluation = one core).
- The kit KLayout DRC (20-30 s) and LVS run only on the 3 finalists, not in the loop.

## Under load (later the same day)

From about 02:55 the machine ran at load 40-80 (other studies, many OpenMP ngspice runs). Then the
same driver evaluation took 15 s CPU and ~58 s wall (`size_speed.py --skip-part2`: 1.0 evaluation
per core-minute wall, 4.0 per CPU-minute), and the studies of `sorl_drv_2`/`sorl_drv_4` ran at
3.7-3.9 evaluations/min with 4 workers. Those numbers measure the neighbours, not the loop.

Re-run on a quiet machine: `PDK=ihp-sg13g2 .venv/bin/python bench/size_speed.py --cell sorl_drv_1`
(part 2 times the real loop at 1, 2 and 4 workers from the trials' completion times) and
`--cell sorl_mux4_1` once the mux is committed.

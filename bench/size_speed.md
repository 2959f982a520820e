# Sizing loop speed (`bench/size_speed.py`)

One evaluation = draw (generator + rule table) -> Magic DRC of [tap | cell | tap] and Magic R+C
extraction (one Magic run) -> three ngspice runs with the kit models (typ step: energy + settle
times; typ toggle: one instance driven at f0 x {0.9 .. 1.35} in turn; slow: bit pattern).

Measured 2026-12-16 04:27-04:30 on the 8-core machine while it was quiet (load 0.8 -> 3):
`PDK=ihp-sg13g2 .venv/bin/python bench/size_speed.py --cell sorl_drv_1 --n 8 --per-job 12`
and `--cell sorl_mux4_1 --n 6 --per-job 6`.

## Per stage, one core (median of random candidates of the committed search space)

| stage | sorl_drv_1 | sorl_mux4_1 |
|---|---|---|
| draw + rule check + GDS | 1 ms | 5 ms |
| Magic DRC alone / extraction alone | 777 / 301 ms | 1001 / 389 ms |
| Magic DRC + extraction, one run (what the loop does) | 747 ms | 950 ms |
| ngspice step / toggle / slow | 168 / 232 / 145 ms | 645 / 1153 / 416 ms |
| **one evaluation in the loop's code (wall)** | **1.32 s -> 45.5 per core-minute** | **3.20 s -> 18.8 per core-minute** |

Target (>= 10 post-layout evaluations per core-minute for `sorl_mux4_1`): met, 18.8.
What dominates now: Magic for the drivers (0.75 of 1.32 s, of which ~0.45 s is Magic starting
and loading the kit tech file), ngspice for the mux (2.2 of 3.2 s, most of it the toggle run).

## Speed-up with worker processes (the real loop: SQLite study, ask/tell)

| workers | sorl_drv_1 evals/min | x linear | sorl_mux4_1 evals/min | x linear |
|---|---|---|---|---|
| 1 | 42.8 | 1.00 | 28.0 | 1.00 |
| 2 | 78.7 | **0.92** | 41.2 | 0.73 |
| 4 | 153.4 | **0.90** | 88.1 | 0.78 |

Throughput from the trials' completion times after the first finished one per worker (worker
start-up, ~3 s for the spawned interpreter, excluded). The driver rows are the clean measurement
(12 evaluations per worker). The mux rows use 6 per worker and about half of the mux candidates
failed the Magic DRC within a second (a generator issue, fixed since: reports/size/sorl_mux4_1.md),
so their cost varied 10x between trials: treat them as indicative. Since then the mux bench also
drives a 19 fF local load instead of the 200 um track, which shortens its simulations. Ask/tell/SQLite overhead per trial:
0.08 s (1 worker) to 0.26 s (4 workers).

## What dominated, and what was done

- ngspice's toggle-rate run first had one DUT copy per frequency in one deck (10, then 6):
  the cost grows with devices x time points and idle copies count at every point. Now one copy
  is driven at each frequency in turn, and the largest time step follows the shortest half
  period (a fixed 10 ps forced ~5000 points on the slow mux): mux simulate 8.1 -> 3.1 s.
- ngspice is linked with OpenMP (libgomp). On these small circuits its threads cost more than
  they give, and with several workers (or neighbours) they spin against each other. Every
  evaluation sets `OMP_NUM_THREADS=1` (driver simulate 1.15 s before, at load ~5; 0.55 s after,
  quiet: the two effects are not separated).
- Magic: DRC and R/C extraction share one start and one GDS read (1.73 -> 1.18 s, then 0.75 s).
- The kit KLayout DRC (20-30 s per structure) and LVS run only on the 3 finalists.
- Next, if needed: a persistent Magic per worker (saves the ~0.45 s start per evaluation).

## Under load

Between 02:55 and 04:15 the machine ran at load 40-80 (other engineers' studies, OpenMP ngspice
runs). A driver evaluation then took ~15 s CPU and ~58 s wall, and the sizing studies ran at
3-5 evaluations/min with 4 workers; 4 parallel copies of one ngspice deck ran 1.65x slower than
one even at load ~10. Those numbers measure the neighbours; the table above is the loop.

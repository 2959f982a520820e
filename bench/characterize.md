# Characterisation benchmark (bench/characterize.py)

`PDK=ihp-sg13g2 .venv/bin/python bench/characterize.py --jobs 2 --md bench/characterize.md` characterises
the whole library at typ, slow and fast (into `build/views/bench/`, lib/ untouched) and rewrites this
file with a per-cell table (ngspice runs, job seconds per corner) and the library's wall and child
CPU time. `--kit-check` runs only the method check below.

## Status (2026-12-16): the full-library table is not measured yet

The machine was shared with several sizing studies and a CI run (load average 40-78 on 8 cores)
for the whole session; a full run (411 ngspice jobs, 24 workers) advanced 60 jobs in 16 min and
was stopped. The numbers below are what could be measured.

| measurement | value |
|---|---|
| one table row (7 loads, rise + fall) of `sorl_drv_1`, slow and typ, child CPU | 3.5 s each |
| same, gear at 5 ps (first version) | 2.4 s (typ, lighter load); trap at 10 ps is within 3.5 % of it on delays, transitions and energies, at about half the CPU |
| hardest row (slow, slew 2.5074 ns, up to max load) of every arc of all 8 logic cells | all converge and settle; energies positive |
| child CPU of the first 60-70 driver jobs (old settings: one 4 ns slot, retries up to 16 ns) | 1440 s |
| projection for the library (16 arcs x 7 rows x 3 corners at 3.5-10 s, constraint sweeps of the config bit) | about 2500-3000 CPU s under this load, i.e. 20-25 min on 2 cores: **over the 10 min budget** until re-measured on an idle machine |

Runs per corner: one per arc and slew row (the 7 loads in one transient, light and heavy loads
apart), one for the pin capacitances of a cell, one for its leakage states, and for the config bit
2 x 4 setup/hold sweeps (coarse 10 + fine 2 x 5 offsets per data slew) plus 4 pulse-width sweeps.

## Method check against the kit (`--kit-check`)

Our characteriser on the kit's own `sg13g2_buf_1` (kit SPICE netlist, no parasitics), typ, against
the kit Liberty's tables (trapezoidal, 10 ps, as shipped):

| sg13g2_buf_1 at typ vs kit Liberty | mean abs diff % | max abs diff % |
|---|---:|---:|
| cell_rise | 1.9 | 8.6 |
| cell_fall | 1.9 | 6.9 |
| rise_transition | 1.7 | 9.2 |
| fall_transition | 1.8 | 7.1 |
| rise_power | 3.5 | 13.3 |
| fall_power | 2.6 | 13.8 |

(An earlier version's fall_power was off at the largest loads: the output had not settled inside
the energy window. This check found it; the window now must start and end within 1 % of the rail.)

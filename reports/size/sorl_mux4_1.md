# Sizing of sorl_mux4_1

Scores (typ): toggle rate, energy per transition, area; slow corner (0.2 GHz pattern) as a constraint. Load: 200 um Metal2 track (w 0.2, s 0.21 um, 2 quiet neighbours): 88 ohm, 107 fF + 2 fF receiver. Input ramp 30 ps. The track alone takes C·V²/2 = 78.7 fJ of each transition's energy. Search space: `{"wn_o": [0.33, 0.48, 0.01], "wn_r": [0.3, 0.48, 0.01], "wp_r": [0.33, 0.96, 0.01], "wp_t": [0.33, 0.96, 0.01]}`.

![Pareto fronts](sorl_mux4_1_pareto.png)

**Post-layout study** (`build/size/sorl_mux4_1.db`, score version 2): 60 evaluations (23 failed: {'drc': 13, 'simulate': 10}; 37 break the slow corner; 0 interrupted by a stop and run again), 1 run(s), 1.6 min wall, 9.4 evaluations per worker-minute (machine load average 14 on 8 cores).

Failure examples: `#1 drc: Magic DRC: 6 error tile(s) on sorl_mux4_1_tapped`; `#6 drc: Magic DRC: 2 error tile(s) on sorl_mux4_1_tapped`; `#8 simulate: output does not settle within 4 ns of an input edge (typ)`.

No point holds the slow corner; the best margin is -0.227 V (trial 0: {'wp_t': 0.96, 'wn_r': 0.3, 'wp_r': 0.96, 'wn_o': 0.48}).

Committed point before the run (trial 0): toggle_ghz 0.3499, energy_fj 87.72, area_um2 72.58; slow margin -0.227 V.

Pareto front (feasible, post-layout):

(no feasible point)

**Schematic-only study** (same loop, hand-written schematic, no parasitics): 60 evaluations (28 failed: {'drc': 16, 'simulate': 12}; 32 break the slow corner; 0 interrupted by a stop and run again), 1 run(s), 4.8 min wall, 3.1 evaluations per worker-minute (machine load average 17 on 8 cores).

Schematic front:

(no feasible point)


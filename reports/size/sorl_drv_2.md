# Sizing of sorl_drv_2

Scores (typ): toggle rate, energy per transition, area; slow corner (0.4 GHz pattern) as a constraint. Load: 200 um Metal2 track (w 0.2, s 0.21 um, 2 quiet neighbours): 88 ohm, 107 fF + 2 fF receiver. Input ramp 30 ps. The track alone takes C·V²/2 = 78.7 fJ of each transition's energy. Search space: `{"nf1": [1, 2, 1], "wn1": [0.3, 0.96, 0.01], "wn2": [0.3, 0.96, 0.01], "wp1": [0.3, 1.44, 0.01], "wp2": [0.3, 1.44, 0.01]}`.

![Pareto fronts](sorl_drv_2_pareto.png)

**Post-layout study** (`build/size/sorl_drv_2.db`, score version 2): 80 evaluations (0 failed; 6 break the slow corner; 3 interrupted by a stop and run again), 2 run(s), 21.3 min wall, 0.9 evaluations per worker-minute.

Committed point before the run (trial 0): toggle_ghz 1.294, energy_fj 90.35, area_um2 18.14; slow margin +0.105 V.

Finalists through kit DRC and KLayout + Netgen LVS: #53 clean; #47 clean; #64 clean.

Chosen: trial 53: toggle_ghz 1.435, energy_fj 89.82, area_um2 18.14. Parameters changed: wn1 0.64 -> 0.56, wn2 0.74 -> 0.66, wp1 0.96 -> 0.63, wp2 1.12 -> 1.18. Against the committed point: toggle_ghz +10.9 %, energy_fj -0.6 %, area_um2 +0.0 %.
Write-back: written and signed off.

Pareto front (feasible, post-layout):

| trial | toggle_ghz (GHz) | energy_fj (fJ) | area_um2 (um²) | slow margin (V) | nf1 | wn1 | wn2 | wp1 | wp2 |
|---|---|---|---|---|---|---|---|---|---|
| 26 | 1.592 | 91.11 | 18.14 | +0.107 | 1 | 0.45 | 0.72 | 0.76 | 1.4 |
| 25 | 1.567 | 91.09 | 18.14 | +0.107 | 1 | 0.77 | 0.82 | 0.56 | 1.23 |
| 70 | 1.548 | 91.04 | 18.14 | +0.107 | 1 | 0.5 | 0.71 | 0.89 | 1.36 |
| 72 | 1.531 | 91 | 18.14 | +0.107 | 1 | 0.48 | 0.73 | 0.79 | 1.35 |
| 33 | 1.505 | 90.57 | 18.14 | +0.107 | 1 | 0.53 | 0.67 | 0.79 | 1.31 |
| 53 | 1.435 | 89.82 | 18.14 | +0.106 | 1 | 0.56 | 0.66 | 0.63 | 1.18 |
| 47 | 1.412 | 89.68 | 18.14 | +0.106 | 1 | 0.62 | 0.64 | 0.66 | 1.14 |
| 64 | 1.352 | 89.28 | 18.14 | +0.105 | 1 | 0.51 | 0.66 | 0.47 | 1.1 |
| 34 | 1.33 | 89.13 | 18.14 | +0.104 | 1 | 0.53 | 0.62 | 0.63 | 1.08 |
| 69 | 1.274 | 88.51 | 18.14 | +0.103 | 1 | 0.46 | 0.56 | 0.63 | 1.03 |
| 55 | 1.226 | 88.36 | 18.14 | +0.101 | 1 | 0.56 | 0.55 | 0.64 | 0.97 |
| 81 | 1.18 | 88.32 | 18.14 | +0.103 | 1 | 0.46 | 0.54 | 0.52 | 1.03 |

(5 more front points in the study)

**Schematic-only study** (same loop, hand-written schematic, no parasitics): 120 evaluations (0 failed; 5 break the slow corner; 2 interrupted by a stop and run again), 2 run(s), 7.3 min wall, 1.7 evaluations per worker-minute.

Schematic optimum (trial 46) predicts toggle_ghz 1.577, energy_fj 88.28, area_um2 18.14.
Laid out and extracted it gives toggle_ghz 1.501, energy_fj 90.46, area_um2 18.14 (slow margin +0.107 V): toggle_ghz -4.8 %, energy_fj +2.5 %, area_um2 +0.0 % from what the schematic promised.
Post-layout optimum (trial 53): toggle_ghz 1.435, energy_fj 89.82, area_um2 18.14. Parameters, schematic -> post-layout optimum: nf1 2 -> 1, wn1 0.42 -> 0.56, wn2 0.62 -> 0.66, wp1 0.61 -> 0.63, wp2 1.23 -> 1.18.
Scores of the post-layout optimum against the schematic optimum laid out: toggle_ghz -4.4 %, energy_fj -0.7 %, area_um2 +0.0 %.

Schematic front:

| trial | toggle_ghz (GHz) | energy_fj (fJ) | area_um2 (um²) | slow margin (V) | nf1 | wn1 | wn2 | wp1 | wp2 |
|---|---|---|---|---|---|---|---|---|---|
| 55 | 1.732 | 89.82 | 18.14 | +0.108 | 2 | 0.45 | 0.77 | 0.66 | 1.41 |
| 109 | 1.715 | 89.25 | 18.14 | +0.108 | 2 | 0.47 | 0.71 | 0.6 | 1.34 |
| 121 | 1.673 | 89.08 | 18.14 | +0.108 | 2 | 0.47 | 0.68 | 0.57 | 1.34 |
| 31 | 1.673 | 88.89 | 18.14 | +0.108 | 2 | 0.4 | 0.67 | 0.58 | 1.34 |
| 93 | 1.604 | 88.64 | 18.14 | +0.107 | 2 | 0.41 | 0.67 | 0.6 | 1.27 |
| 19 | 1.592 | 88.56 | 18.14 | +0.107 | 2 | 0.32 | 0.62 | 0.7 | 1.33 |

(20 more front points in the study)


# Sizing of sorl_drv_1

Scores (typ): toggle rate, energy per transition, area; slow corner (0.4 GHz pattern) as a constraint. Load: 200 um Metal2 track (w 0.2, s 0.21 um, 2 quiet neighbours): 88 ohm, 107 fF + 2 fF receiver. Input ramp 30 ps. The track alone takes C·V²/2 = 78.7 fJ of each transition's energy. Search space: `{"wn1": [0.3, 0.96, 0.01], "wn2": [0.3, 0.96, 0.01], "wp1": [0.3, 1.44, 0.01], "wp2": [0.3, 1.44, 0.01]}`.

![Pareto fronts](sorl_drv_1_pareto.png)

**Post-layout study** (`build/size/sorl_drv_1.db`, score version 1): 200 evaluations (0 failed: none; 43 break the slow corner), 4 run(s), 2.4 min wall, 21.2 evaluations per core-minute.

Committed point before the run (trial 0): toggle_ghz 0.68, energy_fj 85.3, area_um2 10.89; slow margin +0.006 V.

Finalists through kit DRC and KLayout + Netgen LVS: #44 clean; #135 clean; #129 clean.

Chosen: trial 44: toggle_ghz 0.8346, energy_fj 85.19, area_um2 10.89. Parameters changed: wn1 0.42 -> 0.3, wn2 0.74 -> 0.67, wp1 0.64 -> 0.37, wp2 1.12 -> 1.31. Against the committed point: toggle_ghz +22.7 %, energy_fj -0.1 %, area_um2 +0.0 %.
Write-back: written and signed off.

Pareto front (feasible, post-layout):

| trial | toggle_ghz (GHz) | energy_fj (fJ) | area_um2 (um²) | slow margin (V) | wn1 | wn2 | wp1 | wp2 |
|---|---|---|---|---|---|---|---|---|
| 171 | 0.9279 | 85.91 | 10.89 | +0.070 | 0.42 | 0.75 | 0.43 | 1.44 |
| 158 | 0.9146 | 85.84 | 10.89 | +0.069 | 0.39 | 0.74 | 0.42 | 1.44 |
| 140 | 0.9112 | 85.79 | 10.89 | +0.068 | 0.37 | 0.73 | 0.46 | 1.43 |
| 179 | 0.9064 | 85.79 | 10.89 | +0.066 | 0.44 | 0.73 | 0.43 | 1.4 |
| 192 | 0.9034 | 85.75 | 10.89 | +0.065 | 0.4 | 0.77 | 0.3 | 1.4 |
| 111 | 0.902 | 85.68 | 10.89 | +0.064 | 0.36 | 0.75 | 0.34 | 1.4 |
| 177 | 0.901 | 85.66 | 10.89 | +0.064 | 0.36 | 0.74 | 0.36 | 1.4 |
| 117 | 0.8866 | 85.62 | 10.89 | +0.063 | 0.34 | 0.75 | 0.3 | 1.4 |
| 91 | 0.8865 | 85.57 | 10.89 | +0.059 | 0.3 | 0.7 | 0.45 | 1.41 |
| 14 | 0.8847 | 85.53 | 10.89 | +0.059 | 0.34 | 0.74 | 0.31 | 1.37 |
| 146 | 0.8686 | 85.45 | 10.89 | +0.056 | 0.3 | 0.74 | 0.3 | 1.36 |
| 115 | 0.8678 | 85.42 | 10.89 | +0.055 | 0.3 | 0.71 | 0.34 | 1.37 |

(13 more front points in the study)

**Schematic-only study** (same loop, hand-written schematic, no parasitics): 200 evaluations (0 failed: none; 36 break the slow corner), 1 run(s), 2.2 min wall, 22.5 evaluations per core-minute.

Schematic optimum (trial 123) predicts toggle_ghz 0.8291, energy_fj 84.36, area_um2 10.89.
Laid out and extracted it gives toggle_ghz 0.8068, energy_fj 85.23, area_um2 10.89 (slow margin +0.020 V): toggle_ghz -2.7 %, energy_fj +1.0 %, area_um2 +0.0 % from what the schematic promised.
Post-layout optimum (trial 44): toggle_ghz 0.8346, energy_fj 85.19, area_um2 10.89. Parameters, schematic -> post-layout optimum: wn1 0.33 -> 0.3, wn2 0.61 -> 0.67, wp1 0.71 -> 0.37, wp2 1.27 -> 1.31.
Scores of the post-layout optimum against the schematic optimum laid out: toggle_ghz +3.4 %, energy_fj -0.0 %, area_um2 +0.0 %.

Schematic front:

| trial | toggle_ghz (GHz) | energy_fj (fJ) | area_um2 (um²) | slow margin (V) | wn1 | wn2 | wp1 | wp2 |
|---|---|---|---|---|---|---|---|---|
| 104 | 0.9434 | 85.38 | 10.89 | +0.074 | 0.53 | 0.7 | 0.9 | 1.44 |
| 92 | 0.938 | 85.28 | 10.89 | +0.070 | 0.5 | 0.69 | 0.88 | 1.43 |
| 51 | 0.9315 | 85.22 | 10.89 | +0.069 | 0.53 | 0.69 | 0.81 | 1.41 |
| 124 | 0.9218 | 85.22 | 10.89 | +0.072 | 0.51 | 0.7 | 0.8 | 1.41 |
| 197 | 0.9144 | 84.91 | 10.89 | +0.067 | 0.34 | 0.69 | 0.64 | 1.42 |
| 193 | 0.8946 | 84.83 | 10.89 | +0.061 | 0.34 | 0.67 | 0.71 | 1.39 |

(13 more front points in the study)


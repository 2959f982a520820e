# Sizing of sorl_rxta_1

Scores (typ): toggle rate, energy per transition, area; slow corner (1 GHz pattern) as a constraint. Load: 20 um Metal2 track (w 0.2, s 0.21 um, 2 quiet neighbours): 9 ohm, 11 fF + 2 fF receiver. Input ramp 30 ps. The load alone takes C·V²/2 = 9.2 fJ of each transition's energy. Search space: `{"wn0": [0.3, 0.96, 0.01], "wn1": [0.3, 0.96, 0.01], "wna": [0.3, 0.96, 0.01], "wnd": [0.3, 0.96, 0.01], "wp0": [0.3, 1.44, 0.01], "wp1": [0.3, 1.44, 0.01], "wpa": [0.3, 1.44, 0.01], "wpd": [0.3, 1.44, 0.01]}`.

![Pareto fronts](sorl_rxta_1_pareto.png)

**Post-layout study** (`build/size/sorl_rxta_1.db`, score version 2): 80 evaluations (1 failed: {'simulate': 1}; 8 break the slow corner; 0 interrupted by a stop and run again), 1 run(s), 10.4 min wall, 2.6 evaluations per worker-minute (machine load average 6 on 8 cores).

Failure examples: `#73 simulate: output does not swing within 10% of the rails even at 2.87 GHz (typ)`.

Committed point before the run (trial 0): toggle_ghz 2.505, energy_fj 32.07, area_um2 54.43, glitch_reduction 0.7959; slow margin +0.090 V.

Finalists through the kit DRC (between taps and in the abutment array) and KLayout + Netgen LVS: #75 error: RuntimeError: kit DRC did not finish for sorl_abutment_array (3 tries, log build/size/fina; #53 clean; #77 clean.

Chosen: trial 53: toggle_ghz 3.159, energy_fj 24.71, area_um2 54.43, glitch_reduction 0.945. Parameters changed: wn0 0.5 -> 0.35, wn1 0.96 -> 0.93, wna 0.96 -> 0.57, wnd 0.3 -> 0.75, wp0 1 -> 0.59, wp1 1.44 -> 1.43, wpa 1.44 -> 0.43, wpd 0.45 -> 0.43. Against the committed point: toggle_ghz +26.1 %, energy_fj -23.0 %, area_um2 +0.0 %, glitch_reduction +18.7 %.
Write-back: written and signed off.

Pareto front (feasible, post-layout):

| trial | toggle_ghz (GHz) | energy_fj (fJ) | area_um2 (um²) | glitch_reduction (fraction) | slow margin (V) | wn0 | wn1 | wna | wnd | wp0 | wp1 | wpa | wpd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 66 | 3.33 | 24.49 | 54.43 | 0.8329 | +0.105 | 0.39 | 0.87 | 0.49 | 0.76 | 0.65 | 1.44 | 0.44 | 0.39 |
| 76 | 3.327 | 23.95 | 54.43 | 0.609 | +0.104 | 0.37 | 0.95 | 0.51 | 0.76 | 0.59 | 1.41 | 0.3 | 0.3 |
| 71 | 3.281 | 25.19 | 54.43 | 0.8955 | +0.104 | 0.41 | 0.95 | 0.58 | 0.77 | 0.66 | 1.42 | 0.48 | 0.46 |
| 42 | 3.194 | 24.52 | 54.43 | 0.8369 | +0.103 | 0.39 | 0.95 | 0.55 | 0.68 | 0.63 | 1.37 | 0.4 | 0.54 |
| 53 | 3.159 | 24.71 | 54.43 | 0.945 | +0.102 | 0.35 | 0.93 | 0.57 | 0.75 | 0.59 | 1.43 | 0.43 | 0.43 |
| 77 | 3.134 | 24.73 | 54.43 | 0.9524 | +0.102 | 0.36 | 0.92 | 0.56 | 0.82 | 0.57 | 1.38 | 0.47 | 0.47 |
| 72 | 3.127 | 24.67 | 54.43 | 0.9404 | +0.101 | 0.35 | 0.95 | 0.59 | 0.76 | 0.55 | 1.39 | 0.42 | 0.47 |
| 56 | 3.092 | 24.2 | 54.43 | 0.7392 | +0.099 | 0.41 | 0.93 | 0.61 | 0.68 | 0.55 | 1.2 | 0.39 | 0.5 |
| 70 | 3.03 | 24.78 | 54.43 | 0.9574 | +0.099 | 0.38 | 0.88 | 0.59 | 0.77 | 0.58 | 1.27 | 0.53 | 0.51 |
| 51 | 3.026 | 25.51 | 54.43 | 0.9615 | +0.100 | 0.38 | 0.88 | 0.62 | 0.85 | 0.62 | 1.35 | 0.61 | 0.47 |
| 55 | 2.99 | 24.31 | 54.43 | 0.9487 | +0.099 | 0.33 | 0.81 | 0.62 | 0.79 | 0.58 | 1.35 | 0.41 | 0.46 |
| 49 | 2.983 | 24.74 | 54.43 | 0.9717 | +0.100 | 0.32 | 0.95 | 0.54 | 0.81 | 0.56 | 1.44 | 0.46 | 0.38 |

(8 more front points in the study)

**Schematic-only study** (same loop, hand-written schematic, no parasitics): 80 evaluations (0 failed; 3 break the slow corner; 0 interrupted by a stop and run again), 1 run(s), 7.1 min wall, 3.7 evaluations per worker-minute (machine load average 6 on 8 cores).

Schematic optimum (trial 68) predicts toggle_ghz 3.454, energy_fj 19.32, area_um2 54.43, glitch_reduction 0.7889.
Laid out and extracted it gives toggle_ghz 2.562, energy_fj 23.75, area_um2 54.43, glitch_reduction 0.96 (slow margin +0.083 V): toggle_ghz -25.8 %, energy_fj +22.9 %, area_um2 +0.0 %, glitch_reduction +21.7 % from what the schematic promised.
Post-layout optimum (trial 75): toggle_ghz 2.947, energy_fj 23.33, area_um2 54.43, glitch_reduction 0.9174. Parameters, schematic -> post-layout optimum: wn0 0.35 -> 0.31, wna 0.55 -> 0.46, wnd 0.83 -> 0.86, wp0 0.42 -> 0.48, wp1 1.05 -> 1.31, wpa 0.47 -> 0.33, wpd 0.3 -> 0.42.
Scores of the post-layout optimum against the schematic optimum laid out: toggle_ghz +15.0 %, energy_fj -1.8 %, area_um2 +0.0 %, glitch_reduction -4.4 %.

Schematic front:

| trial | toggle_ghz (GHz) | energy_fj (fJ) | area_um2 (um²) | glitch_reduction (fraction) | slow margin (V) | wn0 | wn1 | wna | wnd | wp0 | wp1 | wpa | wpd |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 22 | 3.698 | 21.36 | 54.43 | 0.4561 | +0.107 | 0.41 | 0.89 | 0.58 | 0.65 | 0.59 | 1.28 | 0.7 | 0.35 |
| 72 | 3.581 | 20.38 | 54.43 | 0.5771 | +0.107 | 0.39 | 0.95 | 0.63 | 0.91 | 0.49 | 1.25 | 0.48 | 0.43 |
| 70 | 3.481 | 20.73 | 54.43 | 0.8758 | +0.105 | 0.36 | 0.89 | 0.74 | 0.77 | 0.49 | 1.18 | 0.53 | 0.35 |
| 68 | 3.454 | 19.32 | 54.43 | 0.7889 | +0.104 | 0.35 | 0.89 | 0.55 | 0.83 | 0.42 | 1.05 | 0.47 | 0.3 |
| 42 | 3.279 | 19.87 | 54.43 | 0.7972 | +0.103 | 0.34 | 0.9 | 0.64 | 0.81 | 0.4 | 1.05 | 0.51 | 0.73 |
| 61 | 3.248 | 20.04 | 54.43 | 0.855 | +0.103 | 0.35 | 0.9 | 0.68 | 0.86 | 0.41 | 1.07 | 0.5 | 0.32 |

(15 more front points in the study)

## Notes (hand-written, 2026-12-16)

**The fourth objective.** `glitch_reduction` is `score/glitch.py` (the crosstalk study's receiver
bench: coupled Metal2 track, aggressor taps, weak victim driver) run with the candidate's own
netlist as the receiver. That is the Magic R+C extraction in the post-layout study and the
hand-written schematic in the schematic study (`glitch.score(..., receiver=)`). The value is
1 - glitch / VDD, the **worst of typ, slow and fast** (each corner's value is stored with its
trial as `glitch_by_corner`).

**Why the worst corner.** The first study scored the glitch at typ only. It chose sizes (trial 79:
wna 0.35, wpa 0.39, ...) with 0.972 at typ whose output **flips at the slow corner** (reduction
-0.003; the committed receiver has 0.796 there). The write-back sign-off passed that point: the
receiver's logic test checks settled samples, not the glitch window. Suppressing the glitch is
the receiver's function, so that study was thrown away (kept in `build/size/archive/`) and the
objective became the worst corner. Chosen now (trial 53): typ 0.976, slow 0.965, fast 0.945
(committed: 0.968 / 0.796 / 0.962). The top-ranked finalist, trial 75, was lost to a KLayout crash
in the array DRC (3 tries), not to a rule.

**Schematic vs post-layout.** The schematic badly underrates the receiver's glitch suppression.
The committed sizes score 0.61 (typ) and -0.004 (slow, the output flips) on the schematic, but
0.97 / 0.80 extracted. The schematic optimum (trial 68) predicts 0.79, and laid out it gives 0.96.
The window evidently relies on the cell's own parasitic RC, which the schematic does not have.
Toggle and energy go the other way, as for the other cells (schematic optimum laid out: -26 %
toggle, +23 % energy against its prediction).


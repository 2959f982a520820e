# Sizing of sorl_drv_4

Scores (typ): toggle rate, energy per transition, area; slow corner (0.4 GHz pattern) as a constraint. Load: 200 um Metal2 track (w 0.2, s 0.21 um, 2 quiet neighbours): 88 ohm, 107 fF + 2 fF receiver. Input ramp 30 ps. The track alone takes C·V²/2 = 78.7 fJ of each transition's energy. Search space: `{"nf1": [1, 2, 1], "wn1": [0.3, 0.96, 0.01], "wn2": [0.3, 0.96, 0.01], "wp1": [0.3, 1.44, 0.01], "wp2": [0.3, 1.44, 0.01]}`.

![Pareto fronts](sorl_drv_4_pareto.png)

**Post-layout study** (`build/size/sorl_drv_4.db`, score version 2): 50 evaluations (0 failed; 0 break the slow corner; 4 interrupted by a stop and run again), 2 run(s), 14.5 min wall, 0.9 evaluations per worker-minute (machine load average 52 on 8 cores).

Committed point before the run (trial 0): toggle_ghz 2.567, energy_fj 102, area_um2 25.4; slow margin +0.108 V.

Finalists through the kit DRC (between taps and in the abutment array) and KLayout + Netgen LVS: #35 clean; #24 {'kit_drc': 'ok', 'error': "RuntimeError: kit DRC did not finish for sorl_abutment_array (3 tries, log build/size/final/sorl_drv_4/t00024/array_drc/run_drc.log):     raise CalledProcessError(retcode, cmd) | subprocess.CalledProcessError: Command 'klayout -b -r '/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc' -rd threads='8' -rd drc_json_default='/opt/pdk/ihp-sg13g2/libs.tech"}; #0 clean.

Chosen: trial 35: toggle_ghz 2.633, energy_fj 102, area_um2 25.4. Parameters changed: wn1 0.74 -> 0.9, wn2 0.74 -> 0.73, wp1 0.84 -> 0.86, wp2 1.12 -> 1.09. Against the committed point: toggle_ghz +2.6 %, energy_fj +0.0 %, area_um2 +0.0 %.
Write-back: written and signed off.

Pareto front (feasible, post-layout):

| trial | toggle_ghz (GHz) | energy_fj (fJ) | area_um2 (um²) | slow margin (V) | nf1 | wn1 | wn2 | wp1 | wp2 |
|---|---|---|---|---|---|---|---|---|---|
| 24 | 2.788 | 103.4 | 25.4 | +0.108 | 2 | 0.87 | 0.74 | 0.97 | 1.23 |
| 35 | 2.633 | 102 | 25.4 | +0.108 | 2 | 0.9 | 0.73 | 0.86 | 1.09 |
| 0 | 2.567 | 102 | 25.4 | +0.108 | 2 | 0.74 | 0.74 | 0.84 | 1.12 |
| 25 | 2.347 | 99.09 | 25.4 | +0.108 | 2 | 0.69 | 0.6 | 0.75 | 0.98 |
| 10 | 2.045 | 98.41 | 25.4 | +0.108 | 2 | 0.56 | 0.79 | 0.32 | 0.8 |
| 21 | 2.04 | 97.75 | 21.77 | +0.108 | 1 | 0.56 | 0.6 | 0.83 | 0.98 |
| 36 | 1.884 | 95.87 | 21.77 | +0.108 | 1 | 0.81 | 0.5 | 0.95 | 0.84 |
| 49 | 1.875 | 95.36 | 21.77 | +0.108 | 1 | 0.69 | 0.49 | 0.95 | 0.81 |
| 47 | 1.792 | 95.36 | 21.77 | +0.108 | 1 | 0.59 | 0.44 | 1.04 | 0.87 |
| 50 | 1.667 | 93.79 | 21.77 | +0.108 | 1 | 0.6 | 0.44 | 0.71 | 0.72 |
| 2 | 1.54 | 93.63 | 25.4 | +0.107 | 2 | 0.38 | 0.38 | 0.95 | 0.68 |
| 45 | 1.343 | 93.58 | 21.77 | +0.106 | 1 | 0.56 | 0.52 | 0.81 | 0.61 |

(3 more front points in the study)

**Schematic-only study** (same loop, hand-written schematic, no parasitics): 80 evaluations (0 failed; 0 break the slow corner; 0 interrupted by a stop and run again), 1 run(s), 16.6 min wall, 1.2 evaluations per worker-minute.

Schematic optimum (trial 71) predicts toggle_ghz 2.949, energy_fj 98.77, area_um2 21.77.
Laid out and extracted it gives toggle_ghz 2.567, energy_fj 104.9, area_um2 21.77 (slow margin +0.108 V): toggle_ghz -13.0 %, energy_fj +6.2 %, area_um2 +0.0 % from what the schematic promised.
Post-layout optimum (trial 35): toggle_ghz 2.633, energy_fj 102, area_um2 25.4. Parameters, schematic -> post-layout optimum: nf1 1 -> 2, wn2 0.95 -> 0.73, wp1 1.1 -> 0.86, wp2 1.32 -> 1.09.
Scores of the post-layout optimum against the schematic optimum laid out: toggle_ghz +2.6 %, energy_fj -2.7 %, area_um2 +16.7 %.

Schematic front:

| trial | toggle_ghz (GHz) | energy_fj (fJ) | area_um2 (um²) | slow margin (V) | nf1 | wn1 | wn2 | wp1 | wp2 |
|---|---|---|---|---|---|---|---|---|---|
| 72 | 3.307 | 99.96 | 25.4 | +0.108 | 2 | 0.81 | 0.88 | 0.9 | 1.42 |
| 42 | 3.257 | 99.89 | 25.4 | +0.108 | 2 | 0.74 | 0.87 | 0.99 | 1.43 |
| 55 | 3.247 | 99.3 | 25.4 | +0.108 | 2 | 0.91 | 0.86 | 0.92 | 1.32 |
| 49 | 3.011 | 97.82 | 25.4 | +0.108 | 2 | 0.74 | 0.77 | 0.93 | 1.27 |
| 71 | 2.949 | 98.77 | 21.77 | +0.108 | 1 | 0.9 | 0.95 | 1.1 | 1.32 |
| 64 | 2.911 | 98.58 | 21.77 | +0.108 | 1 | 0.85 | 0.94 | 1.06 | 1.32 |

(21 more front points in the study)


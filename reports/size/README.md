# Sizing reports

Made by `make size` (or `python -m sorouteloop size <cell>`, then `--report-only`). Each cell's
page compares the post-layout optimum with the optimum of the same loop on the hand-written
schematic alone, and shows the Pareto fronts (energy vs toggle rate, area as colour).

| cell | status | before -> after (typ, 200 um Metal2 track) |
|---|---|---|
| [sorl_drv_1](sorl_drv_1.md) | sized, written back, signed off | toggle 0.680 -> 0.835 GHz (+22.7 %), energy 85.30 -> 85.19 fJ, area equal |
| [sorl_drv_2](sorl_drv_2.md) | sized, written back, signed off | toggle 1.294 -> 1.435 GHz (+10.9 %), energy 90.35 -> 89.82 fJ, area equal |
| [sorl_drv_4](sorl_drv_4.md) | sized (50 post-layout + 80 schematic evaluations), written back, signed off | toggle 2.567 -> 2.633 GHz (+2.6 %), energy and area equal |
| sorl_mux4_1 | bench + ranges ready; the cell is not committed yet | provisional single evaluation: 0.35 GHz, 87.6 fJ, 72.6 um²; fails the slow 0.2 GHz pattern |
| sorl_rxta_1 | bench + ranges ready; waits for `score/glitch.py` `reduction(netlist, top, work)` | every trial fails "glitch" until then |

Convergence: [convergence](../../bench/size_convergence.md) (PNG `convergence_sorl_drv_1_tpe.png`).

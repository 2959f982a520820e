# Sizing reports

Made by `make size` (or `python -m sorouteloop size <cell>`, then `--report-only`). Each cell's
page compares the post-layout optimum with the optimum of the same loop on the hand-written
schematic alone, and shows the Pareto fronts (energy vs toggle rate, area as colour).

| cell | status | before -> after (typ, 200 um Metal2 track) |
|---|---|---|
| [sorl_drv_1](sorl_drv_1.md) | sized, written back, signed off | toggle 0.680 -> 0.835 GHz (+22.7 %), energy 85.30 -> 85.19 fJ, area equal |
| [sorl_drv_2](sorl_drv_2.md) | sized, written back, signed off | toggle 1.294 -> 1.435 GHz (+10.9 %), energy 90.35 -> 89.82 fJ, area equal |
| [sorl_drv_4](sorl_drv_4.md) | sized (50 post-layout + 80 schematic evaluations), written back, signed off | toggle 2.567 -> 2.633 GHz (+2.6 %), energy and area equal |
| [sorl_mux4_1](sorl_mux4_1.md) | studied (60 + 60), nothing written: no point holds the slow corner | committed: 0.350 GHz, 87.7 fJ, 72.6 um², slow margin -0.23 V at 0.2 GHz; it is already at the generator's upper limits (wp_t, wp_r 0.96, wn_o 0.48) |
| sorl_rxta_1 | bench + ranges ready; waits for `score/glitch.py` `reduction(netlist, top, work)` | every trial fails "glitch" until then |

Mux findings for its owner: (1) driving a 200 um track, the output inverter (wn_o <= 0.48 by the
inner-track rule) cannot meet a 0.2 GHz slow-corner pattern; the best candidate is the committed
one. (2) 13 of 60 post-layout candidates inside the rule-checked ranges fail Magic DRC; trial 3 of
the schematic study (wp_t 0.59, wn_r 0.43, wp_r 0.33, wn_o 0.37) also fails the kit DRC (M1.b).

Receiver: `sorl_rxta_1` has a bench (V -> Y, quiet aggressors, 20 um local wire) and ranges; its
4th objective calls `sorouteloop.score.glitch.reduction(netlist, top, work) -> float` (fraction of
the coupled-track glitch removed), which the crosstalk study has not written yet.

Convergence: [bench/size_convergence.md](../../bench/size_convergence.md), plot
`convergence_sorl_drv_1_tpe.png`. Speed: [bench/size_speed.md](../../bench/size_speed.md).

## How the mux got to a feasible study (hand-written, 2026-12-16)

**Generator DRC (fixed in the drawing).** Before: 13 of 60 candidates inside the rule-checked ranges
failed Magic DRC, and a schematic-study point failed the kit DRC on M1.b. There were two causes:
(1) M1.b: the square Metal1 landing (M1.d area, 0.30 um) under each Metal2 strap sat at the middle
of its finger, so on a finger narrower than 0.34 um it came within 0.175 um of the rail. The old
range check (`VIA_STRIP_MIN`) only looked at the Via1 endcaps, not at the landing. Now the
landing moves away from the rail on narrow fingers (`mux.landing_y`), and the check has been
removed. (2) M1.d: a pin strip on a narrow pmos-only tree finger (wp_t < ~0.52) was smaller than
0.09 um². It is now lengthened away from the rail to M1.d area (`mos.strip_pin`). The committed
drawings of every other cell are unchanged (polygon hashes compared). After the fix, about 1000 mux4
points (random, corners and 1-D sweeps of the whole range, nf_o 1 and 2) and 120 mux2 points are
Magic-clean. Kit DRC and both LVS runs are clean on the range ends and on the point that failed
before. `tests/test_size.py::test_mux4_search_space_draws_drc_clean` covers them.

**What the mux drives.** The old bench loaded X with a 200 um Metal2 track (109 fF). In the
fabric a mux never drives a track: `block/slice.py` wires mux4 -> `sorl_drv_4` -> TOUT (and mux2
-> `sorl_drv_2`). Driving the track is the track driver's job. So the mux's stated load is now
what X actually sees: a 20 um local Metal2 wire plus the A pin of `sorl_drv_4` (8.1 fF, from the
typ Liberty; a test checks the number against it) = 19 fF (`load.TO_DRIVER`). With the track
load, the committed mux made 0.350 GHz and missed the slow pattern by 0.227 V. The schematic said
it would need wn_o ~0.96 um (margin +0.097 V) to carry a track alone.

**The slow-corner constraint.** At the fabric load the 0.2 GHz pattern was easy: 54 of 80
post-layout points held it. But the loop then chose wn_o 0.34 (trial 74), which **failed the
sign-off at slow** (X 0.114 V against a limit of 0.108 V, 1.8 ns after an edge, 10 fF).
`finalize.write_back` restored the file, as designed. The 0.2 GHz pattern samples 2.45 ns after an
edge, so it was weaker than the sign-off the point has to pass. The slow pattern now samples
exactly when sign-off does (`bench.signoff_slow_ghz`: 0.2722 GHz). This makes the constraint
stricter, not looser.

**Is the wn_o <= 0.48 cap real?** Yes, for one finger: the mb inner-track bar (T_n) runs over the
X column, so a wider nmos finger's contact strip would break M1.b. It mattered: at the sign-off
timing, the best one-finger point of 80 post-layout evaluations (every width at its cap, the
committed sizes) misses by 0.022 V. The schematic says +0.108 V, because the fall through the
pmos tree, the keeper and the output nmos is slower with parasitics. An experiment: the extracted
netlist with only the output nmos widened to 0.72 / 0.96 um gives +0.070 / +0.086 V. So the output
stage may now take **two fingers** (`nf_o = 2`: [VSS X VSS], the second gate strapped to mb in
poly on T_n). It costs one site (9.60 -> 10.08 um, 72.6 -> 76.2 um²). In a first study over nf_o
1..2, TPE stayed on one finger (100 evaluations, 9 with two, none feasible). The committed search
range therefore fixes nf_o = 2 (`ranges.json`).

**Result.** 100 post-layout and 100 schematic evaluations. Only three points hold the slow corner
post-layout (the committed widths with two fingers, and two neighbours). The feasible region is a
sliver at the generator's caps (wp_t, wp_r near 0.96, wn_r 0.30). The chosen trial 88 (wp_t 0.95,
wn_r 0.30, wp_r 0.96, wn_o 0.44 x 2) was written back and `python -m sorouteloop signoff
sorl_mux4_1` passes (kit DRC, array DRC, both LVS, typ and slow). Against the committed one-finger
mux (0.575 GHz, 22.51 fJ, 72.58 um², slow margin -0.022 V): toggle +0.2 %, energy +5.2 %, area
+5.0 %, slow margin +0.007 V. The margin is thin. The schematic loop would have picked wn_o 0.30,
which laid out misses the slow corner by 0.090 V. More margin needs the next topology step in
`bench/config_cells.md` (a transmission-gate tree: the pmos tree passes a 0 only to |Vtp|, and the
half latch finishes the fall), not more sizing.

Earlier studies are kept in `build/size/archive/` (not committed): `0p2ghz` (fabric load,
0.2 GHz), `signoff_timing_nf1` (one finger, 0.2722 GHz), `nf12` (nf_o 1..2).

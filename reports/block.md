# Routed block `sorl_slice`

Made by `python -m sorouteloop block --report reports/block.md` (`make block`); CI: `tests/test_block.py`.

How it is made: ORFS, platform ihp-sg13g2, with our LEF (drawn from the same GDS), GDS and
Liberty (typ/slow/fast) through `ADDITIONAL_*`, our site `sorl_dh` through `ADDITIONAL_SITES`, the
netlist of `sorouteloop/block/slice.py` through `SYNTH_NETLIST_FILES` (settings and their reasons:
`sorouteloop/block/flow.py`). The kit rows serve the platform's Metal1 followpins and are removed
after the PDN, so placement, our taps (`tapcell`) and our fill use our double rows only; the PDN is
the platform's without its core straps (their via stacks would land on our cells' Metal2). Checks
(`sorouteloop/block/checks.py`): `check_placement`, `check_power_grid` on VDD and VSS, the
detailed router's violation count, every `sorl_` cell in the routed result, the kit
`run_drc.py --no_density` on the merged `6_final.gds`, the kit `run_lvs.py --run_mode=deep`
(verdict read from the .lvsdb) on that GDS flattened (our cells are tapless, so cell by cell their
wells are not tied) against the block CDL with our hand-written schematics, and Icarus on the
routed `6_final.v` with `lib/sorouteloop.v`: configure, pass a one and a zero through every mux
path, shift the configuration chain, pass the quiet and aggressor tracks. Timing: OpenSTA with the
routed parasitics (`6_final.spef`) against a virtual clock on every input and output.

| check | result |
|---|---|
| placement | ok |
| power_grid_VDD | ok |
| power_grid_VSS | ok |
| route_drc | ok |
| every_cell | ok |
| gate_level | ok |
| kit_lvs | ok |
| kit_drc | ok |

| metric | value |
|---|---|
| die (um) | 80 x 80 |
| die area (um2) | 6400 |
| core area (um2) | 1355.360 |
| utilisation (cells + taps in the core) | 0.359 |
| instances (logic + taps) | 28 |
| routed wirelength (um) | 684 |
| virtual clock period (ns) | 2.000 |
| worst slack typ (ns) | 0.519 |
| longest path typ | TIN[0] -> TOUT[0], arrival 1.281 ns |
| worst slack slow (ns) | -0.357 |
| longest path slow | TIN[0] -> TOUT[0], arrival 2.157 ns |
| our cells | sorl_atap_1 x2, sorl_cfgbit_1 x2, sorl_drv_1 x7, sorl_drv_2 x2, sorl_drv_4 x2, sorl_fill_1 x12, sorl_fill_2 x7, sorl_fill_4 x43, sorl_mux2_1 x1, sorl_mux4_1 x1, sorl_rxta_1 x1, sorl_tap_1 x10 |
| kit cells | none |

| stage | seconds |
|---|---|
| orfs | 78 |
| placement+power | 0 |
| route_drc | 0 |
| instances | 0 |
| gate_level | 0 |
| kit_lvs | 10 |
| kit_drc | 57 |
| sta_typ | 0 |
| sta_slow | 0 |
| picture | 0 |
| total | 146 |

![routed block](block.png)

"""A real block: a routing-fabric slice using every cell, placed and routed by OpenROAD-flow-scripts.

slice.py writes the structural netlist, flow.py runs ORFS (platform ihp-sg13g2) with our views,
checks.py checks the routed result (placement, power grid, routing DRC, kit DRC and LVS of the
merged GDS, gate-level simulation) and writes the report.
"""

"""Scores of one drawn cell from its simulated netlist (post-layout or schematic).

    load.py     the stated track load every driving cell is scored against
    bench.py    per-cell test bench: which pin toggles, which output, static/setup pins
    toggle.py   toggle rate (typ), energy per transition (typ), slow-corner function + swing
    area.py     cell area from the drawn width

(glitch.py, the receiver's glitch reduction on the coupled track, belongs to the crosstalk study.)
"""

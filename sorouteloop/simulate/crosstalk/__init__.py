"""The crosstalk study: a quiet victim track between two switching aggressors, glitch control by
repeaters (cases I-V) against the threshold-adjust receiver (sorl_rxta_1 + two sorl_atap_1).

    python -m sorouteloop study [--quick] [--jobs N]     # writes reports/crosstalk.md + PNGs

    config.py     every number of the study (track, sizes, events, targets), one place
    bench.py      netlist pieces: inverters, the extracted track ladder, one bench copy, a deck of
                  copies side by side, the measurements of a copy
    cases.py      cases I-V (delay optimisation, uniform scaling to the target) and the receiver
    window.py     the receiver's limits: rejected glitch width x amplitude, the window Dt it needs
    kpex.py       cross-check of the coupling capacitance with klayout-pex (own venv)
    report.py     Markdown + PNG plots
    run.py        the command
"""

"""The sizing loop: search a cell's generator parameters against post-layout scores.

    space.py     search ranges (ranges.json + overrides), checked against the rule table
    evaluate.py  one candidate: draw -> rule check -> Magic DRC + R/C -> ngspice -> scores
    study.py     the Optuna study in SQLite: create, resume, lock, counts
    loop.py      worker processes, samplers, progress line
    results.py   front, baseline, ranking of a study
    finalize.py  kit DRC + LVS of the finalists, write-back, re-sign-off
    report.py    reports/size/<cell>.md + PNG, post-layout vs schematic-only optimum
    run.py       ``python -m sorouteloop size`` (the command)

A package of its own (not inside score/): score/ measures one netlist and is shared with the
crosstalk study (score/glitch.py); the loop only orchestrates and depends on it, not the reverse.
"""

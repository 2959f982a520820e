"""Damaged copies made from freshly built cells and views: every one must be caught by its named
check. The table (damaged copy, check, caught, time) is printed in the run's summary."""
from sorouteloop.signoff import damage


def test_every_damaged_copy_is_caught(jobs, tmp_path, ci_table):
    outcomes = damage.run(jobs=jobs, root=tmp_path)
    ci_table("damaged copies", damage.table(outcomes))
    missed = [f"{o.damage.name}: {o.detail}" for o in outcomes if not o.caught]
    assert outcomes and not missed, missed

"""Damaged copies made from freshly drawn cells: every one must be caught by its named check."""
from sorouteloop.signoff import damage


def test_every_damaged_copy_is_caught(jobs, tmp_path):
    outcomes = damage.run(jobs=jobs, root=tmp_path)
    print("\n" + damage.table(outcomes))
    missed = [f"{o.damage.name}: {o.detail}" for o in outcomes if not o.caught]
    assert outcomes and not missed, missed

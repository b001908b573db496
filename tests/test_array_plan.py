from pathlib import Path

import pytest

from tresdac import array_plan

ROOT = Path(__file__).resolve().parents[1]


def test_committed_netlist_is_current():
    plan = array_plan.site_plan()
    assert (ROOT / "spice/current_array.spice").read_text() == array_plan.netlist(plan)


def test_unit_counts_and_dummies():
    plan = array_plan.site_plan()
    owners = list(plan.values())
    assert len(owners) == 18 * 18
    assert owners.count(array_plan.DUMMY) == 18 * 18 - 255
    for cell in range(19):
        assert owners.count(cell) == array_plan.cell_units(cell)


def test_ring_is_dummies():
    plan = array_plan.site_plan()
    for (row, col), owner in plan.items():
        if row in (0, 17) or col in (0, 17):
            assert owner == array_plan.DUMMY


def test_cells_share_the_centre():
    plan = array_plan.site_plan()
    for cell in range(1, 19):
        sites = [site for site, owner in plan.items() if owner == cell]
        assert sum(r for r, _ in sites) / len(sites) == pytest.approx(8.5)
        assert sum(c for _, c in sites) / len(sites) == pytest.approx(8.5)


def test_check_rejects_a_moved_unit():
    plan = array_plan.site_plan()
    site = next(site for site, owner in plan.items() if owner == 5)
    plan[site] = 6
    with pytest.raises(ValueError):
        array_plan.check(plan)

import pytest

from tresdac import stimulus


def test_sine_spans_full_scale():
    codes = stimulus.sine_codes()
    assert len(codes) == 24
    assert min(codes) == 0 and max(codes) == 255
    assert min(stimulus.sine_codes(len(codes) - 1)) > 0 or max(stimulus.sine_codes(len(codes) - 1)) < 255


def test_segment_codes():
    codes = stimulus.SEGMENT_CODES
    assert len(codes) == 21
    assert codes[:5] == [0, 1, 2, 4, 8] and codes[-1] == 255
    assert all(code % 16 == 0 for code in codes[5:-1])


def test_cell_pairs_switch_one_cell():
    pairs = stimulus.cell_pairs()
    assert pairs[0] == (0, 1) and pairs[3] == (0, 8)
    assert pairs[4] == (0, 16) and pairs[18] == (224, 240)


def test_pwl_edges_follow_the_launch():
    points = stimulus.pwl_points([0, 0, 1, 1, 0], stimulus.LAUNCH)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[1] == (stimulus.rise(2) + stimulus.LAUNCH, 0)
    assert points[2][1] == 1
    assert points[-1][1] == 0


@pytest.mark.parametrize("bench, cycles", [("walk_mode", 30), ("walk_mode_upper", 28)])
def test_walk_schedule_length(bench, cycles):
    plan = stimulus.schedule(bench)
    assert len(plan.codes) == len(plan.walk) == len(plan.index) == cycles
    assert plan.stop == pytest.approx(stimulus.rise(cycles + 1))


def test_walk_groups_hold_every_cell_once():
    cells = [cell for group in stimulus.WALK_GROUPS.values() for cell in group]
    assert sorted(cells) == list(range(stimulus.WALK_CELLS))
    for cells in stimulus.WALK_GROUPS.values():
        codes = stimulus.pair_codes(cells)
        for cell in cells:
            low, high = stimulus.cell_pairs()[cell]
            assert codes[codes.index(high) - 1] == low


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        stimulus.schedule("nobench")


def test_dc_states_follow_the_decoder():
    inl = stimulus.dc_states("inl")
    assert [sum(units for units, on in zip([1, 2, 4, 8] + [16] * 15, state) if on) for state in inl] == stimulus.SEGMENT_CODES
    walk = stimulus.dc_states("walk")
    assert len(walk) == 19 + len(stimulus.pair_codes())
    assert all(sum(state) == 1 and state[cell] == 1 for cell, state in enumerate(walk[:19]))


def test_state_windows_cover_the_listed_points():
    assert stimulus.state_windows([0, 1, 1, 0, 1]) == \
        "((v(state) > 0.5) && (v(state) < 2.5)) || ((v(state) > 3.5) && (v(state) < 4.5))"
    assert stimulus.state_windows([0, 0]) == "0"


def test_dc_include_drives_every_cell():
    text = stimulus.dc_include("inl")
    assert text.count("bsel") == 2 * 19
    assert "vstate state 0 0" in text
    with pytest.raises(ValueError):
        stimulus.dc_states("step")

import pytest

from tresdac import stimulus


def test_sine_spans_full_scale():
    codes = stimulus.sine_codes()
    assert len(codes) == 36
    assert min(codes) >= 0 and max(codes) <= 255
    assert max(codes) - min(codes) > 240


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


def test_walk_schedule_length():
    plan = stimulus.schedule("walk")
    assert len(plan.codes) == len(plan.walk) == len(plan.index) == 50
    assert plan.stop == pytest.approx(1.03e-6)


def test_unknown_bench_fails():
    with pytest.raises(ValueError):
        stimulus.schedule("nobench")

import pytest

from logic.lock import LockError, held_from, lock_time_us

TABLE = {band: [(0.36, 4e8 * 1.2 ** band), (0.84, 6e8 * 1.2 ** band)] for band in range(8)}


@pytest.mark.parametrize("n", [7, 13, 10.5])
def test_divide_ratio_outside_range_raises(tmp_path, n):
    with pytest.raises(LockError):
        lock_time_us(TABLE, {}, n, tmp_path)


def test_unknown_parameter_raises(tmp_path):
    with pytest.raises(LockError, match="icp_typo"):
        lock_time_us(TABLE, {"icp_typo": 1e-6}, 12, tmp_path)


@pytest.mark.parametrize("trace, expected", [([0, 0, 1, 1, 0, 0, 1, 1, 1], 6), ([1, 1, 1], 0), ([0, 0, 0, 1], 3)])
def test_held_lock_counts_from_the_last_set(trace, expected):
    assert held_from(trace, 10) == expected


@pytest.mark.parametrize("trace", [[0, 1, 1, 0], [], [0, 0]])
def test_lock_not_held_at_the_end_raises(trace):
    with pytest.raises(LockError):
        held_from(trace, 10)

import pytest

from logic.lock import LockError, lock_time_us

TABLE = {band: [(0.36, 4e8 * 1.2 ** band), (0.84, 6e8 * 1.2 ** band)] for band in range(8)}


@pytest.mark.parametrize("n", [7, 13, 10.5])
def test_divide_ratio_outside_range_raises(tmp_path, n):
    with pytest.raises(LockError):
        lock_time_us(TABLE, {}, n, tmp_path)


def test_unknown_parameter_raises(tmp_path):
    with pytest.raises(LockError, match="icp_typo"):
        lock_time_us(TABLE, {"icp_typo": 1e-6}, 12, tmp_path)

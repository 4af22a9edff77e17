import pytest

from logic.package import PACKAGE, PackageError, read_package


def test_known_counts():
    values = read_package()
    assert values["BIAS_CYCLES"] == 64
    assert values["SETTLE_CYCLES"] == 16
    assert values["TRIAL_CYCLES"] == 64
    assert values["EDGE_CYCLES"] == 128
    assert values["LOCK_SAMPLES"] == 64
    assert values["DIRTY_SAMPLES"] == 4
    assert values["STATE_LOCKED"] == 6


def test_changed_value_is_read(tmp_path):
    text = PACKAGE.read_text().replace("BIAS_CYCLES = 64;", "BIAS_CYCLES = 96;")
    (tmp_path / "pkg.sv").write_text(text)
    assert read_package(tmp_path / "pkg.sv")["BIAS_CYCLES"] == 96


@pytest.mark.parametrize("old, new", [
    ("BIAS_CYCLES = 64;", "BIAS_CYCLES = 6x4;"),
    ("EDGE_CYCLES = 128;", "EDGE_CYCLES = 2 * 64;"),
    ("STATE_LOCKED = 4'd6,", "STATE_LOCKED = 4'hx,"),
])
def test_garbled_line_raises(tmp_path, old, new):
    text = PACKAGE.read_text()
    assert old in text
    (tmp_path / "pkg.sv").write_text(text.replace(old, new))
    with pytest.raises(PackageError):
        read_package(tmp_path / "pkg.sv")


def test_missing_count_raises(tmp_path):
    lines = [line for line in PACKAGE.read_text().split("\n") if "LOCK_SAMPLES" not in line]
    (tmp_path / "pkg.sv").write_text("\n".join(lines))
    with pytest.raises(PackageError, match="LOCK_SAMPLES"):
        read_package(tmp_path / "pkg.sv")


def test_duplicate_raises(tmp_path):
    text = PACKAGE.read_text().replace("localparam int EDGE_GUARD = 1;",
                                       "localparam int EDGE_GUARD = 1;\n  localparam int EDGE_GUARD = 2;")
    (tmp_path / "pkg.sv").write_text(text)
    with pytest.raises(PackageError, match="twice"):
        read_package(tmp_path / "pkg.sv")


def test_missing_file_raises(tmp_path):
    with pytest.raises(PackageError):
        read_package(tmp_path / "absent.sv")

import pytest

from logic import band_tables
from logic.band_tables import TableError, parse_rows, read_table, write_table


def rows(frequency):
    return "\n".join(f"table_row {band} {point} {frequency(band, point)}"
                     for band in range(8) for point in range(5))


def test_rows_known_answer():
    table = parse_rows(rows(lambda band, point: (300 + 50 * band + 10 * point) * 1e6), 1.2)
    assert table[0][0] == (0.36, 300e6)
    assert table[7][4] == (0.84, 690e6)
    assert table[3][2] == (0.6, 470e6)


def test_rows_missing_point_raises():
    text = "\n".join(line for line in rows(lambda band, point: 4e8).split("\n") if line != "table_row 5 3 400000000.0")
    with pytest.raises(TableError, match="band 5"):
        parse_rows(text, 1.2)


@pytest.mark.parametrize("value", ["0", "-4e8", "nan"])
def test_rows_without_frequency_raise(value):
    text = rows(lambda band, point: 4e8).replace("table_row 2 1 400000000.0", f"table_row 2 1 {value}")
    with pytest.raises(TableError):
        parse_rows(text, 1.2)


def test_round_trip(tmp_path):
    table = parse_rows(rows(lambda band, point: (300 + 50 * band + 10 * point) * 1e6), 1.14)
    write_table(tmp_path / "t.txt", table, "ss", 125, 1.14)
    again = read_table(tmp_path / "t.txt")
    assert again[4][1][0] == pytest.approx(0.456)
    assert again[4][1][1] == pytest.approx(510e6)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("3 0.600000", "3 0.6OOOOO"),
    lambda text: "\n".join(line for line in text.split("\n") if not line.startswith("6 ")),
    lambda text: text.replace("1 0.360000", "1 0.360000 5 7"),
])
def test_garbled_table_raises(tmp_path, change):
    table = parse_rows(rows(lambda band, point: (300 + 50 * band + 10 * point) * 1e6), 1.2)
    write_table(tmp_path / "t.txt", table, "tt", 27, 1.2)
    (tmp_path / "t.txt").write_text(change((tmp_path / "t.txt").read_text()))
    with pytest.raises(TableError):
        read_table(tmp_path / "t.txt")


def test_committed_tables_rise_with_band_and_vctrl():
    for process, temp in band_tables.TABLES:
        table = read_table(band_tables.CASES / band_tables.table_name(process, temp))
        for band in range(8):
            frequencies = [f for _, f in table[band]]
            assert frequencies == sorted(frequencies)
        assert all(table[band + 1][2][1] > table[band][2][1] for band in range(7))


def test_circuit_taken_from_vco_deck():
    circuit = band_tables.vco_circuit(band_tables.VCO_DECK.read_text())
    assert "xring" in circuit and ".control" not in circuit and ".lib" not in circuit


def test_deck_without_ring_raises():
    with pytest.raises(TableError):
        band_tables.vco_circuit("title\nvsup vdd 0 1.2\n.control\n.endc\n.end\n")

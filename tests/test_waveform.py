import pytest

from waveform import TableError, read_table, real_columns


def test_operating_point_is_one_row(tmp_path):
    table = tmp_path / "operating.txt"
    table.write_text(" vdd v(out1) a1\n 1.8 0.9 1.41\n")
    names, data = read_table(table, rows=1)
    assert [column[0] for column in real_columns(names, data, ["a1", "v(out1)"])] == [1.41, 0.9]
    with pytest.raises(TableError):
        read_table(table)

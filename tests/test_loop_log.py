import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

LINE = "{time} {step} 000 00001000 00010000 27 00000001 00000001 0 00000100 00000010 1 {load} {locked} 0\n"


def test_read_log_known_rows(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text(LINE.format(time=8000, step=7, load=0, locked=0) + LINE.format(time=18000, step=8, load=1, locked=1))
    rows = loop.read_log(path)
    assert rows[0][0] == pytest.approx(8e-9) and rows[1][0] == pytest.approx(18e-9)
    assert [row[1] for row in rows] == [7, 8]
    assert [row[4] for row in rows] == [False, True]
    assert loop.first_time(rows, lambda row: row[1] >= 8) == pytest.approx(18e-9)
    assert loop.first_time(rows, lambda row: row[1] >= 9) is None


def test_read_log_rejects_a_short_row(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text(LINE.format(time=8000, step=7, load=0, locked=0)[:20] + "\n")
    with pytest.raises(ValueError):
        loop.read_log(path)


def test_read_log_rejects_an_empty_file(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text("")
    with pytest.raises(ValueError):
        loop.read_log(path)

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402

LINE = "{time} {step} 0 35 27 3 9 18 1 {load} {locked} 0\n"


def test_read_log_known_rows(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text(LINE.format(time=8000, step=7, load=0, locked=0) + LINE.format(time=18000, step=8, load=1, locked=1))
    rows = loop.read_log(path)
    assert rows[0][0] == pytest.approx(8e-9) and rows[1][0] == pytest.approx(18e-9)
    assert [row[1] for row in rows] == [7, 8]
    assert rows[0][2] == (3, 9) and rows[0][3] == (18, 1)
    assert [row[4] for row in rows] == [False, True]
    assert loop.first_time(rows, lambda row: row[1] >= 8) == pytest.approx(18e-9)
    assert loop.first_time(rows, lambda row: row[1] >= 9) is None


def test_read_log_rejects_a_short_row(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text(LINE.format(time=8000, step=7, load=0, locked=0)[:20] + "\n")
    with pytest.raises(ValueError):
        loop.read_log(path)


def test_read_log_rejects_a_garbled_code(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text(LINE.format(time=8000, step=7, load=0, locked=0).replace(" 18 ", " 1x "))
    with pytest.raises(ValueError):
        loop.read_log(path)


def test_read_log_rejects_an_empty_file(tmp_path):
    path = tmp_path / "logic.log"
    path.write_text("")
    with pytest.raises(ValueError):
        loop.read_log(path)


# CHANNEL WALK

def test_code_bits_known_code():
    bits = loop.code_bits(29, 27)
    assert bits[:6] == [1, 0, 1, 1, 1, 0]      # tap 29, least significant bit first
    assert bits[6:] == [1, 1, 0, 1, 1]
    assert loop.code_bits(8, 16) == [0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 1]


def test_write_walk_rows(tmp_path):
    path = tmp_path / "walk.txt"
    loop.write_walk(path, [0.0, 30e-9], [(0, 0), (14, 3)], [(29, 27), (43, 30)], 1.8, 2.5e-9, 60e-9)
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines()]
    assert [row[0] for row in rows] == pytest.approx([0.0, 7.5e-9, 7.55e-9, 30e-9, 30.05e-9, 31.25e-9, 31.3e-9,
                                                      36.25e-9, 36.3e-9, 60e-9])
    assert all(len(row) == 1 + 23 for row in rows)
    assert [row[-1] for row in rows] == pytest.approx([1.8, 1.8, 0, 0, 0, 0, 1.8, 1.8, 0, 0])
    assert rows[-1][1:] == rows[-2][1:]      # the last codes hold to the end of the run
    assert rows[3][1:-1] == rows[0][1:-1]
    assert rows[4][1:7] == pytest.approx([0, 1.8, 1.8, 1.8, 0, 0])      # set tap 14
    assert rows[0][12:18] == pytest.approx([1.8, 0, 1.8, 1.8, 1.8, 0])   # reset tap 29, then 43
    assert rows[4][12:18] == pytest.approx([1.8, 1.8, 0, 1.8, 0, 1.8])


def test_write_walk_single_application_drops_load_once_taken(tmp_path):
    path = tmp_path / "walk.txt"
    loop.write_walk(path, [0.0], [(0, 0)], [(16, 7)], 1.8, 2.5e-9, 20e-9)
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines()]
    assert [row[0] for row in rows] == pytest.approx([0.0, 7.5e-9, 7.55e-9, 20e-9])
    assert [row[-1] for row in rows] == pytest.approx([1.8, 1.8, 0, 0])
    assert all(row[1:-1] == rows[0][1:-1] for row in rows)


def test_write_walk_takes_spacing_of_three_periods(tmp_path):
    period = 1e-6 / 400
    times = [0.0] + [(10 + 3 * index) * period for index in range(1, 4)]
    loop.write_walk(tmp_path / "walk.txt", times, [(0, 0)] * 4, [(16, 7)] * 4, 1.8, period, 40 * period)


def test_write_walk_rejects_bad_schedule(tmp_path):
    with pytest.raises(ValueError):
        loop.write_walk(tmp_path / "walk.txt", [0.0, 7e-9], [(0, 0), (1, 0)], [(0, 0), (1, 0)], 1.8, 2.5e-9, 60e-9)
    with pytest.raises(ValueError):
        loop.write_walk(tmp_path / "walk.txt", [0.0], [(0, 0)], [], 1.8, 2.5e-9, 60e-9)
    with pytest.raises(ValueError):      # changes before the first codes are taken
        loop.write_walk(tmp_path / "walk.txt", [0.0, 9e-9], [(0, 0), (1, 0)], [(0, 0), (1, 0)], 1.8, 2.5e-9, 60e-9)
    with pytest.raises(ValueError):      # ends before its last change
        loop.write_walk(tmp_path / "walk.txt", [0.0, 30e-9], [(0, 0), (1, 0)], [(0, 0), (1, 0)], 1.8, 2.5e-9, 35e-9)

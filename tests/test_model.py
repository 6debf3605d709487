import json

import numpy as np
import pytest

from model.edge import FINE_CELLS, FINE_CODES, EdgeLoop, FineLine, LineParameters, early, wrap

PERIOD = 2500.0


def irregular():
    """Ideal line with a fine line whose steps are all different."""
    parameters = LineParameters.ideal()
    codes = np.arange(FINE_CODES)
    parameters.fine_ps = 10.0 * codes + 0.3 * codes ** 2
    return parameters


def decisions(loop, codes, edges, start=0, period=PERIOD, **driven):
    made = []
    for k in range(start, start + edges):
        made += loop.reference_edge(k * period, *codes, **driven)
    return dict(made)


def steady(parameters, codes, period=PERIOD, edges=40):
    """Decisions of the last ten replica edges at fixed codes."""
    made = decisions(EdgeLoop(parameters, period), codes, edges, period=period)
    return [made[time] for time in sorted(made)[-10:]]


# STEADY-STATE ERROR

def test_error_is_zero_at_one_period_and_moves_by_the_first_fine_step():
    parameters = irregular()
    period = parameters.taps_ps[0, 30] + parameters.fine_ps[0]
    loop = EdgeLoop(parameters, period)
    assert loop.error_ps(0, 30, 0) == 0
    assert loop.error_ps(0, 30, 1) == pytest.approx(10.3, abs=1e-9)
    assert loop.error_ps(0, 30, 2) == pytest.approx(21.2, abs=1e-9)


def test_error_follows_band_and_cal():
    parameters = LineParameters.ideal(coarse_ps=50.0, band_ratio=1.5)
    loop = EdgeLoop(parameters, 4000.0)
    assert loop.error_ps(1, 40, 0) == pytest.approx(40 * 75.0 - 4000.0)
    assert loop.error_ps(1, 40, 0, cal=1) == pytest.approx(40 * 75.0 - FINE_CELLS * 10.0 - 4000.0)


def test_wrap_keeps_half_a_period_either_side():
    assert wrap(1249.0, PERIOD) == 1249.0
    assert wrap(1251.0, PERIOD) == -1249.0
    assert wrap(-1251.0, PERIOD) == 1249.0


# DETECTOR

def test_detector_reads_early_only_inside_the_high_time():
    assert early(100.0, 1500.0)
    assert early(1400.0, 1500.0)
    assert not early(1600.0, 1500.0)
    assert not early(-10.0, 1500.0)
    assert not early(5.0, 1500.0, detector_offset_ps=10.0)
    assert early(15.0, 1500.0, detector_offset_ps=10.0)


@pytest.mark.parametrize("lead, expected", [(5.0, 1), (1400.0, 1), (1600.0, 0), (-5.0, 0)])
def test_loop_detector_against_the_lead(lead, expected):
    parameters = LineParameters.ideal(coarse_ps=50.0, fine_ps=2.5, high_fraction=0.6)
    # the tap and the fine code give the delay exactly, 2.5 ps a code
    delay = PERIOD - lead
    coarse = int(delay // 50.0)
    fine = (delay - coarse * 50.0) / 2.5
    assert fine == int(fine) and 0 <= fine <= FINE_CELLS
    assert steady(parameters, (0, coarse, int(fine), 0)) == [expected] * 10


def test_detector_offset_moves_the_flip_point_the_right_way():
    parameters = LineParameters.ideal(fine_ps=4.0, detector_offset_ps=10.0)
    # codes (34, 1): delay 2452, lead 48; (34, 10): lead 12; (34, 11): lead 8
    assert steady(parameters, (0, 34, 1, 0)) == [1] * 10
    assert steady(parameters, (0, 34, 10, 0)) == [1] * 10
    assert steady(parameters, (0, 34, 11, 0)) == [0] * 10


def test_heavy_fine_cells_widen_the_master_pulse():
    parameters = LineParameters.ideal(fine_ps=2.0, high_fraction=0.6)
    loop = EdgeLoop(parameters, PERIOD)
    decisions(loop, (0, 34, 10, 0), 20)
    assert loop.master_edges[-1][1] == pytest.approx(1500.0)
    # (13, 10) leads by 1544 ps: past H = 1500 ps, inside H = 1550 ps with 5 ps a heavy cell
    assert steady(parameters, (0, 13, 10, 0)) == [0] * 10
    parameters.high_fine_ps = 5.0
    loop = EdgeLoop(parameters, PERIOD)
    decisions(loop, (0, 34, 10, 0), 20)
    assert loop.master_edges[-1][1] == pytest.approx(1550.0)
    assert steady(parameters, (0, 13, 10, 0)) == [1] * 10
    assert parameters.high_ps(0, 34, PERIOD, 0.5, fine=10) == pytest.approx(1550.0)


def test_decisions_fall_at_the_replica_edges():
    parameters = LineParameters.ideal()
    parameters.decision_delay_ps = 50.0
    made = decisions(EdgeLoop(parameters, PERIOD), (0, 33, 12, 0), 12)
    assert sorted(made) == [k * PERIOD + 3600.0 + 50.0 for k in range(len(made))]


def test_aperture_draws_from_the_seeded_generator():
    parameters = LineParameters.ideal(aperture_ps=10.0)
    # (33, 12) leads by 4 ps, inside the aperture; (33, 10) leads by 24 ps, outside
    inside = [steady(parameters, (0, 33, 12, 0), edges=200) for _ in range(2)]
    assert inside[0] == inside[1]
    assert 0 < sum(inside[0]) < 10
    assert steady(parameters, (0, 33, 10, 0)) == [1] * 10


# LOCK POINTS

def test_lock_at_twice_the_period_is_stable_for_the_detector_alone():
    parameters = LineParameters.ideal()
    period = 2000.0
    # (55, 4) is exactly 2T
    assert EdgeLoop(parameters, period).error_ps(0, 55, 4) == 0
    assert steady(parameters, (0, 55, 2, 0), period) == [1] * 10
    assert steady(parameters, (0, 55, 6, 0), period) == [0] * 10


def test_lock_at_one_period_is_stable():
    parameters = LineParameters.ideal()
    assert steady(parameters, (0, 33, 12, 0)) == [1] * 10
    assert steady(parameters, (0, 33, 13, 0)) == [0] * 10


def test_period_step_shifts_the_error_by_the_step():
    parameters = LineParameters.ideal()
    loop = EdgeLoop(parameters, 2496.0)
    assert loop.error_ps(0, 33, 12) == 0
    loop.set_period(2596.0)
    assert loop.error_ps(0, 33, 12) == pytest.approx(-100.0)

    loop = EdgeLoop(parameters, 2490.0)
    before = decisions(loop, (0, 33, 12, 0), 30, period=2490.0)
    loop.set_period(2590.0)
    after = decisions(loop, (0, 33, 12, 0), 30, start=30, period=2590.0)
    assert [before[time] for time in sorted(before)[-5:]] == [0] * 5
    assert [after[time] for time in sorted(after)[-5:]] == [1] * 5


# HOLDING REGISTER AND FINE LINE

def test_code_change_waits_for_the_next_master_edge():
    parameters = LineParameters.ideal()
    loop = EdgeLoop(parameters, PERIOD)
    made = decisions(loop, (0, 33, 12, 0), 10)
    made |= decisions(loop, (0, 34, 12, 0), 10, start=10)
    # Driven at 25000 ps; the master edge at 26096 ps takes it, so reference edge 9
    # still leaves on tap 33 (early at 28600 ps) and edge 10 on tap 34 (late at 31100 ps).
    assert made[28600.0] == 1
    assert made[31100.0] == 0


def test_large_tap_increase_passes_an_edge_twice():
    loop = EdgeLoop(LineParameters.ideal(), PERIOD)
    decisions(loop, (0, 33, 12, 0), 10)
    decisions(loop, (0, 63, 12, 0), 6, start=10)
    # Taken at 26096 ps. Edge 9 left on tap 33 (28596 ps out) and leaves again on tap 63 (30756 ps).
    times = [round(time) for time, _ in loop.master_edges]
    assert {28596, 30756, 33256} <= set(times)


def test_tap_decrease_onto_a_high_tap_passes_an_edge_at_once():
    loop = EdgeLoop(LineParameters.ideal(high_fraction=0.3), PERIOD)
    decisions(loop, (0, 33, 12, 0), 10)
    decisions(loop, (0, 5, 12, 0), 6, start=10)
    # At 26096 ps tap 33 is low and tap 5 high, so an edge enters the fine line at once.
    times = [round(time) for time, _ in loop.master_edges]
    assert {28596, 29416, 31580} <= set(times)
    assert 31096 not in times


def test_load_low_holds_the_old_code():
    parameters = LineParameters.ideal()
    loop = EdgeLoop(parameters, PERIOD)
    decisions(loop, (0, 33, 12, 0), 10)
    held = decisions(loop, (0, 34, 12, 0), 10, start=10, load=False)
    assert (loop.held_coarse, loop.held_fine) == (33, 12)
    assert [held[time] for time in sorted(held)[-5:]] == [1] * 5
    loaded = decisions(loop, (0, 34, 12, 0), 10, start=20)
    assert (loop.held_coarse, loop.held_fine) == (34, 12)
    assert [loaded[time] for time in sorted(loaded)[-5:]] == [0] * 5


def test_reset_holds_tap_zero():
    parameters = LineParameters.ideal()
    loop = EdgeLoop(parameters, PERIOD)
    decisions(loop, (0, 33, 10, 0), 10, reset=True)
    assert (loop.held_coarse, loop.held_fine) == (0, 0)
    decisions(loop, (0, 33, 10, 0), 10, start=10)
    assert (loop.held_coarse, loop.held_fine) == (33, 10)


def test_stopped_line_group_passes_no_edge():
    parameters = LineParameters.ideal()
    assert steady(parameters, (0, 33, 10, 0)) == [1] * 10
    # Tap 0 runs until the first master edge takes tap 33, whose group is stopped.
    made = decisions(EdgeLoop(parameters, PERIOD), (0, 33, 10, 0), 40, enables=0b0000_0111)
    assert [made[time] for time in sorted(made)[-30:]] == [0] * 30


def test_fine_code_change_reaches_only_the_cells_ahead():
    # halfway along the line when every cell turns heavy
    line = FineLine(3200.0, np.full(FINE_CELLS, 10.0), 0)
    line.enter(0.0, "edge")
    line.set_code(1600.0, FINE_CELLS)
    assert line.next_exit()[0] == pytest.approx(1600.0 + FINE_CELLS / 2 * (3200.0 / FINE_CELLS + 10.0))

    line = FineLine(3200.0, np.full(FINE_CELLS, 10.0), 0)
    line.enter(0.0, "edge")
    line.set_code(1600.0, FINE_CELLS // 2 - 2)
    assert line.next_exit()[0] == pytest.approx(3200.0)


def test_edge_before_an_earlier_one_is_refused():
    loop = EdgeLoop(LineParameters.ideal(), PERIOD)
    loop.reference_edge(0.0, 0, 33, 12, 0)
    with pytest.raises(ValueError):
        loop.reference_edge(1000.0, 0, 33, 12, 0)


# PARAMETER FILES

def test_parameters_survive_a_file_round_trip(tmp_path):
    parameters = irregular()
    parameters.source = "model bench, tt_027C_1v80"
    parameters.to_json(tmp_path / "line.json")
    again = LineParameters.from_json(tmp_path / "line.json")
    np.testing.assert_array_equal(again.fine_ps, parameters.fine_ps)
    np.testing.assert_array_equal(again.taps_ps, parameters.taps_ps)
    assert again.source == parameters.source


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        LineParameters.from_json(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("cal_ps"),
    lambda data: data.update(spare=1.0),
    lambda data: data.update(fine_ps=data["fine_ps"][:-1]),
    lambda data: data.update(offset_ps="twelve"),
    lambda data: data.update(offset_ps=None),
    lambda data: data["taps_ps"][1].__setitem__(0, 3.0),
    lambda data: data.update(aperture_ps=-1.0),
    lambda data: data.pop("high_fine_ps"),
    lambda data: data.update(high_fine_ps=float("nan")),
])
def test_garbled_parameter_file_fails(tmp_path, change):
    LineParameters.ideal().to_json(tmp_path / "line.json")
    data = json.loads((tmp_path / "line.json").read_text())
    change(data)
    (tmp_path / "line.json").write_text(json.dumps(data))
    with pytest.raises(ValueError):
        LineParameters.from_json(tmp_path / "line.json")


def test_unreadable_parameter_file_fails(tmp_path):
    (tmp_path / "line.json").write_text('{"taps_ps": [[0, 72')
    with pytest.raises(ValueError):
        LineParameters.from_json(tmp_path / "line.json")
    (tmp_path / "line.json").write_text("NaN")
    with pytest.raises(ValueError):
        LineParameters.from_json(tmp_path / "line.json")

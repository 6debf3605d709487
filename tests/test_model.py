import json

import numpy as np
import pytest

from model.edge import EdgeLoop, FineLine, LineParameters, early, wrap

PERIOD = 2500.0


def irregular():
    """Ideal line with a fine line whose steps are all different."""
    parameters = LineParameters.ideal()
    codes = np.arange(32)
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
    assert loop.error_ps(1, 40, 0, cal=1) == pytest.approx(40 * 75.0 - 320.0 - 4000.0)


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


@pytest.mark.parametrize("lead, expected", [(4.0, 1), (1400.0, 1), (1600.0, 0), (-6.0, 0)])
def test_loop_detector_against_the_lead(lead, expected):
    parameters = LineParameters.ideal(coarse_ps=50.0, fine_ps=1.0, high_fraction=0.6)
    # tap 26 and the fine code give the delay exactly, 1 ps a code
    delay = PERIOD - lead
    coarse = int((delay - 0) // 50.0)
    fine = delay - coarse * 50.0
    if not 0 <= fine <= 31 or fine != int(fine):
        coarse -= 1
        fine = delay - coarse * 50.0
    assert steady(parameters, (0, coarse, int(fine), 0)) == [expected] * 10


def test_detector_offset_moves_the_flip_point_the_right_way():
    parameters = LineParameters.ideal(fine_ps=2.0, detector_offset_ps=10.0)
    # codes (34, 2): delay 2452, lead 48; (34, 20): lead 12; (34, 22): lead 8
    assert steady(parameters, (0, 34, 2, 0)) == [1] * 10
    assert steady(parameters, (0, 34, 20, 0)) == [1] * 10
    assert steady(parameters, (0, 34, 22, 0)) == [0] * 10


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
    line = FineLine(3200.0, np.full(32, 10.0), 0)
    line.enter(0.0, "edge")
    line.set_code(1600.0, 32)
    assert line.next_exit()[0] == pytest.approx(1600.0 + 16 * 110.0)

    line = FineLine(3200.0, np.full(32, 10.0), 0)
    line.enter(0.0, "edge")
    line.set_code(1600.0, 8)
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
    lambda data: data.update(fine_ps=data["fine_ps"][:31]),
    lambda data: data.update(offset_ps="twelve"),
    lambda data: data.update(offset_ps=None),
    lambda data: data["taps_ps"][1].__setitem__(0, 3.0),
    lambda data: data.update(aperture_ps=-1.0),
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


# FIT OF THE DECKS

VDD = 1.8
EDGE_PS = 20.0
CELL_PS = [72.0, 115.0, 184.0, 295.0]
HIGH_CELL_PS = [0.5, 0.8, -1.2, 1.9]


def pulses(rises_ps, high_ps):
    return [(rise, rise + high_ps) for rise in rises_ps]


def wrdata(path, vectors, stop_ps):
    """A wrdata file of trapezoid pulses, or of (points, levels) pairs, sampled at every corner and every 50 ps."""
    shapes = {}
    for name, edges in vectors.items():
        if isinstance(edges, tuple):
            shapes[name] = edges
            continue
        points, levels = [0.0], [0.0]
        for rise, fall in edges:
            points += [rise - EDGE_PS / 2, rise + EDGE_PS / 2, fall - EDGE_PS / 2, fall + EDGE_PS / 2]
            levels += [0.0, VDD, VDD, 0.0]
        shapes[name] = (points, levels)
    corners = np.concatenate([points for points, _ in shapes.values()] + [np.arange(0.0, stop_ps, 50.0), [stop_ps]])
    time = np.unique(corners[(corners >= 0) & (corners <= stop_ps)])
    columns = [time * 1e-12] + [np.interp(time, points, levels) for points, levels in shapes.values()]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T)
    path.write_text("time " + " ".join(vectors) + "\n" + rows + "\n")


def line_files(folder, taps_shuffle=False):
    """Line deck output of a known line: offset -37 ps and 4 ps more a band, replica 3500 ps, step 10.3 ps,
    high base 300 ps."""
    for band in range(4):
        period = 2500.0 * 1.6 ** band
        taps = CELL_PS[band] * np.arange(64) * (1 + 0.002 * np.arange(64))
        if taps_shuffle:
            taps[30], taps[31] = taps[31], taps[30]
        for duty in (40, 60):
            starts = 300.0 + period * np.arange(4)
            high = duty / 100 * period
            vectors = {"ck_in": pulses(starts, high)}
            for tap in range(1, 64):
                vectors[f"t{tap}"] = pulses(starts + taps[tap], high + tap * HIGH_CELL_PS[band])
            replica = starts + 3500.0
            vectors["master_n20"] = pulses(replica - 37.0 + 4.0 * band + taps[20],
                                           high + 300.0 + 20 * HIGH_CELL_PS[band])
            vectors["master_n60"] = pulses(replica - 25.0 + 4.0 * band + taps[60], high + 300.0)
            vectors["replica"] = pulses(replica, high)
            vectors["replica_cal"] = pulses(replica + 32 * 10.3, high)
            vectors["fine16"] = pulses(replica + 16 * 10.3, high)
            wrdata(folder / fit.line_file(band, duty), vectors, starts[2] + 3500.0 + taps[63] + 1.2 * period)


def detector_files(folder, unresolved=(2.0, 4.0)):
    """Sweeps that read early below the unresolved skews and late above, through 3100 ps of fine line."""
    for name, direction in (("detector_up.txt", 1), ("detector_down.txt", -1)):
        skews = -direction * 20.0 + direction * 0.5 * np.arange(81)
        clk = 1050.0 + 3100.0 + 2500.0 * np.arange(81)
        level, points, levels = 0.0, [0.0], [0.0]
        for edge, skew in zip(clk, skews):
            target = VDD if skew < unresolved[0] else 0.0 if skew > unresolved[1] else VDD / 2
            if target != level:
                points += [edge + 60.0, edge + 80.0]
                levels += [level, target]
                level = target
        vectors = {"clk": pulses(clk, 1250.0), "d": pulses(clk + skews, 1250.0), "early": (points, levels)}
        wrdata(folder / name, vectors, clk[-1] + 2000.0)


fit = pytest.importorskip("model.fit")


def test_fit_recovers_a_known_line(tmp_path):
    line_files(tmp_path)
    detector_files(tmp_path)
    parameters, checks = fit.fit_folder(tmp_path, VDD, "synthetic")
    # Taps 1 to 63 of each band carry that band's 4 ps a band of extra master path delay.
    for band in range(4):
        taps = CELL_PS[band] * np.arange(64) * (1 + 0.002 * np.arange(64))
        np.testing.assert_allclose(parameters.taps_ps[band], taps + 4.0 * band * (np.arange(64) > 0), atol=0.05)
        assert parameters.delay_ps(band, 20, 0) == pytest.approx(-37.0 + 4.0 * band + taps[20], abs=0.05)
    assert parameters.offset_ps == pytest.approx(-37.0, abs=0.05)
    assert parameters.replica_ps == pytest.approx(3500.0, abs=0.05)
    assert parameters.fine_ps[1] == pytest.approx(10.3, abs=0.01)
    assert parameters.fine_ps[31] == pytest.approx(31 * 10.3, abs=0.3)
    assert parameters.cal_ps == pytest.approx(329.6, abs=0.05)
    np.testing.assert_allclose(checks["channel_offset_by_band_ps"], [-25.0, -21.0, -17.0, -13.0], atol=0.05)
    np.testing.assert_allclose(parameters.high_cell_ps, HIGH_CELL_PS, atol=0.01)
    assert parameters.high_base_ps == pytest.approx(300.0, abs=0.5)
    # d may follow clk by up to 3 ps and still read early, so the master may lag by 3 ps
    assert parameters.detector_offset_ps == pytest.approx(-3.0, abs=0.01)
    assert parameters.aperture_ps == pytest.approx(3.0, abs=0.01)
    assert parameters.fine_base_ps == pytest.approx(3100.0, abs=0.05)
    assert parameters.decision_delay_ps == pytest.approx(70.0, abs=1.0)


def test_fit_takes_a_late_flip_with_the_other_sign(tmp_path):
    line_files(tmp_path)
    detector_files(tmp_path, unresolved=(-6.0, -6.0))
    parameters, _ = fit.fit_folder(tmp_path, VDD, "synthetic")
    assert parameters.detector_offset_ps == pytest.approx(6.0, abs=0.01)
    assert parameters.aperture_ps == pytest.approx(1.0, abs=0.01)


def test_fit_fails_on_a_missing_deck_file(tmp_path):
    line_files(tmp_path)
    with pytest.raises(ValueError, match="detector_up"):
        fit.fit_folder(tmp_path, VDD, "synthetic")
    detector_files(tmp_path)
    (tmp_path / fit.line_file(2, 60)).unlink()
    with pytest.raises(ValueError, match="line_b2_d60"):
        fit.fit_folder(tmp_path, VDD, "synthetic")


def test_fit_fails_on_taps_out_of_order(tmp_path):
    line_files(tmp_path, taps_shuffle=True)
    detector_files(tmp_path)
    with pytest.raises(ValueError, match="tap delays"):
        fit.fit_folder(tmp_path, VDD, "synthetic")


def test_fit_fails_when_the_detector_never_flips(tmp_path):
    line_files(tmp_path)
    detector_files(tmp_path, unresolved=(40.0, 40.0))
    with pytest.raises(ValueError, match="does not flip"):
        fit.fit_folder(tmp_path, VDD, "synthetic")

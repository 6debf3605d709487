import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import settle  # noqa: E402

PERIOD = 2500e-12
AFTER = 2375e-12


def reference(edges_before=10, edges_after=10):
    before = 200e-12 + PERIOD * numpy.arange(edges_before)
    after = before[-1] + AFTER * numpy.arange(1, edges_after + 1)
    return numpy.concatenate((before, after))


# STEP TIMING

def test_step_timing_places_the_switch_between_edges():
    timing = settle.step_timing(100, PERIOD, 0.05, 200e-12)
    last = 200e-12 + 100 * PERIOD
    assert timing["period_after"] == pytest.approx(AFTER)
    assert timing["after_edge"] == pytest.approx(last + AFTER)
    # both references low: the old pulse has fallen and the new one not yet risen
    assert last + PERIOD / 2 + 100e-12 < timing["switch_time"] < timing["after_edge"]


def test_step_timing_ends_reset_between_edges_3_and_4():
    timing = settle.step_timing(100, PERIOD, 0.05, 200e-12)
    assert 200e-12 + 3 * PERIOD < timing["reset_end"] < 200e-12 + 4 * PERIOD - 100e-12


def test_first_short_period_known_edge():
    edges = reference()
    assert settle.first_short_period(edges, PERIOD, AFTER) == pytest.approx(edges[10])


def test_first_short_period_without_a_step_fails():
    edges = 200e-12 + PERIOD * numpy.arange(20)
    with pytest.raises(ValueError):
        settle.first_short_period(edges, PERIOD, AFTER)


def test_first_short_period_that_steps_back_fails():
    edges = reference()
    edges = numpy.concatenate((edges, edges[-1] + PERIOD * numpy.arange(1, 4)))
    with pytest.raises(ValueError):
        settle.first_short_period(edges, PERIOD, AFTER)


# EDGE ERRORS

def test_edge_errors_sign():
    replica = 1e-9 + PERIOD * numpy.arange(8)
    late = settle.edge_errors(replica + 30e-12, replica, PERIOD)
    early = settle.edge_errors(replica - 20e-12, replica, PERIOD)
    assert late == pytest.approx(numpy.full(8, 30e-12))
    assert early == pytest.approx(numpy.full(8, -20e-12))


# RESETTLE

def ramp(step_time=100e-9, slope=-1e-12, start=125e-12, edges=200):
    """Five edges before the step, then errors that fall by slope an edge from start and dither by 4 ps about zero."""
    index = numpy.arange(edges)
    times = step_time + AFTER * (index - 5)
    errors = numpy.where(index < 5, 3e-12, start + slope * (index - 5))
    errors = numpy.maximum(errors, numpy.where(numpy.arange(edges) % 2, 4e-12, -4e-12))
    return times, errors


def test_resettle_time_known_answer():
    times, errors = ramp()
    # 125 ps falling 1 ps an edge is at 10 ps on the 115th edge after the step, where the median of
    # the eight edges about it is 10.5 ps
    result = settle.resettle_time(100e-9, times, errors, 11e-12, hold=16)
    assert result == pytest.approx(115 * AFTER)


def test_resettle_time_scales_with_tolerance():
    times, errors = ramp()
    wide = settle.resettle_time(100e-9, times, errors, 21e-12, hold=16)
    narrow = settle.resettle_time(100e-9, times, errors, 11e-12, hold=16)
    assert narrow - wide == pytest.approx(10 * AFTER)


def test_resettle_time_passes_over_one_edge():
    times, errors = ramp()
    errors = errors.copy()
    errors[150] = -100e-12
    errors[60] = 2e-12
    assert settle.resettle_time(100e-9, times, errors, 11e-12, hold=16) == pytest.approx(115 * AFTER)


def test_resettle_time_keeps_a_later_dither_within_two_bands():
    times, errors = ramp()
    errors = errors.copy()
    errors[150:160] = -16e-12
    assert settle.resettle_time(100e-9, times, errors, 11e-12, hold=16) == pytest.approx(115 * AFTER)


def test_resettle_time_fails_on_a_later_excursion():
    times, errors = ramp()
    errors = errors.copy()
    errors[150:160] = -25e-12
    with pytest.raises(ValueError, match="twice the band"):
        settle.resettle_time(100e-9, times, errors, 11e-12, hold=16)


def test_running_median_known_answer():
    values = numpy.array([1.0, 9.0, 2.0, 8.0, 3.0, 7.0, 100.0, 6.0])
    assert settle.running_median(values, 3) == pytest.approx([5.0, 2.0, 8.0, 3.0, 7.0, 7.0, 7.0, 53.0])
    assert settle.running_median(values[::-1], 3) == pytest.approx([53.0, 7.0, 7.0, 7.0, 3.0, 8.0, 2.0, 5.0])
    # width 4: two values before and one after, or fewer at the ends; the mean of the middle two
    assert settle.running_median(values, 4) == pytest.approx([5.0, 2.0, 5.0, 5.5, 5.0, 7.5, 6.5, 7.0])


def test_resettle_time_passes_over_a_ripple_of_the_logic_clock():
    # two edges 1 ps inside the band and two 3 ps outside it each logic cycle are still outside; the
    # error comes back to zero on the 135th edge after the step
    times, errors = ramp()
    errors = errors.copy()
    errors[100:] = numpy.where(numpy.arange(100) % 4 < 2, 9e-12, 13e-12)
    errors[140:] = 0.0
    assert settle.resettle_time(100e-9, times, errors, 10e-12, hold=16) == pytest.approx(135 * AFTER, abs=2 * AFTER)


def test_resettle_time_needs_a_logic_cycle_in_the_band():
    # four edges inside the band among 13 ps ones, spread so that the median of eight is inside the band
    # on one edge alone (the 103rd after the step), do not count
    times, errors = ramp()
    errors = errors.copy()
    errors[100:140] = 13e-12
    errors[[104, 105, 106, 111]] = 0.0
    errors[140:] = 0.0
    assert settle.resettle_time(100e-9, times, errors, 10e-12, hold=16) == pytest.approx(135 * AFTER, abs=2 * AFTER)


def test_resettle_time_counts_negative_errors():
    times, errors = ramp()
    mirrored = settle.resettle_time(100e-9, times, -errors, 11e-12, hold=16)
    assert mirrored == pytest.approx(115 * AFTER)


def test_resettle_time_without_hold_fails():
    times, errors = ramp(edges=125)
    with pytest.raises(ValueError):
        settle.resettle_time(100e-9, times, errors, 11e-12, hold=16)


def test_resettle_time_never_settled_fails():
    times, errors = ramp(edges=100)
    with pytest.raises(ValueError):
        settle.resettle_time(100e-9, times, errors, 10e-12, hold=1)


def test_resettle_time_without_a_step_fails():
    times = 100e-9 + AFTER * numpy.arange(50)
    with pytest.raises(ValueError):
        settle.resettle_time(100e-9, times, numpy.full(50, 2e-12), 10e-12, hold=16)


def test_resettle_time_rejects_garbled_input():
    times, errors = ramp()
    with pytest.raises(ValueError):
        settle.resettle_time(100e-9, times, errors[:-1], 10e-12, hold=16)
    errors = errors.copy()
    errors[3] = numpy.nan
    with pytest.raises(ValueError):
        settle.resettle_time(100e-9, times, errors, 11e-12, hold=16)


# LOGIC CLOCK PHASE

def test_clock_phase_known_edges():
    edges = 200e-12 + PERIOD * numpy.arange(40)
    clock = edges[3::4] + 300e-12
    assert settle.clock_phase(edges, clock, 1e-9) == [3]
    assert settle.clock_phase(edges, edges[1::4] + 300e-12, 1e-9) == [1]
    assert settle.clock_phase(edges, numpy.sort(numpy.concatenate((clock, edges[[5]] + 1e-12))), 1e-9) == [1, 3]


def test_clock_phase_without_clock_fails():
    edges = 200e-12 + PERIOD * numpy.arange(40)
    with pytest.raises(ValueError):
        settle.clock_phase(edges, [0.5e-9], 1e-9)


# TRACKING BEFORE THE STEP

def test_high_before_the_step():
    time = numpy.linspace(0, 100e-9, 101)
    assert settle.high_before(60e-9, time, numpy.where(time > 40e-9, 1.8, 0.0), 0.9)
    assert not settle.high_before(60e-9, time, numpy.where(time > 70e-9, 1.8, 0.0), 0.9)
    assert not settle.high_before(60e-9, time, numpy.where((time > 40e-9) & (time < 50e-9), 1.8, 0.0), 0.9)


# ERROR PERCENTAGE

def test_error_pct_both_orders():
    assert settle.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert settle.error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert settle.error_pct(100.0, 90.0) == pytest.approx(100 * 10 / 90)


def test_error_pct_rejects_zero_transistor_time():
    with pytest.raises(ValueError):
        settle.error_pct(100.0, 0.0)


# MODEL RUN

def model_resettle_ns(folder, fine_ps):
    """Resettle of the logic around an ideal line, from the bench's own preset and step placement."""
    from model.edge import LineParameters

    parameters = LineParameters.ideal(coarse_ps=73.5, fine_ps=fine_ps, high_fraction=0.63)
    folder.mkdir()
    parameters_file = folder / "line.json"
    parameters.to_json(parameters_file)
    settings = settle.preset(parameters, 2500.0)
    lock = settle.model_run(folder, parameters_file, settings, None, "track")
    tracking = [clock[0] for clock in lock["clocks"] if clock[3]]
    assert tracking, "no tracking from the preset"
    edges = int(numpy.ceil((tracking[0] * 1e-12 - settle.FIRST_EDGE) / settle.PERIOD)) + settle.TRACK_MARGIN
    result = settle.model_run(folder, parameters_file, settings, edges, "step")
    _, resettle = settle.model_resettle(result, settle.step_timing(edges), fine_ps * 1e-12)
    return resettle * 1e9


def test_model_resettle_follows_the_fine_step(tmp_path):
    # The preset lies two codes early (18 ps at 10 ps, 48.5 ps at 20 ps), and acquisition's large step of
    # four leaves the master two codes late as tracking begins, where one tracking step comes before the
    # period step. After it the master is 147 ps late at 10 ps and 156.5 ps late at 20 ps, and one code a
    # tracking step (38 ns) brings it within one fine step after 13 steps (494 ns) and 6 steps (228 ns).
    fine10 = model_resettle_ns(tmp_path / "fine10", 10.0)
    fine20 = model_resettle_ns(tmp_path / "fine20", 20.0)
    print(f"resettle {fine10:.0f} ns at 10 ps, {fine20:.0f} ns at 20 ps")
    assert 13 * 38 - 20 < fine10 < 13 * 38 + 20
    assert 6 * 38 - 20 < fine20 < 6 * 38 + 20

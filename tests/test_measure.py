import itertools
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measurement.measure import (average_power, chain_delays, crossings, duty, edge_errors, least_pulse, path_delay,
                                 pulse_widths,
                                 period_jitter_pp, periods, phase_shift, shift_error, skew, worst)
from measurement.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
PERIOD = 2.5e-9    # 400 MHz
EDGE = 50e-12


def clock(duty_ratio, cycles=5, delay=0.3e-9, start=0.0, seed=1):
    """Return a trapezoidal clock sampled at its corners and at random points, with its true edge times."""
    rises = delay + PERIOD * np.arange(cycles)
    falls = rises + duty_ratio * PERIOD
    corners, levels = [], []
    for rise, fall in zip(rises, falls):
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]

    end = rises[-1] + 0.95 * PERIOD
    random = np.random.default_rng(seed).uniform(start, end, 300)
    time = np.unique(np.concatenate(([start, end], random, [c for c in corners if start < c < end])))
    values = np.interp(time, corners, levels)
    return time, values, rises[rises > start], falls[falls > start]


# CROSSINGS

def test_crossings_find_rise_and_fall_edges():
    time, values, rises, falls = clock(0.40)
    assert np.ptp(np.diff(time)) > 10 * np.min(np.diff(time))

    found_rises = crossings(time, values, VDD / 2, "rise")
    found_falls = crossings(time, values, VDD / 2, "fall")
    np.testing.assert_allclose(found_rises, rises, rtol=0, atol=1e-18)
    np.testing.assert_allclose(found_falls, falls, rtol=0, atol=1e-18)
    assert np.min(np.abs(found_falls - found_rises)) > 0.9e-9


def test_crossings_count_a_sample_on_the_level_once():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.9, 1.8, 0.9, 0.0]
    assert crossings(time, values, 0.9, "rise").tolist() == [1.0]
    assert crossings(time, values, 0.9, "fall").tolist() == [3.0]


@pytest.mark.parametrize("time, values, level, edge", [
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], 0.9, "up"),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], 0.9, "Rise"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0.9, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.8], 0.9, "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0], 0.9, "rise"),
    ([], [], 0.9, "rise"),
    ([[0.0, 1.0, 2.0]], [[0.0, 1.8, 0.0]], 0.9, "rise"),
    ([0.0, 1.0, 2.0], ["0", "1.8", "0"], 0.9, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], math.nan, "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.8, 0.0], 5.0, "rise"),
])
def test_crossings_reject_bad_input(time, values, level, edge):
    with pytest.raises(ValueError):
        crossings(time, values, level, edge)


# PERIOD AND JITTER

def test_periods_are_successive_differences():
    np.testing.assert_allclose(periods([0.0, 2.5e-9, 5.1e-9]), [2.5e-9, 2.6e-9], rtol=1e-12)


@pytest.mark.parametrize("edges", [[], [1e-9], [0.0, 2e-9, 1e-9], [0.0, 1e-9, 1e-9], [0.0, math.nan, 2e-9]])
def test_periods_reject_bad_edges(edges):
    with pytest.raises(ValueError):
        periods(edges)


@pytest.mark.parametrize("order", list(itertools.permutations([2.50e-9, 2.53e-9, 2.49e-9])))
def test_period_jitter_is_max_less_min_in_any_order(order):
    edges = np.concatenate(([0.0], np.cumsum(order)))
    assert period_jitter_pp(edges) == pytest.approx(0.04e-9, rel=1e-9)


def test_period_jitter_needs_three_edges():
    with pytest.raises(ValueError):
        period_jitter_pp([0.0, 2.5e-9])


# DUTY

@pytest.mark.parametrize("ratio", [0.40, 0.60])
@pytest.mark.parametrize("start", [0.0, 0.5e-9])
def test_duty_of_400_mhz_clock(ratio, start):
    time, values, _, _ = clock(ratio, start=start)
    assert values[0] == (VDD if start else 0.0)
    assert duty(time, values, VDD / 2) == pytest.approx(ratio, abs=1e-9)


def test_duty_needs_two_whole_cycles():
    time, values, _, _ = clock(0.40, cycles=2)
    with pytest.raises(ValueError, match="two whole cycles"):
        duty(time, values, VDD / 2)


# LEAST PULSE

def pulses(edges, end):
    """Return a trapezoidal waveform that starts low and toggles at each edge time."""
    time, level, values = [0.0], 0.0, [0.0]
    for edge in edges:
        time += [edge - EDGE / 2, edge + EDGE / 2]
        values += [level, VDD - level]
        level = VDD - level
    return np.array(time + [end]), np.array(values + [level])


def test_least_pulse_of_a_40_percent_clock():
    time, values, rises, falls = clock(0.40, cycles=6)
    assert least_pulse(time, values, VDD / 2, PERIOD, 0.0, time[-1]) == pytest.approx(0.40, abs=1e-6)


def test_least_pulse_of_a_60_percent_clock_is_its_low_time():
    time, values, rises, falls = clock(0.60, cycles=6)
    assert least_pulse(time, values, VDD / 2, PERIOD, 0.0, time[-1]) == pytest.approx(0.40, abs=1e-6)


@pytest.mark.parametrize("first, second, least", [
    ("high", "low", 0.124), ("low", "high", 0.124)])
def test_least_pulse_finds_a_short_pulse_in_any_order(first, second, least):
    # A 12.4% high pulse and a 30% low pulse in one run, in either order.
    widths = {"high": [0.124, 0.876], "low": [0.70, 0.30]}
    edges, now = [], 1e-9
    for kind in (first, second):
        for width in widths[kind]:
            edges.append(now)
            now += width * PERIOD
    edges += [now, now + PERIOD / 2]
    time, values = pulses(edges, now + PERIOD)
    assert least_pulse(time, values, VDD / 2, PERIOD, 0.0, time[-1]) == pytest.approx(least, abs=1e-6)


def test_pulse_widths_split_high_from_low():
    # A 40% clock: every high time is 0.4 of the period and every low time 0.6, not the other way.
    time, values, rises, falls = clock(0.40, cycles=6)
    high, low = pulse_widths(time, values, VDD / 2, 0.0, time[-1])
    assert high.size >= 4 and low.size >= 4
    assert high == pytest.approx(0.40 * PERIOD, abs=1e-15)
    assert low == pytest.approx(0.60 * PERIOD, abs=1e-15)


def test_pulse_widths_reject_an_empty_window():
    time, values, rises, falls = clock(0.5, cycles=4)
    with pytest.raises(ValueError):
        pulse_widths(time, values, VDD / 2, 3e-9, 3e-9)


def test_least_pulse_keeps_to_its_window():
    edges = [1e-9, 1.2e-9] + [2.5e-9 + k * PERIOD / 2 for k in range(8)]
    time, values = pulses(edges, 13e-9)
    assert least_pulse(time, values, VDD / 2, PERIOD, 0.0, time[-1]) == pytest.approx(0.08, abs=1e-6)
    assert least_pulse(time, values, VDD / 2, PERIOD, 2e-9, time[-1]) == pytest.approx(0.5, abs=1e-6)


def test_least_pulse_ignores_a_glitch_below_the_level():
    time, values, rises, falls = clock(0.5, cycles=4)
    glitch = (time > 2.0e-9) & (time < 2.1e-9)
    values = np.where(glitch, 0.8, values)
    assert least_pulse(time, values, VDD / 2, PERIOD, 0.0, time[-1]) == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("time, values, period, start, stop", [
    ([0.0, 1e-9, 2e-9], [0.0, 0.0, 0.0], PERIOD, 0.0, 2e-9),
    ([0.0, 1e-9, 2e-9, 3e-9], [0.0, 1.8, 1.8, 0.0], PERIOD, 0.0, 3e-9),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0], PERIOD, 0.0, 2e-9),
    ([0.0, 1e-9, 2e-9], [0.0, 1.8], PERIOD, 0.0, 2e-9),
    ([0.0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 1.8, 0.0, 1.8, 0.0], 0.0, 0.0, 4e-9),
    ([0.0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 1.8, 0.0, 1.8, 0.0], PERIOD, 4e-9, 0.0),
    ([0.0, 1e-9, 2e-9, 3e-9, 4e-9], [0.0, 1.8, 0.0, 1.8, 0.0], PERIOD, 3.6e-9, 4e-9),
    ([0.0, 1e-9, 2e-9, 3e-9, 4e-9], ["0", "1.8", "0", "1.8", "0"], PERIOD, 0.0, 4e-9),
])
def test_least_pulse_rejects_missing_or_garbled_input(time, values, period, start, stop):
    with pytest.raises(ValueError):
        least_pulse(time, values, VDD / 2, period, start, stop)


# SKEW AND PHASE

def test_skew_is_positive_when_b_is_later():
    a = 0.3e-9 + PERIOD * np.arange(6)
    np.testing.assert_allclose(skew(a, a + 100e-12, PERIOD), 100e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(skew(a + 100e-12, a, PERIOD), -100e-12, rtol=0, atol=1e-18)
    np.testing.assert_allclose(skew(a, a + 2.4e-9, PERIOD), -100e-12, rtol=0, atol=1e-18)


def test_skew_half_period_wraps_to_plus():
    a = np.array([0.0, 2500.0, 5000.0])
    assert skew(a, a + 1250.0, 2500.0).tolist() == [1250.0] * 3
    assert skew(a, a - 1250.0, 2500.0).tolist() == [1250.0] * 3


def test_phase_shift_of_625_ps():
    ref = 0.3e-9 + PERIOD * np.arange(8)
    assert phase_shift(ref, ref + 625e-12, PERIOD) == pytest.approx(625e-12, abs=1e-18)
    assert phase_shift(ref, ref - 625e-12, PERIOD) == pytest.approx(1875e-12, abs=1e-18)
    assert phase_shift(ref, ref[3:] + 625e-12, PERIOD) == pytest.approx(625e-12, abs=1e-18)


def test_phase_shift_averages_across_the_period_boundary():
    ref = 0.3e-9 + PERIOD * np.arange(8)
    wander = np.tile([-2e-12, 4e-12], 4)
    assert phase_shift(ref, ref + wander, PERIOD) == pytest.approx(1e-12, abs=1e-18)
    assert phase_shift(ref, ref - wander, PERIOD) == pytest.approx(PERIOD - 1e-12, abs=1e-18)


def test_phase_shift_rejects_a_sliding_output():
    ref = PERIOD * np.arange(10)
    with pytest.raises(ValueError, match="fixed phase"):
        phase_shift(ref, 2.7e-9 * np.arange(10), PERIOD)


@pytest.mark.parametrize("shift0, shift1, error", [
    (100e-12, 725e-12, 0.0),
    (100e-12, 700e-12, 25e-12),
    (2400e-12, 525e-12, 0.0),
    (725e-12, 100e-12, 1250e-12),
])
def test_shift_error_from_quarter_period(shift0, shift1, error):
    assert shift_error(shift0, shift1, PERIOD, 0.25) == pytest.approx(error, abs=1e-18)


@pytest.mark.parametrize("shift0, shift1, period, fraction", [
    (0.0, 625e-12, PERIOD, 1.0),
    (0.0, 625e-12, PERIOD, -0.25),
    (math.nan, 625e-12, PERIOD, 0.25),
    (0.0, 625e-12, 0.0, 0.25),
    (0.0, [625e-12], PERIOD, 0.25),
])
def test_shift_error_rejects_bad_input(shift0, shift1, period, fraction):
    with pytest.raises(ValueError):
        shift_error(shift0, shift1, period, fraction)


# POWER

def test_average_power_weights_by_time_step():
    time = np.concatenate((np.linspace(0.0, 1e-9, 101), [2e-9, 5e-9, 10e-9]))
    current = -(1e-3 + 1e5 * time)
    t0, t1 = 0.055e-9, 7.5e-9
    expected = VDD * (1e-3 + 1e5 * (t0 + t1) / 2)
    assert average_power(time, current, VDD, t0, t1) == pytest.approx(expected, rel=1e-12)


def test_average_power_across_a_current_step():
    time = [0.0, 1e-9, 1e-9, 2e-9]
    current = [0.0, 0.0, -2e-3, -2e-3]
    assert average_power(time, current, VDD, 0.0, 2e-9) == pytest.approx(1.8e-3, rel=1e-12)
    assert average_power(time, current, VDD, 1e-9, 2e-9) == pytest.approx(3.6e-3, rel=1e-12)
    assert average_power(time, current, VDD, 0.0, 1e-9) == 0.0


@pytest.mark.parametrize("time, current, vdd, t0, t1", [
    ([0.0, 1e-9, 2e-9], [-1e-3] * 3, VDD, 1e-9, 1e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3] * 3, VDD, 1.5e-9, 0.5e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3] * 3, VDD, -1e-9, 1e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3] * 3, VDD, 0.0, 3e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3] * 3, 0.0, 0.0, 1e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3, math.nan, -1e-3], VDD, 0.0, 1e-9),
    ([0.0, 1e-9, 2e-9], [-1e-3] * 2, VDD, 0.0, 1e-9),
    ([], [], VDD, 0.0, 1e-9),
])
def test_average_power_rejects_bad_input(time, current, vdd, t0, t1):
    with pytest.raises(ValueError):
        average_power(time, current, vdd, t0, t1)


# WORST CASE

@pytest.mark.parametrize("order", list(itertools.permutations([-30.0, 20.0, 25.0])))
def test_worst_picks_largest_magnitude_in_any_order(order):
    assert worst(order) == -30.0
    assert worst(order, key=lambda value: value) == 25.0


def test_worst_tie_does_not_depend_on_order():
    assert worst([-30.0, 30.0]) == worst([30.0, -30.0]) == 30.0


@pytest.mark.parametrize("call", [
    lambda: worst([]),
    lambda: worst([1.0, math.nan]),
    lambda: skew([], [1e-9], PERIOD),
    lambda: skew([1e-9], [], PERIOD),
    lambda: skew([1e-9], [2e-9], math.nan),
    lambda: phase_shift([], [1e-9], PERIOD),
    lambda: duty([], [], VDD / 2),
    lambda: period_jitter_pp([]),
])
def test_empty_or_nan_input_raises(call):
    with pytest.raises(ValueError):
        call()


# WRDATA FILES

def test_read_wrdata_returns_every_vector():
    wave = read_wrdata(CASES / "wrdata_good.txt")
    assert list(wave) == ["time", "v(in)", "v(out)", "i(vdd)"]
    assert wave["time"].tolist() == [0.0, 25e-12, 50e-12, 100e-12, 200e-12]
    assert wave["v(out)"][3] == 1.2
    assert wave["i(vdd)"][2] == -2.4e-3


def test_read_wrdata_selects_vectors():
    wave = read_wrdata(CASES / "wrdata_good.txt", ["v(out)"])
    assert list(wave) == ["time", "v(out)"]


@pytest.mark.parametrize("name, message", [
    ("wrdata_cut_row.txt", "line 6: 3 columns"),
    ("wrdata_text_word.txt", "line 5: 'overflow' is not a number"),
    ("wrdata_time_backwards.txt", "line 5: time"),
    ("wrdata_no_header.txt", "line 1: no header"),
])
def test_read_wrdata_rejects_garbled_file(name, message):
    path = CASES / name
    with pytest.raises(ValueError, match=re.escape(f"{path}: {message}")):
        read_wrdata(path)


def test_read_wrdata_rejects_missing_vector():
    path = CASES / "wrdata_good.txt"
    with pytest.raises(ValueError, match=re.escape(f"{path}: no vector ['v(clk)']")):
        read_wrdata(path, ["v(out)", "v(clk)"])


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "empty file"),
    (" time            v(in)          \n", "data rows"),
    (" time  v(in)\n 0.0  0.0\n 1e-9  nan\n", "line 3: non-finite"),
])
def test_read_wrdata_rejects_missing_or_empty_file(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError, match=re.escape(str(path)) + ".*" + message):
        read_wrdata(path)


# NGSPICE

DECK = """wrdata format from a 400 MHz pulse and a resistive supply load
vdd vdd 0 1.8
rload vdd 0 1k
rpull vdd in 1k
vin in 0 pulse(0 1.8 0.2n 50p 50p 0.95n 2.5n)
rsrc in out 1k
cout out 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 12.7n
wrdata wave.txt v(in) v(out) i(vdd)
.endc
.end
"""


def test_measures_on_a_real_ngspice_file(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the wrdata format cannot be checked")
    (tmp_path / "bench.cir").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    wave = read_wrdata(tmp_path / "wave.txt", ["v(in)", "v(out)", "i(vdd)"])
    time = wave["time"]
    rises = crossings(time, wave["v(in)"], VDD / 2, "rise")
    falls = crossings(time, wave["v(in)"], VDD / 2, "fall")
    np.testing.assert_allclose(rises, 0.225e-9 + PERIOD * np.arange(5), rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls, 1.225e-9 + PERIOD * np.arange(5), rtol=0, atol=1e-15)
    assert duty(time, wave["v(in)"], VDD / 2) == pytest.approx(0.40, abs=1e-6)
    assert duty(time, wave["v(out)"], VDD / 2) == pytest.approx(0.40, abs=1e-3)

    # The RC output trails its input by about one time constant (20 ps).
    delay = phase_shift(rises, crossings(time, wave["v(out)"], VDD / 2, "rise"), PERIOD)
    assert 5e-12 < delay < 50e-12

    # Four whole cycles: 1.8 mA into rload and 1.8 V less a 0.72 V mean across rpull.
    power = average_power(time, wave["i(vdd)"], VDD, 0.2e-9, 10.2e-9)
    assert power == pytest.approx(VDD * (1.8e-3 + 1.08e-3), rel=1e-6)


# CHAIN DELAYS

def test_chain_delays_known_line():
    period, cell = 2.5e-9, 70e-12
    reference = 0.3e-9 + period * np.arange(6)
    taps = [reference + (index + 1) * cell for index in range(4)]
    assert chain_delays(reference, taps) == pytest.approx([0, 70e-12, 140e-12, 210e-12, 280e-12], abs=1e-16)


def test_chain_delays_ignores_lost_first_pulses():
    period = 2.5e-9
    reference = period * np.arange(6)
    slow_start = [np.array([0.2e-9, 2.6e-9, 5.1e-9, 7.6e-9, 10.1e-9, 12.6e-9]),
                  np.array([7.75e-9, 10.25e-9, 12.75e-9])]
    delays = chain_delays(reference, slow_start)
    assert delays == pytest.approx([0, 100e-12, 250e-12], abs=1e-16)


def test_chain_delays_longer_than_a_period():
    period, cell = 1e-9, 400e-12
    reference = period * np.arange(8)
    taps = [reference[:8 - index] + (index + 1) * cell for index in range(5)]
    assert chain_delays(reference, taps)[-1] == pytest.approx(5 * cell, abs=1e-16)


def test_chain_delays_rejects_a_tap_with_no_cause():
    with pytest.raises(ValueError):
        chain_delays(np.array([1e-9, 2e-9]), [np.array([0.5e-9])])
    with pytest.raises(ValueError):
        chain_delays(np.array([1e-9, 2e-9]), [np.array([])])


# EDGE COUNT

def test_edge_errors_clean_clock():
    edges = 1e-9 + 2.5e-9 * np.arange(20)
    assert edge_errors(edges, 2.5e-9, 0.5e-9, edges[-1] + 1e-9) == 0


def test_edge_errors_missing_and_extra():
    edges = list(1e-9 + 2.5e-9 * np.arange(20))
    gapped = edges[:5] + edges[7:]
    assert edge_errors(gapped, 2.5e-9, 0.5e-9, edges[-1] + 1e-9) == 2
    runt = sorted(edges + [edges[8] + 0.6e-9])
    assert edge_errors(runt, 2.5e-9, 0.5e-9, edges[-1] + 1e-9) == 1


def test_edge_errors_quarter_step_is_no_error():
    edges = np.concatenate((2.5e-9 * np.arange(10), 2.5e-9 * np.arange(10, 20) + 0.625e-9))
    assert edge_errors(edges, 2.5e-9, -1e-9, edges[-1] + 1e-9) == 0


def test_edge_errors_stopped_output():
    edges = 2.5e-9 * np.arange(10)
    assert edge_errors(edges, 2.5e-9, -1e-9, edges[-1] + 10 * 2.5e-9 + 1e-9) == 10
    assert edge_errors([], 2.5e-9, 0, 25e-9) == 10


def test_edge_errors_bad_window():
    with pytest.raises(ValueError):
        edge_errors([1e-9, 3.5e-9], 2.5e-9, 5e-9, 1e-9)
    with pytest.raises(ValueError):
        edge_errors([1e-9, 3.5e-9], -2.5e-9, 0, 1e-8)


def test_path_delay_longer_than_a_period():
    period, delay = 2.5e-9, 3.45e-9
    source = 0.2e-9 + period * np.arange(8)
    path = source[source + delay < 20e-9] + delay
    assert path_delay(source, path) == pytest.approx(delay, abs=1e-16)


def test_path_delay_shorter_than_a_period():
    period, delay = 4e-9, 3.45e-9
    source = 0.2e-9 + period * np.arange(5)
    assert path_delay(source, source + delay) == pytest.approx(delay, abs=1e-16)


def test_path_delay_takes_the_last_pair():
    source = 1e-9 * np.arange(1, 5)
    path = source + np.array([0.50e-9, 0.52e-9, 0.54e-9, 0.60e-9])
    assert path_delay(source, path) == pytest.approx(0.60e-9, abs=1e-16)


def test_path_delay_rejects_swapped_inputs():
    source = 1e-9 * np.arange(1, 5)
    with pytest.raises(ValueError):
        path_delay(source + 0.3e-9, source)


def test_path_delay_rejects_more_path_edges_than_source_edges():
    with pytest.raises(ValueError):
        path_delay(np.array([1e-9]), np.array([1.5e-9, 2.5e-9]))


def test_path_delay_rejects_an_empty_path():
    with pytest.raises(ValueError):
        path_delay(np.array([1e-9]), np.array([]))

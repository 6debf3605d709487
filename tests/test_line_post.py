import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import line_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
VDD = 1.8
EDGE = 40e-12


def pulses(rises, falls, end):
    """Trapezoidal waveform through the given 50% crossings, sampled at its corners and at random points."""
    corners, levels = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    corners.append(end)
    levels.append(0.0)
    return np.array(corners), np.array(levels)


def run_data(period=2.5e-9, duty=40, cell_rise=75e-12, cell_fall=72e-12, fixed=4e-9, d20=1.5e-9, d60=4.5e-9,
             skew20=100e-12, skew60=300e-12, cal=340e-12, fine16=170e-12, late_first_tap=None, cycles=4):
    """Edge data of one line run with known delays, in the columns of the line bench."""
    starts = 0.3e-9 + period * np.arange(cycles)
    high = duty / 100 * period
    end = starts[-1] + period + fixed + d60 + 1e-9
    edges = {"ck_in": (starts, starts + high)}
    for tap in range(1, 64):
        rises = starts + tap * cell_rise
        if late_first_tap == tap:
            rises = rises + np.r_[50e-12, np.zeros(cycles - 1)]
        edges[f"t{tap}"] = (rises, starts + high + tap * cell_fall)
    edges["replica"] = (starts + fixed, starts + high + fixed)
    edges["master_n20"] = (starts + fixed + d20, starts + high + fixed + d20 + skew20)
    edges["master_n60"] = (starts + fixed + d60, starts + high + fixed + d60 + skew60)
    edges["replica_cal"] = (starts + fixed + cal, starts + high + fixed + cal)
    edges["fine16"] = (starts + fixed + fine16, starts + high + fixed + fine16)

    corners = {name: pulses(rises, falls, end) for name, (rises, falls) in edges.items()}
    time = np.unique(np.concatenate([c for c, _ in corners.values()]
                                    + [np.random.default_rng(1).uniform(0, end, 2000)]))
    data = {"time": time}
    for name, (c, levels) in corners.items():
        data[name] = np.interp(time, c, levels)
    return data


def write_run(path, data):
    names = ["time"] + line_post.COLUMNS
    table = np.column_stack([data[name] for name in names])
    header = " ".join(names)
    np.savetxt(path, table, fmt="%.9e", header=header, comments="")


# ONE RUN

def test_run_gives_known_delays_and_cell_times():
    run = line_post.measure_run(run_data(), VDD, 40)
    assert run["d20"] == pytest.approx(1.5e-9, abs=1e-15)
    assert run["d60"] == pytest.approx(4.5e-9, abs=1e-15)
    assert run["cal"] == pytest.approx(340e-12, abs=1e-15)
    assert run["fine16"] == pytest.approx(170e-12, abs=1e-15)
    assert run["rise_cell"] == pytest.approx(75e-12, abs=1e-16)
    assert run["fall_cell"] == pytest.approx(72e-12, abs=1e-16)
    assert run["period"] == pytest.approx(2.5e-9, abs=1e-15)
    assert run["first_edge"] < 1e-15


@pytest.mark.parametrize("duty", [40, 60])
def test_high_time_moves_to_the_lock_period_of_each_end(duty):
    run = line_post.measure_run(run_data(duty=duty), VDD, duty)
    high20, share20 = run["high"][20]
    high60, share60 = run["high"][60]
    assert high20 == pytest.approx(duty / 100 * 1.5e-9 + 100e-12, abs=1e-15)
    assert high60 == pytest.approx(duty / 100 * 4.5e-9 + 300e-12, abs=1e-15)
    assert share20 == pytest.approx(duty / 100 + 100e-12 / 1.5e-9, abs=1e-9)
    assert share60 == pytest.approx(duty / 100 + 300e-12 / 4.5e-9, abs=1e-9)


def test_slow_first_edge_is_reported():
    run = line_post.measure_run(run_data(late_first_tap=33), VDD, 40)
    assert run["first_edge"] == pytest.approx(50e-12, abs=1e-15)


def test_path_that_starts_high_fails():
    data = run_data()
    data["master_n20"] = VDD - data["master_n20"]
    with pytest.raises(ValueError, match="master_n20 starts high"):
        line_post.measure_run(data, VDD, 40)


def test_path_with_one_edge_fails():
    data = run_data()
    data["master_n60"][data["time"] > 10.5e-9] = 0.0
    with pytest.raises(ValueError, match="master_n60: 1 rising edges"):
        line_post.measure_run(data, VDD, 40)


def test_dead_path_fails():
    data = run_data()
    data["fine16"] = np.zeros_like(data["fine16"])
    with pytest.raises(ValueError, match="no rise crossing"):
        line_post.measure_run(data, VDD, 40)


def test_master_ahead_of_replica_fails():
    with pytest.raises(ValueError, match="does not follow the replica"):
        line_post.measure_run(run_data(d20=-0.2e-9), VDD, 40)


# BANDS

def test_band_range_takes_the_narrowest_runs_in_both_orders():
    wide = {"d20": 1.5e-9, "d60": 4.6e-9}
    narrow = {"d20": 1.6e-9, "d60": 4.5e-9}
    for runs in ([wide, narrow], [narrow, wide]):
        low, high = line_post.band_range(runs)
        assert low == pytest.approx(1 / 4.5e-9)
        assert high == pytest.approx(1 / 1.6e-9)


def test_band_range_that_is_empty_fails():
    with pytest.raises(ValueError, match="empty"):
        line_post.band_range([{"d20": 2e-9, "d60": 1e-9}])


def test_overlap_is_a_share_of_the_narrower_band():
    assert line_post.overlap_pct([(100, 300), (200, 500)]) == pytest.approx(50.0)
    assert line_post.overlap_pct([(200, 500), (100, 300)]) == pytest.approx(50.0)


def test_overlap_takes_the_least_pair_in_both_orders():
    ranges = [(300, 700), (200, 400), (150, 210)]
    assert line_post.overlap_pct(ranges) == pytest.approx(100 * 10 / 60)
    assert line_post.overlap_pct(ranges[::-1]) == pytest.approx(100 * 10 / 60)


def test_gap_between_bands_is_negative():
    assert line_post.overlap_pct([(300, 600), (100, 250)]) == pytest.approx(-100 * 50 / 150)


def test_overlap_of_one_band_fails():
    with pytest.raises(ValueError):
        line_post.overlap_pct([(100, 300)])


def test_worst_signed_keeps_the_sign_in_both_orders():
    assert line_post.worst_signed([-3.0, 2.0]) == -3.0
    assert line_post.worst_signed([2.0, -3.0]) == -3.0
    assert line_post.worst_signed([1.0, 5.0, -2.0]) == 5.0
    with pytest.raises(ValueError):
        line_post.worst_signed([])


def band_runs(d20, d60, rise_fall=(3e-12, -1e-12)):
    runs = {}
    for duty, difference in zip(line_post.DUTIES, rise_fall):
        runs[duty] = {"d20": d20, "d60": d60, "cal": 340e-12, "fine16": 170e-12, "first_edge": 0.0,
                      "high": {20: (0.9e-9, 0.6), 60: (2.5e-9, 0.55)},
                      "rise_cell": 75e-12 + difference, "fall_cell": 75e-12}
    return runs


def test_figures_of_four_bands():
    runs = {band: band_runs(1.5e-9 * 1.6 ** band, 4.5e-9 * 1.6 ** band) for band in line_post.BANDS}
    result = line_post.figures(runs)
    assert result["f_high_mhz"] == pytest.approx(1e3 / 1.5)
    assert result["f_low_mhz"] == pytest.approx(1e3 / (4.5 * 1.6 ** 3))
    # Band 1 runs from 1 / 7.2 to 1 / 2.4 GHz and band 0 starts at 1 / 4.5 GHz.
    assert result["overlap_pct"] == pytest.approx(100 * (1 / 2.4 - 1 / 4.5) / (1 / 2.4 - 1 / 7.2))
    assert result["band2_rise_fall_ps"] == pytest.approx(3.0)
    assert result["band0_cell_ps"] == pytest.approx((76.5 + 74.5) / 2)
    assert result["band1_h_n60_d40_pct"] == pytest.approx(55.0)
    assert result["fine16_ps"] == pytest.approx(170.0)


def test_figures_take_the_fastest_and_slowest_band_in_any_order():
    scale = [1.0, 1.6, 1.6 ** 2, 1.6 ** 3]
    runs = {band: band_runs(1.5e-9 * factor, 4.5e-9 * factor) for band, factor in zip(line_post.BANDS, scale[::-1])}
    result = line_post.figures(runs)
    assert result["f_high_mhz"] == pytest.approx(1e3 / 1.5)
    assert result["f_low_mhz"] == pytest.approx(1e3 / (4.5 * 1.6 ** 3))
    assert result["band3_f_high_mhz"] == pytest.approx(1e3 / 1.5)


# WHOLE SCRIPT

def write_all(folder, **changes):
    for band in line_post.BANDS:
        for duty in line_post.DUTIES:
            scale = 1.6 ** band
            data = run_data(period=2.5e-9 * scale, duty=duty, cell_rise=75e-12 * scale, cell_fall=75e-12 * scale,
                            d20=1.5e-9 * scale, d60=4.5e-9 * scale)
            write_run(folder / line_post.file_name(band, duty), data)


def post(folder, vdd=VDD):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "line_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("line")
    write_all(folder)
    return folder


def test_script_prints_the_rows(folder):
    done = post(folder)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["f_high_mhz"]) == pytest.approx(666.667, rel=1e-5)
    assert float(printed["f_low_mhz"]) == pytest.approx(1e3 / (4.5 * 1.6 ** 3), rel=1e-5)
    assert float(printed["overlap_pct"]) == pytest.approx(70.0, rel=1e-4)
    assert float(printed["band3_cell_ps"]) == pytest.approx(75 * 1.6 ** 3, rel=1e-5)
    assert float(printed["first_edge_ps"]) < 1e-3


def test_script_fails_on_a_missing_file(folder, tmp_path):
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    (tmp_path / line_post.file_name(2, 60)).unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert "line_b2_d60.txt" in done.stderr
    assert "f_high_mhz" not in done.stdout


def test_script_fails_on_a_garbled_file(folder, tmp_path):
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    name = line_post.file_name(1, 40)
    lines = (tmp_path / name).read_text().splitlines()
    lines[500] = lines[500][:40]
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "line 501" in done.stderr


def test_script_fails_on_a_file_without_a_path(folder, tmp_path):
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())
    name = line_post.file_name(0, 40)
    text = (tmp_path / name).read_text().replace("master_n60", "master_60", 1)
    (tmp_path / name).write_text(text)
    done = post(tmp_path)
    assert done.returncode != 0
    assert "master_n60" in done.stderr


def test_script_fails_without_a_supply(folder):
    done = post(folder, vdd=None)
    assert done.returncode != 0

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import line_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
EDGE = 40e-12


def pulses(rises, falls, end):
    """Trapezoidal waveform through the given 50% crossings, sampled at its corners."""
    corners, levels = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        corners += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    corners.append(end)
    levels.append(0.0)
    return np.array(corners), np.array(levels)


def run_data(period=2.5e-9, duty=40, cell_rise=65e-12, cell_fall=62e-12, replica=3.5e-9, d20=1.3e-9, d60=3.9e-9,
             stretch20=100e-12, stretch60=300e-12, late_first=None, move=None):
    """Edge data of one line run with known delays, in the columns of the line bench.

    ck_in runs three periods. The master path passes the first input pulse at n = 20 and then
    at n = 60, and sel60 rises at move, by default half way between tap 20's fall and tap 60's rise.
    """
    starts = 0.3e-9 + period * np.arange(3)
    high = duty / 100 * period
    edges = {"ck_in": (starts, starts + high)}
    for tap in (20, 60):
        rises = starts + tap * cell_rise
        if late_first == f"t{tap}":
            rises = rises + np.r_[2e-12, 0.0, 0.0]
        edges[f"t{tap}"] = (rises, starts + high + tap * cell_fall)
    rises = starts + replica + (np.r_[3e-12, 0.0, 0.0] if late_first == "r_out" else 0.0)
    edges["r_out"] = (rises, starts + high + replica)
    master = starts[0] + replica + np.array([d20, d60])
    edges["m_out"] = (master, master + high + np.array([stretch20, stretch60]))
    end = master[1] + high + stretch60 + 1e-9

    corners = {name: pulses(rises, falls, end) for name, (rises, falls) in edges.items()}
    if move is None:
        move = (edges["t20"][1][0] + edges["t60"][0][0]) / 2
    corners["sel60"] = (np.array([0.0, move - EDGE / 2, move + EDGE / 2, end]), np.array([0.0, 0.0, VDD, VDD]))
    time = np.unique(np.concatenate([c for c, _ in corners.values()]
                                    + [np.random.default_rng(1).uniform(0, end, 1500)]))
    data = {"time": time}
    for name, (c, levels) in corners.items():
        data[name] = np.interp(time, c, levels)
    return data


def write_run(path, data):
    names = ["time"] + line_post.COLUMNS
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.9e", header=" ".join(names),
               comments="")


# ONE RUN

def test_run_gives_known_delays_and_cell_times():
    run = line_post.measure_run(run_data(), VDD, 40)
    assert run["d20"] == pytest.approx(1.3e-9, abs=1e-15)
    assert run["d60"] == pytest.approx(3.9e-9, abs=1e-15)
    assert run["rise_cell"] == pytest.approx(65e-12, abs=1e-16)
    assert run["fall_cell"] == pytest.approx(62e-12, abs=1e-16)
    assert run["period"] == pytest.approx(2.5e-9, abs=1e-15)
    assert run["first_edge"] < 1e-15


@pytest.mark.parametrize("duty", [40, 60])
def test_high_time_moves_to_the_lock_period_of_each_end(duty):
    run = line_post.measure_run(run_data(duty=duty), VDD, duty)
    high = duty / 100 * 2.5e-9
    assert run["high"][20] == pytest.approx((high + 100e-12 + duty / 100 * (1.3e-9 - 2.5e-9)) / 1.3e-9, abs=1e-9)
    assert run["high"][60] == pytest.approx((high + 300e-12 + duty / 100 * (3.9e-9 - 2.5e-9)) / 3.9e-9, abs=1e-9)


@pytest.mark.parametrize("path, shift", [("t20", 2e-12), ("r_out", 3e-12)])
def test_slow_first_edge_is_reported(path, shift):
    run = line_post.measure_run(run_data(late_first=path), VDD, 40)
    assert run["first_edge"] == pytest.approx(shift, abs=1e-15)


def test_path_that_starts_high_fails():
    data = run_data()
    data["m_out"] = VDD - data["m_out"]
    with pytest.raises(ValueError, match="m_out starts high"):
        line_post.measure_run(data, VDD, 40)


def test_master_with_one_pulse_fails():
    data = run_data()
    data["m_out"][data["time"] > 6e-9] = 0.0
    with pytest.raises(ValueError, match="m_out: 1 rising edges"):
        line_post.measure_run(data, VDD, 40)


def test_dead_tap_fails():
    data = run_data()
    data["t60"] = np.zeros_like(data["t60"])
    with pytest.raises(ValueError, match="no rise crossing"):
        line_post.measure_run(data, VDD, 40)


def test_early_code_move_fails():
    data = run_data()
    early = (data["time"][np.argmax(data["t20"] > VDD / 2)] + 0.2e-9)
    with pytest.raises(ValueError, match="before tap 20 fell"):
        line_post.measure_run(run_data(move=early), VDD, 40)


def test_late_code_move_fails():
    with pytest.raises(ValueError, match="not high when tap 60 rose"):
        line_post.measure_run(run_data(move=4.5e-9), VDD, 40)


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


def band_runs(d20, d60, cell=65e-12, rise_fall=(3e-12, -1e-12), high=((0.6, 0.55), (0.7, 0.65))):
    runs = {}
    for duty, difference, (high20, high60) in zip(line_post.DUTIES, rise_fall, high):
        runs[duty] = {"d20": d20, "d60": d60, "first_edge": 0.0, "high": {20: high20, 60: high60},
                      "rise_cell": cell + difference, "fall_cell": cell}
    return runs


def test_figures_of_two_bands():
    runs = {0: band_runs(1.3e-9, 3.9e-9), 1: band_runs(2.7e-9, 8.0e-9, cell=134e-12, rise_fall=(-0.5e-12, 4e-12))}
    result = line_post.figures(runs)
    assert result["f_high_mhz"] == pytest.approx(1e3 / 1.3)
    assert result["f_low_mhz"] == pytest.approx(1e3 / 8.0)
    # Band 1 runs from 1 / 8.0 to 1 / 2.7 GHz and band 0 starts at 1 / 3.9 GHz.
    assert result["overlap_pct"] == pytest.approx(100 * (1 / 2.7 - 1 / 3.9) / (1 / 2.7 - 1 / 8.0))
    assert result["band0_rise_fall_ps"] == pytest.approx(3.0)
    assert result["band1_rise_fall_ps"] == pytest.approx(4.0)
    assert result["rise_fall_ps"] == pytest.approx(4.0)
    assert result["band0_cell_ps"] == pytest.approx(65 + (3 - 1) / 4)
    assert result["band1_delay_n60_ps"] == pytest.approx(8000)
    assert result["band1_high_n60_d40_pct"] == pytest.approx(55.0)
    assert result["band0_high_n20_d60_pct"] == pytest.approx(70.0)
    assert result["high_min_pct"] == pytest.approx(55.0)
    assert result["high_max_pct"] == pytest.approx(70.0)


def test_figures_pick_the_worst_duty_in_both_orders():
    for duties in (line_post.DUTIES, line_post.DUTIES[::-1]):
        runs = {0: {}, 1: band_runs(2.7e-9, 8.0e-9)}
        for duty, (d20, d60, difference) in zip(duties, ((1.3e-9, 3.9e-9, -2e-12), (1.35e-9, 3.8e-9, 1e-12))):
            runs[0][duty] = {"d20": d20, "d60": d60, "first_edge": 0.0, "high": {20: 0.5, 60: 0.45},
                             "rise_cell": 65e-12 + difference, "fall_cell": 65e-12}
        result = line_post.figures(runs)
        assert result["band0_f_high_mhz"] == pytest.approx(1e3 / 1.35)
        assert result["band0_f_low_mhz"] == pytest.approx(1e3 / 3.8)
        assert result["band0_delay_n20_ps"] == pytest.approx(1350)
        assert result["band0_rise_fall_ps"] == pytest.approx(2.0)


def test_figures_take_the_fastest_and_slowest_band_in_any_order():
    runs = {0: band_runs(2.7e-9, 8.0e-9), 1: band_runs(1.3e-9, 3.9e-9)}
    result = line_post.figures(runs)
    assert result["f_high_mhz"] == pytest.approx(1e3 / 1.3)
    assert result["f_low_mhz"] == pytest.approx(1e3 / 8.0)
    assert result["band1_f_high_mhz"] == pytest.approx(1e3 / 1.3)


# WHOLE SCRIPT

def post(folder, vdd=VDD):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "line_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("line")
    for band, (period, cell, d20, d60) in enumerate(((2.5e-9, 65e-12, 1.3e-9, 3.9e-9), (4e-9, 134e-12, 2.7e-9, 8.0e-9))):
        for duty in line_post.DUTIES:
            data = run_data(period=period, duty=duty, cell_rise=cell, cell_fall=cell, d20=d20, d60=d60)
            write_run(folder / line_post.file_name(band, duty), data)
    return folder


def copy(folder, tmp_path):
    for path in folder.iterdir():
        (tmp_path / path.name).write_bytes(path.read_bytes())


def test_script_prints_the_rows(folder):
    done = post(folder)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["f_high_mhz"]) == pytest.approx(1e3 / 1.3, rel=1e-5)
    assert float(printed["f_low_mhz"]) == pytest.approx(1e3 / 8.0, rel=1e-5)
    assert float(printed["overlap_pct"]) == pytest.approx(100 * (1 / 2.7 - 1 / 3.9) / (1 / 2.7 - 1 / 8.0), rel=1e-4)
    assert float(printed["band1_cell_ps"]) == pytest.approx(134, rel=1e-5)
    assert float(printed["band0_high_n60_d60_pct"]) == pytest.approx(100 * (0.6 * 3.9e-9 + 300e-12) / 3.9e-9, rel=1e-5)
    assert float(printed["first_edge_ps"]) < 1e-3


def test_script_fails_on_a_missing_file(folder, tmp_path):
    copy(folder, tmp_path)
    (tmp_path / line_post.file_name(1, 60)).unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert "line_b1_d60.txt" in done.stderr
    assert "f_high_mhz" not in done.stdout


def test_script_fails_on_a_garbled_file(folder, tmp_path):
    copy(folder, tmp_path)
    name = line_post.file_name(1, 40)
    lines = (tmp_path / name).read_text().splitlines()
    lines[500] = lines[500][:40]
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "line 501" in done.stderr
    assert "f_high_mhz" not in done.stdout


def test_script_fails_on_a_file_without_a_path(folder, tmp_path):
    copy(folder, tmp_path)
    name = line_post.file_name(0, 40)
    text = (tmp_path / name).read_text().replace("r_out", "r_outx", 1)
    (tmp_path / name).write_text(text)
    done = post(tmp_path)
    assert done.returncode != 0
    assert "r_out" in done.stderr


def test_script_fails_without_a_supply(folder):
    done = post(folder, vdd=None)
    assert done.returncode != 0

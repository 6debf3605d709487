import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import detector_post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
PERIOD = 2.5e-9
EDGE = 40e-12
STEP = 1e-12
# d from 8 ps early to 6 ps late and back to 6 ps early, as the bench sweeps it
SKEWS = np.r_[np.arange(-8, 7), np.arange(5, -7, -1)] * STEP


def sweep(flip=3.2e-12, hysteresis=0.0, unresolved=(), inverted=False, duty=40, skews=SKEWS):
    """clk, d and early of one sweep; early reads 1 while d leads clk by more than the flip.

    The latch keeps its state across the hysteresis band, which sits on the far side of the flip
    in each direction.
    """
    clk = 1e-9 + PERIOD * np.arange(len(skews))
    d = clk + skews
    state, levels, previous = 1, [], skews[0]
    for skew in skews:
        rising = skew >= previous
        if rising and skew > flip + hysteresis / 2:
            state = 0
        if not rising and skew < flip - hysteresis / 2:
            state = 1
        previous = skew
        level = 0.5 if any(abs(skew - value) < STEP / 4 for value in unresolved) else state
        levels.append(1 - level if inverted else level)

    high = duty / 100 * PERIOD
    corners, values = {"clk": [0.0], "d": [0.0], "early": [0.0]}, {"clk": [0.0], "d": [0.0], "early": [0.0]}
    for rise_clk, rise_d, level in zip(clk, d, levels):
        for name, rise in (("clk", rise_clk), ("d", rise_d)):
            corners[name] += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
            values[name] += [0.0, VDD, VDD, 0.0]
        # The decision settles 300 ps after the clk edge and holds for the rest of the cycle.
        corners["early"] += [rise_clk + 300e-12, rise_clk + 340e-12]
        values["early"] += [values["early"][-1], VDD * level]
    end = clk[-1] + PERIOD
    time = np.unique(np.concatenate([np.array(c) for c in corners.values()] + [np.linspace(0, end, 20000)]))
    time = time[(time >= 0) & (time <= end)]
    data = {"time": time}
    for name in corners:
        data[name] = np.interp(time, corners[name], values[name])
    return data


def write(path, data):
    names = ["time"] + detector_post.COLUMNS
    np.savetxt(path, np.column_stack([data[name] for name in names]), fmt="%.12e", header=" ".join(names),
               comments="")


# DECISIONS

def test_decisions_give_skew_with_d_later_positive():
    samples = detector_post.decisions(sweep(), VDD)
    np.testing.assert_allclose([skew for skew, _ in samples], SKEWS, atol=1e-16)
    assert samples[0][1] == 1 and samples[14][1] == 0 and samples[-1][1] == 1


def test_decisions_mark_unresolved_reads():
    samples = detector_post.decisions(sweep(unresolved=[2e-12]), VDD)
    unresolved = [skew for skew, decision in samples if decision is None]
    np.testing.assert_allclose(unresolved, [2e-12, 2e-12], atol=1e-16)


def test_decisions_without_edges_fail():
    data = sweep()
    data["clk"] = np.zeros_like(data["clk"])
    with pytest.raises(ValueError):
        detector_post.decisions(data, VDD)


@pytest.mark.parametrize("duty", [40, 60])
def test_clk_low_time(duty):
    assert detector_post.clk_low_time(sweep(duty=duty), VDD) == pytest.approx((1 - duty / 100) * PERIOD, abs=1e-15)


# SWEEPS

def test_sweep_splits_at_its_latest_edge():
    rising, falling = detector_post.split_sweep(detector_post.decisions(sweep(), VDD))
    assert len(rising) == 15 and len(falling) == 13
    assert rising[-1][0] == pytest.approx(6e-12) and falling[0][0] == pytest.approx(6e-12)


def test_sweep_that_only_rises_fails():
    samples = detector_post.decisions(sweep(skews=np.arange(-8, 7) * STEP), VDD)
    with pytest.raises(ValueError, match="does not walk d late and back"):
        detector_post.split_sweep(samples)


def test_sharp_flip_gives_offset_and_one_step():
    run = detector_post.measure_run(sweep(flip=3.2e-12), VDD)
    assert run["offset"] == pytest.approx(3.5e-12, abs=1e-16)
    assert run["aperture"] == pytest.approx(STEP, abs=1e-16)
    assert run["flip_up"] == pytest.approx(3.5e-12, abs=1e-16)
    assert run["flip_down"] == pytest.approx(3.5e-12, abs=1e-16)


def test_negative_offset_keeps_its_sign():
    run = detector_post.measure_run(sweep(flip=-4.2e-12), VDD)
    assert run["offset"] == pytest.approx(-4.5e-12, abs=1e-16)


def test_hysteresis_widens_the_aperture():
    run = detector_post.measure_run(sweep(flip=1.2e-12, hysteresis=4e-12), VDD)
    # up flips after 3.2 ps and down after -0.8 ps
    assert run["flip_up"] == pytest.approx(3.5e-12, abs=1e-16)
    assert run["flip_down"] == pytest.approx(-0.5e-12, abs=1e-16)
    assert run["offset"] == pytest.approx(1.5e-12, abs=1e-16)
    assert run["aperture"] == pytest.approx(5e-12, abs=1e-16)


def test_offset_aperture_takes_the_union_in_either_order():
    for ranges in ([(3e-12, 4e-12), (-1e-12, 0.0)], [(-1e-12, 0.0), (3e-12, 4e-12)]):
        offset, aperture = detector_post.offset_aperture(ranges)
        assert offset == pytest.approx(1.5e-12) and aperture == pytest.approx(5e-12)


def test_unresolved_reads_widen_the_aperture():
    run = detector_post.measure_run(sweep(flip=0.2e-12, unresolved=[-2e-12]), VDD)
    assert run["aperture"] == pytest.approx(4e-12, abs=1e-16)
    assert run["offset"] == pytest.approx(-1e-12, abs=1e-16)


def test_flip_beyond_the_sweep_fails():
    with pytest.raises(ValueError, match="sweep up: every decision reads early"):
        detector_post.measure_run(sweep(flip=30e-12), VDD)


def test_stuck_decision_fails():
    with pytest.raises(ValueError, match="sweep up: every decision reads early"):
        detector_post.measure_run(sweep(flip=0.0, hysteresis=30e-12), VDD)


def test_inverted_decision_fails():
    with pytest.raises(ValueError, match="inverted"):
        detector_post.measure_run(sweep(inverted=True), VDD)


# DUTIES

def test_figures_pick_the_worst_duty_in_both_orders():
    small = {"offset": 2e-12, "aperture": 3e-12, "flip_up": 3e-12, "flip_down": 1e-12, "clk_low": 1.4e-9}
    large = {"offset": -3e-12, "aperture": 1e-12, "flip_up": -3e-12, "flip_down": -3e-12, "clk_low": 0.9e-9}
    for runs in ({40: small, 60: large}, {40: large, 60: small}):
        result = detector_post.figures(runs)
        assert result["offset_ps"] == pytest.approx(-3.0)
        assert result["aperture_ps"] == pytest.approx(3.0)
    assert result["offset_d40_ps"] == pytest.approx(-3.0)
    assert result["clk_low_d60_ps"] == pytest.approx(1400)


# WHOLE SCRIPT

def post(folder, vdd=VDD):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "detector_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_prints_offset_and_aperture(tmp_path):
    write(tmp_path / "detector_d40.txt", sweep(flip=2.2e-12, hysteresis=1e-12, duty=40))
    write(tmp_path / "detector_d60.txt", sweep(flip=-1.2e-12, hysteresis=3e-12, duty=60))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    # d40 flips up after 2.7 ps and down after 1.7 ps, d60 after 0.3 ps and -2.7 ps
    assert float(printed["offset_d40_ps"]) == pytest.approx(2.0, abs=1e-6)
    assert float(printed["aperture_d40_ps"]) == pytest.approx(2.0, abs=1e-6)
    assert float(printed["offset_d60_ps"]) == pytest.approx(-1.0, abs=1e-6)
    assert float(printed["aperture_d60_ps"]) == pytest.approx(4.0, abs=1e-6)
    assert float(printed["flip_down_d60_ps"]) == pytest.approx(-2.5, abs=1e-6)
    assert float(printed["offset_ps"]) == pytest.approx(2.0, abs=1e-6)
    assert float(printed["aperture_ps"]) == pytest.approx(4.0, abs=1e-6)
    assert float(printed["clk_low_d60_ps"]) == pytest.approx(1000, abs=1e-3)


def test_script_fails_on_a_missing_file(tmp_path):
    write(tmp_path / "detector_d40.txt", sweep())
    done = post(tmp_path)
    assert done.returncode != 0
    assert "detector_d60.txt" in done.stderr
    assert "offset_ps" not in done.stdout


def test_script_fails_on_a_garbled_file(tmp_path):
    write(tmp_path / "detector_d40.txt", sweep())
    write(tmp_path / "detector_d60.txt", sweep(duty=60))
    lines = (tmp_path / "detector_d60.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "detector_d60.txt").write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "line 101" in done.stderr
    assert "offset_ps" not in done.stdout


def test_script_fails_on_a_stuck_duty(tmp_path):
    write(tmp_path / "detector_d40.txt", sweep())
    write(tmp_path / "detector_d60.txt", sweep(flip=0.0, hysteresis=30e-12, duty=60))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "detector_d60.txt: sweep up" in done.stderr
    assert "offset_ps" not in done.stdout


def test_script_fails_without_a_supply(tmp_path):
    write(tmp_path / "detector_d40.txt", sweep())
    write(tmp_path / "detector_d60.txt", sweep(duty=60))
    assert post(tmp_path, vdd=None).returncode != 0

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
STEP = 0.5e-12


def sweep(direction, flip=3e-12, hysteresis=0.0, unresolved=(), inverted=False):
    """clk, d and early of one vernier sweep; early reads 1 while d leads clk by more than the flip."""
    skews = direction * (np.arange(81) * STEP - 20e-12)
    clk = 1e-9 + PERIOD * np.arange(81)
    d = clk + skews
    # The latch keeps its state across the hysteresis band, which sits on the far side of the flip.
    threshold = flip + direction * hysteresis / 2
    state, levels = 1 if direction > 0 else 0, []
    for skew in skews:
        if direction > 0 and skew > threshold:
            state = 0
        if direction < 0 and skew < threshold:
            state = 1
        level = 0.5 if any(abs(skew - value) < STEP / 4 for value in unresolved) else state
        levels.append(1 - level if inverted else level)

    corners, values = {"clk": [0.0], "d": [0.0], "early": [0.0]}, {"clk": [0.0], "d": [0.0], "early": [0.0]}
    for rise_clk, rise_d, level in zip(clk, d, levels):
        for name, rise in (("clk", rise_clk), ("d", rise_d)):
            corners[name] += [rise - EDGE / 2, rise + EDGE / 2, rise + PERIOD / 2 - EDGE / 2, rise + PERIOD / 2 + EDGE / 2]
            values[name] += [0.0, VDD, VDD, 0.0]
        # The decision settles 300 ps after the clk edge and holds for the rest of the cycle.
        corners["early"] += [rise_clk + 300e-12, rise_clk + 340e-12]
        values["early"] += [values["early"][-1], VDD * level]
    end = clk[-1] + PERIOD
    time = np.unique(np.concatenate([np.array(c) for c in corners.values()]
                                    + [np.linspace(0, end, 20000)]))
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
    samples = detector_post.decisions(sweep(1), VDD)
    skews = np.array([skew for skew, _ in samples])
    np.testing.assert_allclose(skews, np.arange(81) * STEP - 20e-12, atol=1e-16)
    assert samples[0][1] == 1 and samples[-1][1] == 0


def test_decisions_mark_unresolved_reads():
    samples = detector_post.decisions(sweep(1, unresolved=[2e-12, 2.5e-12]), VDD)
    unresolved = [skew for skew, decision in samples if decision is None]
    np.testing.assert_allclose(unresolved, [2e-12, 2.5e-12], atol=1e-16)


def test_decisions_without_edges_fail():
    data = sweep(1)
    data["clk"] = np.zeros_like(data["clk"])
    with pytest.raises(ValueError):
        detector_post.decisions(data, VDD)


# OFFSET AND APERTURE

def test_sharp_flip_gives_offset_and_one_step():
    sweeps = [detector_post.decisions(sweep(direction, flip=3.2e-12), VDD) for direction in (1, -1)]
    offset, aperture = detector_post.offset_aperture(sweeps)
    assert offset == pytest.approx(3.25e-12, abs=1e-16)
    assert aperture == pytest.approx(STEP, abs=1e-16)


def test_negative_offset_keeps_its_sign():
    samples = detector_post.decisions(sweep(1, flip=-4.2e-12), VDD)
    offset, _ = detector_post.offset_aperture([samples])
    assert offset == pytest.approx(-4.25e-12, abs=1e-16)


@pytest.mark.parametrize("order", [1, -1])
def test_hysteresis_widens_the_aperture_in_either_order(order):
    up = detector_post.decisions(sweep(1, flip=1.2e-12, hysteresis=4e-12), VDD)
    down = detector_post.decisions(sweep(-1, flip=1.2e-12, hysteresis=4e-12), VDD)
    offset, aperture = detector_post.offset_aperture([up, down][::order])
    # up flips after 3.2 ps and down after -0.8 ps
    assert offset == pytest.approx(1.25e-12, abs=1e-16)
    assert aperture == pytest.approx(4.5e-12, abs=1e-16)


def test_unresolved_reads_widen_the_aperture():
    samples = detector_post.decisions(sweep(1, flip=0.2e-12, unresolved=[-2e-12]), VDD)
    offset, aperture = detector_post.offset_aperture([samples])
    assert aperture == pytest.approx(3.0e-12, abs=1e-16)
    assert offset == pytest.approx(-1.0e-12, abs=1e-16)


def test_flip_beyond_the_sweep_fails():
    samples = detector_post.decisions(sweep(1, flip=30e-12), VDD)
    with pytest.raises(ValueError, match="beyond the sweep"):
        detector_post.offset_aperture([samples])


def test_inverted_decision_fails():
    samples = detector_post.decisions(sweep(1, inverted=True), VDD)
    with pytest.raises(ValueError, match="inverted"):
        detector_post.offset_aperture([samples])


# WHOLE SCRIPT

def post(folder, vdd=VDD):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    if vdd is not None:
        env["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "detector_post.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_script_prints_offset_and_aperture(tmp_path):
    write(tmp_path / "detector_up.txt", sweep(1, flip=2.2e-12, hysteresis=1e-12))
    write(tmp_path / "detector_down.txt", sweep(-1, flip=2.2e-12, hysteresis=1e-12))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["offset_ps"]) == pytest.approx(2.25, abs=1e-6)
    assert float(printed["aperture_ps"]) == pytest.approx(1.5, abs=1e-6)
    assert float(printed["flip_up_ps"]) == pytest.approx(2.75, abs=1e-6)
    assert float(printed["flip_down_ps"]) == pytest.approx(1.75, abs=1e-6)


def test_script_fails_on_a_missing_sweep(tmp_path):
    write(tmp_path / "detector_up.txt", sweep(1))
    done = post(tmp_path)
    assert done.returncode != 0
    assert "detector_down.txt" in done.stderr
    assert "offset_ps" not in done.stdout


def test_script_fails_on_a_garbled_sweep(tmp_path):
    write(tmp_path / "detector_up.txt", sweep(1))
    write(tmp_path / "detector_down.txt", sweep(-1))
    lines = (tmp_path / "detector_down.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (tmp_path / "detector_down.txt").write_text("\n".join(lines) + "\n")
    done = post(tmp_path)
    assert done.returncode != 0
    assert "line 101" in done.stderr


def test_script_fails_without_a_supply(tmp_path):
    write(tmp_path / "detector_up.txt", sweep(1))
    write(tmp_path / "detector_down.txt", sweep(-1))
    assert post(tmp_path, vdd=None).returncode != 0

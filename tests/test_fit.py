import numpy as np
import pytest

from model import fit

VDD = 1.8
EDGE_PS = 20.0

# KNOWN LINE
FIRST_PS = (80.0, 131.0)          # cell 1, driven by the receiver
CELL_PS = (70.0, 121.0)
GROWTH_PS = (0.5, -0.8)           # fall less rise a coarse cell
CHAIN3_PS = (213.0, 370.0)        # tap 3 less ck in the path deck
MUX_PS = 230.0                    # receiver's edge at tap 0 to the mux output
EXCESS_PS = {0: {21: -16.0, 42: -18.0, 63: -13.0}, 1: {21: 5.0, 42: 2.0, 63: 8.0}}
FINE_BASE_PS = 3200.0
CELLS = fit.FINE_CELLS
STEPS_PS = 10.0 + 0.01 * np.arange(CELLS) ** 2    # heavy less light, cell by cell
LIGHT_PS = FINE_BASE_PS / CELLS
OFFSET_PS = 0.7                   # master less replica at tap 0
HIGH_BASE_PS = 160.0
HIGH_CELL_PS = (1.5, 1.3)
HIGH_FINE_PS = 2.5
TAP0_HIGH_PS = 90.0               # tap 0's high time less duty x period
DECISION_PS = 360.0
SKEWS_PS = {0: [-4.6, -2.4, -2.1, -0.9, -0.6, -3.1, -2.0, -1.8, -0.4, 1.3],
            1: [-3.0, 17.8, 17.9, 19.8, 1.4, -5.0, 17.1, 17.3, 19.6, -0.95]}


def wrdata(path, vectors, stop_ps):
    """A wrdata file of trapezoid pulses, or of (points, levels) pairs, sampled at every corner and every 50 ps."""
    shapes = {}
    for name, pulses in vectors.items():
        if isinstance(pulses, tuple):
            shapes[name] = pulses
            continue
        points, levels = [0.0], [0.0]
        for rise, fall in pulses:
            points += [rise - EDGE_PS / 2, rise + EDGE_PS / 2, fall - EDGE_PS / 2, fall + EDGE_PS / 2]
            levels += [0.0, VDD, VDD, 0.0]
        shapes[name] = (points, levels)
    corners = np.concatenate([points for points, _ in shapes.values()] + [np.arange(0.0, stop_ps, 50.0), [stop_ps]])
    time = np.unique(corners[(corners >= 0) & (corners <= stop_ps)])
    columns = [time * 1e-12] + [np.interp(time, points, levels) for points, levels in shapes.values()]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(columns).T)
    path.write_text("time " + " ".join(vectors) + "\n" + rows + "\n")


def coarse_file(folder, swap=None):
    vectors = {}
    for band in range(2):
        taps = np.concatenate(([0.0], FIRST_PS[band] + CELL_PS[band] * np.arange(25)))[:26]
        if swap:
            taps[swap], taps[swap + 1] = taps[swap + 1], taps[swap]
        for tap in range(26):
            starts = 300.0 + 2500.0 * np.arange(2) + taps[tap]
            vectors[f"band{band}_{tap}"] = [(start, start + 1000.0 + tap * GROWTH_PS[band]) for start in starts]
    wrdata(folder / fit.COARSE_FILE, vectors, 9000.0)


def fine_delay(band, cells):
    """Delay of the first cells of the fine line: all light in band 0's run, all heavy in band 1's."""
    return cells * LIGHT_PS + band * STEPS_PS[:cells].sum()


def path_file(folder, band, skews=None, flip=(-1.5, -1.5), glitch=False, stop_ps=30000.0, early_ps=0.0):
    """One run of the path deck: pd reads early below flip[0] of pin skew, late above flip[1], unresolved
    between, and the master's fine line passes early_ps sooner in a slot at 60%."""
    skews = SKEWS_PS[band] if skews is None else skews
    fine = fine_delay(band, CELLS)
    vectors = {name: [] for name in fit.PATH_NODES[:-1] + fit.STAGES}
    level, points, levels = 0.0, [0.0], [0.0]
    for slot, (position, duty) in enumerate(zip(fit.POSITIONS, fit.DUTIES[band])):
        start = 400.0 + 2500.0 * slot
        high = duty * 2500.0

        # replica at tap 0
        ck_r = start + 60.0
        mux_r = ck_r + MUX_PS
        out_r = mux_r + fine
        # master placed by the pin skew of its slot
        sooner = early_ps if duty > 0.5 else 0.0
        out_m = out_r + skews[slot]
        mux_m = out_m - (fine - sooner) - OFFSET_PS
        tap = mux_m - MUX_PS - (EXCESS_PS[band][position] if position else 0.0)
        ck_m = tap - (CHAIN3_PS[band] if position else 0.0)
        if position:
            out_high = high + HIGH_BASE_PS + position * HIGH_CELL_PS[band] - (position - 3) * GROWTH_PS[band]
        else:
            out_high = high + HIGH_BASE_PS + TAP0_HIGH_PS
        out_high += band * CELLS * HIGH_FINE_PS

        for name, rise in (("ck_m", ck_m), ("ck_r", ck_r), ("t3_m", ck_m + CHAIN3_PS[band]),
                           ("t3_r", ck_r + CHAIN3_PS[band]), ("mux_m", mux_m), ("mux_r", mux_r), ("out_r", out_r)):
            vectors[name].append((rise, rise + high))
        vectors["out_m"].append((out_m, out_m + out_high))
        for side, mux, shift in (("m", mux_m, sooner), ("r", mux_r, 0.0)):
            for cell in range(1, CELLS + 1):
                rise = mux + fine_delay(band, cell) - shift * cell / CELLS
                vectors[f"xfine_{side}.stage{cell}"].append((rise, rise + high))

        target = VDD if skews[slot] < flip[0] else 0.0 if skews[slot] > flip[1] else VDD / 2
        if target != level:
            points += [out_r + DECISION_PS - 10.0, out_r + DECISION_PS + 10.0]
            levels += [level, target]
            level = target
    if glitch:
        vectors["mux_m"].insert(3, (vectors["mux_m"][2][1] + 100.0, vectors["mux_m"][2][1] + 150.0))
    vectors["early"] = (points + [stop_ps], levels + [level])
    wrdata(folder / fit.PATH_FILES[band], vectors, stop_ps)


def deck_files(folder, band0=None, band1=None):
    coarse_file(folder)
    for band, settings in enumerate((band0, band1)):
        path_file(folder, band, **(settings or {}))


def excess_at(band, tap):
    positions = [21, 42, 63]
    return np.interp(tap, positions, [EXCESS_PS[band][position] for position in positions])


# KNOWN LINE

def test_fit_recovers_a_known_line(tmp_path):
    deck_files(tmp_path)
    parameters, checks = fit.fit_folder(tmp_path, VDD, "synthetic")
    for band in range(2):
        chain = np.concatenate(([0.0], FIRST_PS[band] + CELL_PS[band] * np.arange(63)))
        expected = chain + np.array([excess_at(band, tap) if tap else 0.0 for tap in range(64)])
        np.testing.assert_allclose(parameters.taps_ps[band], expected, atol=0.05)
    np.testing.assert_allclose(checks["cell_ps"], CELL_PS, atol=0.01)
    np.testing.assert_allclose(checks["coarse_growth_ps"], GROWTH_PS, atol=0.01)
    assert parameters.offset_ps == pytest.approx(OFFSET_PS, abs=0.05)
    assert checks["offset_heavy_ps"] == pytest.approx(OFFSET_PS, abs=0.05)
    assert parameters.replica_ps == pytest.approx(MUX_PS + FINE_BASE_PS, abs=0.05)
    assert parameters.fine_base_ps == pytest.approx(FINE_BASE_PS, abs=0.05)
    np.testing.assert_allclose(parameters.fine_ps, np.concatenate(([0.0], np.cumsum(STEPS_PS))), atol=0.05)
    assert parameters.cal_ps == pytest.approx(STEPS_PS.sum(), abs=0.05)
    assert checks[f"fine_{CELLS}_ps"] == pytest.approx(STEPS_PS.sum(), abs=0.05)


def test_fit_recovers_the_high_time_terms(tmp_path):
    deck_files(tmp_path)
    parameters, checks = fit.fit_folder(tmp_path, VDD, "synthetic")
    assert parameters.high_base_ps == pytest.approx(HIGH_BASE_PS, abs=0.05)
    np.testing.assert_allclose(parameters.high_cell_ps, HIGH_CELL_PS, atol=0.005)
    assert parameters.high_fine_ps == pytest.approx(HIGH_FINE_PS, abs=0.005)
    assert checks["high_residual_ps"] < 0.05
    assert checks["tap0_high_less_base_ps"] == pytest.approx(TAP0_HIGH_PS, abs=0.05)


def test_fit_reads_the_detector_at_its_pins(tmp_path):
    # early at -2.0 ps and below, late at -1.8 ps and above, so the master may lead by 1.9 ps
    deck_files(tmp_path, band0={"flip": (-1.9, -1.9)}, band1={"flip": (-1.9, -1.9)})
    parameters, checks = fit.fit_folder(tmp_path, VDD, "synthetic")
    assert checks["flip_ps"] == pytest.approx((-2.0, -1.8), abs=0.01)
    assert parameters.detector_offset_ps == pytest.approx(1.9, abs=0.01)
    assert parameters.aperture_ps == pytest.approx(0.2, abs=0.01)
    assert parameters.decision_delay_ps == pytest.approx(DECISION_PS, abs=0.5)
    assert checks["decisions"] == 20


def test_fit_takes_the_widest_flip_over_both_runs_in_either_order(tmp_path):
    # band 0 leaves -2.1 to -0.9 unresolved and band 1 flips cleanly at -1.0, then band 0 flips
    # cleanly and band 1 leaves -3.0 to -0.95 unresolved
    deck_files(tmp_path, band0={"flip": (-2.2, -0.8)}, band1={"flip": (-1.0, -1.0)})
    _, checks = fit.fit_folder(tmp_path, VDD, "synthetic")
    assert checks["flip_ps"] == pytest.approx((-2.4, -0.6), abs=0.01)
    deck_files(tmp_path, band0={"flip": (-1.0, -1.0)}, band1={"flip": (-3.5, 1.0)})
    parameters, checks = fit.fit_folder(tmp_path, VDD, "synthetic")
    assert checks["flip_ps"] == pytest.approx((-3.1, -0.9), abs=0.01)
    assert parameters.detector_offset_ps == pytest.approx(2.0, abs=0.01)
    assert parameters.aperture_ps == pytest.approx(2.2, abs=0.01)


def test_late_flip_gives_the_other_sign(tmp_path):
    deck_files(tmp_path, band0={"flip": (0.5, 0.5)}, band1={"flip": (0.5, 0.5)})
    parameters, _ = fit.fit_folder(tmp_path, VDD, "synthetic")
    assert parameters.detector_offset_ps == pytest.approx(-0.45, abs=0.01)


def test_fit_reads_delays_at_40_and_reports_the_master_sooner_at_60(tmp_path):
    deck_files(tmp_path)
    reference, _ = fit.fit_folder(tmp_path, VDD, "synthetic")
    deck_files(tmp_path, band0={"early_ps": 9.0})
    parameters, checks = fit.fit_folder(tmp_path, VDD, "synthetic")
    np.testing.assert_allclose(parameters.taps_ps, reference.taps_ps, atol=0.01)
    np.testing.assert_allclose(parameters.fine_ps, reference.fine_ps, atol=0.01)
    assert parameters.offset_ps == pytest.approx(OFFSET_PS, abs=0.01)
    np.testing.assert_allclose(checks["excess_at_60_less_40_ps"], [-9.0, -9.0, -9.0], atol=0.01)
    assert checks["offset_at_60_ps"] == pytest.approx(OFFSET_PS - 9.0, abs=0.01)


def test_advance_places_the_master_from_the_coarse_deck(tmp_path):
    coarse_file(tmp_path)
    leads = fit.advances(tmp_path, VDD)
    for band in range(2):
        per_cell, base = fit.EXCESS_GUESS[band]
        expected = FIRST_PS[band] + 2 * CELL_PS[band] + per_cell * CELL_PS[band] + base
        assert float(leads[f"advance{band}"].rstrip("n")) * 1e3 == pytest.approx(expected, abs=0.1)


# FAULTS

def test_missing_deck_file_fails(tmp_path):
    coarse_file(tmp_path)
    path_file(tmp_path, 0)
    with pytest.raises(ValueError, match="fit_path_b1"):
        fit.fit_folder(tmp_path, VDD, "synthetic")
    path_file(tmp_path, 1)
    (tmp_path / fit.COARSE_FILE).unlink()
    with pytest.raises(ValueError, match="fit_coarse"):
        fit.fit_folder(tmp_path, VDD, "synthetic")


def test_garbled_deck_file_fails(tmp_path):
    deck_files(tmp_path)
    lines = (tmp_path / fit.PATH_FILES[0]).read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    (tmp_path / fit.PATH_FILES[0]).write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="fit_path_b0"):
        fit.fit_folder(tmp_path, VDD, "synthetic")


def test_taps_out_of_order_fail(tmp_path):
    deck_files(tmp_path)
    coarse_file(tmp_path, swap=12)
    with pytest.raises(ValueError, match="tap delays"):
        fit.fit_folder(tmp_path, VDD, "synthetic")


def test_extra_edge_in_a_path_fails(tmp_path):
    deck_files(tmp_path, band1={"glitch": True})
    with pytest.raises(ValueError, match="mux_m: 11 rising edges"):
        fit.fit_folder(tmp_path, VDD, "synthetic")


def test_run_that_ends_before_the_last_decision_fails(tmp_path):
    deck_files(tmp_path, band0={"stop_ps": 27500.0})
    with pytest.raises(ValueError, match="decision of slot 9"):
        fit.fit_folder(tmp_path, VDD, "synthetic")


def test_detector_that_never_flips_fails(tmp_path):
    deck_files(tmp_path, band0={"flip": (40.0, 40.0)}, band1={"flip": (40.0, 40.0)})
    with pytest.raises(ValueError, match="does not flip"):
        fit.fit_folder(tmp_path, VDD, "synthetic")


# DECK COSTS

LOG = """Maximum ngspice program size = 1978.316 MB.
Transient timepoints = 3351
Maximum ngspice program size = 1939.762 MB.
Transient timepoints = 3350
"""


def test_deck_cost_adds_the_points_and_keeps_the_largest_size():
    assert fit.deck_cost(LOG) == {"points": 6701, "peak_mb": 1978}
    assert fit.deck_cost("\n".join(reversed(LOG.splitlines()))) == {"points": 6701, "peak_mb": 1978}


def test_log_without_accounting_fails():
    with pytest.raises(ValueError, match="accounting"):
        fit.deck_cost("Total analysis time (seconds) = 97.6\n")

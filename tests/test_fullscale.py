import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from fullscale import (LIMIT, TrimError, full_scale_mv, headroom, next_step, pick_code,  # noqa: E402
                       predicted_ratio, read_fit, read_headroom, read_ratio, search, search_bands)

VDD = 1.62
CLOCK = 156.25e-9
FRAME = 320 * CLOCK


def channel(ratio_at_nominal, error=1.0):
    """A channel whose ratio follows the ramp current, off by a factor away from code 2."""
    def measure(code):
        return ratio_at_nominal * 16 / (14 + code) * (1 if code == 2 else error)
    return measure


# PICK
@pytest.mark.parametrize("ratio, code", [
    (1.136, 6),  # 0.909 at code 6, 0.957 at code 5
    (0.885, 2),  # 0.944 at code 1
    (1.0, 4),
    (0.568, 0),  # half of 1.136
    (0.75, 0),  # met already at code 0
    (1.3, 7),  # 0.990 even at code 7
    (LIMIT * 20 / 16, 6),  # exactly at the limit
])
def test_pick_code(ratio, code):
    assert pick_code(ratio) == code


def test_prediction_follows_the_ramp_current():
    assert predicted_ratio(1.136, 6, 2) == pytest.approx(0.9088)
    assert predicted_ratio(0.9088, 2, 6) == pytest.approx(1.136)
    assert predicted_ratio(1.0, 2, 2) == 1.0


@pytest.mark.parametrize("ratio, millivolts", [(LIMIT, 5.0), (0.885, 5.1642), (1.136, 4.0232), (0.4570, 10.0)])
def test_full_scale(ratio, millivolts):
    assert full_scale_mv(ratio) == pytest.approx(millivolts, abs=1e-3)


# SEARCH STEPS
@pytest.mark.parametrize("ratios, step", [
    ({}, (2, False)),
    ({2: 1.136}, (6, False)),
    ({2: 1.136, 6: 0.9088}, (6, True)),
    ({6: 0.9088, 2: 1.136}, (6, True)),
    ({2: 1.136, 6: 0.93}, (7, False)),
    ({2: 1.136, 6: 0.93, 7: 0.90}, (7, True)),
    ({2: 1.3, 7: 0.99}, (7, True)),
    ({2: 0.885}, (2, True)),
    ({2: 0.75}, (0, False)),
    ({2: 0.75, 0: 0.857}, (0, True)),
    ({2: 0.86, 1: 0.93}, (2, True)),
    ({2: 1.136, 6: 0.86}, (5, False)),
    ({2: 1.136, 6: 0.86, 5: 0.93}, (6, True)),
    ({2: 1.136, 6: 0.86, 5: 0.90}, (5, True)),
])
def test_next_step(ratios, step):
    assert next_step(ratios) == step


@pytest.mark.parametrize("ratios, code", [({5: 0.95, 6: 0.90}, 6), ({5: 0.90, 6: 0.95}, 5),
                                          ({6: 0.90, 5: 0.95}, 6), ({6: 0.95, 5: 0.90}, 5)])
def test_unequal_ratios_in_both_orders(ratios, code):
    assert next_step(ratios) == (code, True)


# WHOLE SEARCH
@pytest.mark.parametrize("nominal, error, code, runs", [
    (1.136, 1.0, 6, [2, 6]),
    (0.885, 1.0, 2, [2]),
    (1.136, 1.02, 7, [2, 6, 7]),  # 0.927 at code 6
    (1.136, 0.93, 5, [2, 6, 5]),  # 0.845 at code 6, 0.890 at code 5
    (1.4, 1.0, 7, [2, 7]),
    (0.75, 1.0, 0, [2, 0]),
    (0.86, 1.0, 2, [2]),
    (0.84, 1.0, 1, [2, 1]),
])
def test_search(nominal, error, code, runs):
    trim = search(channel(nominal, error))
    assert trim.code == code
    assert list(trim.ratios) == runs
    assert trim.settled
    assert trim.ratio == channel(nominal, error)(code)
    assert (trim.full_scale_mv >= 5.0) == (trim.ratio <= LIMIT)


def test_code_seven_above_the_limit_is_reported():
    trim = search(channel(1.4))
    assert trim.code == 7 and trim.ratio > LIMIT and trim.full_scale_mv < 5.0


def test_run_bound_leaves_the_last_code_unmet():
    trim = search(channel(1.136, 1.05), max_runs=2)
    assert list(trim.ratios) == [2, 6]
    assert trim.code == 6 and not trim.settled and trim.full_scale_mv < 5.0


# BOTH BANDS
def bands(lfp_at_nominal, ap_at_nominal):
    lfp, ap = channel(lfp_at_nominal), channel(ap_at_nominal)
    return lambda code: {"lfp": lfp(code), "ap": ap(code)}


@pytest.mark.parametrize("lfp, ap, code, larger", [
    (1.0, 1.1, 6, "ap"),  # LFP alone would pick code 4
    (1.1, 1.0, 6, "lfp"),
    (1.05, 1.136, 6, "ap"),
    (1.136, 1.05, 6, "lfp"),
    (0.86, 0.95, 3, "ap"),  # LFP alone would stay at code 2
    (0.95, 0.86, 3, "lfp"),
])
def test_pick_follows_the_larger_band(lfp, ap, code, larger):
    trim = search_bands(bands(lfp, ap))
    assert trim.code == code and trim.settled
    assert trim.larger_band == larger
    assert trim.ratio == max(trim.bands[code].values()) == channel(max(lfp, ap))(code)
    assert list(trim.bands) == list(trim.ratios)


def test_larger_band_moves_the_pick_from_the_lfp_pick():
    assert search(channel(1.0)).code == 4
    assert search_bands(bands(1.0, 1.1)).code == 6
    assert search_bands(bands(1.1, 1.0)).code == 6


@pytest.mark.parametrize("lfp, ap", [(1.0, 1.1), (1.1, 1.0)])
def test_full_scale_of_each_band_at_the_pick(lfp, ap):
    trim = search_bands(bands(lfp, ap))
    assert trim.code == 6
    assert trim.band_full_scale_mv("lfp") == pytest.approx(5.0 * LIMIT / (lfp * 16 / 20))
    assert trim.band_full_scale_mv("ap") == pytest.approx(5.0 * LIMIT / (ap * 16 / 20))
    assert trim.full_scale_mv == pytest.approx(min(trim.band_full_scale_mv("lfp"), trim.band_full_scale_mv("ap")))
    assert trim.band_full_scale_mv(trim.larger_band) == pytest.approx(5.1935, abs=1e-3)


def test_both_bands_above_the_limit_at_code_seven():
    trim = search_bands(bands(1.12, 1.22))
    assert trim.code == 7 and trim.larger_band == "ap"
    assert trim.band_full_scale_mv("ap") < 5.0 < trim.band_full_scale_mv("lfp")


@pytest.mark.parametrize("measured", [{}, None, 1.1, {"lfp": 1.0, "ap": "x"}, {"lfp": 1.0, "ap": float("nan")},
                                      {"lfp": 1.0, "ap": -1.1}, {"lfp": 1.0, "ap": None}])
def test_garbled_band_fails(measured):
    with pytest.raises(TrimError):
        search_bands(lambda code: measured)


def test_band_missing_at_a_later_code_fails():
    with pytest.raises(TrimError, match="bands"):
        search_bands(lambda code: {"lfp": 1.136, "ap": 1.2} if code == 2 else {"lfp": 0.9})


@pytest.mark.parametrize("value", [-0.9, 0.0, float("nan"), float("inf"), "x", None])
def test_garbled_measure_fails(value):
    with pytest.raises(TrimError):
        search(lambda code: value)


@pytest.mark.parametrize("ratios", [{2: -1.1}, {2: 0}, {9: 0.9}, {-1: 0.9}])
def test_garbled_steps_fail(ratios):
    with pytest.raises(TrimError):
        next_step(ratios)


# FIT REPORT
def test_read_ratio(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("amplitude_ratio = 1.13600\nresidual_lsb = 0.4\nvalid_codes = 21\n")
    assert read_ratio(path) == 1.136


@pytest.mark.parametrize("text, message", [
    ("residual_lsb = 0.4\n", "0 lines"),
    ("amplitude_ratio = 0.9\namplitude_ratio = 0.8\n", "2 lines"),
    ("amplitude_ratio = abc\n", "not a number"),
    ("amplitude_ratio = \n", "not a number"),
    ("amplitude_ratio = -0.91\n", "positive"),
    ("amplitude_ratio = 0\n", "positive"),
    ("amplitude_ratio = nan\n", "positive"),
    ("amplitude_ratio = 0.9\n", "0 lines of residual_lsb"),
    ("amplitude_ratio = 0.9\nresidual_lsb = x\n", "not a number"),
    ("amplitude_ratio = 0.9\nresidual_lsb = nan\n", "did not convert cleanly"),
])
def test_garbled_report_fails(tmp_path, text, message):
    path = tmp_path / "fit.txt"
    path.write_text(text)
    with pytest.raises(TrimError, match=message):
        read_ratio(path, 2.0)


@pytest.mark.parametrize("residual, accepted", [("0.42", True), ("1.99", True), ("2.01", False), ("30.3", False)])
def test_residual_bound(tmp_path, residual, accepted):
    path = tmp_path / "fit.txt"
    path.write_text(f"amplitude_ratio = 0.85355\nresidual_lsb = {residual}\nvalid_codes = 21\n")
    if accepted:
        assert read_ratio(path, 2.0) == 0.85355
    else:
        with pytest.raises(TrimError, match="did not convert cleanly"):
            read_ratio(path, 2.0)


def test_read_code_ratio_and_residual(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("amplitude_ratio = 0.86000\ncode_ratio = 0.91500\nresidual_lsb = 0.42\nvalid_codes = 21\n")
    assert read_fit(path, 2.0, "code_ratio") == (0.915, 0.42)
    assert read_ratio(path, 2.0) == 0.86
    with pytest.raises(TrimError, match="did not convert cleanly"):
        read_fit(path, 0.4, "code_ratio")


def test_report_without_code_ratio_fails(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("amplitude_ratio = 0.86000\nresidual_lsb = 0.42\n")
    with pytest.raises(TrimError, match="0 lines of code_ratio"):
        read_fit(path, 2.0, "code_ratio")


def test_missing_report_fails(tmp_path):
    with pytest.raises(TrimError, match="cannot read"):
        read_ratio(tmp_path / "absent.txt")


# HEADROOM
def frames(trips, step=5e-9):
    """Columns of frames whose ramp runs from clock 64 to two clocks after its trip.

    trips[f] is the ramp clock of frame f's trip, or None for none. R falls 4 mV a clock, and the held
    nodes cross at 0.6 V less 2 mV for each clock of the trip.
    """
    time = np.arange(0, len(trips) * FRAME, step)
    clock = (time % FRAME) / CLOCK
    frame = np.minimum(time // FRAME, len(trips) - 1).astype(int)
    ramp_clocks = np.clip(clock - 64, 0, None)
    trip_clocks = np.array([1e9 if trip is None else trip for trip in trips], dtype=float)
    stops = np.minimum(trip_clocks + 2, 256)
    ran = np.minimum(ramp_clocks, stops[frame])
    holdn = 0.6 - 0.002 * np.minimum(trip_clocks[frame], 1e3)
    return {
        "time": time,
        "ramp": np.where((clock >= 64) & (ramp_clocks < stops[frame]), VDD, 0.0),
        "comp": np.where(ran < trip_clocks[frame], VDD, 0.0),
        "holdp": holdn + 0.004 * (trip_clocks[frame] - ran),
        "holdn": holdn,
        "r": VDD - 0.004 * ran,
    }


def write_columns(path, columns, names):
    table = np.column_stack([columns["time"]] + [columns[name] for name in names])
    path.write_text(" ".join(["time"] + [f"v(xafe.{name})" for name in names]) + "\n"
                    + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in table) + "\n")
    return path


def test_headroom_of_known_frames():
    room = headroom(frames([100, 200, None, 50]), VDD, 0, 4 * FRAME)
    assert room.trips == 3
    assert room.crossing_low_v == pytest.approx(0.6 - 0.002 * 200, abs=1e-3)
    assert room.crossing_high_v == pytest.approx(0.6 - 0.002 * 50, abs=1e-3)
    assert room.crossing_top_v == pytest.approx(0.6 - 0.002 * 255, abs=2e-3)
    assert room.ramp_low_v == pytest.approx(VDD - 0.004 * 202, abs=1e-3)
    assert room.ramp_end_v == pytest.approx(VDD - 0.004 * 256, abs=2e-3)


def test_headroom_window():
    room = headroom(frames([30, 200, None, 50, 120]), VDD, 1.5 * FRAME, 5 * FRAME)
    assert room.trips == 2
    assert room.crossing_low_v == pytest.approx(0.6 - 0.002 * 120, abs=1e-3)
    assert room.ramp_low_v == pytest.approx(VDD - 0.004 * 122, abs=1e-3)


@pytest.mark.parametrize("order", [[40, 220, 130], [220, 130, 40]])
def test_headroom_in_both_orders(order):
    room = headroom(frames(order), VDD, 0, 3 * FRAME)
    assert room.crossing_low_v == pytest.approx(0.6 - 0.002 * 220, abs=1e-3)
    assert room.crossing_high_v == pytest.approx(0.6 - 0.002 * 40, abs=1e-3)
    assert room.ramp_low_v == pytest.approx(VDD - 0.004 * 222, abs=1e-3)
    assert room.crossing_top_v == pytest.approx(0.6 - 0.002 * 255, abs=2e-3)


def test_no_trip_fails():
    with pytest.raises(TrimError, match="no comparator trip"):
        headroom(frames([None, None]), VDD, 0, 2 * FRAME)


def test_narrow_trips_fail():
    with pytest.raises(TrimError, match="too few"):
        headroom(frames([120, 130, 140]), VDD, 0, 3 * FRAME)


def test_headroom_file(tmp_path):
    columns = frames([100, 30, 180])
    path = write_columns(tmp_path / "code6.txt", columns, ["ramp", "comp", "holdp", "holdn", "r"])
    room = read_headroom(path, VDD, 0, 3 * FRAME)
    assert room.trips == 3
    assert math.isclose(room.ramp_end_v, VDD - 0.004 * 256, abs_tol=2e-3)


def test_headroom_file_without_ramp_node_fails(tmp_path):
    path = write_columns(tmp_path / "code6.txt", frames([100, 30]), ["ramp", "comp", "holdp", "holdn"])
    with pytest.raises(TrimError, match="no column r"):
        read_headroom(path, VDD, 0, 2 * FRAME)

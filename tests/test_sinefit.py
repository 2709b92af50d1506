import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from sinefit import SIGNALS, SineFitError, fit_sine, read_columns, read_wrdata  # noqa: E402

CLOCK = 156.25e-9
FRAME = 320 * CLOCK
HOLD = 28 * CLOCK
EDGE = 2e-9
FREQUENCY = 1e3
IDEAL = 102.4


# SYNTHETIC CODES AND WAVEFORMS
def sine_codes(gain, phase, frames=23, t0=FRAME, offset=128.0):
    """Hold-edge times and rounded codes of frames 1 to frames - 1, with SETTLE in frame 0."""
    times = np.arange(1, frames) * FRAME + HOLD
    level = offset + gain * IDEAL * np.sin(2 * math.pi * FREQUENCY * (times - t0) + phase)
    return times, np.clip(np.round(level), 0, 255)


def frame_waveforms(codes, vdd=1.8, invert_trk=False):
    """Levels of time, trk, valid and data7 to data0. codes[f] belongs to frame f, None for no VALID."""
    frames = len(codes) + 1
    changes = {name: [] for name in SIGNALS}
    for frame in range(frames):
        start = frame * FRAME
        changes["trk"] += [(start, 1), (start + HOLD, 0)]
        if frame > 0 and codes[frame - 1] is not None:
            changes["valid"] += [(start + 2 * CLOCK, 1), (start + 3 * CLOCK, 0)]
            for bit in range(8):
                changes[f"data{bit}"].append((start + 2 * CLOCK, (int(codes[frame - 1]) >> bit) & 1))

    points = {}
    for name, steps in changes.items():
        times, levels, now = [0.0], [0], 0
        for time, new in steps:
            if new != now:
                times += [time, time + EDGE]
                levels += [now, new]
                now = new
        points[name] = (times, levels)

    end = frames * FRAME + 10 * CLOCK
    grid = np.unique(np.concatenate([[end]] + [times for times, _ in points.values()]))
    table = [grid]
    for name in SIGNALS:
        level = np.interp(grid, *points[name]) * vdd
        table.append(vdd - level if name == "trk" and invert_trk else level)
    return np.column_stack(table)


def write_wrdata(path, table, layout="names"):
    lines = []
    if layout == "names":
        lines.append(" ".join(["time"] + [f"v({name})" for name in SIGNALS]))
        rows = table
    elif layout == "bare":
        rows = table
    elif layout == "pairs":
        rows = np.column_stack([column for index in range(1, table.shape[1]) for column in (table[:, 0], table[:, index])])
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_samples(codes):
    return [(frame * FRAME + HOLD + EDGE / 2, int(code)) for frame, code in enumerate(codes) if code is not None]


# SINE FIT
@pytest.mark.parametrize("gain, phase", [(0.95, 0.3), (-0.95, 0.3), (0.475, -0.2), (1.0, 0.0)])
def test_sine_recovered(gain, phase):
    times, codes = sine_codes(gain, phase)
    fit = fit_sine(times, codes, FREQUENCY, FRAME, IDEAL)

    assert fit.amplitude_ratio == pytest.approx(gain * math.cos(phase), abs=0.005)
    assert fit.code_ratio == pytest.approx(abs(gain), abs=0.005)
    assert fit.amplitude == pytest.approx(abs(gain) * IDEAL, abs=0.5)
    assert math.cos(fit.phase - phase) * np.sign(gain) == pytest.approx(1.0, abs=1e-4)
    assert fit.offset == pytest.approx(128, abs=0.3)
    assert fit.residual_lsb < 0.5
    assert fit.count == 22


def test_phase_reference_moves_in_phase_part():
    times, codes = sine_codes(0.95, 0.0)
    assert fit_sine(times, codes, FREQUENCY, FRAME, IDEAL).amplitude_ratio == pytest.approx(0.95, abs=0.005)
    late = fit_sine(times, codes, FREQUENCY, FRAME + 0.25e-3, IDEAL)
    assert abs(late.amplitude_ratio) < 0.01
    assert late.amplitude == pytest.approx(0.95 * IDEAL, abs=0.5)


@pytest.mark.parametrize("gain, lead_deg", [(0.9, 20.0), (0.9, -20.0), (0.8, 14.0), (0.8, 45.0)])
def test_code_ratio_is_the_peak_of_a_leading_sine(gain, lead_deg):
    times, codes = sine_codes(gain, math.radians(lead_deg))
    fit = fit_sine(times, codes, FREQUENCY, FRAME, IDEAL)
    assert fit.code_ratio == pytest.approx(gain, abs=0.004)
    assert fit.amplitude_ratio == pytest.approx(gain * math.cos(math.radians(lead_deg)), abs=0.004)


def test_constant_code_gives_no_amplitude():
    times, _ = sine_codes(0.0, 0.0)
    fit = fit_sine(times, np.full(times.size, 131), FREQUENCY, FRAME, IDEAL)
    assert abs(fit.amplitude_ratio) < 1e-9
    assert fit.offset == pytest.approx(131)
    assert fit.residual_lsb < 1e-9


def test_residual_of_known_error():
    times, codes = sine_codes(0.9, 0.0)
    codes[::2] += 2
    fit = fit_sine(times, codes, FREQUENCY, FRAME, IDEAL)
    assert fit.residual_lsb == pytest.approx(1.0, abs=0.15)


def test_twenty_codes_are_enough():
    times, codes = sine_codes(0.9, 0.1, frames=21)
    assert fit_sine(times, codes, FREQUENCY, FRAME, IDEAL).count == 20
    with pytest.raises(SineFitError, match="only 19 valid codes"):
        fit_sine(times[:19], codes[:19], FREQUENCY, FRAME, IDEAL)


@pytest.mark.parametrize("change", ["nan", "inf", "above", "below", "fraction", "text", "length", "order"])
def test_garbled_codes_fail(change):
    times, codes = sine_codes(0.9, 0.1)
    times, codes = list(times), list(codes)
    if change == "nan":
        codes[5] = float("nan")
    elif change == "inf":
        times[5] = float("inf")
    elif change == "above":
        codes[5] = 256
    elif change == "below":
        codes[5] = -1
    elif change == "fraction":
        codes[5] = 12.5
    elif change == "text":
        codes[5] = "x7"
    elif change == "length":
        codes = codes[:-1]
    elif change == "order":
        times[4], times[5] = times[5], times[4]
    with pytest.raises(SineFitError):
        fit_sine(times, codes, FREQUENCY, FRAME, IDEAL)


@pytest.mark.parametrize("times, codes", [(None, None), ([], []), ([[1.0, 2.0]], [[1, 2]])])
def test_missing_codes_fail(times, codes):
    with pytest.raises(SineFitError):
        fit_sine(times, codes, FREQUENCY, FRAME, IDEAL)


# WRDATA DECODING
@pytest.mark.parametrize("layout", ["names", "bare", "pairs"])
def test_codes_placed_at_hold_edges(tmp_path, layout):
    codes = [None, 0, 255, 173, 1, 128, 127, 170, 85]
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms(codes), layout)
    samples = read_wrdata(path, 1.8)

    assert [code for _, code in samples] == [code for code in codes if code is not None]
    for (time, _), (want, _) in zip(samples, expected_samples(codes)):
        assert time == pytest.approx(want, abs=1e-10)


def test_last_pulse_cut_by_the_end_is_left_out(tmp_path):
    table = frame_waveforms([None, 10, 20])
    cut = table[table[:, 0] < 3 * FRAME + 2.5 * CLOCK]
    samples = read_wrdata(write_wrdata(tmp_path / "run.txt", cut), 1.8)
    assert [code for _, code in samples] == [10]


def test_inverted_trk_fails(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None, 10, 20], invert_trk=True))
    with pytest.raises(SineFitError, match="polarity"):
        read_wrdata(path, 1.8)


def test_swapped_columns_fail(tmp_path):
    table = frame_waveforms([None, 10, 20])
    table[:, [1, 2]] = table[:, [2, 1]]
    with pytest.raises(SineFitError):
        read_wrdata(write_wrdata(tmp_path / "run.txt", table, "bare"), 1.8)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SineFitError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", 1.8)


def test_empty_file_fails(tmp_path):
    (tmp_path / "run.txt").write_text("\n")
    with pytest.raises(SineFitError, match="empty"):
        read_wrdata(tmp_path / "run.txt", 1.8)


def test_missing_column_fails(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None, 10]))
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:7] + line.split()[8:]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SineFitError, match="no column data3"):
        read_wrdata(path, 1.8)


def test_unparsable_line_fails(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None, 10, 20]))
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SineFitError, match="cannot parse line 21"):
        read_wrdata(path, 1.8)


def test_middle_level_fails(tmp_path):
    table = frame_waveforms([None, 10, 20])
    table[(table[:, 0] > FRAME) & (table[:, 0] < 2 * FRAME), 1 + SIGNALS.index("data4")] = 0.9
    with pytest.raises(SineFitError, match="data4"):
        read_wrdata(write_wrdata(tmp_path / "run.txt", table), 1.8)


def test_wrong_supply_fails(tmp_path):
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None, 10, 20]))
    with pytest.raises(SineFitError, match="neither low nor high"):
        read_wrdata(path, 3.3)


# COMMAND LINE
def run_command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "sinefit.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    times, codes = sine_codes(0.95, 0.0)
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(codes)))
    done = run_command(path, "--t0", FRAME, "--vdd", 1.8)

    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["amplitude_ratio"]) == pytest.approx(0.95, abs=0.005)
    assert float(figures["code_ratio"]) == pytest.approx(0.95, abs=0.005)
    assert float(figures["residual_lsb"]) < 0.5
    assert int(figures["valid_codes"]) == 22


def test_command_prints_peak_beside_in_phase_part(tmp_path):
    times, codes = sine_codes(0.9, math.radians(20))
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(codes)))
    done = run_command(path, "--t0", FRAME, "--vdd", 1.8)

    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["code_ratio"]) == pytest.approx(0.9, abs=0.005)
    assert float(figures["amplitude_ratio"]) == pytest.approx(0.9 * math.cos(math.radians(20)), abs=0.005)


@pytest.mark.parametrize("case", ["absent", "few", "no_t0"])
def test_command_fails(tmp_path, case):
    path = tmp_path / "run.txt"
    if case == "few":
        write_wrdata(path, frame_waveforms([None] + list(range(100, 119))))
    arguments = [path, "--vdd", 1.8] + ([] if case == "no_t0" else ["--t0", FRAME])
    done = run_command(*arguments)
    assert done.returncode != 0
    assert "amplitude_ratio" not in done.stdout and "code_ratio" not in done.stdout


@pytest.mark.parametrize("gain, passes", [(0.95, True), (0.5, False), (1.9, False), (-0.95, False)])
def test_command_ratio_range(tmp_path, gain, passes):
    times, codes = sine_codes(gain, 0.0)
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(codes)))
    done = run_command(path, "--t0", FRAME, "--vdd", 1.8, "--ratio-range", 0.8, 1.2)

    assert (done.returncode == 0) == passes, done.stderr
    assert ("residual_lsb" in done.stdout) == passes


def test_command_lists_codes(tmp_path):
    times, codes = sine_codes(0.95, 0.0)
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(codes)))
    done = run_command(path, "--t0", FRAME, "--vdd", 1.8, "--print-codes")

    assert done.returncode == 0, done.stderr
    listed = [line.split() for line in done.stdout.splitlines() if line.strip().startswith("hold edge")]
    assert [int(words[-1]) for words in listed] == [int(code) for code in codes]


# CODES BEFORE A CHANGE OF BAND
def test_codes_before_bound(tmp_path):
    codes = [None, 10, 20, 30, 40, 50]
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms(codes))
    samples = read_wrdata(path, 1.8, before=4 * FRAME)
    assert [code for _, code in samples] == [10, 20, 30]
    assert [code for _, code in read_wrdata(path, 1.8, before=4 * FRAME + HOLD + EDGE)] == [10, 20, 30, 40]


@pytest.mark.parametrize("bound", [float("nan"), float("inf"), -4 * FRAME, 0.0, 4e3, 100 * FRAME])
def test_garbled_bound_fails(tmp_path, bound):
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None, 10, 20, 30]))
    with pytest.raises(SineFitError, match="outside the run"):
        read_wrdata(path, 1.8, before=bound)


def test_command_fits_codes_before_bound(tmp_path):
    times, codes = sine_codes(0.95, 0.0)
    tail = [255 - int(code) for code in codes[:6]]
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(codes) + [None, None] + tail))
    bound = 23 * FRAME + 10 * CLOCK

    done = run_command(path, "--t0", FRAME, "--vdd", 1.8, "--before", bound)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["amplitude_ratio"]) == pytest.approx(0.95, abs=0.005)
    assert int(figures["valid_codes"]) == 22

    whole = run_command(path, "--t0", FRAME, "--vdd", 1.8)
    assert whole.returncode == 0, whole.stderr
    assert "valid_codes = 28" in whole.stdout


@pytest.mark.parametrize("bound", ["1.152e3", "-1.152e-3", "1.152e-3x", "", "nan", str(10 * FRAME)])
def test_command_garbled_bound_fails(tmp_path, bound):
    times, codes = sine_codes(0.95, 0.0)
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(codes) + [None, None, 100]))
    done = run_command(path, "--t0", FRAME, "--vdd", 1.8, "--before", bound)
    assert done.returncode != 0
    assert "amplitude_ratio" not in done.stdout


def test_columns_by_name(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 5), np.arange(5.0), np.arange(5.0) * 2])
    path = tmp_path / "nodes.txt"
    path.write_text("time v(xafe.r) v(comp)\n" + "\n".join(" ".join(map(str, row)) for row in table) + "\n")
    columns = read_columns(path, ["comp", "r"])
    assert list(columns["r"]) == [0, 1, 2, 3, 4]
    assert list(columns["comp"]) == [0, 2, 4, 6, 8]
    with pytest.raises(SineFitError, match="no column holdp"):
        read_columns(path, ["comp", "holdp"])


# CODES AFTER A START TRANSIENT
def test_codes_after_bound(tmp_path):
    codes = [None, 10, 20, 30, 40, 50]
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms(codes))
    assert [code for _, code in read_wrdata(path, 1.8, after=2 * FRAME)] == [20, 30, 40, 50]
    assert [code for _, code in read_wrdata(path, 1.8, after=2 * FRAME + HOLD + EDGE)] == [30, 40, 50]
    assert [code for _, code in read_wrdata(path, 1.8, before=5 * FRAME, after=2 * FRAME)] == [20, 30, 40]


@pytest.mark.parametrize("before, after", [(None, float("nan")), (None, -FRAME), (None, 100 * FRAME),
                                           (3 * FRAME, 3 * FRAME), (2 * FRAME, 4 * FRAME)])
def test_garbled_after_bound_fails(tmp_path, before, after):
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None, 10, 20, 30, 40]))
    with pytest.raises(SineFitError, match="outside the run|no code can be held"):
        read_wrdata(path, 1.8, before=before, after=after)


def test_command_leaves_out_a_start_transient(tmp_path):
    times, codes = sine_codes(0.95, 0.0)
    kicked = codes.copy()
    kicked[0] += 12
    path = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(kicked)))

    whole = run_command(path, "--t0", FRAME, "--vdd", 1.8)
    later = run_command(path, "--t0", FRAME, "--vdd", 1.8, "--after", 2 * FRAME)
    assert whole.returncode == 0 and later.returncode == 0, whole.stderr + later.stderr
    whole, later = (dict(line.split(" = ") for line in done.stdout.splitlines()) for done in (whole, later))
    assert float(whole["residual_lsb"]) > 2
    assert float(later["residual_lsb"]) < 0.5
    assert float(later["code_ratio"]) == pytest.approx(0.95, abs=0.005)
    assert int(later["valid_codes"]) == 21

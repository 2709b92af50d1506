import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "sndr.py"
sys.path.insert(0, str(ROOT / "measure"))

from sndr import SineFit, SndrError, fit_sine, read_codes, select  # noqa: E402

RATE = 20e3
COUNT = 4096
CYCLES = 207  # coprime to COUNT


def tone(count=COUNT, cycles=CYCLES):
    times = np.arange(count) / RATE
    return times, cycles / count * RATE


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# KNOWN ANSWERS
def test_ideal_eight_bit_sine():
    times, frequency = tone()
    codes = np.clip(np.floor(128 + 128 * np.sin(2 * math.pi * frequency * times + 0.3)), 0, 255)
    assert fit_sine(times, codes, frequency).sndr_db == pytest.approx(6.02 * 8 + 1.76, abs=0.5)


@pytest.mark.parametrize("phase", [0.7, -2.5])
def test_sine_and_residual_of_known_size(phase):
    # The alternating term is orthogonal to the offset and to the tone, so the fit leaves
    # exactly 3 and the SNDR is 20 log10(100 / sqrt(2) / 3).
    times, frequency = tone()
    values = 50 + 100 * np.sin(2 * math.pi * frequency * times + phase) + 3 * (-1) ** np.arange(COUNT)
    fit = fit_sine(times, values, frequency)
    assert fit.amplitude == pytest.approx(100, abs=1e-9)
    assert fit.phase == pytest.approx(phase, abs=1e-9)
    assert fit.offset == pytest.approx(50, abs=1e-9)
    assert fit.residual_rms == pytest.approx(3, abs=1e-9)
    assert fit.sndr_db == pytest.approx(27.4473, abs=1e-4)


def test_phase_reference():
    times, frequency = tone()
    values = 10 * np.sin(2 * math.pi * frequency * (times - 1e-4)) + (-1) ** np.arange(COUNT)
    assert fit_sine(times, values, frequency, t0=1e-4).phase == pytest.approx(0, abs=1e-9)


def test_wrong_frequency_leaves_the_sine_in_the_residual():
    times, frequency = tone()
    values = 100 * np.sin(2 * math.pi * frequency * times) + (-1) ** np.arange(COUNT)
    assert fit_sine(times, values, frequency * 1.01).sndr_db < 10


# INPUTS THAT MUST FAIL
def test_too_few_samples():
    times, frequency = tone(count=15, cycles=1)
    with pytest.raises(SndrError, match="at least 16"):
        fit_sine(times, np.sin(2 * math.pi * frequency * times), frequency)


def test_no_residual_fails():
    with pytest.raises(SndrError, match="unbounded"):
        SineFit(amplitude=100.0, phase=0.0, offset=128.0, residual_rms=0.0, count=256).sndr_db


@pytest.mark.parametrize("times, values, message", [
    ([0, 1, 1, 2] * 5, [1, 2, 3, 4] * 5, "rise"),
    (list(range(20)), [1.0] * 19 + [math.nan], "NaN"),
    (list(range(20)), list(range(19)), "19 values"),
])
def test_bad_vectors(times, values, message):
    with pytest.raises(SndrError, match=message):
        fit_sine(times, values, 1e3)


def test_select_takes_codes_after_a_time():
    times, codes = np.arange(10.0), np.arange(10)
    kept_times, kept_codes = select(times, codes, after=4, count=3)
    assert list(kept_times) == [4, 5, 6] and list(kept_codes) == [4, 5, 6]
    with pytest.raises(SndrError, match="6 codes after 4"):
        select(times, codes, after=4, count=7)


def test_code_out_of_range(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1e-4 12\n2e-4 256\n")
    with pytest.raises(SndrError, match="line 2"):
        read_codes(path)


# COMMAND LINE
def test_command_line_known_answer(tmp_path):
    times, frequency = tone()
    codes = np.clip(np.floor(128 + 128 * np.sin(2 * math.pi * frequency * times)), 0, 255).astype(int)
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{time:.9e} {code}\n" for time, code in zip(times, codes)))
    done = run(path, "--frequency", frequency)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["sndr_db"] == pytest.approx(49.92, abs=0.5)
    assert result["amplitude_codes"] == pytest.approx(128, abs=0.5)
    assert result["codes"] == COUNT


@pytest.mark.parametrize("path, message", [
    (CASES / "sndr_garbled.txt", "line 3 is not 'time code'"),
    (CASES / "sndr_short.txt", "only 12 samples"),
    (CASES / "sndr_missing.txt", "cannot read"),
])
def test_command_line_fails(path, message):
    done = run(path, "--frequency", 1000)
    assert done.returncode != 0
    assert message in done.stderr
    assert "sndr_db" not in done.stdout


def test_command_line_too_few_after_the_start():
    done = run(CASES / "sndr_short.txt", "--frequency", 1000, "--after", 3e-4, "--count", 10)
    assert done.returncode != 0 and "asked for" in done.stderr

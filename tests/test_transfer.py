import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "transfer.py"
sys.path.insert(0, str(ROOT / "measure"))

from transfer import TransferError, linearity  # noqa: E402

HITS = 40  # samples per LSB of ramp


def ramp_codes(widths=None):
    """Codes of a ramp over a converter whose inner codes 1 to 254 have the given widths (LSB)."""
    widths = np.ones(254) if widths is None else np.asarray(widths, dtype=float)
    transitions = np.concatenate([[0.0], np.cumsum(widths)])  # into codes 1 to 255
    level = np.arange(-5 * HITS, (transitions[-1] + 5) * HITS) / HITS + 0.5 / HITS
    return np.searchsorted(transitions, level, side="right")


def widths_with(changes):
    widths = np.ones(254)
    for code, width in changes.items():
        widths[code - 1] = width
    return widths


def test_ideal_converter():
    result = linearity(ramp_codes())
    assert np.abs(result.dnl).max() < 1e-9 and np.abs(result.inl).max() < 1e-9
    assert result.mean_hits == pytest.approx(HITS) and result.missing == []


@pytest.mark.parametrize("first, second, inl", [(1.5, 0.5, 0.5), (0.5, 1.5, -0.5)])
def test_wide_and_narrow_codes_in_both_orders(first, second, inl):
    result = linearity(ramp_codes(widths_with({100: first, 101: second})))
    assert result.dnl[100 - 1] == pytest.approx(first - 1, abs=1e-9)
    assert result.dnl[101 - 1] == pytest.approx(second - 1, abs=1e-9)
    assert result.inl[101 - 1] == pytest.approx(inl, abs=1e-9)
    assert result.inl_worst == pytest.approx(inl, abs=1e-9)
    assert abs(result.dnl_worst) == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("changes, dnl_worst, inl_worst", [
    ({20: 1.25, 21: 0.75, 200: 0.4, 201: 1.3, 202: 1.3}, -0.6, -0.6),
    ({20: 0.4, 21: 1.3, 22: 1.3, 200: 1.25, 201: 0.75}, -0.6, -0.6),
    ({20: 1.6, 21: 0.7, 22: 0.7, 200: 0.75, 201: 1.25}, 0.6, 0.6),
    ({20: 0.75, 21: 1.25, 200: 1.6, 201: 0.7, 202: 0.7}, 0.6, 0.6),
])
def test_worst_is_the_largest_magnitude_wherever_it_lies(changes, dnl_worst, inl_worst):
    result = linearity(ramp_codes(widths_with(changes)))
    assert result.dnl_worst == pytest.approx(dnl_worst, abs=1e-9)
    assert result.inl_worst == pytest.approx(inl_worst, abs=1e-9)


def test_missing_code():
    result = linearity(ramp_codes(widths_with({50: 0.0, 51: 2.0})))
    assert result.missing == [50]
    assert result.dnl[50 - 1] == pytest.approx(-1)


def test_ramp_short_of_an_end_fails():
    codes = ramp_codes()
    with pytest.raises(TransferError, match="code 255"):
        linearity(codes[codes < 255])


def test_too_few_hits_fail():
    with pytest.raises(TransferError, match="at least 8"):
        linearity(ramp_codes()[::10])


def test_command_line(tmp_path):
    codes = ramp_codes(widths_with({100: 1.5, 101: 0.5}))
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{k * 50e-6:.9e} {code}\n" for k, code in enumerate(codes)))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "inl_worst_lsb = 0.5000" in done.stdout and "missing_codes = 0" in done.stdout


@pytest.mark.parametrize("path, message", [
    (CASES / "sndr_garbled.txt", "line 3"),
    (CASES / "transfer_missing.txt", "cannot read"),
    (CASES / "sndr_short.txt", "code 0 and code 255"),
])
def test_command_line_fails(path, message):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode != 0 and message in done.stderr

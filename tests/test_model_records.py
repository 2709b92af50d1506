import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from model import PARAMETERS, BenchError  # noqa: E402


@pytest.mark.parametrize("amplitude, level", [(128, 0.0), (64, -6.0206)])
def test_spectrum_of_a_sine_on_a_bin(amplitude, level):
    count, cycles = 2048, 103
    codes = 128 + amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count + 0.4)
    spectrum = model_records.spectrum_dbfs(codes)
    assert spectrum[cycles] == pytest.approx(level, abs=1e-6)
    assert np.delete(spectrum, cycles).max() < -200


def test_parameters_are_read_by_name(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("".join(f"{name} {index}.5\n" for index, name in enumerate(PARAMETERS)))
    parameters = model_records.read_parameters(path)
    assert parameters["lfp_gain"] == 0.5 and parameters["cmp_delay_ns"] == len(PARAMETERS) - 0.5


def test_incomplete_parameters_fail(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text("lfp_gain 100\n")
    with pytest.raises(BenchError, match="gives no lfp_hp_hz"):
        model_records.read_parameters(path)
    with pytest.raises(BenchError, match="run the model bench first"):
        model_records.read_parameters(tmp_path / "missing.txt")

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_records  # noqa: E402
from model import PARAMETERS, BenchError  # noqa: E402
from sndr import SndrError  # noqa: E402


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


# CHANNEL SNDR
def test_record_deck_runs_the_channel_in_ap_at_code_2():
    deck = model_records.record_deck("/run/header.spice", "/run/cells.spice", 4.16e-3, 1015.625)
    lines = deck.splitlines()
    assert "vsp sp 0 sin(0 2.080000e-03 1015.625 5.125e-05)" in lines
    assert "vsn sn 0 sin(0 -2.080000e-03 1015.625 5.125e-05)" in lines
    assert "vmode mode 0 {vdd}" in lines and not any(line.startswith("vmode mode 0 pwl") for line in lines)
    assert ["vtrim0 fs_trim0 0 0", "vtrim1 fs_trim1 0 {vdd}", "vtrim2 fs_trim2 0 0"] == [
        line for line in lines if line.startswith("vtrim")]
    assert "xafe vdd 0 inp inn iref mode fs_trim0 fs_trim1 fs_trim2 settle trk rst step ramp comp afe" in lines
    assert deck.count(".control") == 1 and "meas tran" not in deck


def test_record_deck_writes_only_the_fitted_frames():
    deck = model_records.record_deck("h", "n", 4e-3, 1015.625)
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    _, step, end, start = tran.split()
    frame, clock = 50e-6, 156.25e-9
    first_hold = 51.25e-6 + 80 * frame + 28 * clock
    assert first_hold - 28 * clock < float(start) < first_hold
    last_valid = 51.25e-6 + (80 + 128) * frame + 2 * clock
    assert last_valid < float(end) < last_valid + 20 * clock
    assert step == "50n"


def test_record_deck_refuses_a_channel_bench_without_its_sources(tmp_path, monkeypatch):
    bench = tmp_path / "channel.sp"
    bench.write_text("title\nvsp sp 0 sin(0 2m 1k 51.25u)\nvmode mode 0 0\n.end\n")
    monkeypatch.setattr(model_records, "CHANNEL", bench)
    with pytest.raises(BenchError, match="not"):
        model_records.record_deck("h", "n", 4e-3, 1e3)


def test_fitted_codes_start_after_the_decay():
    frame = 50e-6
    times = 4.375e-6 + np.arange(300) * frame
    codes = np.arange(300) % 256
    kept_times, kept_codes = model_records.fitted_codes(times, codes)
    assert kept_times.size == 128 and kept_codes[0] == 80 and kept_codes[-1] == 207
    with pytest.raises(SndrError, match="128 asked for"):
        model_records.fitted_codes(times[:150], codes[:150])


def test_record_tone_falls_at_distinct_phases():
    frame = 320 * 156.25e-9
    frequency = model_records.RECORD_CYCLES / 256 / frame
    assert frequency == pytest.approx(1015.625)
    phases = np.round((np.arange(model_records.RECORD_CODES) * model_records.RECORD_CYCLES) % 256)
    assert len(set(phases)) == model_records.RECORD_CODES


def test_model_records_need_their_parameters_and_model(capsys):
    assert model_records.main(["spectrum"]) == 1
    assert "needs a parameter file, --model and --out" in capsys.readouterr().err


def test_channel_sndr_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_records.main(["channel-sndr"]) == 1
    assert "run through signoff" in capsys.readouterr().err

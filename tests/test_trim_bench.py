import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from test_sinefit import FRAME, frame_waveforms, sine_codes, write_wrdata  # noqa: E402


def sources(deck):
    return dict(re.findall(r"(?m)^vtrim([0-2]) fs_trim\1 0 (\S+)$", deck))


@pytest.mark.parametrize("code, levels", [
    (2, {"0": "0", "1": "{vdd}", "2": "0"}),
    (6, {"0": "0", "1": "{vdd}", "2": "{vdd}"}),
    (1, {"0": "{vdd}", "1": "0", "2": "0"}),
    (7, {"0": "{vdd}", "1": "{vdd}", "2": "{vdd}"}),
    (0, {"0": "0", "1": "0", "2": "0"}),
])
def test_trim_sources(code, levels):
    assert sources(trim.trim_deck(code, "header.spice", "cells.spice")) == levels


def test_deck_is_the_channel_to_its_lfp_end():
    deck = trim.trim_deck(6, "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in deck and ".include" not in "\n".join(lines[3:])
    assert f'simulation="{ROOT}/build/cosim/controller_cosim.so"' in deck
    assert "xafe vdd 0 inp inn iref mode fs_trim0 fs_trim1 fs_trim2 settle trk rst step ramp comp afe" in deck
    assert deck.count(".control") == 1 and deck.count(".endc") == 1
    assert re.search(r"(?m)^tran 50n 0\.001152$", deck)
    assert "meas" not in deck and "power" not in deck
    assert lines[-1] == ".end"


def test_channel_without_trim_sources_fails(tmp_path, monkeypatch):
    deck = tmp_path / "channel.sp"
    deck.write_text("title\nvtrim0 fs_trim0 0 0\nvtrim1 fs_trim1 0 {vdd}\n.end\n")
    monkeypatch.setattr(trim, "CHANNEL", deck)
    with pytest.raises(trim.BenchError, match=r"bits \[0, 1\]"):
        trim.trim_deck(2, "header.spice", "cells.spice")


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 1
    assert "run through signoff" in capsys.readouterr().err


@pytest.mark.parametrize("code, gain, passes", [(6, 0.9, True), (6, 1.1, False), (6, 0.5, False), (2, 1.1, True),
                                                (0, 1.2, True), (7, 0.62, True), (7, 0.5, False)])
def test_fit_holds_the_channel_range_scaled_by_the_code(tmp_path, monkeypatch, code, gain, passes):
    times, codes = sine_codes(gain, 0.0)
    waves = write_wrdata(tmp_path / f"code{code}.txt", frame_waveforms([None] + list(codes)))
    monkeypatch.setattr(trim, "SETTLE_FALL", FRAME)
    if passes:
        assert trim.fit(code, waves, tmp_path, 1.8) == pytest.approx(gain, abs=0.005)
    else:
        with pytest.raises(trim.BenchError, match="outside"):
            trim.fit(code, waves, tmp_path, 1.8)

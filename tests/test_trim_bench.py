import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from fullscale import Headroom  # noqa: E402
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
        ratio, residual = trim.fit(code, waves, tmp_path, 1.8)
        assert ratio == pytest.approx(gain, abs=0.005) and residual < 0.5
    else:
        with pytest.raises(trim.BenchError, match="outside"):
            trim.fit(code, waves, tmp_path, 1.8)


# AP DECK
def electrodes(deck):
    return dict(re.findall(r"(?m)^vs([pn]) s\1 0 sin\((.*)\)$", deck))


def test_ap_deck_has_mode_high_from_the_start_and_the_phase_given():
    deck = trim.trim_deck(6, "header.spice", "cells.spice", band="ap", start_phase_deg=-16.96)
    assert re.findall(r"(?m)^vmode .*$", deck) == ["vmode mode 0 {vdd}"]
    assert electrodes(deck) == {"p": "0 2m 1k 51.25u 0 -16.9600", "n": "0 -2m 1k 51.25u 0 -16.9600"}
    assert sources(deck) == {"0": "0", "1": "{vdd}", "2": "{vdd}"}
    assert re.search(r"(?m)^tran 50n 0\.001152$", deck)
    assert re.search(r"(?m)^wrdata ap_code6\.txt ", deck)


def test_lfp_deck_keeps_the_channel_stimulus():
    deck = trim.trim_deck(2, "header.spice", "cells.spice")
    assert re.findall(r"(?m)^vmode .*$", deck) == ["vmode mode 0 pwl(0 0 1.152m 0 1.152002m {vdd})"]
    assert electrodes(deck) == {"p": "0 2m 1k 51.25u", "n": "0 -2m 1k 51.25u"}
    assert re.search(r"(?m)^wrdata code2\.txt ", deck)


def test_unknown_band_fails():
    with pytest.raises(trim.BenchError, match="no band"):
        trim.trim_deck(2, "header.spice", "cells.spice", band="AP")


def test_channel_without_electrode_sine_fails(tmp_path, monkeypatch):
    deck = tmp_path / "channel.sp"
    deck.write_text(trim.CHANNEL.read_text().replace("vsn sn 0 sin(0 -2m 1k 51.25u)", "vsn sn 0 0"))
    monkeypatch.setattr(trim, "CHANNEL", deck)
    with pytest.raises(trim.BenchError, match=r"electrodes \['p'\]"):
        trim.trim_deck(2, "header.spice", "cells.spice", band="ap", start_phase_deg=-17)


def test_simulate_gives_the_lfp_run_by_default(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(trim, "run_ngspice", lambda name, text, folder: decks.setdefault(name, text))
    assert trim.simulate(2, tmp_path, "header.spice", "cells.spice") == tmp_path / "code2.txt"
    assert trim.simulate(2, tmp_path, "header.spice", "cells.spice", band="ap", start_phase_deg=-15) == \
        tmp_path / "ap_code2.txt"
    assert "pwl(0 0 1.152m" in decks["code2"] and "vmode mode 0 {vdd}" in decks["ap_code2"]
    saved = " ".join(f"v({name})" for name in trim.SAVED)
    assert f"wrdata code2.txt {saved}" in decks["code2"]


# PHASE OF THE AP HIGH-PASS
# A first-order high-pass whose conductance rises with MODE: 2.0 Hz with MODE low and about
# 288 Hz with MODE at 1.8 V.
KNOWN_CELLS = """.subckt highpass sp sn mode
c1p sp outp 1u
c1n sn outn 1u
rp outp 0 {r}
rn outn 0 {r}
gp outp 0 poly(2) outp 0 mode 0 0 0 0 0 {g}
gn outn 0 poly(2) outn 0 mode 0 0 0 0 0 {g}
.ends
"""
KNOWN_BENCH = """known first-order high-pass in each band
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
vmode mode 0 {vdd}
xafe sp sn mode highpass
.control
op
.endc
.end
"""


def known_response(tmp_path, monkeypatch, resistance, conductance_per_volt, bench=KNOWN_BENCH):
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(KNOWN_CELLS.format(r=resistance, g=conductance_per_volt))
    (tmp_path / "known.sp").write_text(bench)
    monkeypatch.setattr(trim, "RESPONSE", tmp_path / "known.sp")
    return trim.measure_lead(tmp_path, str(tmp_path / "header.spice"), str(tmp_path / "cells.spice"))


@pytest.mark.parametrize("resistance, conductance_per_volt", [(79577, 1e-3), (79577, 2e-3), (7957.7, 0.4e-3)])
def test_lead_of_a_known_high_pass(tmp_path, monkeypatch, resistance, conductance_per_volt):
    lead, figures = known_response(tmp_path, monkeypatch, resistance, conductance_per_volt)
    lfp_hz = 1 / (2 * math.pi * resistance * 1e-6)
    ap_hz = (1 / resistance + 1.8 * conductance_per_volt) / (2 * math.pi * 1e-6)
    assert figures["ap_phase_deg"] == pytest.approx(math.degrees(math.atan(ap_hz / 1e3)), abs=1e-3)
    assert lead == pytest.approx(math.degrees(math.atan(ap_hz / 1e3) - math.atan(lfp_hz / 1e3)), abs=1e-3)


def test_response_deck_without_ap_mode_fails(tmp_path, monkeypatch):
    with pytest.raises(trim.BenchError, match="MODE source"):
        known_response(tmp_path, monkeypatch, 79577, 1e-3, KNOWN_BENCH.replace("{vdd}", "0"))


def test_response_deck_is_the_ap_bench_circuit():
    deck = trim.response_deck("header.spice", "cells.spice")
    assert "vmode mode 0 {vdd}" in deck and "noise" not in deck.lower().split(".control")[1]
    assert deck.count(".control") == 1 and re.findall(r"(?m)^ac lin 1 1k 1k$", deck) == ["ac lin 1 1k 1k"] * 2
    assert deck.index("alter vmode dc=0") > deck.index("ap_phase_deg")


RESPONSE_LOG = "ap_phase_deg = 12.391\nap_gain_1k_db = 40.7266\nlfp_phase_deg = -4.57309\nlfp_gain_1k_db = 39.9497\n"


def test_read_lead():
    lead, figures = trim.read_lead("Doing analysis\n" + RESPONSE_LOG)
    assert lead == pytest.approx(16.96409)
    assert figures["lfp_gain_1k_db"] == 39.9497


@pytest.mark.parametrize("change", ["no lfp", "no ap", "text", "nan", "swapped", "no gain", "twice"])
def test_missing_or_garbled_response_fails(change):
    log = RESPONSE_LOG
    if change == "no lfp":
        log = log.replace("lfp_phase_deg = -4.57309\n", "")
    elif change == "no ap":
        log = log.replace("ap_phase_deg = 12.391\n", "")
    elif change == "text":
        log = log.replace("12.391", "12.x")
    elif change == "nan":
        log = log.replace("12.391", "nan")
    elif change == "swapped":
        log = log.replace("12.391", "X").replace("-4.57309", "12.391").replace("X", "-4.57309")
    elif change == "no gain":
        log = log.replace("ap_gain_1k_db = 40.7266\n", "")
    elif change == "twice":
        log += "ap_phase_deg = 12.5\n"
    with pytest.raises(trim.BenchError):
        trim.read_lead(log)


# WHOLE BENCH ON SYNTHETIC RUNS
def fake_runs(gains, broken=None, response=RESPONSE_LOG):
    """A stand-in for ngspice: each channel run converts a sine of gains[band] at code 2,
    scaled by the ramp current; broken names a run that writes garbage or nothing."""
    decks = {}

    def run(name, text, folder):
        decks[name] = text
        if name == "response":
            return response
        band, code = ("ap", int(name[len("ap_code"):])) if name.startswith("ap_") else ("lfp", int(name[len("code"):]))
        waves = folder / f"{name}.txt"
        if name == broken:
            waves.write_text("time v(trk)\n0 garbled\n")
            return ""
        if broken == f"no {name}":
            return ""
        _, codes = sine_codes(gains[band] * 16 / (14 + code), 0.0)
        write_wrdata(waves, frame_waveforms([None] + list(codes)))
        return ""

    return run, decks


def run_bench(tmp_path, monkeypatch, gains, broken=None, failing=None):
    run, decks = fake_runs(gains, broken)
    rooms = []

    def checked(name, text, folder):
        if name == failing:
            raise trim.BenchError(f"ngspice failed in {name}: timestep too small")
        return run(name, text, folder)

    monkeypatch.setattr(trim, "run_ngspice", checked)
    monkeypatch.setattr(trim, "SETTLE_FALL", FRAME)
    monkeypatch.setattr(trim, "read_headroom", lambda path, *rest: rooms.append(path.name) or
                        Headroom(0.05, 0.5, 0.02, 0.4, 0.35, 20))
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8"}.items():
        monkeypatch.setenv(name, value)
    return trim.main(), decks, rooms


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("gains, larger", [({"lfp": 1.0, "ap": 1.1}, "ap"), ({"lfp": 1.1, "ap": 1.0}, "lfp")])
def test_bench_picks_on_the_larger_band(tmp_path, monkeypatch, capsys, gains, larger):
    status, decks, rooms = run_bench(tmp_path, monkeypatch, gains)
    printed = figures(capsys.readouterr().out)
    assert status == 0
    assert printed["trim_code"] == 6 and printed["trim_runs"] == 2
    assert printed["hp_lead_deg"] == pytest.approx(16.964, abs=1e-3)
    assert printed["ratio_lfp_code2"] == pytest.approx(gains["lfp"], abs=0.005)
    assert printed["ratio_ap_code2"] == pytest.approx(gains["ap"], abs=0.005)
    for band in ("lfp", "ap"):
        assert printed[f"ratio_{band}"] == pytest.approx(gains[band] * 16 / 20, abs=0.005)
        assert printed[f"full_scale_{band}_mv"] == pytest.approx(5 * 117 / 128 / (gains[band] * 16 / 20), abs=0.03)
    assert "full_scale_mv" not in printed
    assert rooms == [trim.run_name(6, larger) + ".txt"]
    assert sorted(decks) == ["ap_code2", "ap_code6", "code2", "code6", "response"]
    assert electrodes(decks["ap_code6"])["p"] == "0 2m 1k 51.25u 0 -16.9641"
    assert electrodes(decks["code6"])["p"] == "0 2m 1k 51.25u"


@pytest.mark.parametrize("broken", ["ap_code2", "no ap_code2", "ap_code6"])
def test_missing_or_garbled_ap_run_fails(tmp_path, monkeypatch, capsys, broken):
    status, decks, rooms = run_bench(tmp_path, monkeypatch, {"lfp": 1.0, "ap": 1.1}, broken)
    out, err = capsys.readouterr()
    assert status == 1
    assert "full_scale" not in out and "error" in err and not rooms


@pytest.mark.parametrize("failing", ["ap_code2", "ap_code6", "response"])
def test_failed_simulation_fails(tmp_path, monkeypatch, capsys, failing):
    status, _, rooms = run_bench(tmp_path, monkeypatch, {"lfp": 1.0, "ap": 1.1}, failing=failing)
    out, err = capsys.readouterr()
    assert status == 1 and "timestep too small" in err
    assert "full_scale" not in out and not rooms


@pytest.mark.parametrize("band, passes", [("ap", True), ("lfp", False)])
def test_ap_fit_leaves_out_the_first_code(tmp_path, monkeypatch, band, passes):
    times, codes = sine_codes(1.0, 0.0)
    codes[:2] += 14
    waves = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(codes)))
    monkeypatch.setattr(trim, "SETTLE_FALL", FRAME)
    monkeypatch.setattr(trim, "AP_FIT_AFTER", 3 * FRAME)
    if passes:
        ratio, residual = trim.fit(2, waves, tmp_path, 1.8, band)
        assert ratio == pytest.approx(1.0, abs=0.005) and residual < 0.5
        assert "valid_codes = 20" in (tmp_path / "fit_ap_code2.txt").read_text()
    else:
        with pytest.raises(trim.TrimError, match="did not convert cleanly"):
            trim.fit(2, waves, tmp_path, 1.8, band)


@pytest.mark.parametrize("band_gain, gain, passes", [(1.09, 1.215, True), (1.0, 1.215, False), (1.09, 0.85, False),
                                                     (1.09, 0.9, True)])
def test_ap_window_follows_the_band_gain(tmp_path, monkeypatch, band_gain, gain, passes):
    times, codes = sine_codes(gain, 0.0)
    waves = write_wrdata(tmp_path / "run.txt", frame_waveforms([None] + list(codes)))
    monkeypatch.setattr(trim, "SETTLE_FALL", FRAME)
    if passes:
        assert trim.fit(2, waves, tmp_path, 1.8, "ap", band_gain)[0] == pytest.approx(gain, abs=0.005)
    else:
        with pytest.raises(trim.BenchError, match="outside"):
            trim.fit(2, waves, tmp_path, 1.8, "ap", band_gain)


@pytest.mark.parametrize("band_gain", [0.0, -1.09, float("nan")])
def test_garbled_band_gain_fails(tmp_path, band_gain):
    with pytest.raises(trim.BenchError, match="gain over"):
        trim.fit(2, tmp_path / "run.txt", tmp_path, 1.8, "ap", band_gain)


def test_bench_scales_the_ap_window_by_the_measured_band_gain(tmp_path, monkeypatch, capsys):
    status, _, _ = run_bench(tmp_path, monkeypatch, {"lfp": 1.13, "ap": 1.235})
    printed = figures(capsys.readouterr().out)
    assert status == 0 and printed["ratio_ap_code2"] == pytest.approx(1.235, abs=0.005)
    assert printed["trim_code"] == 7

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from model import CLOCK, FRAME_CLOCKS, RAMP_START, STEP_END, STEP_START, BenchError  # noqa: E402


def response(gain, high_pass, low_pass, start=0.01, peak_db=0.0):
    """A first-order band-pass on the benches' grid of 20 points a decade, optionally with a
    bump of peak_db around the high-pass corner."""
    frequency = 10 ** np.arange(math.log10(start), 6 + 1e-9, 0.05)
    gain_db = np.array([20 * math.log10(model.first_order(f, gain, high_pass, low_pass)) for f in frequency])
    gain_db += peak_db * np.exp(-np.log10(frequency / (3 * high_pass)) ** 2 / 0.05)
    return frequency, gain_db


# LNA BAND
def test_first_order_at_its_corners():
    assert model.first_order(2.0, 100, 2.0, 1e9) == pytest.approx(100 / math.sqrt(2), rel=1e-6)
    assert model.first_order(9e3, 100, 1e-9, 9e3) == pytest.approx(100 / math.sqrt(2), rel=1e-6)
    assert model.first_order(1e3, 100, 2.0, 9e3) == pytest.approx(100 / math.sqrt(1 + 1 / 81), rel=1e-4)


@pytest.mark.parametrize("gain, high_pass, low_pass", [(100, 2.8, 12.5e3), (113.8, 340, 9150), (50, 300, 9000)])
def test_fit_band_recovers_a_first_order_band(gain, high_pass, low_pass):
    fitted = model.fit_band(*response(gain, high_pass, low_pass))
    assert fitted == pytest.approx((gain, high_pass, low_pass), rel=5e-3)


def test_fit_band_holds_the_gain_under_peaking_at_a_corner():
    fitted_gain, _, low_pass = model.fit_band(*response(100, 3.0, 12e3, peak_db=0.7))
    assert 20 * math.log10(fitted_gain) == pytest.approx(40, abs=0.02)
    assert low_pass == pytest.approx(12e3, rel=2e-3)


def test_fit_band_without_a_high_pass_corner_fails():
    frequency, gain_db = response(100, 2.0, 9e3, start=100)
    with pytest.raises(BenchError, match="never rises"):
        model.fit_band(frequency, gain_db)


def test_response_at_reads_the_sweep_and_refuses_outside_it():
    frequency, gain_db = response(100, 2.0, 9e3)
    assert model.response_at(frequency, gain_db, 1e3) == pytest.approx(
        20 * math.log10(model.first_order(1e3, 100, 2.0, 9e3)), abs=1e-9)
    with pytest.raises(BenchError, match="outside"):
        model.response_at(frequency, gain_db, 2e6)


# DISTORTION
def polynomial_record(k2, k3, amplitude=0.5, phase=0.3, frequency=1e3, periods=4, step=2e-6, k5=0.0):
    time = np.arange(0, periods / frequency + step / 2, step) + 4e-3
    v = amplitude * np.sin(2 * math.pi * frequency * time + phase)
    return time, v + k2 * v**2 + k3 * v**3 + k5 * v**5


@pytest.mark.parametrize("k2, k3, k5", [(0.02, -0.11, 0.0), (-0.02, 0.11, 0.0), (0.05, 0.0, 0.0), (0.0, -0.2, 0.0),
                                        (0.01, -0.1, 0.4), (0.0, 0.1, -0.4), (0.0, 0.0, 0.3)])
def test_polynomial_gives_its_harmonics_and_is_recovered(k2, k3, k5):
    amplitude = 0.5
    measured = model.distortion(*polynomial_record(k2, k3, amplitude, k5=k5), 1e3)
    assert measured.hd2 == pytest.approx(k2 * amplitude**2 / 2, abs=1e-9)
    assert measured.hd3 == pytest.approx(k3 * amplitude**3 / 4 + 5 * k5 * amplitude**5 / 16, abs=1e-9)
    assert measured.hd5 == pytest.approx(k5 * amplitude**5 / 16, abs=1e-9)
    assert measured.fundamental == pytest.approx(
        amplitude + 3 * k3 * amplitude**3 / 4 + 10 * k5 * amplitude**5 / 16, rel=1e-9)
    assert model.polynomial(measured) == pytest.approx((k2, k3, k5), abs=1e-7)


def test_second_third_and_fifth_harmonics_are_not_swapped():
    only_second = model.distortion(*polynomial_record(0.05, 0.0), 1e3)
    only_third = model.distortion(*polynomial_record(0.0, 0.05), 1e3)
    only_fifth = model.distortion(*polynomial_record(0.0, 0.0, k5=0.5), 1e3)
    assert abs(only_second.hd3) < 1e-9 and abs(only_second.hd5) < 1e-9 and only_second.hd2 > 1e-3
    assert abs(only_third.hd2) < 1e-9 and abs(only_third.hd5) < 1e-9 and only_third.hd3 > 1e-3
    assert abs(only_fifth.hd2) < 1e-9 and only_fifth.hd5 > 5e-4
    assert model.polynomial(only_fifth) == pytest.approx((0.0, 0.0, 0.5), abs=1e-7)


def test_sign_follows_the_fundamental_not_the_time_origin():
    for phase in (0.0, 1.0, 2.5, -2.0):
        measured = model.distortion(*polynomial_record(-0.04, 0.08, phase=phase, k5=-0.1), 1e3)
        assert measured.hd2 < 0 < measured.hd3 and measured.hd5 < 0
        assert measured.skew2_deg == pytest.approx(0, abs=1e-4) and measured.skew3_deg == pytest.approx(0, abs=1e-4)
        assert measured.skew5_deg == pytest.approx(0, abs=1e-4)


def test_a_harmonic_off_its_memoryless_phase_keeps_its_whole_amplitude():
    time = np.arange(0, 4e-3, 2e-6)
    angle = 2 * math.pi * 1e3 * time
    third = 0.005 * np.sin(3 * angle + math.radians(30))  # 30 degrees from a negative k3's +sin(3 psi)
    measured = model.distortion(time, 0.5 * np.sin(angle) + third, 1e3)
    assert measured.hd3 == pytest.approx(-0.005, rel=1e-6)
    assert measured.skew3_deg == pytest.approx(30, abs=1e-3)


def test_harmonics_need_whole_periods_and_a_uniform_record():
    time, values = polynomial_record(0.0, 0.0, periods=0.6)
    with pytest.raises(BenchError, match="0 periods"):
        model.distortion(time, values, 1e3)
    time, values = polynomial_record(0.0, 0.0)
    time[100] += 1e-7
    with pytest.raises(BenchError, match="not uniformly"):
        model.distortion(time, values, 1e3)
    with pytest.raises(BenchError, match="too few to read harmonic 5"):
        model.distortion(np.arange(24) * 2e-4, np.sin(2 * math.pi * 1e3 * np.arange(24) * 2e-4), 1e3)
    with pytest.raises(BenchError, match="no fundamental"):
        model.distortion(np.arange(500) * 1e-5, np.zeros(500), 1e3)


def test_swing_record_reads_the_deck_columns(tmp_path):
    time, values = polynomial_record(0.01, -0.1)
    path = tmp_path / "swing.txt"
    path.write_text(" time out\n" + "".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, values)))
    read_time, read_values = model.read_swing(path)
    assert model.polynomial(model.distortion(read_time, read_values, 1e3)) == pytest.approx((0.01, -0.1, 0.0), abs=1e-5)


# AGREEMENT
def hold_edges(count, first=1):
    """Hold edges of the channel bench's frames, counted from SETTLE's fall."""
    return (model.HOLD * CLOCK + np.arange(first, first + count) * FRAME_CLOCKS * CLOCK)


def sine_codes(times, amplitude, phase=0.0, offset=127.5):
    return np.clip(np.round(offset + amplitude * np.sin(2 * math.pi * 1e3 * times + phase)), 0, 255).astype(int)


def test_the_same_fit_on_the_same_frames_agrees():
    transistor_times = hold_edges(21) + model.trim.SETTLE_FALL + 6e-9
    model_times = hold_edges(24, first=0)
    transistors, fitted = model.compare(transistor_times, sine_codes(hold_edges(21), 102.1, -0.1),
                                        model_times, sine_codes(model_times, 102.1, -0.1))
    assert transistors.count == fitted.count == 21
    assert fitted.amplitude == pytest.approx(transistors.amplitude, rel=1e-9)
    assert fitted.phase == pytest.approx(transistors.phase, abs=1e-4)  # the 6 ns of the control buffers
    assert transistors.amplitude == pytest.approx(102.1, abs=0.5)
    assert transistors.phase == pytest.approx(-0.1, abs=0.01)


def test_a_model_with_a_quarter_of_the_codes_misses_by_12_db():
    times = hold_edges(21)
    transistors, fitted = model.compare(times + model.trim.SETTLE_FALL, sine_codes(times, 102),
                                        times, sine_codes(times, 25.5, offset=32))
    ratio = model.amplitude_ratio_db(fitted.amplitude, transistors.amplitude)
    assert ratio == pytest.approx(-12.04, abs=0.1)
    assert model.gain_error(ratio) == pytest.approx(12.04, abs=0.1)


@pytest.mark.parametrize("model_amplitude, transistors_amplitude", [(96.0, 102.0), (102.0, 96.0)])
def test_gain_error_is_a_magnitude_either_way(model_amplitude, transistors_amplitude):
    ratio = model.amplitude_ratio_db(model_amplitude, transistors_amplitude)
    assert ratio == pytest.approx(20 * math.log10(model_amplitude / transistors_amplitude))
    assert model.gain_error(ratio) == pytest.approx(20 * math.log10(102 / 96))


def test_a_model_whose_codes_never_move_still_gives_a_figure():
    times = hold_edges(21)
    transistors, fitted = model.compare(times + model.trim.SETTLE_FALL, sine_codes(times, 102),
                                        times, np.full(times.size, 255))
    error = model.gain_error(model.amplitude_ratio_db(fitted.amplitude, transistors.amplitude))
    assert math.isfinite(error) and error > 100


def test_frames_that_do_not_pair_up_fail():
    times = hold_edges(21)
    codes = sine_codes(times, 100)
    with pytest.raises(BenchError, match="0 hold edges"):
        model.same_frames(times, times[1:], codes[1:])
    with pytest.raises(BenchError, match="0 hold edges"):
        model.same_frames(times, times + CLOCK, codes)
    picked_times, picked_codes = model.same_frames(times[5:8], times, codes)
    assert list(picked_codes) == list(codes[5:8])


def test_white_density_in_a_flat_band():
    density = model.white_density(470e-6, 100, 1e-6, 1e12)
    assert density == pytest.approx(470e-6 / 100 / math.sqrt(4700), rel=1e-5)


def test_white_density_counts_the_roll_off():
    flat = model.white_density(1e-3, 100, 1e-6, 1e12)
    assert model.white_density(1e-3, 100, 300, 9e3) > 1.05 * flat


def test_code_gain_gives_one_lsb_of_39_uv():
    parameters = {"ap_gain": 100, "ap_hp_hz": 1e-6, "ap_lp_hz": 1e12, "th_gain": 1.0, "ramp_slope_v_per_us": 0.025}
    assert 1 / model.code_gain(parameters, 1e3) == pytest.approx(39.0625e-6, rel=1e-6)


# CONVERTER
TH_GAIN, TH_OFFSET = 1.012, 2e-3
STEP_SLOPE, RAMP_SLOPE = 0.1e6, 0.025e6  # V/s
CMP_OFFSET, CMP_DELAY = 4.7e-3, 240e-9


def converter_columns(vdd=1.8):
    """Top plates, COMP and LNA outputs over the bench's two frames, built from known values."""
    time = np.arange(0, model.RUN_CLOCKS * CLOCK, 2e-9)
    holdp, holdn = np.empty_like(time), np.empty_like(time)
    outp, outn = np.empty_like(time), np.empty_like(time)
    comp = np.full_like(time, vdd)
    for number, applied in enumerate(model.INPUTS_V):
        start = number * FRAME_CLOCKS * CLOCK
        inside = (time >= start) & (time < start + FRAME_CLOCKS * CLOCK)
        local = time[inside] - start
        outp[inside], outn[inside] = 0.9 + applied / 2, 0.9 - applied / 2
        held = TH_GAIN * applied + TH_OFFSET
        step = np.clip(local - STEP_START * CLOCK, 0, (STEP_END - STEP_START) * CLOCK) * STEP_SLOPE
        ramp = np.clip(local - RAMP_START * CLOCK, 0, None) * RAMP_SLOPE
        tracking = local < model.HOLD * CLOCK
        difference = np.where(tracking, TH_GAIN * applied, held + step - ramp)
        holdn[inside] = 0.8 - 0.5 * (difference - held) * (~tracking)
        holdp[inside] = holdn[inside] + difference
        crossing = start + RAMP_START * CLOCK + (held + (STEP_END - STEP_START) * CLOCK * STEP_SLOPE - CMP_OFFSET) / RAMP_SLOPE
        comp[inside] = np.where((time[inside] > crossing + CMP_DELAY) & (local > RAMP_START * CLOCK), 0.0, vdd)
    return dict(time=time, holdp=holdp, holdn=holdn, comp=comp, outp=outp, outn=outn)


def test_converter_parameters_from_known_frames():
    frames = model.measure_frames(converter_columns(), 1.8)
    assert [frame["applied"] for frame in frames] == pytest.approx(list(model.INPUTS_V))
    parameters = model.converter_parameters(frames, [CMP_OFFSET, CMP_OFFSET])
    assert parameters["th_gain"] == pytest.approx(TH_GAIN, rel=1e-6)
    assert parameters["th_offset_v"] == pytest.approx(TH_OFFSET, abs=1e-7)
    assert parameters["step_slope_v_per_us"] == pytest.approx(STEP_SLOPE * 1e-6, rel=1e-5)
    assert parameters["ramp_slope_v_per_us"] == pytest.approx(RAMP_SLOPE * 1e-6, rel=1e-6)
    assert parameters["cmp_offset_v"] == pytest.approx(CMP_OFFSET)
    assert parameters["cmp_delay_ns"] == pytest.approx(CMP_DELAY * 1e9, abs=2)


def test_converter_without_a_trip_fails():
    columns = converter_columns()
    columns["comp"][:] = 1.8
    with pytest.raises(BenchError, match="never falls"):
        model.measure_frames(columns, 1.8)


def test_converter_with_the_wrong_input_fails():
    columns = converter_columns()
    columns["outp"], columns["outn"] = columns["outn"], columns["outp"]
    with pytest.raises(BenchError, match="frame 0 holds -0.3000 V"):
        model.measure_frames(columns, 1.8)


def sweep_file(path, level):
    sweep = np.arange(0.03, -0.03 - 1e-9, -1e-4)
    path.write_text(" v-sweep v(comp)\n" + "".join(f"{s:.10e} {v:.10e}\n" for s, v in zip(sweep, level(sweep))))
    return path


def test_comparator_trip_of_a_known_sweep(tmp_path):
    path = sweep_file(tmp_path / "c.txt", lambda sweep: 0.9 * (1 + np.tanh((sweep - 4.7e-3) / 1e-4)))
    assert model.comparator_trip(path) == pytest.approx(4.7e-3, abs=2e-6)


def test_comparator_that_falls_twice_fails(tmp_path):
    path = sweep_file(tmp_path / "c.txt", lambda sweep: np.where((sweep > 10e-3) | (abs(sweep) < 2e-3), 1.8, 0.0))
    with pytest.raises(BenchError, match="falls 2 times"):
        model.comparator_trip(path)


def test_comparator_that_never_moves_fails(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text(" v-sweep v(comp)\n" + "".join(f"{s:.4e} 1.79\n" for s in np.linspace(0.03, -0.03, 50)))
    with pytest.raises(BenchError, match="moves by only"):
        model.comparator_trip(path)


# FILES
@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    (" frequency gain\n1 2\n10 x\n", "cannot read"),
    (" frequency phase\n1 2\n10 3\n", "does not hold the columns frequency, gain"),
    (" frequency gain\n1 2\n10 nan\n", "NaN"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "table.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        model.read_table(path, ["frequency", "gain"])


def test_lna_records_give_the_gain(tmp_path):
    times = 4.375e-6 + np.arange(44) * 50e-6
    path = tmp_path / "lna.txt"
    path.write_text("".join(f"{t:.9e} {0.4 * math.sin(2 * math.pi * 1e3 * t + 0.01) + 1e-3 * (-1) ** k:.9e} 0\n"
                            for k, t in enumerate(times)))
    assert model.lna_gain_db(path, 4e-3, 1e3, 200e-6) == pytest.approx(40, abs=1e-6)


def test_garbled_lna_records_fail(tmp_path):
    path = tmp_path / "lna.txt"
    path.write_text("1e-4 0.1\n2e-4 0.2\n")
    with pytest.raises(BenchError, match="2 columns"):
        model.lna_gain_db(path, 4e-3, 1e3, 0)


def test_parameters_hold_the_polynomial():
    assert len(model.PARAMETERS) == len(set(model.PARAMETERS)) == 17
    assert {"ap_k2_per_v", "ap_k3_per_v2", "ap_k5_per_v4"} <= set(model.PARAMETERS)


def test_the_quiet_copy_differs_only_in_noise(tmp_path):
    parameters = {name: 1.0 + index for index, name in enumerate(model.PARAMETERS)}
    lines = dict(line.split() for line in model.quiet(tmp_path, parameters).read_text().splitlines())
    assert float(lines.pop("noise_v_per_rthz")) == 0
    assert {name: float(value) for name, value in lines.items()} == {
        name: value for name, value in parameters.items() if name != "noise_v_per_rthz"}


def test_parameters_must_be_complete_and_finite(tmp_path):
    parameters = {name: 1.0 for name in model.PARAMETERS}
    del parameters["cmp_delay_ns"]
    with pytest.raises(BenchError, match="cmp_delay_ns"):
        model.write_parameters(tmp_path / "p.txt", parameters)
    parameters["cmp_delay_ns"] = math.nan
    with pytest.raises(BenchError, match="not finite"):
        model.write_parameters(tmp_path / "p.txt", parameters)


# DECKS
def test_swing_deck_reuses_the_swing_bench():
    deck = model.swing_deck("/run/header.spice", "/run/cells.spice")
    assert "vsp sp 0 dc 0 sin(0 2.5m 1k) ac 0.5" in deck and "vmode mode 0 {vdd}" in deck
    assert "tran 2e-06 0.008 0.004 2e-06" in deck and "wrdata swing.txt out" in deck
    assert deck.count(".control") == 1 and "thd_pct" not in deck


def test_lna_decks_reuse_the_band_benches():
    for band in ("lfp", "ap"):
        deck = model.lna_deck(band, "/run/header.spice", "/run/cells.spice")
        assert deck.splitlines()[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
        assert "xafe vdd 0 inp inn iref mode fs_trim0 fs_trim1 fs_trim2 settle trk rst step ramp comp afe" in deck
        assert ".nodeset v(xafe.xlna.gp)={vdd/2}" in deck
        assert deck.count(".control") == 1 and "$ROOT" not in deck
        assert f"wrdata {band}_ac.txt gain" in deck
    ap = model.lna_deck("ap", "h", "n")
    assert "vmode mode 0 {vdd}" in ap and "rsp sp ep 10k noisy=0" in ap
    assert "noise v(xafe.outp, xafe.outn) vsp dec 20 300 5000" in ap
    assert "vmode mode 0 0" in model.lna_deck("lfp", "h", "n")


def test_control_lines_follow_the_frame():
    lines = dict(line.split(" ", 1) for line in model.frame_lines(2, model.RUN_CLOCKS * CLOCK))
    trk = re.findall(r"[\d.e+-]+ (?:0|\{vdd\})", lines["vtrk"])
    assert trk[:3] == ["0 {vdd}", "4.375e-06 {vdd}", "4.377e-06 0"]
    assert "5e-05 0 5.0002e-05 {vdd}" in lines["vtrk"]
    assert lines["vstep"].startswith("step 0 pwl(0 0 4.6875e-06 0 4.6895e-06 {vdd} 9.6875e-06 {vdd} 9.6895e-06 0")
    assert lines["vramp"].startswith("ramp 0 pwl(0 0 1e-05 0 1.0002e-05 {vdd} 5e-05 {vdd} 5.0002e-05 0")


def test_converter_deck_holds_the_blocks_on_their_lines():
    deck = model.converter_deck("h", "n")
    for line in ["xbias vdd 0 iref mode_b fs_trim0 fs_trim1 fs_trim2 vcm vtune ib_lna ib_cmp ib_ramp bias",
                 "xth vdd 0 outp outn trk_b r s holdp holdn track_hold",
                 "xramp vdd 0 ib_ramp rst_b step_b ramp_b r s ramp",
                 "xcmp vdd 0 holdp holdn ib_cmp comp comparator",
                 "vtrim1 fs_trim1 0 {vdd}"]:
        assert line in deck
    assert "pwl(0 {vdd/2+0.15} 5e-05 {vdd/2+0.15} 5.0002e-05 {vdd/2-0.15})" in deck
    assert deck.count(".control") == 1


def test_failed_simulation_raises(tmp_path):
    text = "broken\n.include /nonexistent/cells.spice\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError, match="ngspice failed in broken"):
        model.simulate("broken", text, tmp_path)


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "run through signoff" in capsys.readouterr().err

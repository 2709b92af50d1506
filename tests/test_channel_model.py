import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "controller.sv", ROOT / "model" / "channel_model.sv", ROOT / "model" / "channel_model_tb.sv"]
sys.path.insert(0, str(ROOT / "benches"))

import model as bench  # noqa: E402

CLOCK_NS = 156.25

# The example of the model's own description: gain 100, no offsets, 1 LSB of ramp a clock.
IDEAL = {
    "lfp_gain": 100, "lfp_hp_hz": 2, "lfp_lp_hz": 9000,
    "ap_gain": 100, "ap_hp_hz": 300, "ap_lp_hz": 9000,
    "noise_v_per_rthz": 0, "lna_offset_v": 0, "ap_k2_per_v": 0, "ap_k3_per_v2": 0, "ap_k5_per_v4": 0,
    "th_gain": 1, "th_offset_v": 0,
    "step_slope_v_per_us": 0.1, "ramp_slope_v_per_us": 0.025, "cmp_offset_v": 0, "cmp_delay_ns": 0,
}
LSB_V = 0.025 * CLOCK_NS * 1e-3


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "channel_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target), *map(str, SOURCES)], check=True)
    return target


def codes(model, folder, name, changes=None, lines=None):
    parameters = folder / f"{name}.txt"
    values = {**IDEAL, **(changes or {})}
    parameters.write_text(lines if lines is not None else "".join(f"{key} {value}\n" for key, value in values.items()))
    output = folder / f"{name}_codes.txt"
    done = subprocess.run(["vvp", "-n", str(model), f"+params={parameters}", "+frames=20", "+amplitude=4e-3",
                           f"+codes={output}"], capture_output=True, text=True)
    if done.returncode:
        return None, done.stdout + done.stderr
    return np.loadtxt(output, ndmin=2)[:, 1].astype(int), done.stdout


def test_ideal_sine_spans_its_codes(model, tmp_path):
    found, _ = codes(model, tmp_path, "ideal")
    assert len(found) == 19
    assert (found.min(), found.max()) == (26, 229)


@pytest.mark.parametrize("delay_clocks", [1, 2, 3])
def test_comparator_delay_adds_its_clocks_to_every_code(model, tmp_path, delay_clocks):
    # A delay longer than a clock must survive the replan at every clock edge.
    reference, _ = codes(model, tmp_path, "reference")
    delayed, _ = codes(model, tmp_path, "delayed", {"cmp_delay_ns": delay_clocks * CLOCK_NS})
    assert list(delayed - reference) == [delay_clocks] * len(reference)


def test_comparator_offset_moves_codes_down(model, tmp_path):
    reference, _ = codes(model, tmp_path, "reference")
    raised, _ = codes(model, tmp_path, "raised", {"cmp_offset_v": 2 * LSB_V})
    assert list(reference - raised) == [2] * len(reference)


@pytest.mark.parametrize("lines, message", [
    ("".join(f"{key} {value}\n" for key, value in IDEAL.items() if key != "th_gain"), "0 times"),
    ("".join(f"{key} {value}\n" for key, value in IDEAL.items()) + "th_gain 1\n", "2 times"),
    ("lfp_gain one hundred\n", "not 'name value'"),
])
def test_bad_parameter_files_stop_the_model(model, tmp_path, lines, message):
    found, log = codes(model, tmp_path, "bad", lines=lines)
    assert found is None
    assert message in log


def run_dc(model, folder, offset):
    parameters = folder / "dc.txt"
    parameters.write_text("".join(f"{key} {value}\n" for key, value in {**IDEAL, "lfp_hp_hz": 1e-6}.items()))
    output = folder / f"dc_{offset}.txt"
    subprocess.run(["vvp", "-n", str(model), f"+params={parameters}", "+frames=8", f"+offset={offset}",
                    f"+codes={output}"], check=True, capture_output=True)
    return np.loadtxt(output, ndmin=2)[2:, 1].astype(int)  # after the low-pass has settled from the step


def test_offset_after_settle_passes_a_tiny_high_pass_corner(model, tmp_path):
    zero = run_dc(model, tmp_path, 0)
    raised = run_dc(model, tmp_path, 2e-3)
    lowered = run_dc(model, tmp_path, -2e-3)
    assert len(set(zero)) == 1 and len(set(raised)) == 1 and len(set(lowered)) == 1
    assert raised[0] - zero[0] == pytest.approx(2e-3 * 100 / LSB_V, abs=1)
    assert zero[0] - lowered[0] == pytest.approx(2e-3 * 100 / LSB_V, abs=1)


# LNA POLYNOMIAL
# A flat band (corners far outside the tone) gives v = 100 vin at each hold edge, 20 edges a
# period of 1 kHz, so the records hold exactly the polynomial of a sampled sine.
FLAT = {"lfp_hp_hz": 1e-6, "lfp_lp_hz": 1e9, "ap_hp_hz": 1e-6, "ap_lp_hz": 1e9}


def lna_records(model, folder, name, mode, changes):
    parameters = folder / f"{name}.txt"
    parameters.write_text("".join(f"{key} {value}\n" for key, value in {**IDEAL, **FLAT, **changes}.items()))
    output = folder / f"{name}_lna.txt"
    subprocess.run(["vvp", "-n", str(model), f"+params={parameters}", f"+mode={mode}", "+frames=44",
                    "+amplitude=4e-3", "+frequency=1e3", f"+lna={output}"], check=True, capture_output=True)
    rows = np.loadtxt(output, ndmin=2)
    return bench.distortion(rows[:, 0], rows[:, 1], 1e3)


@pytest.mark.parametrize("k2, k3, k5", [(0.05, -0.1, 0.0), (-0.05, 0.1, 0.0), (0.02, -0.1, 0.3)])
def test_ap_polynomial_gives_its_harmonics(model, tmp_path, k2, k3, k5):
    measured = lna_records(model, tmp_path, "ap", 1, {"ap_k2_per_v": k2, "ap_k3_per_v2": k3, "ap_k5_per_v4": k5})
    amplitude = 100 * 4e-3
    assert measured.hd2 == pytest.approx(k2 * amplitude**2 / 2, rel=1e-3)
    assert measured.hd3 == pytest.approx(k3 * amplitude**3 / 4 + 5 * k5 * amplitude**5 / 16, rel=1e-3)
    assert measured.hd5 == pytest.approx(k5 * amplitude**5 / 16, rel=1e-3, abs=1e-7)
    k2_read, k3_read, k5_read = bench.polynomial(measured)
    assert (k2_read, k3_read) == pytest.approx((k2, k3), rel=1e-3)
    assert k5_read == pytest.approx(k5, rel=1e-3, abs=1e-4)


def test_ap_polynomial_keeps_each_term_at_its_order(model, tmp_path):
    second = lna_records(model, tmp_path, "second", 1, {"ap_k2_per_v": 0.05})
    third = lna_records(model, tmp_path, "third", 1, {"ap_k3_per_v2": 0.1})
    fifth = lna_records(model, tmp_path, "fifth", 1, {"ap_k5_per_v4": 0.5})
    assert second.hd2 > 1e-3 and abs(second.hd3) < 1e-9 and abs(second.hd5) < 1e-9
    assert third.hd3 > 1e-3 and abs(third.hd2) < 1e-9 and abs(third.hd5) < 1e-9
    assert fifth.hd5 > 1e-4 and abs(fifth.hd2) < 1e-9


def test_lfp_carries_no_polynomial(model, tmp_path):
    measured = lna_records(model, tmp_path, "lfp", 0, {"ap_k2_per_v": 0.05, "ap_k3_per_v2": 0.1, "ap_k5_per_v4": 0.5})
    assert measured.fundamental == pytest.approx(0.4, rel=1e-6)
    assert abs(measured.hd2) < 1e-9 and abs(measured.hd3) < 1e-9 and abs(measured.hd5) < 1e-9

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "build" / "channel_logic_tb.vvp"
CASES = ROOT / "tests" / "cases"


def run_bench(*arguments):
    assert BENCH.exists(), "build/channel_logic_tb.vvp is missing: run make first"
    done = subprocess.run(["vvp", "-n", str(BENCH), *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def test_missing_parameter_file_fails():
    status, log = run_bench(f"+params={CASES / 'logic_params_absent.txt'}")
    assert status != 0, log
    assert "failures = 0" not in log


def test_no_parameter_file_fails():
    status, log = run_bench()
    assert status != 0, log
    assert "failures = 0" not in log


def test_garbled_parameter_file_fails():
    status, log = run_bench(f"+params={CASES / 'logic_params_garbled.txt'}")
    assert status != 0, log
    assert "failures = 0" not in log


def test_noisy_parameters_stop_the_run():
    status, log = run_bench(f"+params={CASES / 'logic_params_noisy.txt'}")
    assert status != 0, log
    assert "failures = 1\n" in log
    assert "checks = 0\n" in log

#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from fullscale import NOMINAL, TrimError, predicted_ratio, read_headroom, read_ratio, search  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.sp"
SETTLE_FALL = 51.25e-6  # phase reference of the input sine
LFP_END = 1.152e-3  # MODE goes to AP in the channel bench
FIRST_CODED_RAMP = 101.25e-6  # frame 2 starts
NOMINAL_RANGE = (0.8, 1.2)  # the channel bench's, at code 2
MAX_RESIDUAL_LSB = 2.0  # the function row's limit; a run past it did not convert cleanly
SAVED = ["trk", "valid"] + [f"data{bit}" for bit in range(7, -1, -1)] + [
    "ramp", "comp", "xafe.holdp", "xafe.holdn", "xafe.r"]
ERRORS = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|^too (few|many) parameters")


class BenchError(RuntimeError):
    pass


# DECK
def expand(path, title=True):
    """The deck's lines with $ROOT filled in and its includes written out."""
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    kept = []
    for line in lines[1:] if title else lines:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        kept += expand(Path(include[1]), title=False) if include else [line]
    return kept


def trim_deck(code, header, netlist):
    """The channel bench's circuit and stimulus at one trim code, run to the end of its LFP frames."""
    lines, found, control = [], set(), False
    for line in expand(CHANNEL):
        word = line.split()[0].lower() if line.split() else ""
        control = word == ".control" or control and word != ".endc"
        if control or word in (".endc", ".end"):
            continue
        source = re.match(r"(?i)(vtrim([0-2])\s+\S+\s+\S+)\s", line)
        if source:
            bit = int(source[2])
            found.add(bit)
            line = f"{source[1]} {'{vdd}' if code >> bit & 1 else 0}"
        lines.append(line)
    if found != {0, 1, 2}:
        raise BenchError(f"{CHANNEL.name} has trim sources for bits {sorted(found)}, not 0 to 2")

    saved = " ".join(f"v({name})" for name in SAVED)
    return "\n".join([
        f"channel at full-scale trim code {code}",
        f".include {header}",
        f".include {netlist}",
        *lines,
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 50n {LFP_END}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata code{code}.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


# RUNS
def run_ngspice(name, text, folder):
    """Runs one deck in the run folder, and returns its log's text."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failed = ERRORS.search(output)
    if done.returncode or failed:
        reason = failed[0].strip() if failed else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name}: {reason}; see {log}")
    return output


def simulate(code, folder, header, netlist):
    run_ngspice(f"code{code}", trim_deck(code, header, netlist), folder)
    return folder / f"code{code}.txt"


def fit(code, waves, folder, vdd):
    """The amplitude ratio at one code. A channel that does not follow its input fails the fit, as in the channel bench."""
    low, high = (predicted_ratio(bound, code, NOMINAL) for bound in NOMINAL_RANGE)
    report = folder / f"fit{code}.txt"
    with open(report, "w") as out:
        done = subprocess.run([sys.executable, str(ROOT / "measure" / "sinefit.py"), str(waves),
                               "--t0", str(SETTLE_FALL), "--vdd", str(vdd), "--ratio-range", f"{low:.4f}", f"{high:.4f}"],
                              stdout=out, stderr=subprocess.PIPE, text=True)
    if done.returncode:
        raise BenchError(f"the sine fit failed at code {code}: {done.stderr.strip()}")
    return read_ratio(report, MAX_RESIDUAL_LSB)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def signoff_environment():
    """The run folder, header, netlist and supply that signoff gives a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"run through signoff, which sets SIGNOFF_DIR, _HEADER, _NETLIST and _VDD ({error})") from None


def main():
    try:
        folder, header, netlist, vdd = signoff_environment()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    def measure(code):
        start = cpu_seconds()
        ratio = fit(code, simulate(code, folder, header, netlist), folder, vdd)
        print(f"code {code}: amplitude ratio {ratio:.5f}, {cpu_seconds() - start:.0f} s of CPU", file=sys.stderr)
        return ratio

    try:
        trim = search(measure)
        room = read_headroom(folder / f"code{trim.code}.txt", vdd, FIRST_CODED_RAMP, LFP_END)
    except (TrimError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not trim.settled:
        print(f"the search stopped at its bound of {len(trim.ratios)} runs", file=sys.stderr)

    print(f"ratio_code2 = {trim.ratios[2]:.5f}")
    print(f"trim_code = {trim.code}")
    print(f"amplitude_ratio = {trim.ratio:.5f}")
    print(f"full_scale_mv = {trim.full_scale_mv:.4f}")
    print(f"trim_runs = {len(trim.ratios)}")
    print(f"crossing_cm_low_v = {room.crossing_low_v:.4f}")
    print(f"crossing_cm_high_v = {room.crossing_high_v:.4f}")
    print(f"crossing_cm_top_v = {room.crossing_top_v:.4f}")
    print(f"ramp_low_v = {room.ramp_low_v:.4f}")
    print(f"ramp_end_v = {room.ramp_end_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

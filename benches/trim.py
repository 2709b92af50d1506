#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from fullscale import NOMINAL, TrimError, predicted_ratio, read_fit, read_headroom, search_bands  # noqa: E402

CHANNEL = ROOT / "benches" / "channel.sp"
RESPONSE = ROOT / "benches" / "ap.sp"
SETTLE_FALL = 51.25e-6  # phase reference of the input sine
LFP_END = 1.152e-3  # MODE goes to AP in the channel bench
FIRST_CODED_RAMP = 101.25e-6  # frame 2 starts
AP_FIT_AFTER = 151.25e-6  # frame 3 starts
NOMINAL_RANGE = (0.8, 1.2)  # the channel bench's, at code 2
MAX_RESIDUAL_LSB = 2.0  # the function row's limit; a run past it did not convert cleanly
BANDS = ("lfp", "ap")
SAVED = ["trk", "valid"] + [f"data{bit}" for bit in range(7, -1, -1)] + [
    "ramp", "comp", "xafe.holdp", "xafe.holdn", "xafe.r"]
ERRORS = re.compile(r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|^too (few|many) parameters")

TRIM_SOURCE = re.compile(r"(?i)(vtrim([0-2])\s+\S+\s+\S+)\s")
ELECTRODE = re.compile(r"(?i)^(vs([pn])\s+\S+\s+\S+\s+sin\(\s*\S+\s+\S+\s+\S+\s+\S+)\s*\)\s*$")
MODE_SOURCE = re.compile(r"(?i)^vmode\s")
AP_MODE = "vmode mode 0 {vdd}"


class BenchError(RuntimeError):
    pass


# DECKS
def expand(path, title=True):
    """The deck's lines with $ROOT filled in and its includes written out."""
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    kept = []
    for line in lines[1:] if title else lines:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        kept += expand(Path(include[1]), title=False) if include else [line]
    return kept


def circuit(path):
    """The deck's lines outside its control block. Comments are left out, because some no longer hold once a
    source is changed."""
    lines, control = [], False
    for line in expand(path):
        word = line.split()[0].lower() if line.split() else ""
        control = word == ".control" or control and word != ".endc"
        if not (control or word in (".endc", ".end") or word.startswith("*")):
            lines.append(line)
    return lines


def run_name(code, band="lfp"):
    return f"code{code}" if band == "lfp" else f"{band}_code{code}"


def trim_deck(code, header, netlist, band="lfp", start_phase_deg=0.0):
    """The channel bench's circuit and stimulus at one trim code, run to the end of its LFP frames.

    In AP, MODE is high from the start. A non-zero start_phase_deg is the electrode sine's
    phase at SETTLE's fall.
    """
    if band not in BANDS:
        raise BenchError(f"no band {band!r}; the bands are {', '.join(BANDS)}")
    if not math.isfinite(start_phase_deg):
        raise BenchError(f"the start phase is {start_phase_deg}")

    lines, trims, electrodes, modes = [], set(), set(), 0
    for line in circuit(CHANNEL):
        source = TRIM_SOURCE.match(line)
        if source:
            bit = int(source[2])
            trims.add(bit)
            line = f"{source[1]} {'{vdd}' if code >> bit & 1 else 0}"
        electrode = ELECTRODE.match(line)
        if electrode:
            electrodes.add(electrode[2].lower())
            if start_phase_deg:
                line = f"{electrode[1]} 0 {start_phase_deg:.4f})"
        if MODE_SOURCE.match(line):
            modes += 1
            if band == "ap":
                line = AP_MODE
        lines.append(line)
    if trims != {0, 1, 2}:
        raise BenchError(f"{CHANNEL.name} has trim sources for bits {sorted(trims)}, not 0 to 2")
    if electrodes != {"p", "n"}:
        raise BenchError(f"{CHANNEL.name} has sine sources for electrodes {sorted(electrodes)}, not p and n")
    if modes != 1:
        raise BenchError(f"{CHANNEL.name} has {modes} MODE sources, not one")

    saved = " ".join(f"v({name})" for name in SAVED)
    return "\n".join([
        f"channel in the {band} band at full-scale trim code {code}",
        f".include {header}",
        f".include {netlist}",
        *lines,
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 50n {LFP_END}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {run_name(code, band)}.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


# PHASE OF THE AP HIGH-PASS
# The AP band's phase at 1 kHz less the LFP band's, on the lfp and ap benches' circuit. The
# LFP band's own high-pass lies near 2 Hz, so the difference is the AP high-pass's lead alone.
def response_deck(header, netlist):
    lines = circuit(RESPONSE)
    modes = [line for line in lines if MODE_SOURCE.match(line)]
    if modes != [AP_MODE]:
        raise BenchError(f"{RESPONSE.name} must hold the one MODE source {AP_MODE!r}, not {modes}")
    control = []
    for band in ("ap", "lfp"):
        if band == "lfp":
            control.append("alter vmode dc=0")
        control += [
            "ac lin 1 1k 1k",
            f"let {band}_phase_deg = 180/pi*ph(v(xafe.outp) - v(xafe.outn))",
            f"let {band}_gain_1k_db = db(v(xafe.outp) - v(xafe.outn))",
            f'echo "{band}_phase_deg = $&{band}_phase_deg"',
            f'echo "{band}_gain_1k_db = $&{band}_gain_1k_db"',
        ]
    return "\n".join(["phase of each band at 1 khz", f".include {header}", f".include {netlist}", *lines,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def read_lead(output):
    """(lead of the AP high-pass at 1 kHz in degrees, the figures) from the response deck's log."""
    figures = {}
    for name in ("ap_phase_deg", "lfp_phase_deg", "ap_gain_1k_db", "lfp_gain_1k_db"):
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", output)
        if len(found) != 1:
            raise BenchError(f"the response deck printed {len(found)} lines of {name}, not one")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise BenchError(f"the response deck printed {name} = {found[0]}") from None
        if not math.isfinite(figures[name]):
            raise BenchError(f"the response deck printed {name} = {found[0]}")
    lead = (figures["ap_phase_deg"] - figures["lfp_phase_deg"] + 180) % 360 - 180
    if not 0 < lead < 90:
        raise BenchError(f"the AP band leads the LFP band by {lead:.2f} deg at 1 kHz, which no high-pass gives")
    return lead, figures


def measure_lead(folder, header, netlist):
    return read_lead(run_ngspice("response", response_deck(header, netlist), folder))


# RUNS
def run_ngspice(name, text, folder):
    """Runs one deck in the run folder, prints its own CPU time on stderr, and returns its log's text.

    The time is the run's own, from its exit status, so runs that overlap in other threads
    do not add to it.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    print(f"{name}: {usage.ru_utime + usage.ru_stime:.0f} s of CPU", file=sys.stderr)
    output = log.read_text(errors="replace")
    failed = ERRORS.search(output)
    if process.returncode or failed:
        reason = failed[0].strip() if failed else f"exit code {process.returncode}"
        raise BenchError(f"ngspice failed in {name}: {reason}; see {log}")
    return output


def simulate(code, folder, header, netlist, band="lfp", start_phase_deg=0.0):
    name = run_name(code, band)
    run_ngspice(name, trim_deck(code, header, netlist, band, start_phase_deg), folder)
    return folder / f"{name}.txt"


def fit(code, waves, folder, vdd, band="lfp", band_gain=1.0):
    """(code_ratio, residual_lsb) at one code. A channel that does not follow its input fails the fit, as in the
    channel bench, whose window holds the in-phase amplitude. band_gain is the band's gain at 1 kHz over the LFP
    band's, and scales the window."""
    if not (math.isfinite(band_gain) and band_gain > 0):
        raise BenchError(f"the {band} band's gain over the LFP band's is {band_gain}")
    low, high = (predicted_ratio(bound, code, NOMINAL) * band_gain for bound in NOMINAL_RANGE)
    report = folder / f"fit_{run_name(code, band)}.txt"
    command = [sys.executable, str(ROOT / "measure" / "sinefit.py"), str(waves), "--t0", str(SETTLE_FALL),
               "--vdd", str(vdd), "--ratio-range", f"{low:.4f}", f"{high:.4f}", "--print-codes"]

    # The AP band's first code still carries a start transient of about 4 LSB at tt, which
    # is gone by the next. It is left out, and the 20 codes that remain are enough.
    if band == "ap":
        command += ["--after", str(AP_FIT_AFTER)]
    with open(report, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.PIPE, text=True)
    if done.returncode:
        raise BenchError(f"the sine fit failed in {band} at code {code}: {done.stderr.strip()}")
    return read_fit(report, MAX_RESIDUAL_LSB, "code_ratio")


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

    try:
        lead, response = measure_lead(folder, header, netlist)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # SETTLE's fall stores the input on C1, so the AP band's high-pass starts from rest. An
    # electrode sine that starts there at minus the high-pass's lead leaves it no decaying term.
    start_phases = {"lfp": 0.0, "ap": -lead}

    # The AP band's gain at 1 kHz stands above the LFP band's, by 0.75 dB at ss_cold, so its
    # window is scaled by the two bands' gains at the same corner.
    band_gains = {"lfp": 1.0, "ap": 10 ** ((response["ap_gain_1k_db"] - response["lfp_gain_1k_db"]) / 20)}
    residuals = {}

    def measure(code):
        ratios = {}
        for band in BANDS:
            waves = simulate(code, folder, header, netlist, band, start_phases[band])
            ratios[band], residuals[code, band] = fit(code, waves, folder, vdd, band, band_gains[band])
            print(f"{band} at code {code}: code ratio {ratios[band]:.5f}, residual {residuals[code, band]:.3f} LSB",
                  file=sys.stderr)
        return ratios

    try:
        trim = search_bands(measure)
        room = read_headroom(folder / f"{run_name(trim.code, trim.larger_band)}.txt", vdd, FIRST_CODED_RAMP, LFP_END)
    except (TrimError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not trim.settled:
        print(f"the search stopped at its bound of {len(trim.ratios)} runs", file=sys.stderr)

    print(f"hp_lead_deg = {lead:.3f}")
    print(f"ap_over_lfp_1k_db = {response['ap_gain_1k_db'] - response['lfp_gain_1k_db']:.3f}")
    for code, ratios in trim.bands.items():
        for band in BANDS:
            print(f"ratio_{band}_code{code} = {ratios[band]:.5f}")
    print(f"trim_code = {trim.code}")
    print(f"trim_runs = {len(trim.ratios)}")
    for band in BANDS:
        print(f"ratio_{band} = {trim.bands[trim.code][band]:.5f}")
        print(f"residual_{band}_lsb = {residuals[trim.code, band]:.4f}")
    for band in BANDS:
        print(f"full_scale_{band}_mv = {trim.band_full_scale_mv(band):.4f}")
    print(f"crossing_cm_low_v = {room.crossing_low_v:.4f}")
    print(f"crossing_cm_high_v = {room.crossing_high_v:.4f}")
    print(f"crossing_cm_top_v = {room.crossing_top_v:.4f}")
    print(f"ramp_low_v = {room.ramp_low_v:.4f}")
    print(f"ramp_end_v = {room.ramp_end_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

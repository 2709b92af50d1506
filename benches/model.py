#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "benches"))

import sinefit  # noqa: E402
import trim  # noqa: E402
from sndr import SndrError, fit_sine, read_codes, select  # noqa: E402
from trim import BenchError, circuit, expand, run_ngspice, signoff_environment  # noqa: E402

LFP_DECK = ROOT / "benches" / "lfp.sp"
AP_DECK = ROOT / "benches" / "ap.sp"
SWING_DECK = ROOT / "benches" / "swing.sp"
AFE = ROOT / "spice" / "afe.spice"
MODEL_SOURCES = [ROOT / "rtl" / "controller.sv", ROOT / "model" / "channel_model.sv",
                 ROOT / "model" / "channel_model_tb.sv"]

# FRAME
CLOCK = 156.25e-9
FRAME_CLOCKS = 320
HOLD, STEP_START, STEP_END, RAMP_START = 28, 30, 62, 64
EDGE = 2e-9

# CONVERTER RUN
# Two frames, the first at +0.3 V and the second at -0.3 V between the LNA outputs, which
# trip near counts 205 and 51. The run ends 72 clocks into the second ramp, past that trip
# at every corner.
INPUTS_V = (0.3, -0.3)
RUN_CLOCKS = FRAME_CLOCKS + RAMP_START + 72
SOURCE_OHMS, LOAD_F = "20k", "5p"  # the LNA output and its load capacitor
FIT_START = 6  # ramp clocks before the line fit starts
FIT_GUARD = 4  # clocks between the fit's end and the trip
CMP_SWEEP_V, CMP_COARSE_V, CMP_FINE_V = 0.03, 2e-3, 0.1e-3

# NOISE BAND
NOISE_LOW_HZ, NOISE_HIGH_HZ = 300.0, 5000.0

# SWING RUN
# The swing bench's stimulus and record: a full-scale 1 kHz sine in AP, four whole periods
# from 4 ms, after the high-pass corner has settled.
SWING_FREQUENCY = 1e3
SWING_START, SWING_STOP, SWING_STEP = 4e-3, 8e-3, 2e-6
SWING_MIN_GAIN = 30  # below it the run found a false operating point

# AGREEMENT
# The channel bench's stimulus at trim code 2: 4 mV at 1 kHz in LFP, zero phase at SETTLE's
# fall, and the codes held before the change of band.
AGREEMENT_AMPLITUDE_V = 4e-3
AGREEMENT_FREQUENCY = 1e3
AGREEMENT_CODE = 2
MATCH_SECONDS = CLOCK / 2  # the hold edges of the two runs pair up within this
AMPLITUDE_FLOOR = 1e-9  # codes; a model whose codes never move still gives a finite figure

# MODEL RUNS
GAIN_FRAMES = 24
GAIN_AFTER = 200e-6  # the low-pass start-up has decayed by e^-11
SNDR_CODES = 256
SNDR_CYCLES = 13  # coprime to 256, so every code falls at its own phase of the sine
SNDR_SKIP_FRAMES = 100  # 5 ms, nine time constants of a 290 Hz high-pass
SNDR_AFTER = SNDR_SKIP_FRAMES * FRAME_CLOCKS * CLOCK
SNDR_CODE_AMPLITUDE = 0.9 * 128
SEED = 1
PARAMETERS = ["lfp_gain", "lfp_hp_hz", "lfp_lp_hz", "ap_gain", "ap_hp_hz", "ap_lp_hz", "noise_v_per_rthz",
              "lna_offset_v", "ap_k2_per_v", "ap_k3_per_v2", "ap_k5_per_v4", "th_gain", "th_offset_v",
              "step_slope_v_per_us", "ramp_slope_v_per_us", "cmp_offset_v", "cmp_delay_ns"]
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)\s*$")


# DECKS
def deck(title, header, netlist, lines, control):
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines,
                      ".control", "set num_threads=1", *control, ".endc", ".end", ""])


def lna_deck(band, header, netlist):
    """lfp.sp or ap.sp with a control block that writes the response, and the output noise in AP."""
    source = LFP_DECK if band == "lfp" else AP_DECK
    start = "0.01" if band == "lfp" else "1"
    control = [
        "op",
        "let output_offset_v = v(xafe.outp) - v(xafe.outn)",
        f'echo "{band}_output_offset_v = $&output_offset_v"',
        f"ac dec 20 {start} 1meg",
        "let gain = db(v(xafe.outp) - v(xafe.outn))",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {band}_ac.txt gain",
    ]
    if band == "ap":
        control += [
            f"noise v(xafe.outp, xafe.outn) vsp dec 20 {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}",
            "setplot noise2",
            'echo "ap_output_noise_vrms = $&onoise_total"',
        ]
    return deck(f"{band} band of the lna for the channel model", header, netlist, circuit(source), control)


def swing_deck(header, netlist):
    """swing.sp's circuit with a control block that writes the differential output over whole periods."""
    control = [
        "ac lin 1 1k 1k",
        "let small_gain = abs(v(xafe.outp) - v(xafe.outn))",
        'echo "swing_small_gain = $&small_gain"',
        f"tran {SWING_STEP:g} {SWING_STOP:g} {SWING_START:g} {SWING_STEP:g}",
        "linearize v(xafe.outp) v(xafe.outn)",
        "let out = v(xafe.outp) - v(xafe.outn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata swing.txt out",
    ]
    return deck("ap band at full-scale swing for the channel model", header, netlist, circuit(SWING_DECK), control)


def pwl(intervals, end):
    """A control line high over each (start, stop) interval in seconds, with EDGE-long edges."""
    points, level = [(0.0, "0")], "0"
    for start, stop in intervals:
        if start <= 0:
            points, level = [(0.0, "{vdd}")], "{vdd}"
        else:
            points += [(start, "0"), (start + EDGE, "{vdd}")]
        if stop < end:
            points += [(stop, "{vdd}"), (stop + EDGE, "0")]
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def frame_lines(frames, end):
    starts = [frame * FRAME_CLOCKS * CLOCK for frame in range(frames)]
    windows = {
        "trk": (0, HOLD),
        "rst": (0, STEP_START),
        "step": (STEP_START, STEP_END),
        "ramp": (RAMP_START, FRAME_CLOCKS),
    }
    return [f"v{name} {name} 0 {pwl([(start + first * CLOCK, start + last * CLOCK) for start in starts], end)}"
            for name, (first, last) in windows.items()]


def bias_lines():
    return [
        "* SUPPLY, REFERENCE AND BIAS",
        "* IB_LNA, VCM and VTUNE are left open, because the converter takes none of them.",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 1u",
        "vtrim0 fs_trim0 0 0",
        "vtrim1 fs_trim1 0 {vdd}",
        "vtrim2 fs_trim2 0 0",
        "vmode mode 0 0",
        "xbm vdd 0 mode mode_b ctlbuf",
        "xbias vdd 0 iref mode_b fs_trim0 fs_trim1 fs_trim2 vcm vtune ib_lna ib_cmp ib_ramp bias",
        "cwc comp 0 40f  $ controller input bridge and wire",
    ]


def converter_deck(header, netlist):
    end = RUN_CLOCKS * CLOCK
    switch = FRAME_CLOCKS * CLOCK
    first, second = INPUTS_V
    lines = expand(AFE, title=False) + bias_lines() + [
        "",
        "* LNA OUTPUTS",
        f"vsrc_p src_p 0 pwl(0 {{vdd/2{first / 2:+g}}} {switch:.6g} {{vdd/2{first / 2:+g}}} "
        f"{switch + EDGE:.6g} {{vdd/2{second / 2:+g}}})",
        f"vsrc_n src_n 0 pwl(0 {{vdd/2{-first / 2:+g}}} {switch:.6g} {{vdd/2{-first / 2:+g}}} "
        f"{switch + EDGE:.6g} {{vdd/2{-second / 2:+g}}})",
        f"rsrc_p src_p outp {SOURCE_OHMS}",
        f"rsrc_n src_n outn {SOURCE_OHMS}",
        f"cload_p outp 0 {LOAD_F}",
        f"cload_n outn 0 {LOAD_F}",
        "",
        "* FRAMES",
        *frame_lines(2, end),
        "xbt vdd 0 trk trk_b ctlbuf",
        "xbr vdd 0 rst rst_b ctlbuf",
        "xbp vdd 0 step step_b ctlbuf",
        "xba vdd 0 ramp ramp_b ctlbuf",
        "cwt trk_b 0 30f",
        "cwr rst_b 0 30f",
        "cwp step_b 0 30f",
        "cwa ramp_b 0 30f",
        "cwo outp 0 20f",
        "cwn outn 0 20f",
        "",
        "* CONVERTER",
        "xth vdd 0 outp outn trk_b r s holdp holdn track_hold",
        "xramp vdd 0 ib_ramp rst_b step_b ramp_b r s ramp",
        "xcmp vdd 0 holdp holdn ib_cmp comp comparator",
    ]
    control = [
        "save v(holdp) v(holdn) v(comp) v(outp) v(outn)",
        f"tran 5n {end:.6g} 0 10n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata converter.txt v(holdp) v(holdn) v(comp) v(outp) v(outn)",
    ]
    return deck("converter over two frames for the channel model", header, netlist, lines, control)


def comparator_deck(header, netlist, common_modes, vdd):
    """The comparator's static trip point at each frame's crossing common mode. A coarse sweep
    finds it and a fine one measures it, because every point of a sweep through the bias
    block's picoampere nodes needs gmin stepping."""
    lines = expand(AFE, title=False) + bias_lines() + [
        "",
        "* INPUTS",
        f"vinn inn 0 {common_modes[0]:.6g}",
        "vdiff inp inn 0",
        "xcmp vdd 0 inp inn ib_cmp comp comparator",
    ]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for number, common_mode in enumerate(common_modes):
        control += [
            f"alter vinn = {common_mode:.6g}",
            f"dc vdiff {CMP_SWEEP_V:g} {-CMP_SWEEP_V:g} {-CMP_COARSE_V:g}",
            f"meas dc coarse{number} when v(comp)={vdd / 2:g} fall=1",
            f"let from = coarse{number} + {CMP_COARSE_V:g}",
            f"let to = coarse{number} - {CMP_COARSE_V:g}",
            f"dc vdiff $&from $&to {-CMP_FINE_V:g}",
            f"wrdata comparator{number}.txt v(comp)",
        ]
    return deck("comparator trip point for the channel model", header, netlist, lines, control)


# RUNS
def simulate(name, text, folder):
    output = run_ngspice(name, text, folder)
    return dict((key, float(value)) for key, value in FIGURE.findall(output))


def figure(figures, name, deck_name):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{deck_name} printed no {name}")
    return figures[name]


# LNA BAND
def first_order(frequency, gain, high_pass_hz, low_pass_hz):
    """Magnitude of the model's LNA: a first-order high-pass, then a first-order low-pass."""
    high = frequency / high_pass_hz
    return gain * high / math.sqrt(1 + high**2) / math.sqrt(1 + (frequency / low_pass_hz) ** 2)


def read_table(path, names):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as file:
            header = [re.sub(r"^v\((.*)\)$", r"\1", word) for word in file.readline().split()]
            rows = np.loadtxt(file, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if header != names or rows.shape[1] != len(names) or rows.shape[0] < 2:
        raise BenchError(f"{path} does not hold the columns {', '.join(names)}")
    if not np.all(np.isfinite(rows)):
        raise BenchError(f"{path} holds NaN or infinite values")
    return dict(zip(names, rows.T))


def read_response(path):
    columns = read_table(path, ["frequency", "gain"])
    frequency, gain_db = columns["frequency"], columns["gain"]
    if frequency.size < 20 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise BenchError(f"{path} is not a rising frequency sweep")
    return frequency, gain_db


def response_at(frequency, gain_db, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), gain_db))


def crossing(frequency, gain_db, level_db, rising):
    """The first rise through level_db, or the last fall, interpolated in log frequency."""
    above = gain_db >= level_db
    index = np.flatnonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])
    if index.size == 0:
        raise BenchError(f"the response never {'rises' if rising else 'falls'} through {level_db:.2f} dB")
    i = index[0] if rising else index[-1]
    fraction = (level_db - gain_db[i]) / (gain_db[i + 1] - gain_db[i])
    log_f = np.log10(frequency)
    return float(10 ** (log_f[i] + fraction * (log_f[i + 1] - log_f[i])))


def fit_band(frequency, gain_db, rounds=8):
    """Mid-band gain (V/V) and the -3 dB corners of a first-order band-pass that matches the response.

    The gain is read at the geometric centre of the corners and divided by the first-order
    roll-off there. Peaking near a corner then moves neither the gain nor the other corner.
    """
    gain = 10 ** (float(np.max(gain_db)) / 20)
    for _ in range(rounds):
        level = 20 * math.log10(gain) - 3.0103
        high_pass = crossing(frequency, gain_db, level, rising=True)
        low_pass = crossing(frequency, gain_db, level, rising=False)
        if not low_pass > high_pass:
            raise BenchError(f"the corners are out of order, {high_pass:.4g} and {low_pass:.4g} Hz")
        centre = math.sqrt(high_pass * low_pass)
        measured = 10 ** (response_at(frequency, gain_db, centre) / 20)
        gain = measured / first_order(centre, 1.0, high_pass, low_pass)
    return gain, high_pass, low_pass


# DISTORTION
@dataclasses.dataclass(frozen=True)
class Distortion:
    fundamental: float  # peak amplitude, V
    hd2: float  # peak amplitude of the second harmonic, signed as the -cos(2 psi) of a positive v^2 term
    hd3: float  # the same for the third, as the -sin(3 psi) of a positive v^3 term
    hd5: float  # the same for the fifth, as the +sin(5 psi) of a positive v^5 term
    skew2_deg: float  # angle between each harmonic and the line of its memoryless term, 0 to 90
    skew3_deg: float
    skew5_deg: float


def harmonics(time, values, frequency, orders=(1, 2, 3, 5)):
    """Phasor s + jc of each harmonic, values = sum of s sin(n w t) + c cos(n w t), by correlation
    over the whole periods of a uniformly sampled record."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise BenchError("the record needs matching columns of time and values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise BenchError("the record holds NaN or infinite values")
    step = time[1] - time[0]
    if not step > 0 or np.any(np.abs(np.diff(time) - step) > 1e-6 * step):
        raise BenchError("the record is not uniformly sampled")
    periods = math.floor((time[-1] - time[0]) * frequency + 1e-6)
    keep = time < time[0] + periods / frequency - step / 2
    if periods < 1 or np.count_nonzero(keep) <= 2 * max(orders) * periods:
        raise BenchError(f"the record spans {periods} periods of {frequency:g} Hz at {step:g} s, too few to read "
                         f"harmonic {max(orders)}")
    angle = 2 * math.pi * frequency * time[keep]
    return [complex(2 * np.mean(values[keep] * np.sin(order * angle)), 2 * np.mean(values[keep] * np.cos(order * angle)))
            for order in orders]


def distortion(time, values, frequency):
    """The fundamental and the second, third and fifth harmonics, each harmonic with its whole
    amplitude and the sign of its part along the term that a memoryless polynomial would give."""
    first, second, third, fifth = harmonics(time, values, frequency)
    if not abs(first) > 0:
        raise BenchError("the record has no fundamental")
    lead2 = np.angle(second) - 2 * np.angle(first)
    lead3 = np.angle(third) - 3 * np.angle(first)
    lead5 = np.angle(fifth) - 5 * np.angle(first)
    # parts along -cos(2 psi), -sin(3 psi) and +sin(5 psi)
    along2, along3, along5 = -math.sin(lead2), -math.cos(lead3), math.cos(lead5)
    return Distortion(
        fundamental=abs(first),
        hd2=math.copysign(abs(second), along2),
        hd3=math.copysign(abs(third), along3),
        hd5=math.copysign(abs(fifth), along5),
        skew2_deg=math.degrees(math.acos(min(1.0, abs(along2)))),
        skew3_deg=math.degrees(math.acos(min(1.0, abs(along3)))),
        skew5_deg=math.degrees(math.acos(min(1.0, abs(along5)))),
    )


def polynomial(measured):
    """ap_k2_per_v, ap_k3_per_v2 and ap_k5_per_v4 of out = v + k2 v^2 + k3 v^3 + k5 v^5 that give
    the measured harmonics.

    For v = A sin(psi):
      k2 v^2 gives -(k2 A^2 / 2) cos(2 psi),
      k3 v^3 gives (k3 A^3 / 4) (3 sin(psi) - sin(3 psi)),
      k5 v^5 gives (k5 A^5 / 16) (10 sin(psi) - 5 sin(3 psi) + sin(5 psi)),
    so hd5 = k5 A^5 / 16, hd3 = k3 A^3 / 4 + 5 hd5 and the fundamental is A + 3 hd3 - 5 hd5.
    """
    linear = measured.fundamental - 3 * measured.hd3 + 5 * measured.hd5
    if not linear > 0:
        raise BenchError(f"the third and fifth harmonics ({measured.hd3:.4g} and {measured.hd5:.4g} V) "
                         "leave no linear amplitude")
    return (2 * measured.hd2 / linear**2, 4 * (measured.hd3 - 5 * measured.hd5) / linear**3,
            16 * measured.hd5 / linear**5)


def read_swing(path):
    columns = read_table(path, ["time", "out"])
    return columns["time"], columns["out"]


# CONVERTER
def read_converter(path):
    columns = read_table(path, ["time", "holdp", "holdn", "comp", "outp", "outn"])
    if np.any(np.diff(columns["time"]) <= 0):
        raise BenchError(f"{path}: time does not rise")
    return columns


def fall_time(time, level, threshold, after):
    below = level < threshold
    index = np.flatnonzero(~below[:-1] & below[1:] & (time[1:] > after))
    if index.size == 0:
        raise BenchError(f"COMP never falls after {after * 1e6:.3f} us")
    i = index[0]
    return float(time[i] + (threshold - level[i]) / (level[i + 1] - level[i]) * (time[i + 1] - time[i]))


def measure_frames(columns, vdd):
    """Per frame: the input, the held difference, the ramp's line and the trip time."""
    time = columns["time"]
    difference = columns["holdp"] - columns["holdn"]
    frames = []
    for number, expected in enumerate(INPUTS_V):
        start = number * FRAME_CLOCKS * CLOCK
        ramp_start = start + RAMP_START * CLOCK
        if time[-1] < ramp_start:
            raise BenchError(f"the run ends before frame {number}'s ramp")
        applied = float(np.interp(start + (HOLD - 0.5) * CLOCK, time, columns["outp"] - columns["outn"]))
        if abs(applied - expected) > 0.01:
            raise BenchError(f"frame {number} holds {applied:.4f} V, not {expected} V")
        held = float(np.interp(start + (HOLD + 1.5) * CLOCK, time, difference))
        trip = fall_time(time, columns["comp"], vdd / 2, ramp_start)
        window = (time >= ramp_start + FIT_START * CLOCK) & (time <= trip - FIT_GUARD * CLOCK)
        if np.count_nonzero(window) < 20 or trip - FIT_GUARD * CLOCK - ramp_start < 20 * CLOCK:
            raise BenchError(f"frame {number} trips {(trip - ramp_start) / CLOCK:.1f} clocks into its ramp, "
                             "too early for a line fit")
        slope, intercept = np.polyfit(time[window] - ramp_start, difference[window], 1)
        if not slope < 0:
            raise BenchError(f"the top-plate difference of frame {number} does not fall during the ramp")
        common = float(np.interp(trip, time, (columns["holdp"] + columns["holdn"]) / 2))
        frames.append(dict(applied=applied, held=held, start=float(intercept), slope=float(slope),
                           trip=trip - ramp_start, common=common))
    return frames


def comparator_trip(path):
    columns = read_table(path, ["v-sweep", "comp"])
    sweep, level = columns["v-sweep"], columns["comp"]
    swing = level.max() - level.min()
    if swing < 0.5:
        raise BenchError(f"COMP moves by only {swing:.3f} V over the sweep")
    threshold = (level.max() + level.min()) / 2
    below = level < threshold
    index = np.flatnonzero(~below[:-1] & below[1:])
    if index.size != 1:
        raise BenchError(f"COMP falls {index.size} times over the sweep, not once")
    i = index[0]
    return float(sweep[i] + (threshold - level[i]) / (level[i + 1] - level[i]) * (sweep[i + 1] - sweep[i]))


def converter_parameters(frames, cmp_offsets):
    """The converter's parameters. The model has one comparator offset and delay, so it takes
    the mean of the two frames, whose crossings lie at different common modes."""
    high, low = frames
    th_gain = (high["held"] - low["held"]) / (high["applied"] - low["applied"])
    step_us = (STEP_END - STEP_START) * CLOCK * 1e6
    delays = [frame["trip"] - (frame["start"] - offset) / -frame["slope"] for frame, offset in zip(frames, cmp_offsets)]
    return {
        "th_gain": th_gain,
        "th_offset_v": high["held"] - th_gain * high["applied"],
        "step_slope_v_per_us": float(np.mean([(frame["start"] - frame["held"]) / step_us for frame in frames])),
        "ramp_slope_v_per_us": float(np.mean([-frame["slope"] * 1e-6 for frame in frames])),
        "cmp_offset_v": float(np.mean(cmp_offsets)),
        "cmp_delay_ns": float(np.mean(delays)) * 1e9,
    }


# MODEL
def write_parameters(path, parameters):
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETERS if not math.isfinite(parameters[name])]
    if bad:
        raise BenchError(f"{', '.join(bad)} not finite")
    path.write_text("".join(f"{name} {parameters[name]:.9g}\n" for name in PARAMETERS))
    return path


def compile_model(folder):
    target = folder / "channel_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target), *map(str, MODEL_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode or not target.exists():
        raise BenchError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return target


def run_model(model, folder, name, parameters, **options):
    """One run of the model's testbench; options become plusargs."""
    arguments = [f"+params={parameters}", f"+seed={SEED}"] + [f"+{key}={value}" for key, value in options.items()]
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["vvp", "-n", str(model), *arguments], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?i)\b(fatal|error)\b", text):
        raise BenchError(f"the model run {name} failed; see {log}")


def lna_gain_db(path, amplitude, frequency, after):
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the LNA records {path}: {error}") from None
    if rows.shape[1] != 3:
        raise BenchError(f"{path} has {rows.shape[1]} columns, not time, lna_out and held")
    keep = rows[:, 0] >= after
    fit = fit_sine(rows[keep, 0], rows[keep, 1], frequency)
    return 20 * math.log10(fit.amplitude / amplitude)


def white_density(output_vrms, gain, high_pass_hz, low_pass_hz, low_hz=NOISE_LOW_HZ, high_hz=NOISE_HIGH_HZ):
    """The input density that gives output_vrms between low_hz and high_hz through the model's LNA."""
    frequency = np.geomspace(low_hz, high_hz, 2001)
    power = np.array([first_order(f, gain, high_pass_hz, low_pass_hz) ** 2 for f in frequency])
    band = float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency)))
    return output_vrms / math.sqrt(band)


def code_gain(parameters, frequency):
    """Codes per volt at the input in AP mode, from the parameters."""
    lna = first_order(frequency, parameters["ap_gain"], parameters["ap_hp_hz"], parameters["ap_lp_hz"])
    return lna * parameters["th_gain"] / (parameters["ramp_slope_v_per_us"] * CLOCK * 1e6)


# AGREEMENT
def same_frames(reference, times, codes):
    """The model's codes whose hold edges pair up with the reference hold edges, all counted from
    SETTLE's fall."""
    times, codes = np.asarray(times, dtype=float), np.asarray(codes)
    picked = []
    for at in reference:
        index = np.flatnonzero(np.abs(times - at) < MATCH_SECONDS)
        if index.size != 1:
            raise BenchError(f"the model has {index.size} hold edges within half a clock of {at * 1e6:.3f} us "
                             "after SETTLE's fall, not one")
        picked.append(index[0])
    return times[picked], codes[picked]


def amplitude_ratio_db(model_amplitude, transistors_amplitude):
    """Model over transistors, signed."""
    return 20 * math.log10(max(model_amplitude, AMPLITUDE_FLOOR) / max(transistors_amplitude, AMPLITUDE_FLOOR))


def gain_error(ratio_db):
    return abs(ratio_db)


def run_channel(folder, header, netlist, vdd):
    """The channel bench's run at trim code 2: its hold edges and codes in LFP."""
    samples = sinefit.read_wrdata(trim.simulate(AGREEMENT_CODE, folder, header, netlist), vdd, before=trim.LFP_END)
    if not samples:
        raise BenchError("the transistor channel gave no valid code")
    return np.array([time for time, _ in samples]), np.array([code for _, code in samples])


def compare(transistor_times, transistor_codes, model_times, model_codes):
    """Both sine fits on the same frames, each with its phase at SETTLE's fall. The model's times
    count from that fall, the transistors' from the start of their run."""
    model_times, model_codes = same_frames(transistor_times - trim.SETTLE_FALL, model_times, model_codes)
    transistors = sinefit.fit_sine(transistor_times, transistor_codes, AGREEMENT_FREQUENCY, t0=trim.SETTLE_FALL)
    model = sinefit.fit_sine(model_times, model_codes, AGREEMENT_FREQUENCY, t0=0.0)
    return transistors, model


# BLOCK RUNS
def block_parameters(folder, header, netlist, vdd):
    """The model's parameters from the block runs at the corner, and what the runs measured on the way."""
    lfp = simulate("lfp", lna_deck("lfp", header, netlist), folder)
    ap = simulate("ap", lna_deck("ap", header, netlist), folder)
    lfp_response = read_response(folder / "lfp_ac.txt")
    ap_response = read_response(folder / "ap_ac.txt")
    lfp_gain, lfp_hp, lfp_lp = fit_band(*lfp_response)
    ap_gain, ap_hp, ap_lp = fit_band(*ap_response)
    output_noise = figure(ap, "ap_output_noise_vrms", "ap")
    offsets = [figure(lfp, "lfp_output_offset_v", "lfp"), figure(ap, "ap_output_offset_v", "ap")]

    swing = simulate("swing", swing_deck(header, netlist), folder)
    small_gain = figure(swing, "swing_small_gain", "swing")
    if small_gain < SWING_MIN_GAIN:
        raise BenchError(f"the swing run's gain is {small_gain:.3g}, so its operating point is not the working one")
    measured = distortion(*read_swing(folder / "swing.txt"), SWING_FREQUENCY)
    k2, k3, k5 = polynomial(measured)

    simulate("converter", converter_deck(header, netlist), folder)
    frames = measure_frames(read_converter(folder / "converter.txt"), vdd)
    simulate("comparator", comparator_deck(header, netlist, [frame["common"] for frame in frames], vdd), folder)
    cmp_offsets = [comparator_trip(folder / f"comparator{number}.txt") for number in range(len(frames))]

    # The model has one offset for both bands, so it takes the mean of the two.
    parameters = {
        "lfp_gain": lfp_gain, "lfp_hp_hz": lfp_hp, "lfp_lp_hz": lfp_lp,
        "ap_gain": ap_gain, "ap_hp_hz": ap_hp, "ap_lp_hz": ap_lp,
        "noise_v_per_rthz": white_density(output_noise, ap_gain, ap_hp, ap_lp),
        "lna_offset_v": float(np.mean(offsets)),
        "ap_k2_per_v": k2, "ap_k3_per_v2": k3, "ap_k5_per_v4": k5,
        **converter_parameters(frames, cmp_offsets),
    }
    found = dict(lfp_response=lfp_response, distortion=measured, small_gain=small_gain, frames=frames,
                 cmp_offsets=cmp_offsets)
    return parameters, found


def quiet(folder, parameters):
    """A copy of the parameter file without the LNA's noise, for comparisons with ngspice's silent devices."""
    return write_parameters(folder / "model_params_quiet.txt", {**parameters, "noise_v_per_rthz": 0.0})


def main():
    try:
        folder, header, netlist, vdd = signoff_environment()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        # The transistor channel takes more than half of the bench's CPU and needs nothing
        # from the block runs, so it runs beside them in a second ngspice process.
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            channel = pool.submit(run_channel, folder, header, netlist, vdd)

            # BLOCKS
            parameters, found = block_parameters(folder, header, netlist, vdd)
            params = write_parameters(folder / "model_params.txt", parameters)
            silent = quiet(folder, parameters)
            model = compile_model(folder)

            # MODEL ON THE CHANNEL'S STIMULUS
            run_model(model, folder, "model_agreement", silent, mode=0, frames=GAIN_FRAMES,
                      amplitude=AGREEMENT_AMPLITUDE_V, frequency=AGREEMENT_FREQUENCY,
                      lna=folder / "model_agreement_lna.txt", codes=folder / "model_agreement_codes.txt")
            model_db = lna_gain_db(folder / "model_agreement_lna.txt", AGREEMENT_AMPLITUDE_V, AGREEMENT_FREQUENCY,
                                   GAIN_AFTER)

            # SNDR IN AP, WITH NOISE AND DISTORTION
            frequency = SNDR_CYCLES / SNDR_CODES / (FRAME_CLOCKS * CLOCK)
            amplitude = SNDR_CODE_AMPLITUDE / code_gain(parameters, frequency)
            run_model(model, folder, "model_sndr", params, mode=1, frames=SNDR_SKIP_FRAMES + SNDR_CODES + 1,
                      amplitude=f"{amplitude:.6e}", frequency=f"{frequency:.9g}",
                      codes=folder / "model_sndr_codes.txt")
            times, codes = select(*read_codes(folder / "model_sndr_codes.txt"), SNDR_AFTER, SNDR_CODES)
            fit = fit_sine(times, codes, frequency)
            sndr_db = fit.sndr_db

            # TRANSISTOR CHANNEL AGAINST THE MODEL
            transistor_times, transistor_codes = channel.result()
        transistors, model_fit = compare(transistor_times, transistor_codes,
                                         *read_codes(folder / "model_agreement_codes.txt"))
        ratio_db = amplitude_ratio_db(model_fit.amplitude, transistors.amplitude)
    except (BenchError, SndrError, sinefit.SineFitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in PARAMETERS:
        print(f"{name} = {parameters[name]:.6g}")
    for number, frame in enumerate(found["frames"]):
        print(f"crossing{number}_common_mode_v = {frame['common']:.4f}")
        print(f"comparator{number}_offset_mv = {found['cmp_offsets'][number] * 1e3:.4f}")
    measured = found["distortion"]
    print(f"swing_fundamental_v = {measured.fundamental:.5f}")
    print(f"swing_hd2_pct = {100 * measured.hd2 / measured.fundamental:.5f}")
    print(f"swing_hd3_pct = {100 * measured.hd3 / measured.fundamental:.5f}")
    print(f"swing_hd2_skew_deg = {measured.skew2_deg:.1f}")
    print(f"swing_hd5_pct = {100 * measured.hd5 / measured.fundamental:.5f}")
    print(f"swing_hd3_skew_deg = {measured.skew3_deg:.1f}")
    print(f"swing_hd5_skew_deg = {measured.skew5_deg:.1f}")
    ac_db = response_at(*found["lfp_response"], AGREEMENT_FREQUENCY)
    print(f"ac_transistors_gain_1k_db = {ac_db:.4f}")
    print(f"ac_model_minus_transistors_db = {model_db - ac_db:.4f}")
    print(f"gain_1k_db = {model_db:.4f}")
    print(f"agreement_codes = {transistors.count}")
    print(f"transistors_code_amplitude = {transistors.amplitude:.4f}")
    print(f"model_code_amplitude = {model_fit.amplitude:.4f}")
    print(f"transistors_code_phase_deg = {math.degrees(transistors.phase):.3f}")
    print(f"model_code_phase_deg = {math.degrees(model_fit.phase):.3f}")
    print(f"transistors_code_offset = {transistors.offset:.3f}")
    print(f"model_code_offset = {model_fit.offset:.3f}")
    print(f"transistors_residual_lsb = {transistors.residual_lsb:.4f}")
    print(f"model_residual_lsb = {model_fit.residual_lsb:.4f}")
    print(f"gain_ratio_db = {ratio_db:.4f}")
    print(f"gain_error_db = {gain_error(ratio_db):.4f}")
    print(f"sndr_amplitude_mv = {amplitude * 1e3:.4f}")
    print(f"sndr_frequency_hz = {frequency:.3f}")
    print(f"sndr_amplitude_codes = {fit.amplitude:.3f}")
    print(f"sndr_end_codes = {int(np.count_nonzero((codes == 0) | (codes == 255)))}")
    print(f"sndr_db = {sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

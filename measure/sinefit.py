#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import sys

import numpy as np

from sndr import SndrError, finite_vector
from sndr import fit_sine as fit_values

MIN_CODES = 20
SIGNALS = ["trk", "valid"] + [f"data{bit}" for bit in range(7, -1, -1)]


class SineFitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class SineFit:
    amplitude_ratio: float  # in-phase amplitude over the ideal one
    code_ratio: float  # peak amplitude over the ideal one
    amplitude: float  # codes
    phase: float  # rad, code = offset + amplitude * sin(w (t - t0) + phase)
    offset: float  # codes
    residual_lsb: float  # RMS
    count: int


# SINE FIT
def fit_sine(times, codes, frequency=1e3, t0=0.0, ideal_amplitude=102.4):
    times = _finite_vector(times, "sample times")
    codes = _finite_vector(codes, "codes")
    if times.size != codes.size:
        raise SineFitError(f"{times.size} sample times for {codes.size} codes")
    if codes.size < MIN_CODES:
        raise SineFitError(f"only {codes.size} valid codes, the fit needs at least {MIN_CODES}")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > 255):
        raise SineFitError("codes must be whole numbers from 0 to 255")
    if np.any(np.diff(times) <= 0):
        raise SineFitError("sample times must rise strictly")
    if not frequency > 0 or not ideal_amplitude > 0:
        raise SineFitError("frequency and ideal amplitude must be positive")

    try:
        fit = fit_values(times, codes, frequency, t0, min_samples=MIN_CODES)
    except SndrError as error:
        raise SineFitError(str(error)) from None

    return SineFit(
        amplitude_ratio=float(fit.amplitude * math.cos(fit.phase) / ideal_amplitude),
        code_ratio=float(fit.amplitude / ideal_amplitude),
        amplitude=fit.amplitude,
        phase=fit.phase,
        offset=fit.offset,
        residual_lsb=fit.residual_rms,
        count=fit.count,
    )


def _finite_vector(values, what):
    if values is None:
        raise SineFitError(f"no {what}")
    try:
        return finite_vector(values, what)
    except SndrError as error:
        raise SineFitError(str(error)) from None


# WRDATA DECODING
def read_wrdata(path, vdd, max_edge=20e-9, before=None, after=None):
    """Codes from the waveforms, each placed at the hold edge of its own frame.

    With before or after, only the codes held before or after that time are kept.
    """
    columns = read_columns(path)
    time = columns["time"]
    for bound in (before, after):
        if bound is not None and not (math.isfinite(bound) and time[0] < bound <= time[-1]):
            raise SineFitError(f"the bound {bound:.6g} s lies outside the run, {time[0]:.6g} to {time[-1]:.6g} s")
    if before is not None and after is not None and not after < before:
        raise SineFitError(f"no code can be held after {after:.6g} s and before {before:.6g} s")
    low, high = 0.25 * vdd, 0.75 * vdd
    for name in SIGNALS:
        _check_levels(time, columns[name], low, high, max_edge, name)

    holds = crossing_times(time, columns["trk"], vdd / 2, falling=True)
    starts = crossing_times(time, columns["trk"], vdd / 2, falling=False)
    samples = []
    for rise, fall in _pulses(time, columns["valid"], vdd / 2):
        earlier = holds[holds < rise]
        if earlier.size == 0:
            raise SineFitError(f"VALID at {rise:.6g} s comes before any hold edge")
        hold = earlier[-1]
        if np.count_nonzero((starts > hold) & (starts < rise)) != 1:
            raise SineFitError(
                f"VALID at {rise:.6g} s does not follow exactly one frame start after the "
                f"hold edge at {hold:.6g} s, so TRK or VALID has the wrong polarity")

        middle = (rise + fall) / 2
        code = 0
        for name in SIGNALS[2:]:
            level = np.interp(middle, time, columns[name])
            if low < level < high:
                raise SineFitError(f"{name} is {level:.3g} V at {middle:.6g} s, neither low nor high")
            code = 2 * code + int(level >= high)
        if (before is None or hold < before) and (after is None or hold > after):
            samples.append((float(hold), code))
    return samples


def read_columns(path, signals=SIGNALS):
    """{name: column} of time and the named signals of an ngspice wrdata file."""
    try:
        with open(path) as file:
            lines = [line.split() for line in file if line.strip()]
    except OSError as error:
        raise SineFitError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise SineFitError(f"{path} is empty")

    header = None
    if not _is_number(lines[0][0]):
        header = [_signal_name(word) for word in lines[0]]
        lines = lines[1:]
    width = len(header) if header else len(lines[0]) if lines else 0

    rows = []
    for number, words in enumerate(lines, start=2 if header else 1):
        if len(words) != width or not all(map(_is_number, words)):
            raise SineFitError(f"{path}: cannot parse line {number}: {' '.join(words)[:80]}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise SineFitError(f"{path} holds fewer than two time points")
    table = np.array(rows)

    if header is None:
        if width == len(signals) + 1:
            header = ["time"] + signals
        elif width == 2 * len(signals):
            header = [name for signal in signals for name in ("time", signal)]
        else:
            raise SineFitError(
                f"{path} has {width} columns and no names, expected time, {', '.join(signals)}")

    scales = [index for index, name in enumerate(header) if name == "time"]
    if not scales:
        raise SineFitError(f"{path} has no time column")
    for index in scales[1:]:
        if not np.array_equal(table[:, index], table[:, scales[0]]):
            raise SineFitError(f"{path}: its time columns differ")
    columns = {"time": table[:, scales[0]]}
    for name in signals:
        if name not in header:
            raise SineFitError(f"{path} has no column {name}")
        columns[name] = table[:, header.index(name)]
    if np.any(np.diff(columns["time"]) < 0):
        raise SineFitError(f"{path}: time runs backwards")
    return columns


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


def _signal_name(word):
    match = re.fullmatch(r"v\((.*)\)", word.lower())
    return (match[1] if match else word.lower()).split(".")[-1]


def _check_levels(time, level, low, high, max_edge, name):
    """Fail where a level stays between low and high for longer than an edge takes."""
    between = (level > low) & (level < high)
    if not between.any():
        return
    flags = np.concatenate([[False], between, [False]]).astype(int)
    starts = np.flatnonzero(np.diff(flags) == 1)
    ends = np.flatnonzero(np.diff(flags) == -1)
    for first, last in zip(starts, ends):
        before = time[max(first - 1, 0)]
        after = time[min(last, time.size - 1)]
        if after - before > max_edge:
            raise SineFitError(
                f"{name} stays neither low nor high from {time[first]:.6g} s to {time[last - 1]:.6g} s")


def crossing_times(time, level, threshold, falling):
    above = level >= threshold
    index = np.flatnonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _pulses(time, level, threshold):
    """(rise, fall) of each whole pulse; one cut by the start or end of the run is left out."""
    rises = crossing_times(time, level, threshold, falling=False)
    falls = crossing_times(time, level, threshold, falling=True)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pulses.append((rise, later[0]))
    return pulses


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit a sine to the codes in an ngspice wrdata file.")
    parser.add_argument("wrdata", help="columns time, trk, valid, data7 to data0")
    parser.add_argument("--t0", type=float, required=True, help="phase reference of the input sine, s")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the logic levels, V")
    parser.add_argument("--frequency", type=float, default=1e3, help="Hz")
    parser.add_argument("--ideal", type=float, default=102.4, help="ideal amplitude, codes")
    parser.add_argument("--max-edge", type=float, default=20e-9, help="longest edge between logic levels, s")
    parser.add_argument("--before", type=float, help="fit only the codes held before this time, s")
    parser.add_argument("--after", type=float, help="fit only the codes held after this time, s")
    parser.add_argument("--ratio-range", type=float, nargs=2, metavar=("LOW", "HIGH"),
                        help="fail unless amplitude_ratio lies in this range")
    parser.add_argument("--print-codes", action="store_true", help="list each code at its hold edge")
    options = parser.parse_args(argv)

    try:
        if not options.vdd > 0:
            raise SineFitError("vdd must be positive")
        samples = read_wrdata(options.wrdata, options.vdd, options.max_edge, options.before, options.after)
        fit = fit_sine([time for time, _ in samples], [code for _, code in samples],
                       options.frequency, options.t0, options.ideal)
        if options.ratio_range:
            low, high = options.ratio_range
            if not low <= fit.amplitude_ratio <= high:
                raise SineFitError(f"amplitude ratio {fit.amplitude_ratio:.4f} lies outside {low} to {high}, "
                                   "so the channel does not follow its input")
    except SineFitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if options.print_codes:
        for time, code in samples:
            print(f"  hold edge {time * 1e6:9.3f} us   code {code:3d}")
    print(f"amplitude_ratio = {fit.amplitude_ratio:.5f}")
    print(f"code_ratio = {fit.code_ratio:.5f}")
    print(f"residual_lsb = {fit.residual_lsb:.4f}")
    print(f"valid_codes = {fit.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

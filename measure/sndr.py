#!/usr/bin/env python3
import argparse
import dataclasses
import math
import sys

import numpy as np

MIN_SAMPLES = 16


class SndrError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class SineFit:
    amplitude: float  # peak, in the unit of the values
    phase: float  # rad, value = offset + amplitude * sin(2 pi f (t - t0) + phase)
    offset: float
    residual_rms: float  # all that the fitted sine and offset leave
    count: int

    @property
    def sndr_db(self):
        if not self.residual_rms > 0:
            raise SndrError("the fit leaves no residual, so the SNDR is unbounded")
        return 20 * math.log10(self.amplitude / math.sqrt(2) / self.residual_rms)


# SINE FIT
# Three parameters at a known frequency: offset, in-phase and quadrature terms.
def fit_sine(times, values, frequency, t0=0.0, min_samples=MIN_SAMPLES):
    times = finite_vector(times, "sample times")
    values = finite_vector(values, "values")
    if times.size != values.size:
        raise SndrError(f"{times.size} sample times for {values.size} values")
    if values.size < min_samples:
        raise SndrError(f"only {values.size} samples, the fit needs at least {min_samples}")
    if np.any(np.diff(times) <= 0):
        raise SndrError("sample times must rise strictly")
    if not (math.isfinite(frequency) and frequency > 0):
        raise SndrError("the frequency must be positive")

    angle = 2 * math.pi * frequency * (times - t0)
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < 3:
        raise SndrError("the sample times do not resolve a sine at this frequency")
    offset, in_phase, quadrature = coefficients
    residual = values - basis @ coefficients

    return SineFit(
        amplitude=float(math.hypot(in_phase, quadrature)),
        phase=float(math.atan2(quadrature, in_phase)),
        offset=float(offset),
        residual_rms=float(np.sqrt(np.mean(residual**2))),
        count=int(values.size),
    )


def finite_vector(values, what):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise SndrError(f"{what} are not numbers: {error}") from None
    if vector.ndim != 1 or vector.size == 0:
        raise SndrError(f"no {what}")
    if not np.all(np.isfinite(vector)):
        raise SndrError(f"{what} hold NaN or infinite values")
    return vector


# CODES FILE
def read_codes(path):
    """Times and codes from lines of 'time code', as the model's testbench writes them."""
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except OSError as error:
        raise SndrError(f"cannot read {path}: {error.strerror}") from None

    times, codes = [], []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            time, code = float(words[0]), float(words[1])
        except ValueError:
            raise SndrError(f"{path} line {number} is not 'time code': {line[:80]}") from None
        if not (math.isfinite(time) and code == round(code) and 0 <= code <= 255):
            raise SndrError(f"{path} line {number} has no time or no code from 0 to 255: {line[:80]}")
        times.append(time)
        codes.append(int(code))
    if not codes:
        raise SndrError(f"{path} holds no codes")
    return np.array(times), np.array(codes)


def select(times, codes, after=None, count=None):
    """The codes from time after on, the first count of them."""
    keep = times >= after if after is not None else np.ones(times.size, dtype=bool)
    times, codes = times[keep], codes[keep]
    if count is not None:
        if codes.size < count:
            raise SndrError(f"{codes.size} codes after {after} s, {count} asked for")
        times, codes = times[:count], codes[:count]
    return times, codes


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of a sine of known frequency from a codes file.")
    parser.add_argument("codes", help="lines of 'time code', time in s")
    parser.add_argument("--frequency", type=float, required=True, help="Hz")
    parser.add_argument("--t0", type=float, default=0.0, help="phase reference, s")
    parser.add_argument("--after", type=float, help="fit only codes at or after this time, s")
    parser.add_argument("--count", type=int, help="fit exactly this many codes")
    parser.add_argument("--min-samples", type=int, default=MIN_SAMPLES)
    options = parser.parse_args(argv)

    try:
        times, codes = select(*read_codes(options.codes), options.after, options.count)
        fit = fit_sine(times, codes, options.frequency, options.t0, options.min_samples)
        sndr_db = fit.sndr_db
    except SndrError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"sndr_db = {sndr_db:.3f}")
    print(f"enob = {(sndr_db - 1.76) / 6.02:.3f}")
    print(f"amplitude_codes = {fit.amplitude:.3f}")
    print(f"offset_code = {fit.offset:.3f}")
    print(f"residual_lsb = {fit.residual_rms:.4f}")
    print(f"end_codes = {int(np.count_nonzero((codes == 0) | (codes == 255)))}")
    print(f"codes = {fit.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

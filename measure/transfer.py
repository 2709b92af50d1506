#!/usr/bin/env python3
import argparse
import dataclasses
import sys

import numpy as np

from sndr import SndrError, read_codes

CODES = 256
MIN_HITS = 8  # mean hits of an inner code


class TransferError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray  # LSB, codes 1 to 254
    inl: np.ndarray  # LSB, at the transitions into codes 1 to 255, end points at zero
    mean_hits: float
    missing: list

    @property
    def dnl_worst(self):
        return _worst(self.dnl)

    @property
    def inl_worst(self):
        return _worst(self.inl)


def _worst(values):
    """The value of largest magnitude, with its sign."""
    return float(values[np.argmax(np.abs(values))])


# CODE DENSITY OF A RAMP
# The ramp overdrives both ends, so codes 0 and 255 take whatever lies beyond, and every
# inner code's share of the hits is its width.
def linearity(codes, min_hits=MIN_HITS):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise TransferError("no codes")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= CODES):
        raise TransferError("codes must be whole numbers from 0 to 255")
    hits = np.bincount(codes.astype(int), minlength=CODES)
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise TransferError("the ramp does not reach both code 0 and code 255, so the end codes' widths are unknown")

    inner = hits[1:CODES - 1].astype(float)
    mean = inner.mean()
    if mean < min_hits:
        raise TransferError(f"{mean:.1f} hits per code, the histogram needs at least {min_hits}")
    dnl = inner / mean - 1
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return Linearity(dnl=dnl, inl=inl, mean_hits=float(mean), missing=[int(code) for code in np.flatnonzero(inner == 0) + 1])


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL from the codes of a ramp that overdrives both ends.")
    parser.add_argument("codes", help="lines of 'time code'")
    parser.add_argument("--min-hits", type=float, default=MIN_HITS)
    options = parser.parse_args(argv)

    try:
        _, codes = read_codes(options.codes)
        result = linearity(codes, options.min_hits)
    except (SndrError, TransferError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"dnl_worst_lsb = {result.dnl_worst:.4f}")
    print(f"dnl_max_lsb = {result.dnl.max():.4f}")
    print(f"dnl_min_lsb = {result.dnl.min():.4f}")
    print(f"inl_worst_lsb = {result.inl_worst:.4f}")
    print(f"missing_codes = {len(result.missing)}")
    print(f"mean_hits = {result.mean_hits:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import dataclasses
import math
import re

import numpy as np

from sinefit import SineFitError, crossing_times, read_columns

NOMINAL = 2
CODES = range(8)
LIMIT = 117 / 128  # of ideal; leaves 10 LSB of untrimmed offset inside +-5 mV
FULL_SCALE_MV = 5.0
MAX_RUNS = 4
HEADROOM_SIGNALS = ["ramp", "comp", "holdp", "holdn", "r"]


class TrimError(ValueError):
    pass


# RATIOS
def check_ratio(value, what="amplitude ratio"):
    try:
        ratio = float(value)
    except (TypeError, ValueError):
        raise TrimError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(ratio) or ratio <= 0:
        raise TrimError(f"{what} is {ratio:g}, and must be a positive number")
    return ratio


def predicted_ratio(ratio, code, measured_code):
    """Code amplitude at code, from one measured at measured_code. The ramp current is (14 + code) / 16 of nominal."""
    return check_ratio(ratio) * (14 + measured_code) / (14 + code)


def full_scale_mv(ratio):
    return FULL_SCALE_MV * LIMIT / check_ratio(ratio)


def read_ratio(path, max_residual=None, figure="amplitude_ratio"):
    """A ratio from a report of the sine fit, refused when its residual_lsb exceeds max_residual."""
    return read_fit(path, max_residual, figure)[0]


def read_fit(path, max_residual=None, figure="amplitude_ratio"):
    """(ratio, residual_lsb) from a report of the sine fit. The residual is None unless max_residual is given."""
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}") from None
    ratio = check_ratio(_one_value(text, figure, path), f"{figure} in {path}")
    if max_residual is None:
        return ratio, None
    residual = _one_value(text, "residual_lsb", path)
    try:
        residual = float(residual)
    except ValueError:
        raise TrimError(f"residual_lsb in {path} is not a number: {residual!r}") from None
    if not residual <= max_residual:
        raise TrimError(f"the codes in {path} leave a residual of {residual:g} LSB against the sine, "
                        f"more than {max_residual:g} LSB, so the channel did not convert cleanly")
    return ratio, residual


def _one_value(text, name, path):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S*)\s*$", text)
    if len(found) != 1:
        raise TrimError(f"{path} holds {len(found)} lines of {name}, not one")
    return found[0]


# SEARCH
# The ramp current rises with the code, so the code amplitude falls with it. The pick is
# the lowest code whose amplitude is at most LIMIT, which gives the largest amplitude
# under it. The highest such code would be 7 wherever any code meets the limit.
def pick_code(ratio, measured_code=NOMINAL, limit=LIMIT):
    """The lowest code predicted to meet limit, or the top code when none is."""
    for code in CODES:
        if predicted_ratio(ratio, code, measured_code) <= limit:
            return code
    return CODES[-1]


def next_step(ratios, limit=LIMIT):
    """(code, done) from the ratios measured so far: the code to run next, or the final pick."""
    if not ratios:
        return NOMINAL, False
    ratios = {int(code): check_ratio(ratio, f"ratio at code {code}") for code, ratio in ratios.items()}
    if not set(ratios) <= set(CODES):
        raise TrimError(f"codes {sorted(ratios)} lie outside {CODES[0]} to {CODES[-1]}")

    meeting = [code for code in sorted(ratios) if ratios[code] <= limit]
    if not meeting:
        highest = max(ratios)
        if highest == CODES[-1]:
            return highest, True
        return max(pick_code(ratios[highest], highest, limit), highest + 1), False

    # Every measured code below the lowest that meets is above the limit, so the answer
    # lies between the highest of those and it.
    lowest = meeting[0]
    floor = max((code for code in ratios if code < lowest), default=CODES[0] - 1)
    guess = max(pick_code(ratios[lowest], lowest, limit), floor + 1)
    return (lowest, True) if guess >= lowest else (guess, False)


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    ratio: float
    ratios: dict  # code: ratio, in the order run
    settled: bool  # False when the run bound stopped the search
    bands: dict = dataclasses.field(default_factory=dict)  # code: {band: ratio}, from search_bands

    @property
    def full_scale_mv(self):
        return full_scale_mv(self.ratio)

    @property
    def larger_band(self):
        ratios = self.bands[self.code]
        return max(ratios, key=ratios.get)

    def band_full_scale_mv(self, band):
        return full_scale_mv(self.bands[self.code][band])


def search(measure, limit=LIMIT, max_runs=MAX_RUNS):
    """Run measure(code), which returns the amplitude ratio at that code, until the pick is found."""
    ratios = {}
    while True:
        code, done = next_step(ratios, limit)
        if done:
            return Trim(code, ratios[code], ratios, True)
        if code in ratios:
            raise TrimError(f"the search asked for code {code} twice")
        if len(ratios) == max_runs:
            meeting = [code for code in sorted(ratios) if ratios[code] <= limit]
            last = meeting[0] if meeting else max(ratios)
            return Trim(last, ratios[last], ratios, False)
        ratios[code] = check_ratio(measure(code), f"ratio at code {code}")


def search_bands(measure, limit=LIMIT, max_runs=MAX_RUNS):
    """search() on the larger of the bands' ratios, where measure(code) returns {band: ratio}."""
    bands = {}

    def larger(code):
        measured = measure(code)
        if not isinstance(measured, dict) or not measured:
            raise TrimError(f"no band was measured at code {code}")
        if bands and set(measured) != set(next(iter(bands.values()))):
            raise TrimError(f"code {code} measured the bands {sorted(measured)}, "
                            f"not {sorted(next(iter(bands.values())))}")
        bands[code] = {band: check_ratio(ratio, f"{band} ratio at code {code}") for band, ratio in measured.items()}
        return max(bands[code].values())

    return dataclasses.replace(search(larger, limit, max_runs), bands=bands)


# CONVERTER HEADROOM
# A sine that stays inside full scale never trips at the top count, so the crossing and the
# ramp node are also carried to it along a line through the ramps that did trip. Both are
# linear in the count for as long as the sinks keep their headroom.
CLOCK = 156.25e-9
TOP_COUNT = 255
MIN_SPREAD = 64  # counts between the lowest and highest trip for a line


@dataclasses.dataclass(frozen=True)
class Headroom:
    crossing_low_v: float  # held common mode at a trip, lowest and highest seen
    crossing_high_v: float
    crossing_top_v: float  # on the line, at the top count
    ramp_low_v: float  # lowest ramp node seen
    ramp_end_v: float  # on the line, after the whole ramp
    trips: int


def headroom(columns, vdd, start, stop, clock=CLOCK):
    """Comparator input common mode at each trip, and the ramp node where each ramp stops, over the ramps that start in [start, stop)."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise TrimError("vdd must be a positive number")
    time = columns["time"]
    rises = crossing_times(time, columns["ramp"], vdd / 2, falling=False)
    falls = crossing_times(time, columns["ramp"], vdd / 2, falling=True)
    trips = crossing_times(time, columns["comp"], vdd / 2, falling=True)

    counts, crossings, lengths, lows = [], [], [], []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        during = trips[(trips > rise) & (trips < later[0])] if later.size else []
        if len(during) == 0:
            continue
        fall, trip = later[0], during[0]
        counts.append((trip - rise) / clock)
        crossings.append((np.interp(trip, time, columns["holdp"]) + np.interp(trip, time, columns["holdn"])) / 2)
        lengths.append((fall - rise) / clock)
        lows.append(columns["r"][(time >= rise) & (time <= fall)].min())

    if not counts:
        raise TrimError(f"no comparator trip during a ramp that starts between {start:.6g} and {stop:.6g} s")
    if max(counts) - min(counts) < MIN_SPREAD:
        raise TrimError(f"the trips span {max(counts) - min(counts):.0f} counts, too few to carry to the top count")
    crossing_line = np.polyfit(counts, crossings, 1)
    ramp_line = np.polyfit(lengths, lows, 1)
    return Headroom(
        crossing_low_v=float(min(crossings)),
        crossing_high_v=float(max(crossings)),
        crossing_top_v=float(np.polyval(crossing_line, TOP_COUNT)),
        ramp_low_v=float(min(lows)),
        ramp_end_v=float(np.polyval(ramp_line, TOP_COUNT + 1)),
        trips=len(counts),
    )


def read_headroom(path, vdd, start, stop):
    try:
        columns = read_columns(path, HEADROOM_SIGNALS)
    except SineFitError as error:
        raise TrimError(str(error)) from None
    return headroom(columns, vdd, start, stop)


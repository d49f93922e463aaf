# ----------------------------------------------------------------------------
# trim.py    Two-point production trim of gain and offset
# ----------------------------------------------------------------------------
"""Gain and offset trim from codes read at two temperatures.

The slope is read at the top gain code, where the counts are most, and the
gain code is chosen from it. A second conversion at the lower temperature,
with that gain and a zero offset, sets the offset word. The codes read at the
pins carry the sequencer's bow correction (bertemp/bow.py), so each reading
is taken back to the counter's raw code before it is used.
"""

from dataclasses import dataclass
from statistics import fmean

from bertemp import bow

# Transfer after trim: code = SLOPE * T(degC) + CODE_AT_ZERO
SLOPE = 2.0
CODE_AT_ZERO = 256

# Tap law of the threshold string: Vth = (TAP_BASE + g) * unit + zero
TAP_BASE = 85
GAIN_CENTRE = 15

READ_GAIN = 31
READ_OFFSET = -512
GAIN_MIN, GAIN_MAX = 0, 31
OFFSET_MIN, OFFSET_MAX = -512, 511
CODE_MIN, CODE_MAX = 0, 1023


class TrimError(ValueError):
    """The readings cannot give a valid trim."""


def gain_factor(gain):
    """Ramp gain of a gain code, relative to the centre code."""
    return (TAP_BASE + gain) / (TAP_BASE + GAIN_CENTRE)


@dataclass(frozen=True)
class Reading:
    temp_c: float
    code: float


def mean_code(codes):
    """One code or the mean of repeated conversions, fraction kept."""
    if isinstance(codes, (int, float)):
        values = [codes]
    elif isinstance(codes, (list, tuple)):
        values = list(codes)
    else:
        raise TrimError(f"reading {codes!r} is neither a code nor a list of codes")
    if not values:
        raise TrimError("a reading holds no code")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TrimError(f"code {value!r} is not a number")
        if value != value or not CODE_MIN <= value <= CODE_MAX:
            raise TrimError(f"code {value} is outside {CODE_MIN} to {CODE_MAX}")
        if value in (CODE_MIN, CODE_MAX):
            raise TrimError(f"code {value} sits on a clamp, so the reading is not usable")
    return fmean(values)


def raw_code(codes):
    """Raw counter code of one pin code or of the mean of repeated ones."""
    try:
        return bow.raw_mean(mean_code(codes))
    except bow.BowError as error:
        raise TrimError(str(error)) from None


def readings_in_order(readings, count=2):
    """Readings sorted by temperature, with every fault of the set refused."""
    readings = list(readings)
    if len(readings) != count:
        raise TrimError(f"{count} readings are needed, {len(readings)} were given")
    temps = [reading.temp_c for reading in readings]
    if len(set(temps)) != len(temps):
        raise TrimError(f"temperature read twice: {sorted(temps)}")
    ordered = sorted(readings, key=lambda reading: reading.temp_c)
    codes = [raw_code(reading.code) for reading in ordered]
    for (low, high) in zip(codes, codes[1:]):
        if high <= low:
            raise TrimError(f"codes do not rise with temperature: {codes}")
    return [Reading(reading.temp_c, code) for reading, code in zip(ordered, codes)]


def pick_gain(readings, read_gain=READ_GAIN):
    """Gain code that brings the slope to SLOPE counts per kelvin.

    Returns the code and the slope measured at read_gain.
    """
    low, high = readings_in_order(readings)
    slope = (high.code - low.code) / (high.temp_c - low.temp_c)
    wanted = (TAP_BASE + GAIN_CENTRE) * SLOPE * gain_factor(read_gain) / slope - TAP_BASE
    gain = round(wanted)
    if not GAIN_MIN <= gain <= GAIN_MAX:
        raise TrimError(f"gain code {gain} is outside {GAIN_MIN} to {GAIN_MAX} "
                        f"(slope {slope:.4f} counts per kelvin at code {read_gain})")
    return gain, slope


def pick_offset(code, temp_c):
    """Offset word that puts a zero-offset raw code on the trimmed line."""
    value = raw_code(code)
    offset = round(SLOPE * temp_c + CODE_AT_ZERO - value)
    if not OFFSET_MIN <= offset <= OFFSET_MAX:
        raise TrimError(f"offset {offset} is outside {OFFSET_MIN} to {OFFSET_MAX}")
    return offset


def code_to_temp(code):
    return (code - CODE_AT_ZERO) / SLOPE


@dataclass(frozen=True)
class Trim:
    gain: int
    offset: int
    slope_read: float


def trim(convert, temps=(25.0, 105.0)):
    """Run the whole trim on a part.

    convert(temp_c, gain, offset) returns the code, or a list of codes to be
    averaged, of a conversion at that temperature and those pins.
    """
    readings = [Reading(temp, convert(temp, READ_GAIN, READ_OFFSET)) for temp in temps]
    gain, slope = pick_gain(readings)
    trim_temp = min(temps)
    offset = pick_offset(convert(trim_temp, gain, 0), trim_temp)
    return Trim(gain, offset, slope)

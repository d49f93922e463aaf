# ----------------------------------------------------------------------------
# measure.py    Waveform measurements for the command benches
# ----------------------------------------------------------------------------

from bisect import bisect_left


class MeasureError(ValueError):
    """A waveform cannot give the figure asked for."""


def read_wrdata(path, columns):
    """Time and values from ngspice's wrdata file of `columns` vectors."""
    times, values = [], [[] for _ in range(columns)]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * columns:
                raise MeasureError(f"{path}:{number} has {len(words)} fields, not {2 * columns}")
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number} is not numeric") from None
            times.append(numbers[0])
            for column in range(columns):
                values[column].append(numbers[2 * column + 1])
    if len(times) < 3:
        raise MeasureError(f"{path} holds {len(times)} points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not rise")
    return times, values


def crossing(times, values, level, rising=True):
    """First time the waveform crosses level, by linear interpolation."""
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise MeasureError(f"the waveform never crosses {level} {'rising' if rising else 'falling'}")


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when} lies outside {times[0]} to {times[-1]}")
    index = bisect_left(times, when)
    if times[index] == when:
        return values[index]
    share = (when - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def slope_settle_time(times, values, start, window, final_span, band):
    """Time from start until the slope of a ramp stays within band of its final slope.

    The slope is taken over `window` seconds, stepped by half a window, and the
    final slope over the last `final_span` seconds of the record.
    """
    end = times[-1]
    if end - start < final_span + window:
        raise MeasureError("the record is too short for its final slope")
    final = (value_at(times, values, end) - value_at(times, values, end - final_span)) / final_span
    if final == 0:
        raise MeasureError("the ramp has no final slope")
    last_outside = None
    step = window / 2
    count = int((end - final_span - start - window) / step) + 1
    for index in range(count):
        left = start + index * step
        slope = (value_at(times, values, left + window) - value_at(times, values, left)) / window
        if abs(slope / final - 1) > band:
            last_outside = left + window
    if last_outside is None:
        return 0.0
    return last_outside - start

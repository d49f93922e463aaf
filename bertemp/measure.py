# ----------------------------------------------------------------------------
# measure.py    Waveform measurements for the command benches
# ----------------------------------------------------------------------------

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


def windows(times, gate, level):
    """(start, end) of every span where gate lies below level, complete spans only."""
    spans, start = [], None
    for index in range(1, len(times)):
        before, after = gate[index - 1], gate[index]
        if before >= level > after:
            share = (level - before) / (after - before)
            start = times[index - 1] + share * (times[index] - times[index - 1])
        elif before < level <= after and start is not None:
            share = (level - before) / (after - before)
            spans.append((start, times[index - 1] + share * (times[index] - times[index - 1])))
            start = None
    return spans


def ramp_slope(times, values, start, end):
    """Least-squares slope of values between start and end."""
    points = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(points) < 3:
        raise MeasureError(f"fewer than 3 points from {start} to {end}")
    mean_t = sum(t for t, _ in points) / len(points)
    mean_v = sum(v for _, v in points) / len(points)
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    return sum((t - mean_t) * (v - mean_v) for t, v in points) / spread


def current_settle_time(times, ramp, gate, level, start, skip, final_count, band):
    """Time from start until the charging current stays within band of its final value.

    The current is read as the slope of the ramp in each span where gate is
    low (the reset released), less `skip` seconds at the span's start and a
    tenth of that at its end. The final value is the mean of the last
    final_count spans. The result is the end of the first span from which
    every span lies within band, so it is late by up to one span period.
    """
    spans = [(begin + skip, end - skip / 10) for begin, end in windows(times, gate, level)
             if begin >= start - skip and end - begin > 2 * skip]
    if len(spans) < final_count + 2:
        raise MeasureError(f"{len(spans)} ramp spans, too few to judge settling")
    slopes = [ramp_slope(times, ramp, begin, end) for begin, end in spans]
    final = sum(slopes[-final_count:]) / final_count
    if final <= 0:
        raise MeasureError("the ramp does not rise")
    settled_from = None
    for (_, end), slope in zip(spans, slopes):
        if abs(slope / final - 1) > band:
            settled_from = None
        elif settled_from is None:
            settled_from = end
    if settled_from is None or settled_from > spans[-final_count][1]:
        raise MeasureError("the charging current does not settle within the record")
    return max(settled_from - start, 0.0)

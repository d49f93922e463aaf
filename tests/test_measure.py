# ----------------------------------------------------------------------------
# test_measure.py    Waveform measurements against known answers
# ----------------------------------------------------------------------------

import math

import pytest

from bertemp import measure
from bertemp.measure import MeasureError


def sampled_current(tau, start=1e-6, end=61e-6, step=10e-9, period=2e-6, low=1.5e-6,
                    error=0.05, drift=0.0):
    """Short ramps of a current I0 (1 - error exp(-t/tau)), reset between them.

    drift adds a slope that grows with the ramp voltage, which a settling
    measure must not take for settling.
    """
    times, ramp, gate = [], [], []
    voltage = 0.0
    count = int(round(end / step))
    for index in range(count + 1):
        t = index * step
        phase = (t - start) % period if t >= start else None
        released = phase is not None and phase < low
        if released:
            elapsed = t - start
            current = 1.0 - (error * math.exp(-elapsed / tau) if tau else 0.0)
            voltage += (current + drift * voltage) * step * 1e3
        else:
            voltage = 0.0
        times.append(t)
        ramp.append(voltage)
        gate.append(0.0 if released else 1.2)
    return times, ramp, gate


def settle(times, ramp, gate, start=1e-6):
    return measure.current_settle_time(times, ramp, gate, 0.6, start, 0.3e-6, 3, 0.005)


@pytest.mark.parametrize("tau", [1e-6, 2e-6, 4e-6])
def test_settle_of_exponential_current(tau):
    # 5 % initial error falls inside 0.5 % after tau*ln(10). Spans are 2 us
    # apart and the reading is a span's end, so it is late by up to 3.5 us.
    result = settle(*sampled_current(tau))
    assert tau * math.log(10) <= result <= tau * math.log(10) + 3.5e-6


def test_settle_grows_with_time_constant():
    short = settle(*sampled_current(2e-6))
    long = settle(*sampled_current(4e-6))
    assert 1.4 < long / short < 2.8


def test_steady_current_settles_in_first_span():
    assert settle(*sampled_current(0.0)) < 1.6e-6


def test_voltage_dependence_is_not_settling():
    assert settle(*sampled_current(0.0, drift=2.0)) < 1.6e-6


def test_current_still_moving_at_end_fails():
    with pytest.raises(MeasureError):
        settle(*sampled_current(30e-6, error=0.5))


def test_flat_record_fails():
    times = [i * 1e-8 for i in range(6000)]
    gate = [0.0 if (t % 2e-6) < 1.5e-6 else 1.2 for t in times]
    with pytest.raises(MeasureError):
        settle(times, [0.0] * 6000, gate)


def test_record_without_spans_fails():
    times, ramp, _ = sampled_current(1e-6)
    with pytest.raises(MeasureError):
        settle(times, ramp, [1.2] * len(times))


def test_windows_find_low_spans():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    gate = [1.0, 1.0, 0.0, 0.0, 1.0, 0.0, 0.0]
    assert measure.windows(times, gate, 0.5) == [(1.5, 3.5)]


def test_ramp_slope_sign_and_size():
    times = [i * 1e-7 for i in range(20)]
    assert measure.ramp_slope(times, [2e3 * t for t in times], 0, 2e-6) == pytest.approx(2e3)
    assert measure.ramp_slope(times, [-2e3 * t for t in times], 0, 2e-6) == pytest.approx(-2e3)


def test_crossing_edges():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert measure.crossing(times, values, 0.25) == pytest.approx(0.25)
    assert measure.crossing(times, values, 0.25, rising=False) == pytest.approx(1.75)
    with pytest.raises(MeasureError):
        measure.crossing(times, values, 2.0)


def test_wrdata_reading(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 0 1 0 5\n 1e-6 2 1e-6 6\n 2e-6 3 2e-6 7\n")
    times, (first, second) = measure.read_wrdata(path, 2)
    assert times == [0, 1e-6, 2e-6]
    assert first == [1, 2, 3] and second == [5, 6, 7]


@pytest.mark.parametrize("text", ["", " 0 1 0\n 1 2 1\n 2 3 2\n", " 0 1 0 x\n 1 2 1 3\n 2 3 2 4\n",
                                  " 0 1 0 1\n 0 2 0 2\n 1 3 1 3\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 2)

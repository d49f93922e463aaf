# ----------------------------------------------------------------------------
# test_measure.py    Waveform measurements against known answers
# ----------------------------------------------------------------------------

import math

import pytest

from bertemp import measure
from bertemp.measure import MeasureError


def settling_ramp(tau, start=1e-6, end=41e-6, step=10e-9):
    """Capacitor voltage for a current I0 (1 - exp(-t/tau)) from start."""
    times, values = [], []
    count = int(round(end / step))
    for index in range(count + 1):
        t = index * step
        elapsed = max(0.0, t - start)
        values.append(elapsed - tau * (1 - math.exp(-elapsed / tau)) if tau else elapsed)
        times.append(t)
    return times, values


@pytest.mark.parametrize("tau", [0.5e-6, 1e-6, 2e-6])
def test_settle_of_exponential_current(tau):
    times, values = settling_ramp(tau)
    settle = measure.slope_settle_time(times, values, 1e-6, 0.5e-6, 5e-6, 0.005)
    # I within 0.5 % after tau*ln(200); the window adds up to one window
    assert tau * math.log(200) - 0.1e-6 <= settle <= tau * math.log(200) + 0.6e-6


def test_settle_doubles_with_time_constant():
    short = measure.slope_settle_time(*settling_ramp(1e-6), 1e-6, 0.5e-6, 5e-6, 0.005)
    long = measure.slope_settle_time(*settling_ramp(2e-6), 1e-6, 0.5e-6, 5e-6, 0.005)
    assert 1.7 < long / short < 2.3


def test_ideal_ramp_settles_at_once():
    times, values = settling_ramp(0.0)
    assert measure.slope_settle_time(times, values, 1e-6, 0.5e-6, 5e-6, 0.005) == 0.0


def test_flat_record_fails():
    times = [i * 1e-7 for i in range(500)]
    with pytest.raises(MeasureError):
        measure.slope_settle_time(times, [0.0] * 500, 1e-6, 0.5e-6, 5e-6, 0.005)


def test_short_record_fails():
    times, values = settling_ramp(1e-6, end=5e-6)
    with pytest.raises(MeasureError):
        measure.slope_settle_time(times, values, 1e-6, 0.5e-6, 5e-6, 0.005)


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

# ----------------------------------------------------------------------------
# test_trim.py    Two-point trim against parts of known slope
# ----------------------------------------------------------------------------

import pytest

from bertemp import bow, trim
from bertemp.trim import Reading, TrimError


def part(counts_per_kelvin, latency=0.0, bowed=False):
    """PTAT part: pin code at a temperature, gain code and offset word.

    A bowed part carries the curvature that the sequencer's bow correction
    takes out, 2*GAIN*(T - 25)*(T - 105) kelvin.
    """
    def convert(temp_c, gain, offset):
        kelvin = temp_c + 273.15
        if bowed:
            kelvin += 2 * bow.GAIN * (temp_c - 25) * (temp_c - 105)
        raw = counts_per_kelvin * kelvin * trim.gain_factor(gain) + latency
        return bow.pin(min(max(round(raw) + offset, 0), 1023))
    return convert


def readings_of(convert, temps=(25.0, 105.0)):
    return [Reading(t, convert(t, trim.READ_GAIN, trim.READ_OFFSET)) for t in temps]


# gain choice
def test_nominal_part_keeps_centre_gain():
    gain, slope = trim.pick_gain(readings_of(part(2.0)))
    assert slope == pytest.approx(2.3125)
    assert gain == 15


def test_formula_reads_at_top_gain_code():
    # Readings taken at g = 31 carry 1.16 of gain: a formula written for
    # readings at g = 15 would answer 1 here instead of 15.
    readings = readings_of(part(2.0))
    low, high = sorted(readings, key=lambda r: r.temp_c)
    slope = (trim.raw_code(high.code) - trim.raw_code(low.code)) / 80
    assert round(200 / slope - trim.TAP_BASE) == 1
    assert trim.pick_gain(readings)[0] == 15


@pytest.mark.parametrize("counts_per_kelvin, expected", [(2.2, 6), (1.75, 29), (1.9, 20)])
def test_gain_follows_part_slope(counts_per_kelvin, expected):
    gain, _ = trim.pick_gain(readings_of(part(counts_per_kelvin)))
    assert gain == expected


def test_either_temperature_order():
    readings = readings_of(part(2.2))
    assert trim.pick_gain(readings) == trim.pick_gain(list(reversed(readings)))


def test_gain_range_ends_are_reached():
    assert trim.pick_gain(readings_of(part(1.725)))[0] == 31
    assert trim.pick_gain(readings_of(part(2.35)))[0] == 0


@pytest.mark.parametrize("counts_per_kelvin", [1.5, 2.6])
def test_gain_out_of_reach_fails(counts_per_kelvin):
    with pytest.raises(TrimError, match="gain code"):
        trim.pick_gain(readings_of(part(counts_per_kelvin)))


def test_averaged_readings_keep_fraction():
    readings = [Reading(25.0, [180, 181]), Reading(105.0, [365, 366, 365, 366])]
    _, slope = trim.pick_gain(readings)
    assert slope == pytest.approx((365.5 - bow.raw_mean(180.5)) / 80)


def test_readings_are_taken_back_through_the_bow():
    # pin 180 is raw 184, four codes of correction; above code 306 none
    assert trim.raw_code(180) == 184
    assert trim.raw_code([400, 401]) == 400.5


# offset choice
def test_offset_puts_25c_on_line():
    assert trim.pick_offset(597, 25.0) == 306 - 597
    assert trim.pick_offset(600, 105.0) == 466 - 600


def test_offset_out_of_pin_range_fails():
    with pytest.raises(TrimError):
        trim.pick_offset(900, 25.0)
    with pytest.raises(TrimError):
        trim.pick_offset(5, 140.0)


# whole procedure
@pytest.mark.parametrize("counts_per_kelvin", [1.8, 2.0, 2.25])
def test_trimmed_part_reads_temperature(counts_per_kelvin):
    convert = part(counts_per_kelvin, latency=6, bowed=True)
    result = trim.trim(convert)
    for temp in (-40.0, 25.0, 125.0):
        code = convert(temp, result.gain, result.offset)
        error = trim.code_to_temp(code) - temp
        assert abs(error) < 1.5, (temp, code, error)
    assert trim.code_to_temp(convert(25.0, result.gain, result.offset)) == pytest.approx(25.0, abs=0.5)


def test_straight_part_reads_the_correction_below_25c():
    convert = part(2.0, latency=6)
    result = trim.trim(convert)
    error = trim.code_to_temp(convert(-40.0, result.gain, result.offset)) + 40.0
    assert error == pytest.approx(-bow.correction(176) / 2, abs=0.75)


def test_trim_in_reverse_temperature_order():
    convert = part(2.1)
    assert trim.trim(convert, temps=(105.0, 25.0)) == trim.trim(convert, temps=(25.0, 105.0))


# refused inputs
def test_missing_reading_fails():
    with pytest.raises(TrimError, match="2 readings"):
        trim.pick_gain([Reading(25.0, 180)])


def test_repeated_reading_fails():
    with pytest.raises(TrimError, match="twice"):
        trim.pick_gain([Reading(25.0, 180), Reading(25.0, 181)])


def test_falling_codes_fail():
    with pytest.raises(TrimError, match="rise"):
        trim.pick_gain([Reading(25.0, 365), Reading(105.0, 180)])


@pytest.mark.parametrize("bad", [None, "180", float("nan"), [], 1023, 0, -5, True])
def test_garbled_code_fails(bad):
    with pytest.raises(TrimError):
        trim.pick_gain([Reading(25.0, bad), Reading(105.0, 365)])

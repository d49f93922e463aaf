# ----------------------------------------------------------------------------
# test_bow.py    Bow correction table and its inverse
# ----------------------------------------------------------------------------

import re

import pytest

from bertemp import bow, chain, trim

PACKAGE = chain.ROOT / "rtl" / "bertemp_pkg.sv"


def test_package_holds_the_generated_table():
    text = PACKAGE.read_text()
    for line in bow.package_lines():
        assert line in text.splitlines(), line


def test_zero_codes_sit_on_the_trimmed_line():
    assert bow.ZERO_LOW == trim.SLOPE * 25 + trim.CODE_AT_ZERO
    assert bow.ZERO_HIGH == trim.SLOPE * 105 + trim.CODE_AT_ZERO
    assert bow.FLOOR == trim.SLOPE * -50 + trim.CODE_AT_ZERO


def test_correction_only_below_25c():
    assert [bow.correction(code) for code in (306, 466, 700, 1023)] == [0, 0, 0, 0]
    assert bow.correction(176) == round(bow.GAIN * 130 * 290)
    assert bow.correction(0) == bow.correction(bow.FLOOR)


def test_pin_code_rises_with_every_raw_code_above_the_clamp():
    lowest = max(raw for raw in range(1024) if bow.pin(raw) == 0)
    pins = [bow.pin(raw) for raw in range(lowest, 1024)]
    assert all(later > earlier for earlier, later in zip(pins, pins[1:]))


def test_thresholds_count_the_correction():
    steps = bow.thresholds()
    for code in range(1024):
        assert bow.correction(code) == sum(1 for step in steps if step > code)


@pytest.mark.parametrize("raw", [40.0, 176.3, 250.5, 305.9, 306.0, 500.25])
def test_mean_round_trip(raw):
    assert bow.raw_mean(bow.pin_mean(raw)) == pytest.approx(raw)


@pytest.mark.parametrize("code", [0, -1, 1024])
def test_unmapped_pin_codes_fail(code):
    with pytest.raises(bow.BowError):
        bow.raw_mean(code)


def test_sequencer_reads_the_package_table():
    source = (chain.ROOT / "rtl" / "bertemp_seq.sv").read_text()
    assert re.search(r"bertemp_pkg::BOW_THRESHOLDS\[10\*i \+: 10\]", source)

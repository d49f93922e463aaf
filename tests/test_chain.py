# ----------------------------------------------------------------------------
# test_chain.py    Deck assembly and figure reading of command benches
# ----------------------------------------------------------------------------

import pytest

from bertemp import chain, error_bench
from bertemp.chain import ChainError


def test_figures_take_the_last_printed_value():
    text = "code = 12\nnoise line\ncode = 597\nt_ramp_us = 74.6\n"
    assert chain.figures(text, ["code", "t_ramp_us"]) == {"code": 597.0, "t_ramp_us": 74.6}


@pytest.mark.parametrize("text", ["t_ramp_us = 74.6\n", "code = abc\nt_ramp_us = 1\n",
                                  "code = nan\nt_ramp_us = 1\n", ""])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ChainError):
        chain.figures(text, ["code", "t_ramp_us"])


def test_header_loses_temperature_and_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib models mos_ss\n.temp -40\n.param vdd=1.08\n.option seed=3\n")
    text = chain.corner_header(header)
    assert ".temp" not in text and "vdd=" not in text
    assert ".lib models mos_ss" in text and ".option seed=3" in text


def test_conversion_deck_sets_pins_and_corner():
    deck = chain.conversion_deck("* corner\n", "/tmp/cells.spice", -40, 1.08, 31, -512)
    lines = deck.splitlines()
    assert lines[0] == chain.CONVERT_DECK.read_text().splitlines()[0]
    assert ".temp -40" in lines and ".param vdd=1.08" in lines
    assert ".param gain_code=31 offset_code=-512 pin_clock=0" in lines
    assert f".include {chain.ROOT / 'benches/macro_pins.inc'}" in lines
    assert "$ROOT" not in deck


def test_clock_choice():
    pin = chain.conversion_deck("* corner\n", "/tmp/cells.spice", 25, 1.2, 15, 0, clock="pin")
    assert ".param gain_code=15 offset_code=0 pin_clock=1" in pin.splitlines()
    with pytest.raises(ChainError):
        chain.conversion_deck("* corner\n", "/tmp/cells.spice", 25, 1.2, 15, 0, clock="other")


def test_long_wake_build_replaces_the_sequencer():
    deck = chain.conversion_deck("* corner\n", "/tmp/cells.spice", 25, 1.2, 15, 0, "wake1600")
    assert str(chain.COSIM["wake1600"]) in deck
    assert str(chain.COSIM["normal"]) not in deck
    with pytest.raises(ChainError):
        chain.conversion_deck("* corner\n", "/tmp/cells.spice", 25, 1.2, 15, 0, "other")


def test_environment_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ChainError):
        chain.environment()


def test_worst_error_in_both_orders():
    assert error_bench.worst([0.4, -1.2, 0.9]) == -1.2
    assert error_bench.worst([0.9, -1.2, 0.4]) == -1.2
    assert error_bench.worst([1.3, -1.2]) == 1.3
    assert error_bench.worst([-1.2, 1.3]) == 1.3
    with pytest.raises(ValueError):
        error_bench.worst([])


def test_figure_names():
    assert error_bench.figure_name(-40.0) == "error_m40_c"
    assert error_bench.figure_name(125.0) == "error_125_c"


def test_report_prints_readable_figures(capsys):
    chain.report({"abs_error_c": "1.500", "gain_code": 13})
    assert capsys.readouterr().out == "abs_error_c = 1.500\ngain_code = 13\n"
    assert chain.figures("abs_error_c = 1.500\ngain_code = 13\n", ["abs_error_c"]) == {"abs_error_c": 1.5}


def test_command_exits_one_on_failure():
    def failing():
        raise ChainError("no code")
    with pytest.raises(SystemExit) as stop:
        chain.run_command(failing, (ChainError,))
    assert stop.value.code == 1
    with pytest.raises(SystemExit) as stop:
        chain.run_command(lambda: 0, (ChainError,))
    assert stop.value.code == 0


# expected mean of repeated conversions
def test_mean_code_adds_latency_less_half_a_count():
    assert chain.Conversion(608, 606.70).mean_code(0) == pytest.approx(608.2)
    # below code 306 the pins carry the bow correction, six codes at raw 97
    assert chain.Conversion(91, 606.70).mean_code(-511) == pytest.approx(91.2)


@pytest.mark.parametrize("code, counts, offset", [
    (610, 606.70, 0),     # two counts off its ramp
    (606, 606.70, 0),
    (1023, 1100.0, 0),    # on the upper clamp
    (0, 10.0, -512),      # on the lower clamp
])
def test_mean_code_refuses_a_code_off_its_ramp(code, counts, offset):
    with pytest.raises(chain.ChainError):
        chain.Conversion(code, counts).mean_code(offset)

# ----------------------------------------------------------------------------
# test_flow_report.py    Tests of the flow's figure parser
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))

import report  # noqa: E402

SLOW = """\
corner                  slow
setup_slack_ns          98.1296
hold_slack_ns           0.3312
max_slew_violations     0
max_cap_violations      1
max_fanout_violations   0
antenna_violations      0
"""

FAST = """\
corner                  fast
setup_slack_ns          99.0996
hold_slack_ns           0.1104
max_slew_violations     0
max_cap_violations      0
max_fanout_violations   2
antenna_violations      0
"""

DRC = """\
violation type: Metal Spacing
	srcs: net:VDD net:clk
	bbox = (133.5200, 37.4800) - (133.8200, 37.7000) on Layer Metal3
violation type: Short
	srcs: net:_185_ net:_192_
	bbox = (40.1000, 12.0000) - (40.3000, 12.2000) on Layer Metal2
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture
def reports(tmp_path):
    return {
        "drc": write(tmp_path, "drc.rpt", DRC),
        "clean": write(tmp_path, "clean.rpt", ""),
        "slow": write(tmp_path, "slow.txt", SLOW),
        "fast": write(tmp_path, "fast.txt", FAST),
    }


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_worst_of_corners_and_total_violations(reports):
    values = report.figures(reports["drc"], [reports["slow"], reports["fast"]])
    assert values["setup_slack_ns"] == pytest.approx(98.1296)
    assert values["hold_slack_ns"] == pytest.approx(0.1104)
    assert values["violations"] == 2 + 1 + 2


def test_empty_drc_report_is_clean(reports):
    assert report.count_route_drc(reports["clean"]) == 0


def test_printed_figures(reports, capsys):
    arguments = [str(reports["clean"]), str(reports["slow"]), str(reports["fast"])]
    assert report.main(arguments) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 98.130",
        "hold_slack_ns = 0.110",
        "violations = 3",
    ]


# ----------------------------------------------------------------------------
# Negative slack
# ----------------------------------------------------------------------------

def test_negative_slack_stays_negative(tmp_path, reports):
    fast = write(tmp_path, "late.txt", FAST.replace("0.1104", "-0.0200"))
    values = report.figures(reports["clean"], [reports["slow"], fast])
    assert values["hold_slack_ns"] == pytest.approx(-0.0200)
    assert values["setup_slack_ns"] == pytest.approx(98.1296)


# ----------------------------------------------------------------------------
# Reports that must raise
# ----------------------------------------------------------------------------

def test_missing_reports_raise(tmp_path, reports):
    with pytest.raises(report.ReportError):
        report.read_corner(tmp_path / "none.txt")
    with pytest.raises(report.ReportError):
        report.count_route_drc(tmp_path / "none.rpt")
    with pytest.raises(report.ReportError):
        report.figures(reports["drc"], [])


@pytest.mark.parametrize("text", [
    "",
    SLOW.replace("98.1296", "98.1O95"),
    SLOW.replace("98.1296", "INF"),
    SLOW.replace("0.3312", "nan"),
    SLOW.replace("max_cap_violations      1", "max_cap_violations      -1"),
    SLOW.replace("antenna_violations      0\n", ""),
    SLOW + "setup_slack_ns          -1.0\n",
    SLOW + "Error: sta.tcl, 12 ORD-2010\n",
    SLOW.replace("hold_slack_ns           0.3312", "hold_slack_ns = 0.3312"),
])
def test_garbled_corner_raises(tmp_path, text):
    with pytest.raises(report.ReportError):
        report.read_corner(write(tmp_path, "garbled.txt", text))


def test_garbled_drc_report_raises(tmp_path):
    with pytest.raises(report.ReportError):
        report.count_route_drc(write(tmp_path, "garbled.rpt", "Segmentation fault\n"))


def test_repeated_corner_raises(reports):
    with pytest.raises(report.ReportError):
        report.figures(reports["clean"], [reports["slow"], reports["slow"]])


def test_failure_exits_non_zero(tmp_path, reports, capsys):
    assert report.main([str(reports["clean"]), str(tmp_path / "none.txt")]) == 1
    assert capsys.readouterr().out == ""

# ----------------------------------------------------------------------------
# test_power.py    Reading OpenSTA's power report
# ----------------------------------------------------------------------------

import pytest

from bertemp import power_bench
from bertemp.chain import ChainError

REPORT = """\
Annotated 679 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.81e-06   3.17e-08   1.80e-08   3.86e-06  65.1%
Combinational          5.82e-07   5.09e-07   2.45e-08   1.11e-06  18.7%
Clock                  2.72e-07   6.95e-07   2.76e-09   9.70e-07  16.3%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  4.66e-06   1.24e-06   4.52e-08   5.94e-06 100.0%
                          78.5%      20.8%       0.8%
"""


def test_total_is_the_last_power_column():
    assert power_bench.total_power_w(REPORT) == pytest.approx(5.94e-06)


def test_groups_are_read_with_the_clock_tree():
    groups = power_bench.power_groups_w(REPORT)
    assert groups["Clock"] == pytest.approx(9.70e-07)
    assert groups["Sequential"] == pytest.approx(3.86e-06)


def test_report_without_the_clock_group_fails():
    lines = [line for line in REPORT.splitlines() if not line.startswith("Clock")]
    with pytest.raises(ChainError, match="no Clock"):
        power_bench.power_groups_w("\n".join(lines))


def test_group_rows_are_not_taken_for_the_total():
    lines = [line for line in REPORT.splitlines() if not line.startswith("Total")]
    with pytest.raises(ChainError, match="no Total"):
        power_bench.total_power_w("\n".join(lines))


def test_garbled_total_fails():
    with pytest.raises(ChainError, match="not a number"):
        power_bench.total_power_w(REPORT.replace("5.94e-06", "5.94e-O6"))


def test_corner_without_liberty_fails(tmp_path):
    with pytest.raises(ChainError, match="no Liberty"):
        power_bench.gate_power_uw(tmp_path, 1.08, -40.0)

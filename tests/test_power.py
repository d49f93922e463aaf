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
Sequential             1.78e-05   3.03e-07   1.87e-08   1.81e-05  95.4%
Combinational          4.31e-07   4.18e-07   1.62e-08   8.65e-07   4.6%
----------------------------------------------------------------
Total                  1.82e-05   7.20e-07   3.49e-08   1.90e-05 100.0%
                          96.0%       3.8%       0.2%
"""


def test_total_is_the_last_power_column():
    assert power_bench.total_power_w(REPORT) == pytest.approx(1.90e-05)


def test_group_rows_are_not_taken_for_the_total():
    lines = [line for line in REPORT.splitlines() if not line.startswith("Total")]
    with pytest.raises(ChainError, match="no Total"):
        power_bench.total_power_w("\n".join(lines))


def test_garbled_total_fails():
    with pytest.raises(ChainError, match="not a number"):
        power_bench.total_power_w(REPORT.replace("1.90e-05", "1.90e-O5"))


def test_corner_without_liberty_fails(tmp_path):
    with pytest.raises(ChainError, match="no Liberty"):
        power_bench.gate_power_uw(tmp_path, 1.08, -40.0)

# ----------------------------------------------------------------------------
# test_logic_bench.py    Reading the sequencer testbench results
# ----------------------------------------------------------------------------

import os

import pytest

from bertemp import gates, logic_bench
from bertemp.logic_bench import LogicError

CLEAN = """\
VCD info: dumpfile not opened
checks = 24749
failures = 0
benches/seq_bench.sv:372: $finish called at 360430000000 (1ps)
"""

FAILED = """\
fail: sweep offset -512 ramp 0.5 periods: code 514 then 514, expected 0
fail: en low while counting: 1 ns after en fell: aen 1 ramp_rst 0 done 0 code 0, expected 0 1 0 0
checks = 120
failures = 2
"""


# reading one run
def test_clean_run():
    outcome = logic_bench.result(CLEAN)
    assert (outcome.checks, outcome.failures, outcome.lines) == (24749, 0, ())


def test_failures_keep_their_case():
    outcome = logic_bench.result(FAILED)
    assert outcome.failures == 2
    assert outcome.lines[0].startswith("sweep offset -512 ramp 0.5 periods: code 514")


def test_missing_failures_line_fails():
    with pytest.raises(LogicError, match="no 'failures = N'"):
        logic_bench.result(CLEAN.replace("failures = 0\n", ""))


def test_empty_output_fails():
    with pytest.raises(LogicError, match="no 'checks = N'"):
        logic_bench.result("")


@pytest.mark.parametrize("value", ["-1", "two", "1.5", ""])
def test_garbled_count_fails(value):
    with pytest.raises(LogicError, match="not a count"):
        logic_bench.result(CLEAN.replace("failures = 0", f"failures = {value}"))


def test_run_without_checks_fails():
    with pytest.raises(LogicError, match="no checks"):
        logic_bench.result(CLEAN.replace("checks = 24749", "checks = 0"))


def test_count_that_disagrees_with_the_lines_fails():
    with pytest.raises(LogicError, match="failure lines"):
        logic_bench.result(FAILED.replace("failures = 2", "failures = 0"))


def test_repeated_figure_fails():
    with pytest.raises(LogicError, match="twice"):
        logic_bench.result(CLEAN + "failures = 0\n")


# totals
def test_report_adds_up_every_run(capsys):
    logic_bench.report({"rtl x_low": logic_bench.result(FAILED),
                        "gates x_low": logic_bench.result(CLEAN)})
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("fail: rtl x_low: sweep offset -512")
    assert lines[-2:] == ["checks = 24869", "failures = 2"]


# runs that cannot finish
def test_unknown_bench_fails():
    with pytest.raises(LogicError, match="usage"):
        logic_bench.main(["seq_bnech"])


def test_tool_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(LogicError, match="exited with 1"):
        logic_bench.run(["false"], tmp_path, "false.log", 1)


def test_missing_source_fails(tmp_path):
    with pytest.raises(LogicError, match="missing"):
        logic_bench.compile_bench(tmp_path, "bench", [tmp_path / "absent.sv"], "bench")


def test_stale_routed_netlist_fails(tmp_path, monkeypatch):
    netlist, spef, rtl = tmp_path / "6_final.v", tmp_path / "6_final.spef", tmp_path / "seq.sv"
    for path in (netlist, spef, rtl):
        path.write_text("module bertemp_seq; endmodule\n")
    os.utime(netlist, (1000, 1000))
    os.utime(spef, (1000, 1000))
    os.utime(rtl, (2000, 2000))
    monkeypatch.setattr(gates, "NETLIST", netlist)
    monkeypatch.setattr(gates, "SPEF", spef)
    monkeypatch.setattr(gates, "FLOW_INPUTS", [rtl])
    with pytest.raises(LogicError, match="older than"):
        logic_bench.seq_reset(tmp_path)


def test_simulation_that_stops_early_fails(tmp_path):
    source = tmp_path / "stops.sv"
    source.write_text("module stops;\n"
                      "  initial begin $display(\"checks = 3\"); $fatal(1, \"stopped\"); end\n"
                      "endmodule\n")
    image = logic_bench.compile_bench(tmp_path, "stops", [source], "stops")
    with pytest.raises(LogicError, match="vvp exited"):
        logic_bench.simulate(tmp_path, image, "stops")


def test_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken;\n  initial $display(\"x\")\nendmodule\n")
    with pytest.raises(LogicError, match="iverilog exited"):
        logic_bench.compile_bench(tmp_path, "broken", [source], "broken")

# ----------------------------------------------------------------------------
# test_gates.py    Routed netlist, delays and timed simulation
# ----------------------------------------------------------------------------

import os

import pytest

from bertemp import gates
from bertemp.gates import GateError

SDF = """\
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "bertemp_seq")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "bertemp_seq")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk count_gate_gate/CLK (0.003:0.003:0.003) (0.002:0.002:0.002))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_lgcp_1")
  (INSTANCE count_gate_gate)
  (DELAY
   (ABSOLUTE
    (IOPATH CLK GCLK (0.0910:0.0921:0.0932) (0.0725:0.0734:0.0743))
   )
  )
 )
)
"""

ANNOTATION = """\
Found 2 unannotated drivers.
 clkload0/Y
 clkload1/Y
Found 0 partially unannotated drivers.
"""


# delays
def test_cell_delays_keep_the_cells_and_drop_the_wires():
    text = gates.cell_delays(SDF)
    assert "(IOPATH CLK GCLK" in text
    assert "INTERCONNECT" not in text
    assert '"bertemp_seq"' not in text.split("(CELL", 1)[1]
    assert "VOLTAGE" not in text and "TEMPERATURE" not in text
    assert text.count("(") == text.count(")")


def test_sdf_without_cell_delays_fails():
    cell = SDF[SDF.index(' (CELL\n  (CELLTYPE "sg13g2_lgcp_1")'):SDF.rindex(")")]
    with pytest.raises(GateError, match="no cell delay"):
        gates.cell_delays(SDF.replace(cell, ""))


# parasitics
def test_dummy_loads_may_lack_parasitics():
    gates.check_annotation(ANNOTATION)


def test_a_driver_without_parasitics_fails():
    with pytest.raises(GateError, match="_191_/Y"):
        gates.check_annotation(ANNOTATION.replace("clkload1/Y", "_191_/Y"))


def test_a_missing_annotation_report_fails():
    with pytest.raises(GateError, match="no parasitic annotation"):
        gates.check_annotation("Startpoint: clk\n")


def test_partly_annotated_drivers_fail():
    with pytest.raises(GateError, match="partly"):
        gates.check_annotation(ANNOTATION.replace("Found 0 partially", "Found 3 partially"))


# routed netlist
def test_missing_routed_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(gates, "NETLIST", tmp_path / "6_final.v")
    with pytest.raises(GateError, match="make flow builds it"):
        gates.routed()


def test_routed_netlist_older_than_its_sources_fails(tmp_path, monkeypatch):
    netlist, spef, rtl = tmp_path / "6_final.v", tmp_path / "6_final.spef", tmp_path / "seq.sv"
    for path in (netlist, spef, rtl):
        path.write_text("\n")
    for path in (netlist, spef):
        os.utime(path, (1000, 1000))
    monkeypatch.setattr(gates, "NETLIST", netlist)
    monkeypatch.setattr(gates, "SPEF", spef)
    monkeypatch.setattr(gates, "FLOW_INPUTS", [rtl])
    with pytest.raises(GateError, match="older than"):
        gates.routed()


# timed run
def test_an_annotation_error_fails_the_run(tmp_path):
    source = tmp_path / "noisy.sv"
    source.write_text('module noisy;\n  initial $display("SDF ERROR: x.sdf:9: Cannot find u1");\nendmodule\n')
    gates.run(["iverilog", "-g2012", "-o", "noisy.vvp", str(source)], tmp_path, "iverilog.log")
    with pytest.raises(GateError, match="did not annotate"):
        gates.simulate(tmp_path, "noisy.vvp", "noisy", tmp_path / "x.sdf")


def test_unsupported_timing_checks_are_not_faults(tmp_path):
    source = tmp_path / "quiet.sv"
    source.write_text('module quiet;\n'
                      '  initial $display("SDF WARNING: x.sdf:12: TIMINGCHECK not supported.");\n'
                      'endmodule\n')
    gates.run(["iverilog", "-g2012", "-o", "quiet.vvp", str(source)], tmp_path, "iverilog.log")
    assert "TIMINGCHECK" in gates.simulate(tmp_path, "quiet.vvp", "quiet", tmp_path / "x.sdf")

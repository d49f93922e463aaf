# ----------------------------------------------------------------------------
# power_bench.py    Conversion power of the analog section and sequencer
# ----------------------------------------------------------------------------
"""Supply power while counting, at the typical corner.

The analog section and the kit cells on the sequencer's pins are simulated
in a whole-chain conversion. The sequencer's own gates are timed by OpenSTA
from their switching activity over the same 64 clocks, taken from the gate
netlist in Icarus with the 8 MHz clock at 2 ns edges on every clock pin.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from bertemp import chain

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = {(1.2, 25.0): STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"}
GATES = chain.ROOT / "build" / "synth" / "bertemp_seq_gates.v"
ACTIVITY_BENCH = chain.ROOT / "benches" / "power_activity.sv"

TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {gates}
link_design bertemp_seq
create_clock -name clk -period 125 [get_ports clk]
set_input_transition 2 [all_inputs]
set_load 0.005 [all_outputs]
read_vcd -scope power_activity/dut {vcd}
report_power
"""


def run(command, folder, log_name, minutes=10):
    """Run a tool in folder; its output goes to a log, a failure raises."""
    if shutil.which(command[0]) is None:
        raise chain.ChainError(f"{command[0]} is not installed")
    log = folder / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise chain.ChainError(f"{command[0]} ran out of its {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise chain.ChainError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def total_power_w(report):
    """Total power in watts from OpenSTA's report_power."""
    for line in report.splitlines():
        match = TOTAL.match(line.strip())
        if match:
            try:
                return float(match.group(4))
            except ValueError:
                raise chain.ChainError(f"total power {match.group(4)!r} is not a number") from None
    raise chain.ChainError("report_power printed no Total line")


def gate_power_uw(folder, vdd, temp):
    liberty = LIBERTY.get((round(vdd, 2), round(temp, 1)))
    if liberty is None:
        raise chain.ChainError(f"no Liberty of the kit's cells at {vdd} V and {temp} C")
    for needed in (GATES, liberty):
        if not needed.is_file():
            raise chain.ChainError(f"{needed} is missing")
    sources = [STDCELL / "verilog" / "sg13g2_udp.v", STDCELL / "verilog" / "sg13g2_stdcell.v",
               GATES, ACTIVITY_BENCH]
    run(["iverilog", "-g2012", "-gno-specify", "-o", "activity.vvp"] + [str(s) for s in sources],
        folder, "iverilog.log")
    run(["vvp", "-n", "activity.vvp"], folder, "activity.log")
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise chain.ChainError("the activity run wrote no VCD")
    script = folder / "power.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, gates=GATES, vcd=vcd))
    report = run(["sta", "-no_init", "-exit", str(script)], folder, "sta.log")
    if "Annotated" not in report:
        raise chain.ChainError("OpenSTA annotated no activity from the VCD")
    return 1e6 * total_power_w(report)


def main():
    corner = chain.environment()
    folder = corner["folder"]
    deck = chain.conversion_deck(corner["header"], corner["netlist"], corner["temp"],
                                 corner["vdd"], 15, 0)
    analog = chain.figures(chain.run_deck(deck, folder, "convert"), ["analog_uw", "pins_uw"])
    digital = gate_power_uw(folder, corner["vdd"], corner["temp"])
    chain.report({
        "analog_uw": f"{analog['analog_uw']:.3f}",
        "pins_uw": f"{analog['pins_uw']:.3f}",
        "digital_uw": f"{digital:.3f}",
        "power_uw": f"{analog['analog_uw'] + analog['pins_uw'] + digital:.3f}",
    })
    return 0


if __name__ == "__main__":
    chain.run_command(main, (chain.ChainError,))

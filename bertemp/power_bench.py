# ----------------------------------------------------------------------------
# power_bench.py    Conversion power of the analog section and sequencer
# ----------------------------------------------------------------------------
"""Supply power while counting and energy of one conversion, at typical.

The analog section and the kit cells on the sequencer's pins are simulated
in a whole-chain conversion. The sequencer is the flow's routed netlist: its
switching activity over the same 64 clocks, and over the whole conversion
with the trip at the ramp time of the transistor run, comes from timed
gate-level runs in Icarus with 2 ns edges on its pins, and OpenSTA turns that
activity into power with the routed parasitics and the clock tree.
"""

import re
from pathlib import Path

from bertemp import chain, gates, kit

ACTIVITY_BENCH = chain.ROOT / "benches" / "power_activity.sv"
LIBERTY_CORNERS = {(1.2, 25.0): "typ"}

GROUP = re.compile(r"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")

POWER_SCRIPT = gates.STA_ROUTED + """\
read_vcd -scope power_activity/dut {vcd}
report_power
"""


def power_groups_w(report):
    """Total power in watts of each group of OpenSTA's report_power."""
    groups = {}
    for line in report.splitlines():
        match = GROUP.match(line.strip())
        if not match:
            continue
        try:
            groups[match.group(1)] = float(match.group(5))
        except ValueError:
            raise chain.ChainError(f"{match.group(1)} power {match.group(5)!r} is not a number") from None
    for needed in ("Sequential", "Combinational", "Clock", "Total"):
        if needed not in groups:
            raise chain.ChainError(f"report_power printed no {needed} line")
    return groups


def total_power_w(report):
    """Total power in watts from OpenSTA's report_power."""
    return power_groups_w(report)["Total"]


def gate_power_uw(folder, vdd, temp, window="count", ramp_ns=None):
    """Power of the routed sequencer in microwatts, by group, and its window.

    window is count (64 counting clocks) or conversion (start to done, with
    the trip ramp_ns after the ramp release).
    """
    corner = LIBERTY_CORNERS.get((round(vdd, 2), round(temp, 1)))
    if corner is None:
        raise chain.ChainError(f"no Liberty of the kit's cells at {vdd} V and {temp} C")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plusargs = [f"+window={window}"]
    if window == "conversion":
        plusargs.append(f"+ramp_ns={ramp_ns:.3f}")
    try:
        netlist, spef = gates.routed()
        sdf = gates.write_sdf(folder, corner)
        image = gates.compile_bench(folder, "activity", [ACTIVITY_BENCH], "power_activity")
        output = gates.simulate(folder, image, "activity", sdf, plusargs)
    except gates.GateError as failure:
        raise chain.ChainError(str(failure)) from None
    window_ns = chain.figures(output, ["window_ns"])["window_ns"]
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise chain.ChainError("the activity run wrote no VCD")

    script = folder / "power.tcl"
    script.write_text(POWER_SCRIPT.format(liberty=kit.LIBERTY[corner], netlist=netlist,
                                          constraints=gates.CONSTRAINTS,
                                          transition=gates.INPUT_TRANSITION_NS,
                                          spef=spef, vcd=vcd))
    try:
        report = gates.run(["sta", "-no_init", "-exit", str(script)], folder, "power.log")
    except gates.GateError as failure:
        raise chain.ChainError(str(failure)) from None
    if not re.search(r"Annotated [1-9]\d* pin activities", report):
        raise chain.ChainError("OpenSTA annotated no activity from the VCD")
    return {name: 1e6 * value for name, value in power_groups_w(report).items()}, window_ns


def main():
    corner = chain.environment()
    folder = corner["folder"]
    deck = chain.conversion_deck(corner["header"], corner["netlist"], corner["temp"],
                                 corner["vdd"], 15, 0)
    analog = chain.figures(chain.run_deck(deck, folder, "convert"),
                           ["analog_uw", "pins_uw", "t_ramp_us", "conversion_us",
                            "analog_nj", "pins_nj"])
    digital, _ = gate_power_uw(folder / "count", corner["vdd"], corner["temp"])
    whole, window_ns = gate_power_uw(folder / "conversion", corner["vdd"], corner["temp"],
                                     "conversion", 1e3 * analog["t_ramp_us"])
    if abs(window_ns - 1e3 * analog["conversion_us"]) > 250.0:
        raise chain.ChainError(f"the gate-level conversion took {window_ns:.0f} ns against "
                               f"{1e3 * analog['conversion_us']:.0f} ns on transistors")
    digital_nj = whole["Total"] * window_ns * 1e-6
    chain.report({
        "analog_uw": f"{analog['analog_uw']:.3f}",
        "pins_uw": f"{analog['pins_uw']:.3f}",
        "digital_sequential_uw": f"{digital['Sequential']:.3f}",
        "digital_clock_uw": f"{digital['Clock']:.3f}",
        "digital_combinational_uw": f"{digital['Combinational']:.3f}",
        "digital_uw": f"{digital['Total']:.3f}",
        "power_uw": f"{analog['analog_uw'] + analog['pins_uw'] + digital['Total']:.3f}",
        "conversion_us": f"{analog['conversion_us']:.3f}",
        "analog_nj": f"{analog['analog_nj']:.4f}",
        "pins_nj": f"{analog['pins_nj']:.4f}",
        "digital_nj": f"{digital_nj:.4f}",
        "energy_nj": f"{analog['analog_nj'] + analog['pins_nj'] + digital_nj:.4f}",
    })
    return 0


if __name__ == "__main__":
    chain.run_command(main, (chain.ChainError,))

# ----------------------------------------------------------------------------
# gates.py    Timed simulation of the routed sequencer
# ----------------------------------------------------------------------------
"""The flow's routed sequencer netlist, its delays and its simulation.

Every gate-level run uses the netlist that flow/run_flow.sh routed. Its cell
delays come from OpenSTA with the routed parasitics and are annotated in
Icarus, so the gated clocks reach their flip-flops in the order that the
silicon gives and not in the order of zero-delay events.
"""

import re
import shutil
import subprocess
from pathlib import Path

from bertemp import kit

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "flow" / "orfs" / "results" / "ihp-sg13g2" / "bertemp_seq" / "base"
NETLIST = RESULTS / "6_final.v"
SPEF = RESULTS / "6_final.spef"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
PACKAGE = ROOT / "rtl" / "bertemp_pkg.sv"
SEQUENCER = [PACKAGE, ROOT / "rtl" / "bertemp_clock_gate.sv", ROOT / "rtl" / "bertemp_seq.sv"]
FLOW_INPUTS = SEQUENCER + [ROOT / "flow" / "config.mk", CONSTRAINTS] + \
    sorted((ROOT / "flow").glob("*.tcl"))

# The bench's pins switch with 2 ns edges, as in the whole-chain benches.
INPUT_TRANSITION_NS = 2.0

# OpenSTA reads the routed sequencer the same way for delays and for power.
STA_ROUTED = """\
read_liberty {liberty}
read_verilog {netlist}
link_design bertemp_seq
read_sdc {constraints}
set_input_transition {transition} [all_inputs]
set_propagated_clock [all_clocks]
read_spef {spef}
"""

SDF_SCRIPT = STA_ROUTED + """\
report_parasitic_annotation -report_unannotated
write_sdf -divider / -include_typ -digits 4 {sdf}
"""

ANNOTATION = re.compile(r"SDF (ERROR|WARNING)|VPI error|Could not", re.IGNORECASE)
TIMING_CHECK = re.compile(r"SDF WARNING: .*TIMINGCHECK not supported")


class GateError(RuntimeError):
    """The routed netlist is missing or stale, or a tool failed."""


def run(command, folder, log_name, minutes=10):
    """Run a tool in folder; its output goes to a log, a failure raises."""
    if shutil.which(command[0]) is None:
        raise GateError(f"{command[0]} is not installed")
    log = Path(folder) / log_name
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise GateError(f"{command[0]} ran out of its {minutes} minutes, see {log}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise GateError(f"{command[0]} exited with {done.returncode}, see {log}")
    return done.stdout + done.stderr


def routed():
    """Netlist and parasitics of the routed sequencer, refused when stale."""
    for needed in (NETLIST, SPEF):
        if not needed.is_file():
            raise GateError(f"{needed} is missing; make flow builds it")
    built = min(NETLIST.stat().st_mtime, SPEF.stat().st_mtime)
    for source in FLOW_INPUTS:
        if source.stat().st_mtime > built:
            raise GateError(f"{NETLIST} is older than {source}; make flow rebuilds it")
    return NETLIST, SPEF


def cell_delays(text):
    """The SDF's cell entries alone, as Icarus can annotate them.

    Icarus cannot place an interconnect delay on this netlist's nets and
    reports each one as an error. The wire delays are a few picoseconds and
    the cell delays already hold the wire loads, so the top cell, which
    carries only the wires, is dropped. So are the operating-condition
    lines, whose typical value OpenSTA leaves empty.
    """
    cells = re.findall(r"\n \(CELL\n.*?\n \)(?=\n)", text, re.S)
    kept = [cell for cell in cells if '(CELLTYPE "bertemp_seq")' not in cell]
    if not any("(IOPATH " in cell for cell in kept):
        raise GateError("the SDF holds no cell delay")
    header = [line for line in text[:text.index("\n (CELL\n")].splitlines()
              if not re.match(r"\s*\((VOLTAGE|PROCESS|TEMPERATURE) ", line)]
    return "\n".join(header) + "".join(kept) + "\n)\n"


def check_annotation(report):
    """Every driver carries routed parasitics but the clock tree's dummy loads.

    CTS hangs inverters with open outputs on a clock net to even out its
    load, and their outputs have no net to annotate.
    """
    listed = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", report)
    if not listed:
        raise GateError("OpenSTA printed no parasitic annotation report")
    drivers = listed.group(2).split()
    if int(listed.group(1)) != len(drivers):
        raise GateError("the unannotated drivers are not all listed")
    unexpected = [driver for driver in drivers if not re.fullmatch(r"clkload\d+/Y", driver)]
    if unexpected:
        raise GateError(f"no routed parasitics on {', '.join(unexpected)}")
    partial = re.search(r"Found (\d+) partially unannotated drivers", report)
    if not partial or partial.group(1) != "0":
        raise GateError("some drivers are only partly annotated")


def write_sdf(folder, corner="typ"):
    """Cell delays of the routed netlist at one Liberty corner."""
    netlist, spef = routed()
    liberty = kit.LIBERTY[corner]
    if not liberty.is_file():
        raise GateError(f"{liberty} is missing")
    folder = Path(folder)
    raw = folder / f"routed_{corner}_raw.sdf"
    script = folder / f"sdf_{corner}.tcl"
    script.write_text(SDF_SCRIPT.format(liberty=liberty, netlist=netlist, constraints=CONSTRAINTS,
                                        transition=INPUT_TRANSITION_NS, spef=spef, sdf=raw))
    report = run(["sta", "-no_init", "-exit", str(script)], folder, f"sdf_{corner}.log")
    check_annotation(report)
    if not raw.is_file():
        raise GateError(f"OpenSTA wrote no SDF, see {folder / f'sdf_{corner}.log'}")
    sdf = folder / f"routed_{corner}.sdf"
    sdf.write_text(cell_delays(raw.read_text()))
    return sdf


def compile_bench(folder, name, bench_sources, top, defines=()):
    """Routed netlist, the kit's cell models and a testbench in Icarus."""
    netlist, _ = routed()
    sources = kit.STDCELL_VERILOG + [netlist] + [Path(source) for source in bench_sources]
    for source in sources:
        if not source.is_file():
            raise GateError(f"{source} is missing")
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", "-gspecify", *[f"-D{define}" for define in defines],
         "-s", top, "-o", image] + [str(source) for source in sources],
        folder, f"{name}.iverilog.log")
    return image


def simulate(folder, image, name, sdf, plusargs=(), minutes=10):
    """Run a compiled bench with the SDF annotated; an annotation fault fails."""
    output = run(["vvp", "-n", image, f"+sdf={sdf}", *plusargs], folder, f"{name}.log", minutes)
    faults = [line for line in output.splitlines()
              if ANNOTATION.search(line) and not TIMING_CHECK.search(line)]
    if faults:
        raise GateError(f"the SDF did not annotate cleanly: {faults[0]}")
    return output

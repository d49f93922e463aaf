# ----------------------------------------------------------------------------
# logic_bench.py    Sequencer testbench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Run the sequencer's self-checking testbench or its reset test.

Each simulation prints its failed checks as 'fail: case: what', then
'checks = N' and 'failures = N'. The reset test runs the RTL from unknown and
random start states and the flow's routed netlist, with its cell delays, from
unknown states, and adds up the failures of every run.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bertemp import gates

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = gates.SEQUENCER
MODEL = ROOT / "rtl" / "bertemp_model.sv"
BENCH_DIR = ROOT / "benches"
EXPECT = BENCH_DIR / "bertemp_expect.sv"

RANDOM_STARTS = 50
SEED = 1
COMPILE_MINUTES = 2
RUN_MINUTES = 10

FIGURE = re.compile(r"^(checks|failures)\s*=\s*(.*)$")
FAILURE = "fail: "


class LogicError(RuntimeError):
    """A simulation could not be built or run, or printed no usable result."""


@dataclass(frozen=True)
class Result:
    checks: int
    failures: int
    lines: tuple


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def result(text):
    """Checks, failures and failure lines of one simulation's output."""
    values, lines = {}, []
    for line in text.splitlines():
        if line.startswith(FAILURE):
            lines.append(line[len(FAILURE):])
            continue
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in values:
            raise LogicError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise LogicError(f"{name} {value!r} is not a count")
        values[name] = int(value)

    for name in ("checks", "failures"):
        if name not in values:
            raise LogicError(f"no '{name} = N' line in the output")
    if values["checks"] == 0:
        raise LogicError("the simulation made no checks")
    if values["failures"] != len(lines):
        raise LogicError(f"failures = {values['failures']} but {len(lines)} failure lines")
    return Result(values["checks"], values["failures"], tuple(lines))


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def run(command, folder, log_name, minutes):
    """Run a tool in folder, keep its output in a log and return it."""
    try:
        return gates.run(command, folder, log_name, minutes)
    except gates.GateError as failure:
        raise LogicError(str(failure)) from None


def compile_bench(folder, name, sources, top, options=()):
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source} is missing")
    image = f"{name}.vvp"
    run(["iverilog", "-g2012", *options, "-s", top, "-o", image] + [str(s) for s in sources],
        folder, f"{name}.iverilog.log", COMPILE_MINUTES)
    return image


def simulate(folder, image, name, plusargs=()):
    return result(run(["vvp", "-n", image, *plusargs], folder, f"{name}.log", RUN_MINUTES))


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def seq_bench(folder):
    image = compile_bench(folder, "seq_bench",
                          [*SEQUENCER, MODEL, EXPECT, BENCH_DIR / "seq_bench.sv"], "seq_bench")
    return {"rtl": simulate(folder, image, "seq_bench")}


def simulate_gates(folder, image, name, sdf, plusargs):
    try:
        output = gates.simulate(folder, image, name, sdf, plusargs, RUN_MINUTES)
    except gates.GateError as failure:
        raise LogicError(str(failure)) from None
    return result(output)


def seq_reset(folder):
    bench = BENCH_DIR / "seq_reset.sv"

    # The routed netlist runs with its typical cell delays, so its gated
    # clocks arrive after the free clock as they do on silicon.
    try:
        sdf = gates.write_sdf(folder, "typ")
        netlist = gates.compile_bench(folder, "seq_reset_gates", [gates.PACKAGE, MODEL, EXPECT, bench],
                                      "seq_reset",
                                      ["GATES"])
    except gates.GateError as failure:
        raise LogicError(str(failure)) from None
    rtl = compile_bench(folder, "seq_reset_rtl", [*SEQUENCER, MODEL, EXPECT, bench], "seq_reset")

    return {
        "rtl x_low": simulate(folder, rtl, "rtl_x_low", ["+start=x_low"]),
        "rtl x_high": simulate(folder, rtl, "rtl_x_high", ["+start=x_high"]),
        "rtl random": simulate(folder, rtl, "rtl_random",
                               ["+start=random", f"+trials={RANDOM_STARTS}", f"+seed={SEED}"]),
        "gates x_low": simulate_gates(folder, netlist, "gates_x_low", sdf, ["+start=x_low"]),
        "gates x_high": simulate_gates(folder, netlist, "gates_x_high", sdf, ["+start=x_high"]),
    }


BENCHES = {"seq_bench": seq_bench, "seq_reset": seq_reset}


def report(results):
    """Failure lines of every run, then the totals that signoff reads."""
    for run_name, outcome in results.items():
        for line in outcome.lines:
            print(f"fail: {run_name}: {line}")
    print(f"checks = {sum(outcome.checks for outcome in results.values())}")
    print(f"failures = {sum(outcome.failures for outcome in results.values())}")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise LogicError(f"usage: python3 -m bertemp.logic_bench {{{','.join(BENCHES)}}}")
    name = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / name)
    folder.mkdir(parents=True, exist_ok=True)
    report(BENCHES[name](folder.resolve()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except LogicError as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)

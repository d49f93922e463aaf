# ----------------------------------------------------------------------------
# chain.py    Whole-chain conversions for command benches
# ----------------------------------------------------------------------------
"""Run whole-chain conversions of the macro in ngspice.

The deck is benches/convert.sp itself, with the corner's header, the block
netlists and the pin values put in, so a command bench converts exactly as the
convert bench does.
"""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from bertemp import bow, gates, kit

ROOT = Path(__file__).resolve().parent.parent
CONVERT_DECK = ROOT / "benches" / "convert.sp"
STDCELL_SPICE = kit.STDCELL_SPICE
PACKAGE = gates.PACKAGE
CLOCK_HZ = 8e6

COSIM = {
    "normal": ROOT / "build" / "cosim" / "bertemp_seq.so",
    "wake1600": ROOT / "build" / "cosim" / "bertemp_seq_wake1600.so",
}

# pin_clock of the convert deck: the clock through its pin, or a logic signal
CLOCKS = {"logic": 0, "pin": 1}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ChainError(RuntimeError):
    """A simulation failed or printed no usable figure."""


def package_constant(name, path=PACKAGE):
    """An integer constant of the sequencer's package, read from its source."""
    match = re.search(rf"localparam\s+int\s+unsigned\s+{name}\s*=\s*(\d+)\s*;",
                      Path(path).read_text())
    if not match:
        raise ChainError(f"{path} defines no {name}")
    return int(match.group(1))


WAKE_CYCLES = package_constant("WAKE_CYCLES")


# The accumulator counts from the clock edge that releases the ramp to the
# second edge after the trip is sampled, so a conversion reads
# offset + floor(ramp_counts) + COUNT_LATENCY.
COUNT_LATENCY = 2


@dataclass(frozen=True)
class Conversion:
    code: int
    ramp_counts: float

    def mean_code(self, offset):
        """Expected mean of repeated conversions, whose noise dithers the count.

        A transient is noiseless, so the mean that production takes over 16
        conversions is stood in for by its expected value, in which the
        truncation of the count averages to half a clock period. The mean is
        that of the pin codes, which carry the bow correction.
        """
        raw = offset + self.ramp_counts + COUNT_LATENCY - 0.5
        if not 0 < self.code < 1023:
            raise ChainError(f"code {self.code} sits on a clamp, so its mean is not known")
        try:
            if abs(bow.raw_mean(self.code) - raw) > 0.6:
                raise ChainError(f"code {self.code} does not follow its ramp of "
                                 f"{self.ramp_counts:.3f} counts and offset {offset}")
            return bow.pin_mean(raw)
        except bow.BowError as error:
            raise ChainError(str(error)) from None


def figures(text, names):
    """The last value printed as 'name = number' for each of names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ChainError(f"figure {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ChainError(f"no figure {', '.join(missing)} in the output")
    for name, value in found.items():
        if value != value or value in (float("inf"), float("-inf")):
            raise ChainError(f"figure {name} is {value}")
    return found


def corner_header(path):
    """The corner's header without its temperature and supply lines."""
    lines = []
    for line in Path(path).read_text().splitlines():
        words = line.lower().split()
        if words[:1] == [".temp"] or (words[:1] == [".param"] and line.lower().replace(" ", "").startswith(".paramvdd=")):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck_from(template, header, netlist, temp, vdd, params):
    """A bench deck made runnable: corner header, netlists and one .param line.

    params replaces the template's own .param line that sets the first of its
    names, so the deck keeps every other line of the committed bench.
    """
    lines = Path(template).read_text().splitlines()
    title, body = lines[0], lines[1:]
    first = next(iter(params))
    out = [title, header.rstrip(), f".temp {temp}", f".param vdd={vdd}",
           f".include {netlist}", f".include {STDCELL_SPICE}"]
    replaced = False
    for line in body:
        stripped = line.strip()
        if stripped.startswith(".include circuits/") or stripped.startswith(".include benches/") \
                or stripped.startswith(".include build/"):
            line = f".include {ROOT / stripped.split()[1]}"
        elif stripped.startswith(f".param {first}="):
            line = ".param " + " ".join(f"{key}={value}" for key, value in params.items())
            replaced = True
        out.append(line.replace("$ROOT", str(ROOT)))
    if not replaced:
        raise ChainError(f"{template} has no .param {first} line")
    return "\n".join(out) + "\n"


def conversion_deck(header, netlist, temp, vdd, gain, offset, cosim="normal", clock="logic"):
    """Text of the convert deck at one temperature, supply and pin setting."""
    if cosim not in COSIM:
        raise ChainError(f"no sequencer build {cosim!r}")
    if clock not in CLOCKS:
        raise ChainError(f"no clock {clock!r}")
    text = deck_from(CONVERT_DECK, header, netlist, temp, vdd,
                     {"gain_code": int(gain), "offset_code": int(offset),
                      "pin_clock": CLOCKS[clock]})
    normal = str(COSIM["normal"])
    if normal not in text:
        raise ChainError(f"{CONVERT_DECK} does not load {normal}")
    return text.replace(normal, str(COSIM[cosim]))


def run_deck(deck_text, folder, name, minutes=30):
    """Run one deck in batch mode and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise ChainError(f"{deck} ran out of its {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ChainError(f"{deck} exited with {result.returncode}, see {log}")
    return result.stdout


def convert(header, netlist, folder, name, temp, vdd, gain, offset, cosim="normal"):
    """One whole-chain conversion: the code and the ramp time in clock counts."""
    text = run_deck(conversion_deck(header, netlist, temp, vdd, gain, offset, cosim), folder, name)
    values = figures(text, ["code", "t_ramp_us"])
    code = values["code"]
    if code != int(code) or not 0 <= code <= 1023:
        raise ChainError(f"code {code} is not a 10-bit code")
    return Conversion(int(code), values["t_ramp_us"] * 1e-6 * CLOCK_HZ)


def environment():
    """The corner that signoff hands a command bench."""
    try:
        return {
            "header": corner_header(os.environ["SIGNOFF_HEADER"]),
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise ChainError(f"{missing.args[0]} is not set; run this through signoff") from None


def report(values):
    """Print figures as 'name = value', the form signoff reads."""
    for name, value in values.items():
        print(f"{name} = {value}")


def run_command(main, failures):
    """Run a command bench's main, turning an expected failure into exit 1."""
    try:
        sys.exit(main())
    except failures as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)

# ----------------------------------------------------------------------------
# crossings.py    Block figures at the crossed corners, as a table
# ----------------------------------------------------------------------------

import argparse
import csv
import hashlib
import math
import re
import tomllib
from pathlib import Path

CONFIG = Path("benches/crossings.toml")
NORMAL_CORNERS = ["tt", "ss_cold", "ff_hot"]

# Limits from the specification and the block notes
LIMITS = {
    "startup.settle_us":   (None, 5,    "specification"),
    "opamp_pm.pm_deg":     (55,   None, "specification"),
    "vi.wake_us":          (None, 20,   "specification, wake-up"),
    "bias.vout_pct":       (None, 0.05, "doc/notes/bias.md"),
    "opamp.sleep_na":      (None, 10,   "doc/notes/opamp.md"),
    "vi.sink_ratio_pct":   (None, 0.1,  "doc/notes/vi_mirror.md"),
    "comparator.delay_us": (None, 1,    "doc/notes/comparator.md"),
}

# Settling figures read as their window's end when the band is never held
WINDOW_END = {
    "bias.settle_us":   10,
    "recip.settle_us":  11,
    "vi.wake_us":       14,
}

MARK = "<!-- {} table, written by bertemp/crossings.py -->"
PRINTED = re.compile(r"^(\S+) (\S+): (.*)$")


# ----------------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------------

def printed_figures(log, bench):
    """Figures printed by signoff sim, by corner, as text."""
    figures = {}
    if not log.exists():
        return figures
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if not match or match.group(1) != bench:
            continue
        pairs = (item.split("=", 1) for item in match.group(3).split(", "))
        figures[match.group(2)] = {pair[0]: pair[1] for pair in pairs if len(pair) == 2}
    return figures


def number(text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


class Run:
    """One signoff sim run of one bench over several corners."""

    def __init__(self, root, bench, rows):
        self.bench = bench
        self.folder = root / bench
        self.log = root / f"{bench}.log"
        self.printed = printed_figures(self.log, bench)
        self.stored = {}
        values = self.folder / "spec" / "values.csv"
        if values.exists():
            with open(values, newline="") as handle:
                for entry in csv.DictReader(handle):
                    figure = rows.get(entry["row"])
                    if figure:
                        self.stored[(figure, entry["where"])] = entry["value"]

        status = root / f"{bench}.status"
        self.status = status.read_text().strip() if status.exists() else None
        start = root / f"{bench}.start"
        self.start = start.read_text().strip() if start.exists() else None

    def netlist_hash(self):
        netlists = sorted((self.folder / "netlists").glob("*.spice"))
        if not netlists:
            return None
        digest = hashlib.sha256()
        for path in netlists:
            digest.update(path.read_bytes())
        return digest.hexdigest()[:12]

    def corner_failed(self, corner):
        log = self.folder / "spec" / self.bench / corner / "run.log"
        return not log.exists() or not self.printed.get(corner)

    def cell(self, figure, corner):
        """The figure's value, or words that say why there is none."""
        name = figure.split(".", 1)[1]
        text = self.stored.get((figure, corner))
        if text is None:
            text = self.printed.get(corner, {}).get(name)
        if text is None:
            if not self.log.exists():
                return None, "not run"
            if self.corner_failed(corner):
                return None, "run failed"
            return None, "not read"
        value = number(text)
        if value is None:
            text = text.split("..")[-1]
            value = number(text)
        if value is None:
            return None, "measure failed" if text == "failed" else f"measure failed ({text})"
        return value, None


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def limit_text(figure):
    low, high, _ = LIMITS.get(figure, (None, None, None))
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    return ""


def cell_text(figure, value, reason):
    if reason:
        return f"**{reason}**"
    text = f"{value:.4g}"
    window = WINDOW_END.get(figure)
    if window is not None and value >= 0.999 * window:
        return f"**{text}, window end, not settled**"
    low, high, _ = LIMITS.get(figure, (None, None, None))
    if (low is not None and value < low) or (high is not None and value > high):
        return f"**{text} misses**"
    return text


def table(runs, rows, corners):
    lines = [
        "| Figure | Unit | Limit | " + " | ".join(corners) + " |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    for row in rows:
        figure = row["figure"]
        run = runs[figure.split(".", 1)[0]]
        cells = [cell_text(figure, *run.cell(figure, corner)) for corner in corners]
        lines.append(f"| {row['about']} ({figure}) | {row['unit']} | {limit_text(figure)} | "
                     + " | ".join(cells) + " |")
    return lines


def run_list(runs, command):
    lines = [
        "| Bench | Command | Started (UTC) | Exit | Netlist SHA-256 |",
        "|---|---|---|---|---|",
    ]
    for bench, run in runs.items():
        exit_text = run.status if run.status is not None else "not run"
        if run.status not in (None, "0"):
            exit_text = f"**{run.status}, failed**"
        lines.append(f"| {bench} | `{command.format(bench=bench)}` | {run.start or 'not run'} | "
                     f"{exit_text} | {run.netlist_hash() or 'none'} |")
    return lines


def replace_block(text, name, lines):
    mark = MARK.format(name)
    block = "\n".join([mark, *lines, mark])
    parts = text.split(mark)
    if len(parts) == 3:
        return parts[0] + block + parts[2]
    return text.rstrip("\n") + "\n\n" + block + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Collect the crossed-corner figures")
    parser.add_argument("folder", type=Path, help="build/crossings")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--normal", type=Path,
                        help="runs of signoff/bertemp.toml at tt, ss_cold and ff_hot, same layout")
    arguments = parser.parse_args()

    config = tomllib.loads(CONFIG.read_text())
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    rows = config["spec"]
    figures = {row["name"]: row["figure"] for row in rows}

    runs = {bench: Run(arguments.folder, bench, figures) for bench in benches}
    text = arguments.output.read_text() if arguments.output.exists() else ""
    crossing_command = ("signoff sim benches/crossings.toml {bench} --corner "
                        + ",".join(corners) + f" --out {arguments.folder}/{{bench}} -j 2")
    text = replace_block(text, "runs", run_list(runs, crossing_command))
    text = replace_block(text, "crossings", table(runs, rows, corners))

    if arguments.normal:
        normal = {bench: Run(arguments.normal, bench, {}) for bench in benches}
        normal_command = ("signoff sim signoff/bertemp.toml {bench} --corner "
                          + ",".join(NORMAL_CORNERS)
                          + f" --samples 0 --out {arguments.normal}/{{bench}} -j 2")
        text = replace_block(text, "normal runs", run_list(normal, normal_command))
        text = replace_block(text, "normal", table(normal, rows, NORMAL_CORNERS))

    arguments.output.write_text(text)


if __name__ == "__main__":
    main()

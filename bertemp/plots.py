# ----------------------------------------------------------------------------
# plots.py    Datasheet curves from the model sweep and a sign-off run
# ----------------------------------------------------------------------------
"""Draw the datasheet's error and code curves.

    python3 -m bertemp.plots doc/model_sweep.csv build/signoff/bertemp --output doc/figures

The model curves come from doc/model_sweep.csv (make model-sweep). The
transistor points are the error bench's readings at -40, 25 and 125 C in the
run folder of `signoff run signoff/bertemp.toml`, one per corner and supply.
"""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
ERROR_LIMIT = 2.5
POINT = re.compile(r"^error_(m?)(\d+)_c = (\S+)$")


class PlotError(ValueError):
    """An input is missing or malformed."""


def read_sweep(path):
    """{corner: [(temp, code, error)]} from the collected model sweep."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; run make model-sweep")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    sweeps = {corner: [] for corner in CORNERS}
    for row in rows:
        try:
            sweeps[row["corner"]].append((float(row["temp_c"]), int(row["code"]), float(row["error_c"])))
        except (KeyError, ValueError):
            raise PlotError(f"{path}: row {row} is malformed") from None
    for corner, table in sweeps.items():
        if not table:
            raise PlotError(f"{path} has no sweep at {corner}")
    return sweeps


def read_points(run):
    """{corner: [(temp, error)]} from the error bench's logs of a sign-off run."""
    points = {corner: [] for corner in CORNERS}
    logs = sorted(Path(run).glob("spec/error/*/command.log"))
    if not logs:
        raise PlotError(f"no error bench logs under {run}/spec/error")
    for log in logs:
        corner = next((name for name in CORNERS if log.parent.name.startswith(name)), None)
        if corner is None:
            raise PlotError(f"{log.parent.name} names no corner")
        found = []
        for line in log.read_text().splitlines():
            match = POINT.match(line.strip())
            if match:
                temp = -float(match.group(2)) if match.group(1) else float(match.group(2))
                found.append((temp, float(match.group(3))))
        if len(found) != 3:
            raise PlotError(f"{log} holds {len(found)} readings, not 3")
        points[corner].extend(found)
    return points


def pyplot():
    """matplotlib, imported only to draw, so the readers stand without it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def error_plot(sweeps, points, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=110)
    for corner in CORNERS:
        temps = [temp for temp, _, _ in sweeps[corner]]
        errors = [error for _, _, error in sweeps[corner]]
        axes.plot(temps, errors, color=COLOURS[corner], label=f"{corner}, model")
        if points[corner]:
            axes.plot([temp for temp, _ in points[corner]], [error for _, error in points[corner]],
                      "o", color=COLOURS[corner], markersize=4, label=f"{corner}, transistors")
    for limit in (-ERROR_LIMIT, ERROR_LIMIT):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Error after trim (°C)")
    axes.set_ylim(-4, 5)
    axes.set_xlim(-45, 130)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def code_plot(sweeps, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=110)
    for corner in CORNERS:
        axes.plot([temp for temp, _, _ in sweeps[corner]], [code for _, code, _ in sweeps[corner]],
                  color=COLOURS[corner], label=f"{corner}, model after trim")
    axes.plot([-40, 125], [2 * -40 + 256, 2 * 125 + 256], color="grey", linestyle="--",
              linewidth=0.8, label="code = 2 T + 256")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Code")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep")
    parser.add_argument("run")
    parser.add_argument("--output", required=True)
    arguments = parser.parse_args(argv)
    try:
        sweeps = read_sweep(arguments.sweep)
        points = read_points(arguments.run)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    error_plot(sweeps, points, output / "error_vs_temperature.png")
    code_plot(sweeps, output / "code_vs_temperature.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

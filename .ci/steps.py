# ----------------------------------------------------------------------------
# steps.py    Step results read from a make test log
# ----------------------------------------------------------------------------
"""One line for each step of `make test`, read from its log.

    python3 .ci/steps.py build/ci/make_test.log --make-status 0

A configuration that the log never reaches counts as failed, as does a step
whose result line is missing.
"""

import argparse
import re
import sys
from pathlib import Path

PYTEST_COMMAND = re.compile(r"-m pytest\b")
PYTEST_SUMMARY = re.compile(
    r"^=*\s*(?P<counts>\d+ [a-z]+(?:, \d+ [a-z]+)*|no tests ran)"
    r" in \d+(?:\.\d+)?s(?: \(\d+:\d\d:\d\d\))?\s*=*$")
PYTEST_BAD = re.compile(r"\b(failed|errors?|skipped|no tests ran)\b")
SIGNOFF_HEADER = re.compile(r"^== signoff run (?P<config>\S+)\s*$")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b")
MAKE_LINE = re.compile(r"^g?make(\[\d+\])?: ")
MAKE_ERROR = re.compile(r"^g?make(\[\d+\])?: \*\*\* \[(?:.*?: )?(?P<target>[^\]:]+)\] Error (?P<status>\d+)")
ANSI = re.compile(r"\x1b\[[0-9;]*m")


def expected_configs(root=Path(".")):
    """Configurations that make signoff runs: signoff/*.toml less the limits."""
    return [str(path.relative_to(root)) for path in sorted((root / "signoff").glob("*.toml"))
            if not path.name.endswith(".limits.toml")]


def make_errors(lines):
    return {match.group("target"): int(match.group("status"))
            for match in map(MAKE_ERROR.match, lines) if match}


# ----------------------------------------------------------------------------
# Python tests
# ----------------------------------------------------------------------------

def pytest_step(lines, errors):
    """(passed, text) of the pytest run before the first sign-off."""
    end = next((index for index, line in enumerate(lines) if SIGNOFF_HEADER.match(line)), len(lines))
    start = next((index for index, line in enumerate(lines[:end]) if PYTEST_COMMAND.search(line)), None)
    if start is None:
        return False, "not run"
    summaries = [match.group("counts") for match in map(PYTEST_SUMMARY.match, lines[start:end]) if match]
    if not summaries:
        return False, "no summary line seen"
    counts = summaries[-1]
    if "pytest" in errors:
        return False, f"{counts}, exit status {errors['pytest']}"
    if PYTEST_BAD.search(counts):
        return False, counts
    return True, counts


# ----------------------------------------------------------------------------
# Sign-off runs
# ----------------------------------------------------------------------------

def signoff_sections(lines):
    """Configuration and the lines of its run, in the order of the log."""
    sections = []
    for line in lines:
        header = SIGNOFF_HEADER.match(line)
        if header:
            sections.append((header.group("config"), []))
        elif sections and not MAKE_LINE.match(line):
            sections[-1][1].append(line)
    return sections


def signoff_step(run_lines):
    """(passed, text) from the last line of one signoff run."""
    printed = [line.strip() for line in run_lines if line.strip()]
    if not printed:
        return False, "no verdict seen, the run printed nothing"
    verdict = VERDICT.match(printed[-1])
    if not verdict:
        return False, f"no verdict seen, last line '{printed[-1][:120]}'"
    word = verdict.group(1)
    if word == "PASS":
        return True, "SIGNOFF PASS"
    if word == "OPEN":
        return True, "SIGNOFF OPEN, open items listed in signoff/pending"
    return False, f"SIGNOFF {word}"


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def steps(text, configs):
    """(name, passed, text) of every step, in the order make runs them."""
    lines = [ANSI.sub("", line).rstrip() for line in text.splitlines()]
    errors = make_errors(lines)
    results = [("pytest",) + pytest_step(lines, errors)]
    seen = set()
    for config, run_lines in signoff_sections(lines):
        seen.add(config)
        results.append((config,) + signoff_step(run_lines))
    for config in configs:
        if config not in seen:
            results.append((config, False, "not run, make test stopped before it"))
    return results


def report(text, configs, make_status):
    """Lines to print, and whether everything passed."""
    results = steps(text, configs)
    lines = []
    for name, passed, said in results:
        lines.append(f"ci: {name}: {said}" + ("" if passed else ", step failed"))
    if make_status != 0:
        lines.append(f"ci: make test exited with status {make_status}")
    passed = sum(1 for _, ok, _ in results if ok)
    failed = len(results) - passed
    lines.append(f"ci: {passed} passed, {failed} failed")
    return lines, failed == 0 and make_status == 0


def main():
    parser = argparse.ArgumentParser(description="Step results of a make test log")
    parser.add_argument("log", type=Path)
    parser.add_argument("--make-status", type=int, required=True)
    parser.add_argument("--config", action="append",
                        help="an expected configuration (default: signoff/*.toml less *.limits.toml)")
    arguments = parser.parse_args()

    configs = arguments.config if arguments.config else expected_configs()
    if not configs:
        print("ci: no configuration found under signoff/")
    try:
        text = arguments.log.read_text(errors="replace")
    except OSError as error:
        print(f"ci: make test log not read: {error}")
        text = ""
    lines, ok = report(text, configs, arguments.make_status)
    print("\n".join(lines))
    return 0 if ok and configs else 1


if __name__ == "__main__":
    sys.exit(main())

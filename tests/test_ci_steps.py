# ----------------------------------------------------------------------------
# test_ci_steps.py    Step lines of the CI script
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ci"
CONFIGS = ["signoff/bertemp.toml", "signoff/ptat.toml"]

spec = importlib.util.spec_from_file_location("steps", ROOT / ".ci" / "steps.py")
steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(steps)


def report(name, make_status):
    return steps.report((CASES / name).read_text(), CONFIGS, make_status)


def test_open_and_pass_count_as_passed():
    lines, ok = report("open.log", 0)
    assert ok
    assert lines == ["ci: pytest: 2 passed",
                     "ci: signoff/bertemp.toml: SIGNOFF OPEN, open items listed in signoff/pending",
                     "ci: signoff/ptat.toml: SIGNOFF PASS",
                     "ci: 3 passed, 0 failed"]


def test_a_configuration_never_reached_fails():
    lines, ok = report("stopped_early.log", 2)
    assert not ok
    assert "ci: signoff/bertemp.toml: SIGNOFF FAIL, step failed" in lines
    assert "ci: signoff/ptat.toml: not run, make test stopped before it, step failed" in lines
    assert lines[-1] == "ci: 1 passed, 2 failed"


def test_a_failed_python_test_fails_its_step():
    lines, ok = report("pytest_failure.log", 2)
    assert not ok
    assert lines[0].startswith("ci: pytest: 1 failed, 1 passed")
    assert lines[-1] == "ci: 0 passed, 3 failed"


def test_a_run_without_verdict_fails():
    text = (CASES / "open.log").read_text().replace("SIGNOFF PASS", "Traceback (most recent call last):")
    lines, ok = steps.report(text, CONFIGS, 0)
    assert not ok
    assert lines[2].startswith("ci: signoff/ptat.toml: no verdict seen")


def test_an_empty_log_fails_every_step():
    lines, ok = steps.report("", CONFIGS, 0)
    assert not ok
    assert lines[-1] == "ci: 0 passed, 3 failed"

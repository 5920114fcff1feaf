# ----------------------------------------------------------------------
# test_trim_command.py  the production trim command
# ----------------------------------------------------------------------
import os
import shlex
import subprocess
import sys

import pytest

from donquad import trim

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "trim_bad_arguments.txt")


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "donquad.trim", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def bad_cases():
    cases = []
    for line in open(CASES):
        if line.strip() and not line.startswith("#"):
            arguments, message = line.split(" | ")
            cases.append((shlex.split(arguments), message.strip()))
    return cases


def test_help():
    result = run("--help")
    assert result.returncode == 0
    for option in ("--range", "--known-code", "--peak-mhz", "--temp", "--supply"):
        assert option in result.stdout


@pytest.mark.parametrize("range_name, peak", [("low", "4.5"), ("high", "9")])
def test_peak_on_target_keeps_the_known_code(range_name, peak):
    result = run("--range", range_name, "--known-code", "21", "--peak-mhz", peak, "--temp", "27")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "21\n"


def test_command_matches_the_law():
    for range_name, temp, supply in (("low", "-40", "3.6"), ("high", "85", "3.0")):
        result = run("--range", range_name, "--known-code", "21", "--peak-mhz", "6.2",
                     "--temp", temp, "--supply", supply)
        assert result.returncode == 0, result.stderr
        expected = trim.trim_code(range_name, 21, 6.2e6, float(temp), float(supply))
        assert result.stdout == f"{expected}\n"


def test_swapped_range_is_caught():
    low = run("--range", "low", "--known-code", "21", "--peak-mhz", "6.5", "--temp", "27")
    high = run("--range", "high", "--known-code", "21", "--peak-mhz", "6.5", "--temp", "27")
    assert low.returncode == 0 and high.returncode == 0
    # 6.5 MHz is 44 % fast for the low range and 28 % slow for the high range
    assert int(low.stdout) < 21 < int(high.stdout)
    assert int(low.stdout) == trim.trim_code("low", 21, 6.5e6, 27)
    assert int(high.stdout) == trim.trim_code("high", 21, 6.5e6, 27)


def test_cases_file_is_read():
    assert len(bad_cases()) >= 15


@pytest.mark.parametrize("arguments, message", bad_cases())
def test_bad_input_is_refused(arguments, message):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr

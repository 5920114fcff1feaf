# ----------------------------------------------------------------------
# test_wrdata.py  table reader and the post command on bad tables
# ----------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from donquad import wrdata
from donquad.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_bandpass(path, fo):
    freq = np.logspace(np.log10(2e5), np.log10(1e8), 540)
    s = 2j * np.pi * freq
    wo = 2 * np.pi * fo
    gain = np.abs(s * wo / (s * s + s * wo + wo * wo))
    with open(path, "w") as table:
        table.write(" frequency       bp_gain\n")
        for f, g in zip(freq, gain):
            table.write(f" {f:.8e}  {g:.8e}\n")


@pytest.fixture
def range_tables(tmp_path):
    write_bandpass(tmp_path / "range_low.txt", 4.5e6)
    write_bandpass(tmp_path / "range_high.txt", 9e6)
    return tmp_path


def test_reads_a_table(range_tables):
    data = wrdata.read(str(range_tables / "range_low.txt"), ["frequency", "bp_gain"])
    assert len(data["frequency"]) == len(data["bp_gain"]) == 540


@pytest.mark.parametrize("name", ["garbled_field.txt", "short_row.txt", "empty.txt"])
def test_garbled_tables_fail(name):
    with pytest.raises(MeasureError):
        wrdata.read(os.path.join(CASES, name), ["frequency", "bp_gain"])


@pytest.mark.parametrize("name", ["nan_field.txt", "inf_field.txt"])
def test_nan_and_inf_fail(name):
    with pytest.raises(MeasureError, match="nan or inf"):
        wrdata.read(os.path.join(CASES, name), ["frequency", "bp_gain"])


def test_missing_column_and_file_fail(range_tables):
    with pytest.raises(MeasureError):
        wrdata.read(str(range_tables / "range_low.txt"), ["frequency", "lp_gain"])
    with pytest.raises(MeasureError):
        wrdata.read(os.path.join(CASES, "no_such_table.txt"), ["frequency"])


def run_post(folder, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "donquad.post", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_post_prints_figures(range_tables):
    result = run_post(range_tables, "range")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["ratio"]) == pytest.approx(2.0, rel=1e-3)
    assert float(figures["fo_low_mhz"]) == pytest.approx(4.5, rel=1e-3)


def test_post_fails_on_a_missing_table(tmp_path):
    result = run_post(tmp_path, "range")
    assert result.returncode != 0
    assert "range_low.txt" in result.stderr


def test_post_fails_on_a_garbled_table(tmp_path):
    with open(os.path.join(CASES, "garbled_field.txt")) as source:
        text = source.read()
    for name in ("range_low.txt", "range_high.txt"):
        (tmp_path / name).write_text(text)
    result = run_post(tmp_path, "range")
    assert result.returncode != 0
    assert "not a number" in result.stderr

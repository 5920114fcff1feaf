# ----------------------------------------------------------------------
# test_peak_reading.py  bp peak at the pin against the core node
# ----------------------------------------------------------------------
import types

import numpy as np
import pytest

from donquad import bench, wrdata
from donquad.measure import MeasureError

FREQ = np.logspace(np.log10(2e5), np.log10(1e8), 540)


def bandpass(fo, q=1.0):
    s = 2j * np.pi * FREQ
    wo = 2 * np.pi * fo
    return np.abs(s * wo / q / (s * s + s * wo / q + wo * wo))


def session_with(tmp_path, columns):
    path = tmp_path / "reading.txt"
    names = list(columns)
    rows = np.column_stack([FREQ] + [columns[name] for name in names])
    np.savetxt(path, rows, header=" ".join(["frequency"] + names), comments="")
    return types.SimpleNamespace(table=lambda name, wanted: wrdata.read(str(tmp_path / name), wanted))


@pytest.mark.parametrize("pin_fo, expected", [(4.5045e6, 0.1), (4.4955e6, -0.1), (4.5e6, 0.0)])
def test_reading_known_answer_and_sign(tmp_path, pin_fo, expected):
    session = session_with(tmp_path, {"bp_gain": bandpass(pin_fo), "core_gain": bandpass(4.5e6)})
    assert bench.peak_reading_pct(session, "reading.txt") == pytest.approx(expected, abs=0.005)


def test_pole_after_the_core_lowers_the_reading(tmp_path):
    # a first-order pole at fp moves a Q = 1 peak down by about (fo/fp)^2/4
    fo, pole = 9e6, 100e6
    core = bandpass(fo)
    pin = core / np.abs(1 + 1j * FREQ / pole)
    session = session_with(tmp_path, {"bp_gain": pin, "core_gain": core})
    assert bench.peak_reading_pct(session, "reading.txt") == pytest.approx(-100 * (fo / pole) ** 2 / 4, rel=0.1)


def test_missing_core_column_fails(tmp_path):
    session = session_with(tmp_path, {"bp_gain": bandpass(4.5e6)})
    with pytest.raises(MeasureError, match="core_gain"):
        bench.peak_reading_pct(session, "reading.txt")

# ----------------------------------------------------------------------
# test_range_change.py  range pin sources and the hold release
# ----------------------------------------------------------------------
import re

import numpy as np
import pytest

from donquad import bench
from donquad.measure import MeasureError


def pwl_points(line):
    return re.search(r"pwl\((.*)\)", line).group(1).split()


def test_range_toggles_at_each_change():
    lines = bench.range_source(1, [4e-6, 6.2e-6]).splitlines()
    points = pwl_points(lines[1])
    assert points[:4] == ["0", "0", "{ramp}", "{vdd*1}"]
    assert points[4:8] == ["4e-06", "{vdd*1}", "4.001e-06", "{vdd*0}"]
    assert points[8:] == ["6.2e-06", "{vdd*0}", "6.201e-06", "{vdd*1}"]


def test_range_held_without_changes():
    points = pwl_points(bench.range_source(0, []).splitlines()[1])
    assert points == ["0", "0", "{ramp}", "{vdd*0}"]


def test_pd_pulse_lies_between_the_two_scenarios():
    points = pwl_points(bench.range_source(1, []).splitlines()[2])
    times = [float(value) for value in points[0::2]]
    assert times == sorted(times)
    assert times[1] == pytest.approx(bench.RANGE_PD_RISE)
    assert times[-1] == pytest.approx(bench.RANGE_PD_FALL + bench.RANGE_EDGE)


def test_release_after_the_given_time():
    time = np.linspace(0, 20e-6, 2001)
    released = np.where((time > 3.5e-6) & (time < 9.5e-6) | (time > 12.6e-6), 3.3, 0.0)
    assert bench.release_time(time, released, 0.0, 3.3) == pytest.approx(3.51e-6)
    assert bench.release_time(time, released, 10e-6, 3.3) == pytest.approx(12.61e-6)


def test_no_release_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError, match="has not released"):
        bench.release_time(time, np.zeros_like(time), 0.0, 3.3)

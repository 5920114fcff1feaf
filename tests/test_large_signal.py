# ----------------------------------------------------------------------
# test_large_signal.py  amplitude steps and the -40 dBc input
# ----------------------------------------------------------------------
import re

import pytest

from donquad import bench
from donquad.measure import MeasureError

AMPLITUDES = (100, 200, 400, 800)


def test_minus40_input_known_answer():
    # -40 dBc halfway in dB between 200 and 400 mVpp lies at their geometric mean
    assert bench.minus40_input(AMPLITUDES, [-60, -45, -35, -30]) == pytest.approx(282.84, abs=0.01)


def test_minus40_input_takes_the_first_rise():
    assert bench.minus40_input(AMPLITUDES, [-41, -39, -42, -30]) == pytest.approx(
        100 * 2 ** 0.5, rel=1e-6)


@pytest.mark.parametrize("thd, message", [([-39, -35, -30, -25], "already at 100 mVpp"),
                                          ([-60, -55, -50, -45], "stays below -40 dBc up to 800 mVpp")])
def test_minus40_input_out_of_the_sweep_fails(thd, message):
    with pytest.raises(MeasureError, match=message):
        bench.minus40_input(AMPLITUDES, thd)


def test_source_steps_once_a_segment_and_holds():
    line = bench.large_signal_source(AMPLITUDES).splitlines()[0]
    table = [float(value) for value in re.search(r"pwl\(time, ([^)]*)\)", line).group(1).split(",")]
    times, halves = table[0::2], table[1::2]
    assert times == sorted(times)
    assert halves[0] == pytest.approx(0.05) and halves[-1] == pytest.approx(0.4)
    assert times[-1] >= 1.0
    # each step leaves the old amplitude at the segment start
    start = bench.LARGE_START + bench.LARGE_SEGMENT
    assert (start, 0.05) in zip(times, halves)
    assert (start + bench.LARGE_EDGE, 0.1) in zip(times, halves)

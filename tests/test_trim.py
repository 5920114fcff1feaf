# ----------------------------------------------------------------------
# test_trim.py  trim code choice with the proportional law
# ----------------------------------------------------------------------
import pytest

from donquad import trim
from donquad.measure import MeasureError


def test_law_passes_through_the_measured_point():
    law = trim.proportional_law(5.92e6, 32)
    assert law(32) == pytest.approx(5.92e6)
    assert law(0) == pytest.approx(5.92e6 * 42 / 74)
    assert law(63) == pytest.approx(5.92e6 * 105 / 74)


def test_choose_code_known_answer():
    # fo = 80 kHz per unit: 4.5 MHz is 56.25 units, so code 14
    law = lambda code: 80e3 * (42 + code)
    assert trim.choose_code(law, 4.5e6) == 14
    assert trim.choose_code(law, 9e6 / 2) == 14


def test_choose_code_follows_the_direction_of_the_error():
    slow = trim.proportional_law(4.0e6, 32)
    fast = trim.proportional_law(7.0e6, 32)
    assert trim.choose_code(slow, 4.5e6) > 32 > trim.choose_code(fast, 4.5e6)


def test_choose_code_clamps_at_the_ends():
    assert trim.choose_code(trim.proportional_law(1e6, 32), 4.5e6) == 63
    assert trim.choose_code(trim.proportional_law(20e6, 32), 4.5e6) == 0


def test_error_pct_sign():
    assert trim.error_pct(4.59e6, 4.5e6) == pytest.approx(2.0)
    assert trim.error_pct(4.41e6, 4.5e6) == pytest.approx(-2.0)


@pytest.mark.parametrize("fo, code", [(0.0, 32), (-1e6, 32), (5e6, 64), (5e6, -1)])
def test_bad_measurement_fails(fo, code):
    with pytest.raises(MeasureError):
        trim.proportional_law(fo, code)

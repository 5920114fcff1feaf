# ----------------------------------------------------------------------
# test_trim.py  trim law and code choice
# ----------------------------------------------------------------------
import math

import pytest

from donquad import trim
from donquad.measure import MeasureError


# ---------------------------------------------------------------- law

def test_gm_shape_known_answers():
    assert trim.gm_shape(10.0, 0.01) == pytest.approx(100 / (1 + math.sqrt(5)))
    # weak inversion: IB^2 / 2
    assert trim.gm_shape(20.0, 0.0) == pytest.approx(200.0)
    # strong inversion: IB / (2 sqrt(c))
    assert trim.gm_shape(1000.0, 1.0) == pytest.approx(500.0, rel=1e-3)


def test_ib_follows_the_dac():
    assert trim.ib_ua(0) == pytest.approx(21.0)
    assert trim.ib_ua(21) == pytest.approx(31.5)
    assert trim.ib_ua(63) == pytest.approx(52.5)


def test_fo_law_known_answer():
    # c = 0.0144 per uA^2: g(21 uA) = 71.845, g(31.5 uA) = 115.03, g(52.5 uA) = 197.66
    assert trim.fo_law(21, 21, 4.5e6, 0.0144) == pytest.approx(4.5e6)
    assert trim.fo_law(0, 21, 4.5e6, 0.0144) == pytest.approx(2.8105e6, rel=1e-4)
    assert trim.fo_law(63, 21, 4.5e6, 0.0144) == pytest.approx(7.9051e6, rel=1e-4)


def test_fo_law_droops_below_proportional():
    proportional = 4.5e6 * trim.ib_ua(0) / trim.ib_ua(21)
    assert trim.fo_law(0, 21, 4.5e6, 0.0144) < 0.95 * proportional


def test_choose_code_known_answer():
    # fo = 80 kHz per unit: 4.5 MHz is 56.25 units, so code 14
    law = lambda code: 80e3 * (42 + code)
    assert trim.choose_code(law, 4.5e6) == 14
    assert trim.choose_code(law, 9e6 / 2) == 14


def test_compression_leaves_the_low_codes():
    # (21 / 52.5)^6 = 0.0041 at code 0
    plain = trim.fo_law(0, 21, 4.5e6, 0.0144)
    assert trim.fo_law(0, 21, 4.5e6, 0.0144, 0.05) == pytest.approx(plain, rel=3e-3)
    assert trim.fo_law(63, 21, 4.5e6, 0.0144, 0.05) < 0.96 * trim.fo_law(63, 21, 4.5e6, 0.0144)


# ---------------------------------------------------------------- fitted constants

@pytest.mark.parametrize("range_name", ["low", "high"])
def test_inversion_coefficient_is_plausible(range_name):
    c, _, _ = trim.typical_law(range_name, 27)
    assert 20 < c * trim.ib_ua(63) ** 2 < 80


@pytest.mark.parametrize("range_name", ["low", "high"])
def test_compression_grows_hot_and_at_low_supply(range_name):
    compression = lambda temp, supply: trim.typical_law(range_name, temp, supply)[1]
    assert compression(-40, 3.3) < compression(27, 3.3) < compression(85, 3.3)
    assert compression(85, 3.6) < compression(85, 3.3) < compression(85, 3.0)


def test_ranges_share_the_shape():
    for temp in (-40, 27, 85):
        low = trim.typical_law("low", temp)
        high = trim.typical_law("high", temp)
        assert low[0] == pytest.approx(high[0], rel=0.05)
        assert low[1] == pytest.approx(high[1], abs=0.005)
        # the high range has half the capacitance
        assert math.exp(high[2] - low[2]) == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("range_name", ["low", "high"])
def test_slower_part_compresses_more(range_name):
    typical = trim.typical_law(range_name, 85, 3.0)
    peak = math.exp(typical[2]) * trim.shape(21, typical[0], typical[1])
    assert trim.compression_at(range_name, 21, peak, 85, 3.0)[1] == pytest.approx(typical[1])
    assert trim.compression_at(range_name, 21, 0.9 * peak, 85, 3.0)[1] == pytest.approx(typical[1] / 0.9)


# ---------------------------------------------------------------- trim code

@pytest.mark.parametrize("range_name", ["low", "high"])
@pytest.mark.parametrize("temp", [-40, 27, 85])
def test_peak_on_target_keeps_the_known_code(range_name, temp):
    target = trim.TARGETS[range_name]
    assert trim.trim_code(range_name, 21, target, temp) == 21
    assert trim.trim_code(range_name, 30, target, temp, 3.0) == 30


@pytest.mark.parametrize("wanted", [11, 43])
@pytest.mark.parametrize("range_name", ["low", "high"])
def test_code_follows_the_law(range_name, wanted):
    target = trim.TARGETS[range_name]
    c, compression, log_scale = trim.typical_law(range_name, 27)
    peak = target * trim.shape(21, c, compression) / trim.shape(wanted, c, compression)
    assert trim.trim_code(range_name, 21, peak, 27) == wanted


def test_direction_of_the_error():
    assert trim.trim_code("low", 21, 4.0e6, 27) > 21 > trim.trim_code("low", 21, 5.0e6, 27)


def test_swapped_range_gives_another_code():
    low = trim.trim_code("low", 21, 6.5e6, 27)
    high = trim.trim_code("high", 21, 6.5e6, 27)
    assert low < 21 < high
    for range_name, code in (("low", low), ("high", high)):
        c, compression = trim.compression_at(range_name, 21, 6.5e6, 27)
        fo = trim.fo_law(code, 21, 6.5e6, c, compression)
        assert trim.error_pct(fo, trim.TARGETS[range_name]) == pytest.approx(0, abs=1.2)


def test_error_pct_sign():
    assert trim.error_pct(4.59e6, 4.5e6) == pytest.approx(2.0)
    assert trim.error_pct(4.41e6, 4.5e6) == pytest.approx(-2.0)


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("arguments, message", [
    (("low", 21, 0.0, 27), "outside 2.25 to 9 MHz"),
    (("low", 21, float("nan"), 27), "outside"),
    (("low", 21, 4.5, 27), "outside 2.25 to 9 MHz"),
    (("high", 21, 4.0e6, 27), "outside 4.5 to 18 MHz"),
    (("low", 21, 8.5e6, 27), "out of reach"),
    (("low", 64, 4.5e6, 27), "outside 0 to 63"),
    (("low", -1, 4.5e6, 27), "outside 0 to 63"),
    (("mid", 21, 4.5e6, 27), "neither low nor high"),
    (("low", 21, 4.5e6, -41), "outside -40 to 85 C"),
    (("low", 21, 4.5e6, 86), "outside -40 to 85 C"),
    (("low", 21, 4.5e6, float("nan")), "outside -40 to 85 C"),
    (("low", 21, 4.5e6, 27, 2.9), "outside 3 to 3.6 V"),
])
def test_bad_input_fails(arguments, message):
    with pytest.raises(MeasureError, match=message):
        trim.trim_code(*arguments)

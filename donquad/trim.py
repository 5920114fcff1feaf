# ----------------------------------------------------------------------
# trim.py  trim code from one bandpass-peak measurement
# ----------------------------------------------------------------------
from .measure import MeasureError

BASE_UNITS = 42
CODES = range(64)


def ib_units(code):
    if code not in CODES:
        raise MeasureError(f"code {code} is outside 0 to 63")
    return BASE_UNITS + code


def proportional_law(fo_measured, code_measured):
    """fo against code for a law proportional to IB, through the measured point."""
    if not fo_measured > 0:
        raise MeasureError("the measured fo must be positive")
    units = ib_units(code_measured)
    return lambda code: fo_measured * ib_units(code) / units


def choose_code(law, target):
    """The code whose predicted fo lies nearest the target; ties take the lower code."""
    if not target > 0:
        raise MeasureError("the target must be positive")
    return min(CODES, key=lambda code: (abs(law(code) - target), code))


def error_pct(fo, target):
    return 100.0 * (fo - target) / target

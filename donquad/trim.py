# ----------------------------------------------------------------------
# trim.py  trim code from one bandpass-peak measurement
# ----------------------------------------------------------------------
import argparse
import math
import sys

from .measure import MeasureError

# ---------------------------------------------------------------- trim DAC, targets, test limits

UNIT_UA        = 0.5
BASE_UNITS     = 42
CODES          = range(64)
KNOWN_CODE     = 21

TARGETS        = {"low": 4.5e6, "high": 9e6}
RANGE_BITS     = {"low": 0, "high": 1}
TOLERANCE      = 0.02
TEMP_LIMITS    = (-40.0, 85.0)
SUPPLY_LIMITS  = (3.0, 3.6)
NOMINAL_SUPPLY = 3.3

# A reading more than a factor of 2 from the target is refused as a wrong
# range, a wrong unit or a broken part.
PEAK_SPAN      = 2.0


# ---------------------------------------------------------------- law

# The top codes compress as the sixth power of IB. On typical process it fits
# the sweeps closer than the powers 2, 3, 4 and 8.
COMPRESSION_POWER = 6

def ib_ua(code):
    if code not in CODES:
        raise MeasureError(f"code {code} is outside 0 to 63")
    return UNIT_UA * (BASE_UNITS + code)


def gm_shape(ib, c):
    """gm of the pair to a constant factor: IB^2 / (1 + sqrt(1 + 4 c IB^2)), IB in uA, c in 1/uA^2."""
    return ib ** 2 / (1 + math.sqrt(1 + 4 * c * ib ** 2))


def constants():
    # imported here so that the fit can run while the constants file is missing
    try:
        from . import trim_constants
    except ImportError as error:
        raise MeasureError(f"the trim law has no fitted constants ({error}); "
                           "run signoff sim signoff/donquad.toml trim_fit --corner tt") from None
    return trim_constants


def polynomial_terms(dt, dv):
    """Terms of the fitted polynomials in the test condition: 1, dT, dV, dT dV, dT^2."""
    return (1.0, dt, dv, dt * dv, dt ** 2)


def condition_terms(temp, supply):
    fitted = constants()
    return polynomial_terms(temp - fitted.REFERENCE_TEMP, supply - fitted.REFERENCE_SUPPLY)


def shape(code, c, compression):
    """fo at code to a constant factor: the EKV gm less the compression of the top codes."""
    ib = ib_ua(code)
    return gm_shape(ib, c) * math.exp(-compression * (ib / ib_ua(CODES[-1])) ** COMPRESSION_POWER)


def typical_law(range_name, temp, supply=NOMINAL_SUPPLY):
    """c, compression and log scale of fo on typical process at the test condition."""
    check_condition(range_name, temp, supply)
    fitted = constants().LAW[range_name]
    terms = condition_terms(temp, supply)
    compression = sum(term * value for term, value in zip(terms, fitted["compression"]))
    log_scale = sum(term * value for term, value in zip(terms, fitted["log_scale"]))
    return fitted["c"], compression, log_scale


def compression_at(range_name, known_code, fo_known, temp, supply=NOMINAL_SUPPLY):
    """Compression of the part, scaled from typical by the ratio of typical to measured peak.

    The compression is taken to follow the pair's overdrive, which at a given
    tail current goes as 1/gm, and the peak measures gm/C.
    """
    c, compression, log_scale = typical_law(range_name, temp, supply)
    fo_typical = math.exp(log_scale) * shape(known_code, c, compression)
    return c, compression * fo_typical / fo_known


def fo_law(code, known_code, fo_known, c, compression=0.0):
    """fo at code, scaled through the peak fo_known measured at known_code."""
    if not (math.isfinite(fo_known) and fo_known > 0):
        raise MeasureError("the measured peak must be a positive frequency")
    return fo_known * shape(code, c, compression) / shape(known_code, c, compression)


def choose_code(law, target):
    """The code whose predicted fo lies nearest the target; ties take the lower code."""
    if not target > 0:
        raise MeasureError("the target must be positive")
    return min(CODES, key=lambda code: (abs(law(code) - target), code))


def trim_code(range_name, known_code, fo_known, temp, supply=NOMINAL_SUPPLY):
    """Stored code for one range, from the peak measured at known_code."""
    check_peak(range_name, fo_known)
    ib_ua(known_code)
    c, compression = compression_at(range_name, known_code, fo_known, temp, supply)
    target = TARGETS[range_name]
    law = lambda code: fo_law(code, known_code, fo_known, c, compression)

    reach = (law(CODES[0]), law(CODES[-1]))
    if not reach[0] * (1 - TOLERANCE) <= target <= reach[1] * (1 + TOLERANCE):
        raise MeasureError(f"{target / 1e6:g} MHz is out of reach: codes 0 and 63 give "
                           f"{reach[0] / 1e6:.3f} and {reach[1] / 1e6:.3f} MHz")
    return choose_code(law, target)


def error_pct(fo, target):
    return 100.0 * (fo - target) / target


# ---------------------------------------------------------------- input checks

def check_condition(range_name, temp, supply):
    if range_name not in TARGETS:
        raise MeasureError(f"range {range_name!r} is neither low nor high")
    low, high = TEMP_LIMITS
    if not (math.isfinite(temp) and low <= temp <= high):
        raise MeasureError(f"test temperature {temp} C is outside {low:g} to {high:g} C")
    low, high = SUPPLY_LIMITS
    if not (math.isfinite(supply) and low <= supply <= high):
        raise MeasureError(f"supply {supply} V is outside {low:g} to {high:g} V")


def check_peak(range_name, fo_known):
    if range_name not in TARGETS:
        raise MeasureError(f"range {range_name!r} is neither low nor high")
    low, high = TARGETS[range_name] / PEAK_SPAN, TARGETS[range_name] * PEAK_SPAN
    if not (math.isfinite(fo_known) and low <= fo_known <= high):
        raise MeasureError(f"peak {fo_known / 1e6:g} MHz is outside {low / 1e6:g} to "
                           f"{high / 1e6:g} MHz for the {range_name} range")


# ---------------------------------------------------------------- command

def number(kind):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{kind} {text!r} is not a number") from None
        if not math.isfinite(value):
            raise argparse.ArgumentTypeError(f"{kind} {text!r} is not a finite number")
        return value
    return parse


def code_argument(text):
    try:
        code = int(text, 10)
    except ValueError:
        raise argparse.ArgumentTypeError(f"code {text!r} is not a whole number") from None
    if code not in CODES:
        raise argparse.ArgumentTypeError(f"code {code} is outside 0 to 63")
    return code


def argument_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m donquad.trim",
        description="Print the trim code of one range, from the bandpass peak measured "
                    f"at the known code (production uses code {KNOWN_CODE}).")
    parser.add_argument("--range", required=True, choices=sorted(TARGETS),
                        help="range pin during the measurement: low (4.5 MHz) or high (9 MHz)")
    parser.add_argument("--known-code", required=True, type=code_argument, metavar="CODE",
                        help="code applied while the peak was measured, 0 to 63")
    parser.add_argument("--peak-mhz", required=True, type=number("peak"), metavar="MHZ",
                        help="measured bandpass peak frequency in MHz")
    parser.add_argument("--temp", required=True, type=number("temperature"), metavar="C",
                        help=f"test temperature in C, {TEMP_LIMITS[0]:g} to {TEMP_LIMITS[1]:g}")
    parser.add_argument("--supply", type=number("supply"), default=NOMINAL_SUPPLY, metavar="V",
                        help=f"supply during the measurement in V, {SUPPLY_LIMITS[0]:g} to "
                             f"{SUPPLY_LIMITS[1]:g} (default {NOMINAL_SUPPLY:g})")
    return parser


def main(argv):
    command = argument_parser()
    args = command.parse_args(argv)
    try:
        code = trim_code(args.range, args.known_code, args.peak_mhz * 1e6, args.temp, args.supply)
    except MeasureError as error:
        command.error(str(error))
    print(code)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

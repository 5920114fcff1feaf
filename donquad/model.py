# ----------------------------------------------------------------------
# model.py  Donquad model of errors and noise
# ----------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from . import trim
from .measure import MeasureError, bandpass_peak

BOLTZMANN = 1.380649e-23
SIGNAL_VPP = 0.1
NOISE_BAND = (10e3, 20e6)


# ---------------------------------------------------------------- trim DAC

def ib_design(code, ib_code0, ib_code63):
    """IB at a code by the DAC's design law, IB = (42 + code) units, through the IB at codes 0 and 63."""
    trim.ib_ua(code)
    return ib_code0 + code * (ib_code63 - ib_code0) / (trim.CODES[-1] - trim.CODES[0])


# ---------------------------------------------------------------- gm law

THETA_MAX = 0.05  # 1/uA, far above any corner's fit


def gm_law(ib_ua, scale, c, theta=0.0):
    """gm = K IB^2 / (1 + sqrt(1 + 4 c IB^2)) / (1 + theta IB), IB in uA.

    The first factor is the trim law's shape. The second is the loss of gm at
    large overdrive (mobility reduction), which bends gm/IB down at the top
    codes of the slow, hot corner.
    """
    ib_ua = np.asarray(ib_ua, dtype=float)
    return scale * np.vectorize(trim.gm_shape)(ib_ua, c) / (1 + theta * ib_ua)


def fit_shape(ib_ua, gm):
    """K and c of the shape alone, with their sum of squared relative errors."""
    def scale_and_error(log_c):
        shape = np.vectorize(trim.gm_shape)(ib_ua, math.exp(log_c)) / gm
        scale = np.sum(shape) / np.sum(shape ** 2)
        return scale, float(np.sum((scale * shape - 1) ** 2))

    # coarse grid, then golden-section search around the best point
    grid = np.linspace(math.log(1e-7), math.log(1e2), 91)
    errors = [scale_and_error(log_c)[1] for log_c in grid]
    best = int(np.argmin(errors))
    log_c = golden(lambda value: scale_and_error(value)[1],
                   grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)])
    scale, error = scale_and_error(log_c)
    return scale, math.exp(log_c), error


def golden(error, low, high, steps=60):
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(steps):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def fit_gm_law(ib_ua, gm):
    """K, c and theta of the gm law that minimise the squared relative error over the points."""
    ib_ua = np.asarray(ib_ua, dtype=float)
    gm = np.asarray(gm, dtype=float)
    if ib_ua.shape != gm.shape or ib_ua.size < 4:
        raise MeasureError("the gm law needs at least four points of IB and gm")
    if not (np.all(np.isfinite(ib_ua)) and np.all(np.isfinite(gm))
            and np.all(ib_ua > 0) and np.all(gm > 0)):
        raise MeasureError("IB and gm must be positive numbers")

    # The relative error of K shape / (1 + theta IB) against gm is that of
    # K shape against gm (1 + theta IB), so theta is searched outside the
    # shape's own fit.
    error = lambda theta: fit_shape(ib_ua, gm * (1 + theta * ib_ua))[2]
    grid = np.linspace(0.0, THETA_MAX, 26)
    errors = [error(theta) for theta in grid]
    best = int(np.argmin(errors))
    theta = golden(error, grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)], steps=40)
    if error(0.0) <= error(theta):
        theta = 0.0
    scale, c, _ = fit_shape(ib_ua, gm * (1 + theta * ib_ua))
    return scale, c, theta


# ---------------------------------------------------------------- ideal biquad

def natural_frequency(gm_f1, gm_s1, gm_f2, gm_s2, c1, c2):
    """wo^2 = gmF1 gmF2 gmS2 / (gmS1 C1 C2), in rad/s."""
    return math.sqrt(gm_f1 * gm_f2 * gm_s2 / (gm_s1 * c1 * c2))


def quality(gm_f1, gm_s1, gm_f2, gm_s2, c1, c2):
    """Q = sqrt(gmF1 gmS1 C1 / (gmF2 gmS2 C2))."""
    return math.sqrt(gm_f1 * gm_s1 * c1 / (gm_f2 * gm_s2 * c2))


def passband_gain(gm_f1, gm_s1):
    """H0 = gmF1 / gmS1, the gain of all three outputs in their passbands."""
    return gm_f1 / gm_s1


# ---------------------------------------------------------------- filter with its parasitics

@dataclass(frozen=True)
class Filter:
    """One setting of the filter: both VDTAs alike, every value in SI units."""
    gm_f: float             # F stage, p - n to z
    gm_s_plus: float        # S stage, z to x+
    gm_s_minus: float       # S stage, z to x- (drawn as a loss)
    tau_f: float = 0.0      # excess delay of each stage, gm(s) = gm / (1 + s tau)
    tau_s_plus: float = 0.0
    tau_s_minus: float = 0.0
    c1: float = 6e-12       # integrating capacitor at bp
    c2: float = 6e-12       # integrating capacitor at lp
    r1: float = 0.0         # series resistance of each capacitor
    r2: float = 0.0
    c_hp: float = 0.0       # parasitic capacitance of each node
    c_bp: float = 0.0
    c_lp: float = 0.0
    g_hp: float = 0.0       # output conductance at each node
    g_bp: float = 0.0
    g_lp: float = 0.0
    c_in: float = 0.0
    r_source: float = 1e3
    buffer_gain: float = 1.0
    buffer_pole: float = math.inf   # Hz
    bp_buffer_gain: float = 1.0     # bp has a faster follower of its own
    bp_buffer_pole: float = math.inf


def stage(gm, tau, s):
    return gm / (1 + s * tau)


def node_matrix(s, f):
    """Node equations of in, hp, bp and lp, as M V = [Vs / Rs, 0, 0, 0].

    in:  (1/Rs + s Cin) Vin                                  = Vs / Rs
    hp:  Yhp Vhp = gmF1 (Vin - Vlp) - gmS1- Vhp - gmS2- Vbp
    bp:  Ybp Vbp = gmF2 Vhp
    lp:  Ylp Vlp = gmS2+ Vbp
    """
    gm_f = stage(f.gm_f, f.tau_f, s)
    gm_plus = stage(f.gm_s_plus, f.tau_s_plus, s)
    gm_minus = stage(f.gm_s_minus, f.tau_s_minus, s)
    y_hp = s * f.c_hp + f.g_hp
    y_bp = s * f.c1 / (1 + s * f.c1 * f.r1) + s * f.c_bp + f.g_bp
    y_lp = s * f.c2 / (1 + s * f.c2 * f.r2) + s * f.c_lp + f.g_lp
    return np.array([
        [1 / f.r_source + s * f.c_in, 0,                  0,        0],
        [-gm_f,                       y_hp + gm_minus,    gm_minus, gm_f],
        [0,                           -gm_f,              y_bp,     0],
        [0,                           0,                  -gm_plus, y_lp],
    ], dtype=complex)


NODES = {"hp": 1, "bp": 2, "lp": 3}


def buffer(s, f, output="lp"):
    if output == "bp":
        return f.bp_buffer_gain / (1 + s / (2 * math.pi * f.bp_buffer_pole))
    return f.buffer_gain / (1 + s / (2 * math.pi * f.buffer_pole))


def responses(freq, f):
    """Outputs over the source voltage: {'lp': ..., 'bp': ..., 'hp': ...}, complex."""
    result = {name: np.zeros(len(freq), dtype=complex) for name in NODES}
    for index, frequency in enumerate(freq):
        s = 2j * math.pi * frequency
        voltages = np.linalg.solve(node_matrix(s, f), [1 / f.r_source, 0, 0, 0])
        for name, node in NODES.items():
            result[name][index] = buffer(s, f, name) * voltages[node]
    return result


def peak(f, low=1e5, high=1e9, points_per_decade=400):
    """fo and Q from the bandpass peak and its -3 dB points, as the transistor benches read them."""
    ideal = natural_frequency(f.gm_f, f.gm_s_minus, f.gm_f, f.gm_s_plus, f.c1, f.c2) / (2 * math.pi)
    low, high = max(low, ideal / 8), min(high, ideal * 8)
    freq = np.logspace(math.log10(low), math.log10(high),
                       int(points_per_decade * math.log10(high / low)) + 1)
    bp = np.abs(responses(freq, f)["bp"])
    fo, _, q = bandpass_peak(freq, bp)
    return fo, q


# ---------------------------------------------------------------- noise

@dataclass(frozen=True)
class Noise:
    """White density and flicker corner of each current noise source, A^2/Hz and Hz."""
    white: float
    corner: float = 0.0

    def density(self, freq):
        return self.white * (1 + self.corner / np.asarray(freq, dtype=float))


# Output current noise of every stage that drives a filter node. S2 drives
# lp and hp from one pair, so its two outputs are partly correlated.
SOURCES = {"f1": "hp", "s1_minus": "hp", "f2": "bp", "s2_plus": "lp", "s2_minus": "hp"}


def noise_density(freq, f, sources, correlation=None, buffer_noise=None, temp=27.0,
                  source_resistance=True):
    """Voltage noise density at the lp pin, V^2/Hz, from the stages' current noise,
    the correlated part of S2's outputs (cross density, A^2/Hz), the lp buffer's
    own output noise (V^2/Hz) and, unless left out, the source resistance."""
    unknown = set(sources) - set(SOURCES)
    if unknown:
        raise MeasureError(f"unknown noise sources {', '.join(sorted(unknown))}")
    kt = BOLTZMANN * (temp + 273.15)
    freq = np.asarray(freq, dtype=float)
    total = np.zeros(len(freq))
    for index, frequency in enumerate(freq):
        s = 2j * math.pi * frequency
        impedance = np.linalg.inv(node_matrix(s, f))
        gain = buffer(s, f)
        to_lp = {name: gain * impedance[NODES["lp"], node] for name, node in NODES.items()}
        power = sum(abs(to_lp[SOURCES[name]]) ** 2 * source.density(frequency)
                    for name, source in sources.items())
        if correlation is not None:
            power += 2 * np.real(to_lp["lp"] * np.conj(to_lp["hp"])) * correlation.density(frequency)
        if source_resistance:
            source_gain = gain * impedance[NODES["lp"], 0] / f.r_source
            power += abs(source_gain) ** 2 * 4 * kt * f.r_source
        if buffer_noise is not None:
            power += buffer_noise.density(frequency)
        total[index] = power
    return total


def integrate(freq, density):
    """rms of a density over its frequency grid, trapezoids in log frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a noise density is negative or not a number")
    return math.sqrt(np.trapezoid(density * freq, np.log(freq)))


def dynamic_range_db(noise_rms, signal_vpp=SIGNAL_VPP):
    """A sine of signal_vpp against the integrated noise."""
    return 20 * math.log10(signal_vpp / (2 * math.sqrt(2)) / noise_rms)


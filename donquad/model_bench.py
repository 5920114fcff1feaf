# ----------------------------------------------------------------------
# model_bench.py  model fitted on block simulations, against the filter
# ----------------------------------------------------------------------
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, model, trim, wrdata
from .measure import MeasureError
from .post import figure

FIT_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
BLOCK_AC = "ac dec 1 1meg 10meg"
BLOCK_NOISE = "dec 1 100k 10meg"
LOW_FREQUENCY, HIGH_FREQUENCY = 1e6, 10e6
TOP_LEVEL = "cells/donquad.spice"
WIRED_TOP = "build/merged/donquad.spice"

# Port driven in each AC run of the VDTA, and the currents read. The sign
# turns a source current into the current into the node (gm) or into the
# block (admittance).
VDTA_DRIVES = {
    "p":  (("gm_f", "vz", 1), ("y_p", "vp", -1)),
    "n":  (("y_n", "vn", -1),),
    "z":  (("y_z", "vz", -1), ("gm_s_plus", "vxp", 1), ("gm_s_minus", "vxn", -1)),
    "xp": (("y_xp", "vxp", -1),),
    "xn": (("y_xn", "vxn", -1),),
}
FIXED_READINGS = (("bank_low", "-i(vbank_low)"), ("bank_high", "-i(vbank_high)"),
                  ("extra", "-i(vextra)"), ("buffer_in", "-i(vbuffer)"),
                  ("buffer_gain", "v(buffer_out)"), ("bp_buffer_in", "-i(vbuffer_bp)"),
                  ("bp_buffer_gain", "v(buffer_bp_out)"), ("hp_buffer_in", "-i(vbuffer_hp)"))
NOISE_OUTPUTS = ("z", "xp", "xn", "sum")

# One sweep for each code: at slow_cold every AC run of the drawn filter starts
# with an operating point of about 10 s, which a second, finer sweep would
# repeat. The codes of each range are split over SWEEP_RUNS ngspice runs.
CODE_SWEEP = "ac dec 50 1meg 40meg"
SWEEP_RUNS = 4
NOISE_SWEEP = "dec 20 10k 20meg"  # with one point per summary, so that each device is kept


# ---------------------------------------------------------------- top level

def top_level(path=TOP_LEVEL, wired=WIRED_TOP):
    """Wiring loads of in, hp, bp and lp, and the instance line of lp's own capacitor.

    The loads are the sums of the top level's own wiring capacitors on each
    node, from the netlist that make extract writes.
    """
    if not os.path.isfile(wired):
        raise MeasureError(f"no extracted top level at {wired}; run make extract")
    text = open(wired).read()
    body = re.search(r"(?msi)^\.subckt\s+donquad\s.*?^\.ends", text)
    if not body:
        raise MeasureError(f"{wired} has no subcircuit donquad")
    wires = {}
    for node, net in (("in", "in"), ("hp", "hp_core"), ("bp", "bp_core"), ("lp", "lp_core")):
        total = 0.0
        for match in re.finditer(r"(?mi)^cwire\S*\s+(\S+)\s+(\S+)\s+(\S+)", body.group(0)):
            if net in match.group(1, 2):
                try:
                    total += float(match.group(3))
                except ValueError:
                    raise MeasureError(f"{wired}: {match.group(0)!r} has no plain number") from None
        if total <= 0:
            raise MeasureError(f"{wired} has no wiring capacitor on {net}")
        wires[node] = total
    if not os.path.isfile(path):
        raise MeasureError(f"no top level at {path}")
    match = re.search(r"(?mi)^xcap_q\s+lp_core\s+vss\s+(cap_cmim\s[^$\n]*)", open(path).read())
    if not match:
        raise MeasureError(f"{path} has no capacitor xcap_q from lp_core to vss")
    return wires, "xextra extra 0 " + match.group(1).strip()


# ---------------------------------------------------------------- block simulations

def complex_columns(table, label):
    return table[f"{label}_re"] + 1j * table[f"{label}_im"]


def block_control():
    lines = ['echo "code ib_f_ua ib_s_ua" > model_ib.txt']
    for code in FIT_CODES:
        lines += [f"alterparam code = {code}", "reset", "op",
                  "let ib_f_ua = i(vmeter_f)*1e6",
                  "let ib_s_ua = i(vmeter_s)*1e6",
                  f'echo "{code} $&ib_f_ua $&ib_s_ua" >> model_ib.txt',
                  "destroy all"]
        for drive, readings in VDTA_DRIVES.items():
            names = []
            lines += [f"alter @v{drive}[acmag] = 1", BLOCK_AC]
            for label, source, sign in readings:
                lines += [f"let {label}_re = {sign}*real(i({source}))",
                          f"let {label}_im = {sign}*imag(i({source}))"]
                names += [f"{label}_re", f"{label}_im"]
            lines += [f"wrdata model_{drive}_{code}.txt {' '.join(names)}",
                      f"alter @v{drive}[acmag] = 0", "destroy all"]
        lines += ["alter @vp[acmag] = 1"]
        for output in NOISE_OUTPUTS:
            lines += [f"noise v(sense_{output}) vp {BLOCK_NOISE}", "setplot noise1",
                      f"wrdata model_noise_{output}_{code}.txt onoise_spectrum", "destroy all"]
        lines += ["alter @vp[acmag] = 0"]

    # capacitor banks, lp's own capacitor and the three buffers, at code 32
    lines += ["alterparam code = 32", "reset"]
    lines += [f"alter @{source}[acmag] = 1" for source in ("vbank_low", "vbank_high", "vextra",
                                                           "vbuffer", "vbuffer_bp", "vbuffer_hp")]
    lines += [BLOCK_AC]
    names = []
    for label, reading in FIXED_READINGS:
        lines += [f"let {label}_re = real({reading})", f"let {label}_im = imag({reading})"]
        names += [f"{label}_re", f"{label}_im"]
    lines += [f"wrdata model_fixed.txt {' '.join(names)}", "destroy all",
              f"noise v(buffer_out) vbuffer {BLOCK_NOISE}", "setplot noise1",
              "wrdata model_noise_buffer.txt onoise_spectrum", "destroy all"]
    return "\n".join(lines)


def run_blocks(session):
    wires, extra = top_level()
    session.run("model_blocks", {"code": 32}, block_control(), fixture="fixture_model_blocks", extra=extra)
    return read_blocks(session.folder, wires)


def read_blocks(folder, wires):
    """Block tables of one corner into the model's parameters against IB."""
    path = lambda name: os.path.join(folder, name)
    currents = wrdata.read(path("model_ib.txt"), ["code", "ib_f_ua", "ib_s_ua"])
    codes = [int(round(code)) for code in currents["code"]]
    if codes != list(FIT_CODES):
        raise MeasureError(f"model_ib.txt holds codes {codes}, expected {list(FIT_CODES)}")

    readings = {label: [] for readings in VDTA_DRIVES.values() for label, _, _ in readings}
    for code in FIT_CODES:
        for drive, drive_readings in VDTA_DRIVES.items():
            labels = [label for label, _, _ in drive_readings]
            table = wrdata.read(path(f"model_{drive}_{code}.txt"),
                                ["frequency"] + [f"{label}_{part}" for label in labels for part in ("re", "im")])
            check_frequencies(table["frequency"], f"model_{drive}_{code}.txt")
            for label in labels:
                readings[label].append(complex_columns(table, label))
    readings = {label: np.array(values) for label, values in readings.items()}

    noise = {}
    for output in NOISE_OUTPUTS:
        rows = []
        for code in FIT_CODES:
            table = wrdata.read(path(f"model_noise_{output}_{code}.txt"), ["frequency", "onoise_spectrum"])
            rows.append(table["onoise_spectrum"] ** 2)
        noise[output] = np.array(rows)
        noise_frequencies = table["frequency"]

    fixed_table = wrdata.read(path("model_fixed.txt"),
                              ["frequency"] + [f"{label}_{part}" for label, _ in FIXED_READINGS
                                               for part in ("re", "im")])
    check_frequencies(fixed_table["frequency"], "model_fixed.txt")
    fixed = {label: complex_columns(fixed_table, label) for label, _ in FIXED_READINGS}
    buffer_noise = wrdata.read(path("model_noise_buffer.txt"), ["frequency", "onoise_spectrum"])

    return Blocks(np.abs(currents["ib_f_ua"]), np.abs(currents["ib_s_ua"]), readings,
                  noise_frequencies, noise, fixed, buffer_noise["onoise_spectrum"] ** 2, wires)


def check_frequencies(freq, name):
    if len(freq) != 2 or not (np.isclose(freq[0], LOW_FREQUENCY) and np.isclose(freq[1], HIGH_FREQUENCY)):
        raise MeasureError(f"{name}: expected rows at 1 and 10 MHz")


# ---------------------------------------------------------------- the model's parameters

def admittance(y, frequency):
    """Conductance and capacitance of an admittance read at one frequency."""
    return np.real(y), np.imag(y) / (2 * math.pi * frequency)


def delay(gm, frequency):
    """tau of gm / (1 + s tau) from the phase at one frequency."""
    return np.tan(-np.angle(gm)) / (2 * math.pi * frequency)


def gain_and_pole(gain):
    """Follower gain at 1 MHz and its pole from the phase at 10 MHz."""
    return float(np.abs(gain[0])), float(HIGH_FREQUENCY / np.tan(-np.angle(gain[1])))


def white_and_corner(freq, density):
    """S (1 + fc / f) through the densities at 1 and 10 MHz, the band that
    sets the integrated noise; 100 kHz is read only as a check."""
    low, high = density[..., 1], density[..., 2]
    excess = (low - high) / (1 / freq[1] - 1 / freq[2])
    white = high - excess / freq[2]
    return white, excess / white


class Blocks:
    """Block readings of one corner, and the filter model built on them."""

    def __init__(self, ib_f, ib_s, readings, noise_frequencies, noise, fixed, buffer_noise, wires):
        self.noise_frequencies = noise_frequencies
        self.fixed = fixed
        self.buffer_noise = buffer_noise
        self.wires = wires
        self.ib_code0 = (ib_f[0], ib_s[0])
        self.ib_code63 = (ib_f[-1], ib_s[-1])

        # Every reading is a function of IB, whatever code gave that IB, so
        # the points are put in order of IB for the fits and interpolation.
        order_f, order_s = np.argsort(ib_f), np.argsort(ib_s)
        if not (np.all(np.diff(ib_f[order_f]) > 0) and np.all(np.diff(ib_s[order_s]) > 0)):
            raise MeasureError("two fitted codes gave the same IB")
        self.ib_f, self.ib_s = ib_f[order_f], ib_s[order_s]
        order = {"f": order_f, "s": order_s}
        stage_of = lambda label: "f" if label in ("gm_f", "y_p", "y_n", "y_z") else "s"
        readings = {label: values[order[stage_of(label)]] for label, values in readings.items()}
        noise = {output: values[order["f" if output == "z" else "s"]] for output, values in noise.items()}
        self.readings, self.noise = readings, noise

        low = LOW_FREQUENCY
        self.gm_law = {
            "f": model.fit_gm_law(self.ib_f, np.abs(readings["gm_f"][:, 0]) * 1e6),
            "s_plus": model.fit_gm_law(self.ib_s, np.abs(readings["gm_s_plus"][:, 0]) * 1e6),
            "s_minus": model.fit_gm_law(self.ib_s, np.abs(readings["gm_s_minus"][:, 0]) * 1e6),
        }
        self.ports = {name: admittance(readings[f"y_{name}"][:, 0], low)
                      for name in ("p", "n", "z", "xp", "xn")}
        self.delays = {name: delay(readings[f"gm_{name}"][:, 1], HIGH_FREQUENCY)
                       for name in ("f", "s_plus", "s_minus")}

        # capacitor bank as C with a series R: C from 1 MHz, R from 10 MHz
        self.banks = {}
        for range_bit, label in ((0, "bank_low"), (1, "bank_high")):
            y = fixed[label]
            capacitance = np.imag(y[0]) / (2 * math.pi * low)
            resistance = float(np.real(1 / y[1]))
            self.banks[range_bit] = (capacitance, resistance)
        self.extra = np.imag(fixed["extra"][0]) / (2 * math.pi * low)
        self.buffer_in = {output: np.imag(fixed[label][0]) / (2 * math.pi * low)
                          for output, label in (("lp", "buffer_in"), ("bp", "bp_buffer_in"),
                                                ("hp", "hp_buffer_in"))}
        self.buffer_gain, self.buffer_pole = gain_and_pole(fixed["buffer_gain"])
        self.bp_buffer_gain, self.bp_buffer_pole = gain_and_pole(fixed["bp_buffer_gain"])

    # IB by the DAC's design law, through the IB read at codes 0 and 63
    def ib(self, code):
        return (model.ib_design(code, self.ib_code0[0], self.ib_code63[0]),
                model.ib_design(code, self.ib_code0[1], self.ib_code63[1]))

    def filter(self, code, range_bit):
        ib_f, ib_s = self.ib(code)
        at_f = lambda values: float(np.interp(ib_f, self.ib_f, values))
        at_s = lambda values: float(np.interp(ib_s, self.ib_s, values))
        gm = {name: float(model.gm_law(ib_f if name == "f" else ib_s, *law)) * 1e-6
              for name, law in self.gm_law.items()}
        g = {name: (at_s if name in ("xp", "xn") else at_f)(self.ports[name][0]) for name in self.ports}
        c = {name: (at_s if name in ("xp", "xn") else at_f)(self.ports[name][1]) for name in self.ports}
        bank_c, bank_r = self.banks[range_bit]
        return model.Filter(
            gm_f=gm["f"], gm_s_plus=gm["s_plus"], gm_s_minus=gm["s_minus"],
            tau_f=at_f(self.delays["f"]), tau_s_plus=at_s(self.delays["s_plus"]),
            tau_s_minus=at_s(self.delays["s_minus"]),
            c1=bank_c, c2=bank_c, r1=bank_r, r2=bank_r,
            # hp: F1 z, S1 x-, F2 p, S2 x-; bp: F2 z; lp: F1 n, S2 x+ and lp's own capacitor
            c_hp=c["z"] + c["xn"] + c["p"] + c["xn"] + self.buffer_in["hp"] + self.wires["hp"],
            c_bp=c["z"] + self.buffer_in["bp"] + self.wires["bp"],
            c_lp=c["n"] + c["xp"] + self.extra + self.buffer_in["lp"] + self.wires["lp"],
            g_hp=g["z"] + 2 * g["xn"] + g["p"],
            g_bp=g["z"],
            g_lp=g["n"] + g["xp"],
            c_in=c["p"] + self.wires["in"],
            buffer_gain=self.buffer_gain, buffer_pole=self.buffer_pole,
            bp_buffer_gain=self.bp_buffer_gain, bp_buffer_pole=self.bp_buffer_pole,
        )

    def noise_sources(self, code):
        ib_f, ib_s = self.ib(code)
        white, corner = {}, {}
        for output in NOISE_OUTPUTS:
            ib, table = (ib_f, self.ib_f) if output == "z" else (ib_s, self.ib_s)
            w, fc = white_and_corner(self.noise_frequencies, self.noise[output])
            white[output] = float(np.interp(ib, table, w))
            corner[output] = float(np.interp(ib, table, fc))
        stage = lambda output: model.Noise(white[output], corner[output])
        sources = {"f1": stage("z"), "f2": stage("z"), "s1_minus": stage("xn"),
                   "s2_plus": stage("xp"), "s2_minus": stage("xn")}
        # cross density of S2's outputs from the density of their sum
        cross = (white["sum"] - white["xp"] - white["xn"]) / 2
        correlation = model.Noise(cross, corner["sum"])
        w, fc = white_and_corner(self.noise_frequencies, self.buffer_noise)
        return sources, correlation, model.Noise(float(w), float(fc))


# ---------------------------------------------------------------- the filter on transistors

def sweep_control(range_bit, supply, codes):
    """Some codes of one range, each with one sweep.

    The code pins are set with alter, which keeps the circuit and saves a
    reset, the larger part of each setting's time."""
    lines = []
    for code in codes:
        lines += [f"alter vcode{bit} dc = {supply * ((code >> bit) & 1):g}" for bit in range(6)]
        lines += [CODE_SWEEP,
                  "let bp_gain = mag(v(bp)/v(in))",
                  f"wrdata model_sweep_{range_bit}_{code}.txt bp_gain",
                  "destroy all"]
    return "\n".join(lines)


def run_sweep(session):
    """fo and Q of the bandpass at every code in both ranges: {(code, range): (fo, q)}."""
    codes = list(trim.CODES)
    jobs = [(range_bit, part) for range_bit in trim.RANGE_BITS.values() for part in range(SWEEP_RUNS)]

    def run(job):
        range_bit, part = job
        session.run(f"model_sweep_{range_bit}_part{part}", {"code": 0, "rng": range_bit},
                    sweep_control(range_bit, session.supply, codes[part::SWEEP_RUNS]))

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        list(pool.map(run, jobs))
    result = {}
    for range_bit in trim.RANGE_BITS.values():
        for code in codes:
            table = session.table(f"model_sweep_{range_bit}_{code}.txt", ["frequency", "bp_gain"])
            fo, _, q = measure.bandpass_peak(table["frequency"], table["bp_gain"])
            result[(code, range_bit)] = (fo, q)
    return result


# ---------------------------------------------------------------- noise on transistors

NOISE_CLASSES = (
    ("input pairs",             "vdta"),
    ("PMOS loads",              "vdta"),
    ("NMOS output mirrors",     "vdta"),
    ("tail mirrors",            "vdta"),
    ("squarers",                "vdta"),
    ("trim DAC",                r"\.xdac\."),
    ("lp buffer",               r"\.xbuf_lp\."),
    ("bp and hp buffers",       r"\.xbuf_(bp|hp)\."),
    ("range switches",          r"\.xbanks\.xswitch\d"),
    ("leakers",                 r"\.xbanks\.xleak\d"),
    ("range gates",             r"\.xbanks\.xnand"),
    ("MIM series resistance",   r"\.xcap_q\.|\.xbanks\.x(fixed|swmain|swtrim)\d"),
    ("x+ dummy",                r"\.xdummy_"),
    ("source resistance",       r"^rinput$"),
    ("digital pins",            r"^r(code\d|range|pd)$"),
)
# classes that must make noise in the low range
NOISY = ("input pairs", "PMOS loads", "NMOS output mirrors", "tail mirrors", "squarers",
         "trim DAC", "lp buffer", "range switches", "leakers", "source resistance")


def vdta_devices(netlist):
    """Nets and model of each MOS of the vdta subcircuit, by instance name, and
    of each device of the extracted banks under ("xbanks", instance name)."""
    text = open(netlist).read()
    match = re.search(r"(?ims)^\.subckt\s+vdta\s.*?^\.ends", text)
    if not match:
        raise MeasureError(f"{netlist} holds no vdta subcircuit")
    devices = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and "mos" in fields[5]:
            devices[fields[0].lower()] = (fields[1:5], fields[5])
    devices.update(bank_devices(text))
    return devices


BANK_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim")


def bank_devices(text):
    """Nets and model of each device of the cap_pair subcircuit, keyed ("xbanks", name)."""
    match = re.search(r"(?ims)^\.subckt\s+cap_pair\s.*?^\.ends", text)
    devices = {}
    if not match:
        return devices
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0][0] not in "xX":
            continue
        model = next((field for field in fields[1:] if field.lower() in BANK_MODELS), None)
        if model is not None:
            devices[("xbanks", fields[0].lower())] = (fields[1:fields.index(model)], model.lower())
    return devices


def bank_class(nets, device_model):
    """Noise class of one device of the extracted banks, which keeps Magic's instance names."""
    if device_model == "rhigh":
        return "leakers"
    if device_model == "cap_cmim":
        return "MIM series resistance"
    if any(net.lower() in ("bottom1", "bottom2") for net in nets):
        return "range switches"
    return "range gates"


def vdta_class(nets, device_model):
    drain, gate, source, bulk = nets
    if drain == gate == source == bulk:
        return "dummies"
    if gate.startswith("isq_"):
        return "tail mirrors"
    if "nmos" in device_model and gate in ("p", "n", "z", "vcm"):
        return "input pairs"
    if "nmos" in device_model and (re.match(r"xgm_._mir", gate) or gate == "zc"):
        return "NMOS output mirrors"
    # the power-down switch sits in series with the termination's PMOS
    if "pmos" in device_model and (any(net.startswith("xgm_") or net == "zc" for net in nets) or gate == "pd"):
        return "PMOS loads"
    return "squarers"


# devices of the VDTA schematic, by their place in its hierarchy
SCHEMATIC_CLASSES = (
    ("tail mirrors",        r"\.xgm_[fs]\.xtail"),
    ("input pairs",         r"\.xgm_[fs]\.xpair"),
    ("PMOS loads",          r"\.xgm_[fs]\.x(load|src|copy)"),
    ("NMOS output mirrors", r"\.xgm_[fs]\.x(mir|sink)"),
    ("squarers",            r"\.xsquare_[fs]\."),
)


def noise_class(vector, devices):
    element = vector[len("onoise_"):]
    path = element.split(".", 1)[1] if "." in element else element
    match = re.search(r"\.xvdta\d\.(x[^.]+)\.", "." + path)
    if match and match.group(1) in ("xgm_f", "xgm_s", "xsquare_f", "xsquare_s") and match.group(1) not in devices:
        for name, pattern in SCHEMATIC_CLASSES:
            if re.search(pattern, "." + path):
                return name
        raise MeasureError(f"{vector} is no known device of the VDTA schematic")
    if match:
        if match.group(1) not in devices:
            raise MeasureError(f"{vector} is no device of the vdta subcircuit")
        return vdta_class(*devices[match.group(1)])
    match = re.search(r"\.xbanks\.(x[^.]+)\.", "." + path)
    if match and ("xbanks", match.group(1)) in devices:
        return bank_class(*devices[("xbanks", match.group(1))])
    for name, pattern in NOISE_CLASSES:
        if pattern != "vdta" and re.search(pattern, path if pattern.startswith("^") else "." + path):
            return name
    return "other"


def device_totals(names):
    """Vectors of whole devices, leaving out each device's own generators (NAME_suffix)."""
    known = set(names)
    totals = []
    for name in names:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        parts = name.split("_")
        if any("_".join(parts[:cut]) in known for cut in range(2, len(parts))):
            continue
        totals.append(name)
    return totals


def run_noise(session, code, devices):
    """Density at lp at one low-range code: frequency, total and each class's density, V^2/Hz."""
    control = "\n".join([f"noise v(lp) vinput {NOISE_SWEEP} 1", "setplot noise1",
                         "set filetype=ascii", "write model_noise.raw"])
    session.run("model_noise", {"code": code, "rng": trim.RANGE_BITS["low"]}, control)
    names, data = wrdata.read_raw(os.path.join(session.folder, "model_noise.raw"))
    column = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in column:
            raise MeasureError(f"model_noise.raw holds no {needed}")
    freq = data[:, column["frequency"]]
    total = data[:, column["onoise_spectrum"]] ** 2
    classes = {}
    for vector in device_totals(names):
        density = data[:, column[vector]]
        if np.any(density < 0):
            raise MeasureError(f"{vector} has a negative noise density")
        name = noise_class(vector, devices)
        classes[name] = classes.get(name, 0) + density ** 2
    summed = sum(classes.values())
    if np.max(np.abs(summed / total - 1)) > 0.02:
        raise MeasureError("the devices' densities do not add up to the total at lp")
    return freq, total, classes


def noise_classes_ranked(freq, classes):
    """Each class with its noise integrated over the band, largest first, V rms."""
    ranked = [(name, model.integrate(freq, density)) for name, density in classes.items()]
    return sorted(ranked, key=lambda item: -item[1])


def write_noise_classes(path, freq, classes):
    with open(path, "w") as table:
        table.write("| devices | noise at lp, 10 kHz to 20 MHz (uV rms) |\n|---|---|\n")
        for name, noise in noise_classes_ranked(freq, classes):
            table.write(f"| {name} | {1e6 * noise:.2f} |\n")


# ---------------------------------------------------------------- bench

def write_table(path, header, rows):
    with open(path, "w") as table:
        table.write(" ".join(header) + "\n")
        for row in rows:
            table.write(" ".join(f"{value:.6g}" for value in row) + "\n")


def model_bench(session):
    blocks = run_blocks(session)
    sweep = run_sweep(session)

    # fo and Q of the model against the transistors, every setting
    rows, errors, q_errors = [], [], []
    for (code, range_bit), (fo, q) in sorted(sweep.items(), key=lambda item: (item[0][1], item[0][0])):
        fo_model, q_model = model.peak(blocks.filter(code, range_bit))
        error = 100 * (fo_model - fo) / fo
        errors.append(error)
        q_errors.append(100 * (q_model - q) / q)
        rows.append((code, range_bit, fo / 1e6, q, fo_model / 1e6, q_model, error))
    write_table(os.path.join(session.folder, "model_codes.txt"),
                ["code", "range", "fo_mhz", "q", "fo_model_mhz", "q_model", "fo_error_pct"], rows)

    # noise at the low-range code nearest 4.5 MHz on the transistors
    low = trim.RANGE_BITS["low"]
    code = min(trim.CODES, key=lambda c: abs(sweep[(c, low)][0] - trim.TARGETS["low"]))
    freq, total, classes = run_noise(session, code, vdta_devices(session.netlist))
    silent = [name for name in NOISY if not np.any(classes.get(name, np.zeros(1)) > 0)]
    if silent:
        raise MeasureError(f"no noise from {', '.join(silent)}; a device model may be silent")
    own = total - classes.get("source resistance", 0)
    sources, correlation, buffer_noise = blocks.noise_sources(code)
    density = model.noise_density(freq, blocks.filter(code, low), sources,
                                  correlation, buffer_noise, session.temp, source_resistance=False)
    noise = model.integrate(freq, density)
    noise_transistors = model.integrate(freq, own)
    write_table(os.path.join(session.folder, "model_noise.txt"),
                ["frequency", "transistors_v2hz", "model_v2hz"], zip(freq, own, density))
    write_noise_classes(os.path.join(session.folder, "model_noise_classes.md"), freq, classes)

    figure("fo_error_pct", max(abs(error) for error in errors))
    figure("fo_error_min_pct", min(errors))
    figure("fo_error_max_pct", max(errors))
    figure("q_error_pct", 100 * max(abs(row[3] - 1) for row in rows))
    figure("q_model_error_pct", max(abs(error) for error in q_errors))
    for stage, (scale, c, theta) in blocks.gm_law.items():
        figure(f"gm_scale_{stage}", scale)
        figure(f"gm_c_{stage}", c)
        figure(f"gm_theta_{stage}", theta)
    figure("ib_code0_ua", blocks.ib_code0[0])
    figure("ib_code63_ua", blocks.ib_code63[0])
    figure("c_low_pf", blocks.banks[0][0] * 1e12)
    figure("c_high_pf", blocks.banks[1][0] * 1e12)
    figure("code_low", code)
    figure("noise_uv", noise * 1e6)
    figure("noise_transistors_uv", noise_transistors * 1e6)
    figure("noise_error_db", 20 * math.log10(noise / noise_transistors))
    figure("dynamic_range_db", model.dynamic_range_db(noise))
    figure("dynamic_range_transistors_db", model.dynamic_range_db(noise_transistors))


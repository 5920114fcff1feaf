# ----------------------------------------------------------------------
# mismatch_split.py  untrimmed fo mismatch split by device class
# ----------------------------------------------------------------------
import math
import os
import re

import numpy as np

from . import measure, trim, wrdata
from .measure import MeasureError
from .post import figure

# classes in the order of the printed table, with their figure names
CLASSES = (
    ("pairs",                      "pairs"),
    ("PMOS loads and copies",      "loads"),
    ("NMOS sink mirrors",          "sinks"),
    ("tails",                      "tails"),
    ("squarer loops and replicas", "squarer_loops"),
    ("sum mirrors",                "sum_mirrors"),
    ("DAC legs",                   "dac"),
    ("capacitors",                 "capacitors"),
    ("other",                      "other"),
)

# MOS parameters that the kit draws for every instance, and the step name
PARAMETERS = ("delvto", "factuo", "l", "w")

# poly resistor mismatch, in standard deviations of the kit's own sigmas
RESISTOR_PARAMETERS = ("nsmm_rsh", "nsmm_w", "nsmm_l")
RESISTOR_MODELS = {"res_rppd": "rppd", "rmod_rhigh": "rhigh"}

# A device below threshold carrying less than this is a switch that is off,
# whose mismatch moves no bias. Switches that are on stay in even at zero
# current, because their resistance is in the signal path.
OFF_CURRENT = 1e-9

WINDOW = (0.98, 1.02)
WINDOW_POINTS = 11
WIDE_SWEEP = "ac dec 200 200k 100meg"

# The operating point is solved far tighter than the project's 1e-4,
# because the smallest steps move fo by a few ppm.
TIGHT_OPTIONS = "option reltol=1e-7 abstol=1e-15 vntol=1e-9"
RETURN_TOLERANCE = 2e-7


# ---------------------------------------------------------------- kit coefficients

MOS_FILE = "sg13g2_moshv_mismatch.lib"
MOS_LAW_FILE = "sg13g2_moshv_mod_mismatch.lib"
CAP_FILE = "capacitors_mod_mismatch.lib"
RESISTOR_FILE = "resistors_mod_mismatch.lib"


def kit_coefficients(models):
    """One-sigma mismatch of the HV MOS and the MIM capacitor as the kit's ngspice models draw it.

    Returns {"nmos": {...}, "pmos": {...}, "cmim": area coefficient}, with
    delvto in V um, factuo in um (relative), dw and dl in m."""
    def text(name):
        path = os.path.join(models, name)
        if not os.path.isfile(path):
            raise MeasureError(f"the kit has no {name} under {models}")
        return open(path).read()

    coefficients = {}
    values = text(MOS_FILE)
    for kind in ("nmos", "pmos"):
        coefficients[kind] = {}
        for parameter in ("delvto", "factuo", "dw", "dl"):
            match = re.search(rf"(?mi)^\s*\.param\s+sg13g2_hv_{kind}_{parameter}_mm\s*=\s*(\S+)", values)
            if not match:
                raise MeasureError(f"{MOS_FILE} sets no sg13g2_hv_{kind}_{parameter}_mm")
            try:
                coefficients[kind][parameter] = float(match.group(1))
            except ValueError:
                raise MeasureError(f"{MOS_FILE}: sg13g2_hv_{kind}_{parameter}_mm is {match.group(1)}") from None

    # the area law that the sigmas below assume
    law = re.sub(r"\s+", "", text(MOS_LAW_FILE))
    for kind in ("nmos", "pmos"):
        for parameter, nominal in (("delvto", "0"), ("factuo", "1")):
            expected = f"{parameter}='agauss({nominal},sg13g2_hv_{kind}_{parameter}_mm/sqrt(m*l*w*1e12)"
            if expected not in law:
                raise MeasureError(f"{MOS_LAW_FILE} no longer draws {parameter} of sg13_hv_{kind} "
                                   "against the square root of the area")
        for parameter in ("w", "l"):
            if f"{parameter}='agauss({parameter},sg13g2_hv_{kind}_d{parameter}_mm" not in law:
                raise MeasureError(f"{MOS_LAW_FILE} no longer draws {parameter} of sg13_hv_{kind} "
                                   "with an absolute sigma")

    caps = text(CAP_FILE)
    match = re.search(r"(?i)cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", caps)
    if not match:
        raise MeasureError(f"{CAP_FILE} draws no cap_carea_mm")
    if "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'" not in re.sub(r"\s+", "", caps):
        raise MeasureError(f"{CAP_FILE} no longer scales the MIM mismatch with the square root of the area")
    coefficients["cmim"] = float(match.group(1))

    # rppd and rhigh draw whole standard deviations, scaled inside r3_cmc
    coefficients["resistors"] = {}
    for kind in RESISTOR_MODELS.values():
        match = re.search(rf"(?ims)^\.subckt\s+{kind}\s.*?^\.ends", text(RESISTOR_FILE))
        if not match:
            raise MeasureError(f"{RESISTOR_FILE} holds no {kind} subcircuit")
        body = match.group(0).replace(" ", "")
        for parameter in RESISTOR_PARAMETERS:
            if f"{parameter}='gauss(1,1,(mm_ok!=1?0:1))'" not in body:
                raise MeasureError(f"{RESISTOR_FILE} no longer draws {parameter} of {kind} in unit standard deviations")
        coefficients["resistors"][kind] = {}
        for parameter in ("rsh", "w", "l"):
            value = re.search(rf"(?i)\+smm_{parameter}=([^;\s]+)", body)
            if not value:
                raise MeasureError(f"{RESISTOR_FILE} sets no smm_{parameter} for {kind}")
            try:
                coefficients["resistors"][kind][parameter] = float(value.group(1))
            except ValueError:
                raise MeasureError(f"{RESISTOR_FILE}: smm_{parameter} of {kind} is {value.group(1)}") from None
    return coefficients


def mos_sigmas(device, coefficients):
    """One-sigma step of each drawn parameter of one MOS: delvto in V, factuo relative, l and w in m."""
    kit = coefficients[device["kind"]]
    area = device["w"] * device["l"] * device["mult"] * 1e12
    if area <= 0:
        raise MeasureError(f"{device['name']} has no area")
    return {"delvto": kit["delvto"] / math.sqrt(area), "factuo": kit["factuo"] / math.sqrt(area),
            "l": kit["dl"], "w": kit["dw"]}


def cap_sigma(capacitor, coefficients):
    """Relative one-sigma step of one MIM capacitor (its scale)."""
    area = capacitor["w"] * capacitor["l"]
    if area <= 0:
        raise MeasureError(f"{capacitor['name']} has no area")
    return coefficients["cmim"] / math.sqrt(area)


# ---------------------------------------------------------------- listing

def number(key, line):
    match = re.search(rf"\b{key}=\s*(\S+)", line)
    if not match:
        raise MeasureError(f"no {key}= in the listing line of {line.split()[0]}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasureError(f"{key}={match.group(1)} of {line.split()[0]} is not a number") from None


def listing_devices(text):
    """MOS instances, MIM capacitors and poly resistors of an expanded ngspice listing (listing e)."""
    mos, caps, resistors = [], [], []
    for line in text.splitlines():
        fields = line.split(":", 1)
        if len(fields) != 2 or not fields[0].strip().isdigit():
            continue
        body = fields[1].split()
        if not body:
            continue
        name = body[0].lower()
        model = next((field.split(":", 1)[1].lower() for field in body[1:] if ":" in field), "")
        mos_match = re.match(r"n\.(\S+)\.nsg13_hv_(nmos|pmos)$", name)
        if mos_match and model == f"sg13g2_hv_{mos_match.group(2)}_psp":
            if len(body) < 6:
                raise MeasureError(f"{name} has fewer than four nodes in the listing")
            mos.append({"name": name, "path": mos_match.group(1), "kind": mos_match.group(2),
                        "nets": [net.lower() for net in body[1:5]],
                        "w": number("w", line), "l": number("l", line),
                        "mult": number("mult", line),
                        "delvto": number("delvto", line), "factuo": number("factuo", line)})
        elif name.startswith("n.") and name.endswith(".nr1") and model in RESISTOR_MODELS:
            resistors.append({"name": name, "path": name[2:].rsplit(".", 1)[0], "kind": RESISTOR_MODELS[model],
                              "w": number("w", line), "l": number("l", line)})
        elif name.startswith("n."):
            raise MeasureError(f"{name} ({model or 'no model'}) is a kit device whose mismatch is not stepped")
        elif name.startswith("c.") and len(body) > 3 and body[3].lower() == "cmim_core":
            caps.append({"name": name, "path": name[2:].rsplit(".", 1)[0],
                         "w": number("w", line), "l": number("l", line),
                         "scale": number("scale", line)})
    if not mos:
        raise MeasureError("the listing holds no sg13_hv MOS")
    if not caps:
        raise MeasureError("the listing holds no cap_cmim")
    return mos, caps, resistors


# ---------------------------------------------------------------- classes

def vdta_devices(text):
    """Local nets of each MOS of the vdta subcircuit, by instance name, or {} if it holds none."""
    match = re.search(r"(?ims)^\.subckt\s+vdta\s.*?^\.ends", text)
    if not match:
        raise MeasureError("the netlist holds no vdta subcircuit")
    devices = {}
    for line in match.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and re.match(r"sg13_hv_[np]mos$", fields[5].lower()):
            devices[fields[0].lower()] = [net.lower() for net in fields[1:5]]
    return devices


def vdta_class(nets, kind):
    """Class of one MOS of the extracted VDTA from its local nets."""
    drain, gate, source, bulk = nets
    if drain == gate == source == bulk:
        return None
    if gate in ("pd", "pdb"):
        return "other"
    if gate.startswith("isq_"):
        return "tails"
    if kind == "nmos" and (re.fullmatch(r"xgm_[fs]_tail", drain) or re.fullmatch(r"xgm_[fs]_tail", source)):
        return "pairs"
    if kind == "pmos" and re.fullmatch(r"xgm_[fs]_load[pn]", gate):
        return "PMOS loads and copies"
    if kind == "nmos" and re.fullmatch(r"xgm_[fs]_mir[pn]", gate):
        return "NMOS sink mirrors"
    if kind == "pmos" and re.fullmatch(r"xsquare_[fs]_p", gate):
        return "sum mirrors"
    if any(net in ("ibf", "ibs", "iaf", "ias") or net.startswith("xsquare_") for net in nets):
        return "squarer loops and replicas"
    if {drain, gate, source} & {"zc", "term"}:
        return "other"
    raise MeasureError(f"a VDTA device on {' '.join(nets)} fits no class")


# devices of the VDTA schematic, by their place in its hierarchy
SCHEMATIC_CLASSES = (
    (r"\.xgm_[fs]\.xtail",                                    "tails"),
    (r"\.xgm_[fs]\.xpair",                                    "pairs"),
    (r"\.xgm_[fs]\.x(load|src|copy)",                         "PMOS loads and copies"),
    (r"\.xgm_[fs]\.x(mir|sink)",                              "NMOS sink mirrors"),
    (r"\.xsquare_[fs]\.xmp[pq]$",                             "sum mirrors"),
    (r"\.xsquare_[fs]\.x(mb[12]|m[123]r?|mc3r?|mpk|mpb[12]|mnb)$", "squarer loops and replicas"),
    (r"\.(xgm_[fs]\.xoff[pn]|xsquare_[fs]\.xm[pin]off|xterm_\w+|xpdb_[np])$", "other"),
)

# trim DAC devices by instance name, with the group inside the class
DAC_GROUPS = (
    (r"xm(p|c)_ref|xmn_ref|xmn_ib",   "DAC legs", "IB reference"),
    (r"xmn_ia|xmp_iaref",             "DAC legs", "IA reference"),
    (r"xm[pc]_[fs][12]_[b0-5]",       "DAC legs", "IB legs"),
    (r"xmp_ia[1-4]",                  "DAC legs", "IA legs"),
    (r"xm[pc]_buf[1-3]",              "other",    "buffer bias"),
    (r"xmi_[pn]\d|xmi_pd[pn]|xmn_off\w*|xmp_off\w*", "other", "DAC switches"),
)


def device_group(path, nets, kind, vdta):
    """(class, group) of one MOS by its path in the expanded circuit, or None for a tied-off dummy."""
    parts = path.split(".")
    if len(parts) < 2 or parts[0] != "xdut":
        raise MeasureError(f"{path} is not a device of the filter under test")
    block = parts[1]
    if re.fullmatch(r"xvdta\d", block) and len(parts) > 2:
        if len(parts) == 3:
            if parts[2] not in vdta:
                raise MeasureError(f"{path} is no device of the vdta subcircuit")
            group = vdta_class(vdta[parts[2]], kind)
        else:
            group = next((name for pattern, name in SCHEMATIC_CLASSES if re.search(pattern, "." + ".".join(parts[2:]))),
                         None)
            if group is None:
                raise MeasureError(f"{path} is no known device of the VDTA schematic")
        return None if group is None else (group, f"{block} {group}")
    if block == "xdac" and len(parts) == 3:
        for pattern, name, group in DAC_GROUPS:
            if re.fullmatch(pattern, parts[2]):
                return name, group
        raise MeasureError(f"{path} is no known device of the trim DAC")
    if re.fullmatch(r"xbanks|xbuf_\w+|xdummy_\w+", block):
        return "other", block
    raise MeasureError(f"{path} belongs to no known block")


def cap_group(path):
    """(class, group) of one MIM capacitor."""
    block = path.split(".")[1] if path.startswith("xdut.") else ""
    if re.fullmatch(r"xbanks|xcap_q", block):
        return "capacitors", block
    if re.fullmatch(r"xdac|xbuf_\w+", block):
        return "other", f"{block} capacitors"
    raise MeasureError(f"{path} is no known capacitor of the filter")


def resistor_group(path):
    """(class, group) of one poly resistor, none of which sits in the filter's bias chain."""
    block = path.split(".")[1] if path.startswith("xdut.") else ""
    if re.fullmatch(r"xdac|xbuf_\w+|xbanks", block):
        return "other", f"{block} resistors"
    raise MeasureError(f"{path} is no known resistor of the filter")


# ---------------------------------------------------------------- peak and combination

def peak_frequency(freq, magnitude):
    """Bandpass peak inside a narrow window: vertex of a parabola in log frequency through the dB values."""
    freq, magnitude = measure._check(freq, magnitude, 5)
    level = measure.db(magnitude)
    top = int(np.argmax(level))
    if top == 0 or top == len(level) - 1:
        raise MeasureError("the peak lies at an edge of the window")
    x = np.log(freq / freq[top])
    a, b, _ = np.polyfit(x, level, 2)
    if a >= 0:
        raise MeasureError("the window holds no maximum")
    vertex = -b / (2 * a)
    if not x[0] < vertex < x[-1]:
        raise MeasureError("the fitted peak lies outside the window")
    return float(freq[top] * np.exp(vertex))


def step_terms(fo, fo_plus, fo_minus):
    """Linear and quadratic change of fo, relative, for steps of plus and minus one sigma.

    fo = fo (1 + a z + b z^2) for a unit normal z has a variance of a^2 + 2 b^2 and a mean shift of b."""
    for value in (fo, fo_plus, fo_minus):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"fo of {value} Hz is not a frequency")
    linear = (fo_plus - fo_minus) / (2 * fo)
    quadratic = (fo_plus + fo_minus - 2 * fo) / (2 * fo)
    return linear, quadratic


def combine(terms):
    """Per class: sigma of fo in % and its share of the total variance, from (class, linear, quadratic) terms.

    Returns ({class: (sigma_pct, share, mean_shift_pct)}, total sigma in %)."""
    variance, shift = {}, {}
    for name, linear, quadratic in terms:
        if not (np.isfinite(linear) and np.isfinite(quadratic)):
            raise MeasureError(f"a term of {name} is not a number")
        variance[name] = variance.get(name, 0.0) + linear ** 2 + 2 * quadratic ** 2
        shift[name] = shift.get(name, 0.0) + quadratic
    if not variance:
        raise MeasureError("no terms to combine")
    total = sum(variance.values())
    if total <= 0:
        raise MeasureError("no device moves fo")
    split = {name: (100 * math.sqrt(value), value / total, 100 * shift[name]) for name, value in variance.items()}
    return split, 100 * math.sqrt(total)


def read_blocks(path, count, points):
    """Sweeps appended to one wrdata file: a list of (frequency, bp_gain) pairs of vectors."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    blocks, rows = [], None
    for number_, line in enumerate(open(path), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == "frequency":
            if fields != ["frequency", "bp_gain"]:
                raise MeasureError(f"{path}:{number_}: header {' '.join(fields)}")
            rows = []
            blocks.append(rows)
            continue
        if rows is None or len(fields) != 2:
            raise MeasureError(f"{path}:{number_}: a row outside a sweep or of {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number_}: not a number in {line.strip()}") from None
    if len(blocks) != count:
        raise MeasureError(f"{path}: {len(blocks)} sweeps where {count} were run")
    result = []
    for index, rows in enumerate(blocks):
        if len(rows) != points:
            raise MeasureError(f"{path}: sweep {index} has {len(rows)} points, not {points}")
        data = np.array(rows)
        result.append((data[:, 0], data[:, 1]))
    return result


# ---------------------------------------------------------------- runs

def nodesets(folder):
    """.nodeset lines for every circuit node of the operating point in split_op.raw."""
    names, data = wrdata.read_raw(os.path.join(folder, "split_op.raw"))
    lines = []
    for name, value in zip(names, data[0]):
        node = re.fullmatch(r"v\(([^#()]+)\)", name, re.I)
        if node and node.group(1).lower() not in ("0", "gnd"):
            lines.append(f".nodeset v({node.group(1)})={value:.12g}")
    if len(lines) < 10:
        raise MeasureError("split_op.raw holds too few node voltages")
    return "\n".join(lines)


def device_table(path, names):
    """ids and overdrive of each listed MOS, from the echo table of the device run."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    rows = {}
    for line in open(path).read().splitlines()[1:]:
        fields = line.split()
        if len(fields) != 4:
            raise MeasureError(f"{path}: row {line!r} has {len(fields)} fields")
        try:
            rows[fields[0]] = (float(fields[1]), float(fields[2]), float(fields[3]))
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line!r}") from None
    missing = [name for name in names if name not in rows]
    if missing:
        raise MeasureError(f"{path}: no row for {missing[0]} and {len(missing) - 1} more")
    return rows


def steps_control(steps, window, prelude=()):
    """Sweeps of the nominal circuit, of every step and of the nominal circuit again, appended to one table.

    prelude holds alter lines that leave the circuit as it is (the resistor
    mismatch switched on at zero standard deviations) before the first sweep."""
    low, high = window
    sweep = f"ac lin {WINDOW_POINTS} {low:.9g} {high:.9g}"
    lines = [TIGHT_OPTIONS, "set appendwrite", *prelude, sweep, "let bp_gain = mag(v(bp)/v(in))",
             "wrdata split_steps.txt bp_gain", "destroy all"]
    for instance, parameter, value, nominal in steps:
        lines += [f"alter @{instance}[{parameter}] = {value:.12g}", sweep,
                  "let bp_gain = mag(v(bp)/v(in))", "wrdata split_steps.txt bp_gain", "destroy all",
                  f"alter @{instance}[{parameter}] = {nominal:.12g}"]
    lines += [sweep, "let bp_gain = mag(v(bp)/v(in))", "wrdata split_steps.txt bp_gain"]
    return "\n".join(lines)


def resistor_prelude(resistors):
    lines = []
    for resistor in resistors:
        lines.append(f"alter @{resistor['name']}[sw_mman] = 1")
        lines += [f"alter @{resistor['name']}[{parameter}] = 0" for parameter in RESISTOR_PARAMETERS]
    return lines


def off(ids, vgt):
    return abs(ids) < OFF_CURRENT and vgt < 0


def write_devices(path, rows):
    header = ("| device | class | W (um) | L (um) | Id (uA) | Vgs - Vt (mV) | "
              "delvto or rsh | factuo | l | w | sigma of fo (%) |")
    columns = (("delvto", "scale", "nsmm_rsh"), ("factuo",), ("l", "nsmm_l"), ("w", "nsmm_w"))
    with open(path, "w") as table:
        table.write(header + "\n|" + "---|" * 11 + "\n")
        for row in sorted(rows, key=lambda row: -row["sigma"]):
            terms = " | ".join(f"{100 * next((row['terms'][name][0] for name in names if name in row['terms']), 0.0):+.4f}"
                               for names in columns)
            table.write(f"| {row['name']} | {row['group']} | {row['w']:.2f} | {row['l']:.2f} | {row['id']:.2f} | "
                        f"{row['vgt']:.0f} | {terms} | {100 * row['sigma']:.4f} |\n")


def mismatch_split_bench(session):
    """Sigma of the untrimmed fo at the known code, low range, split by device class."""
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    coefficients = kit_coefficients(models)
    params = {"code": trim.KNOWN_CODE, "rng": trim.RANGE_BITS["low"]}

    # listing and operating point
    session.run("split_op", params, "\n".join([
        "listing e > split_listing.txt", TIGHT_OPTIONS, "op", "set filetype=ascii", "write split_op.raw"]))
    mos, caps, resistors = listing_devices(open(os.path.join(session.folder, "split_listing.txt")).read())
    vdta = vdta_devices(open(session.netlist).read())
    start = nodesets(session.folder)

    # device currents and the nominal peak
    names = [device["name"] for device in mos]
    control = [TIGHT_OPTIONS, "op", 'echo "device ids vgt vds" > split_devices.txt']
    control += [f'echo "{name} $&@{name}[ids] $&@{name}[vgt] $&@{name}[vds]" >> split_devices.txt'
                for name in names]
    control += [WIDE_SWEEP, "let bp_gain = mag(v(bp)/v(in))", "wrdata split_nominal.txt bp_gain"]
    session.run("split_devices", params, "\n".join(control), extra=start)
    operating = device_table(os.path.join(session.folder, "split_devices.txt"), names)
    nominal = session.table("split_nominal.txt", ["frequency", "bp_gain"])
    fo_wide, _, q = measure.bandpass_peak(nominal["frequency"], nominal["bp_gain"])

    # one step up and one down of every drawn parameter of every conducting device
    steps, owners, rows, left_out = [], [], [], 0
    for device in mos:
        group = device_group(device["path"], device["nets"], device["kind"], vdta)
        ids, vgt, _ = operating[device["name"]]
        if group is None or off(ids, vgt):
            left_out += 1
            continue
        sigmas = mos_sigmas(device, coefficients)
        row = {"name": device["path"], "class": group[0], "group": group[1], "w": device["w"] * 1e6,
               "l": device["l"] * 1e6, "id": abs(ids) * 1e6, "vgt": vgt * 1e3, "terms": {}}
        rows.append(row)
        for parameter in PARAMETERS:
            for sign in (1, -1):
                steps.append((device["name"], parameter, device[parameter] + sign * sigmas[parameter],
                              device[parameter]))
            owners.append((row, parameter))
    for capacitor in caps:
        group = cap_group(capacitor["path"])
        sigma = cap_sigma(capacitor, coefficients)
        row = {"name": capacitor["path"], "class": group[0], "group": group[1], "w": capacitor["w"],
               "l": capacitor["l"], "id": 0.0, "vgt": 0.0, "terms": {}}
        rows.append(row)
        for sign in (1, -1):
            steps.append((capacitor["name"], "scale", capacitor["scale"] + sign * sigma, capacitor["scale"]))
        owners.append((row, "scale"))

    for resistor in resistors:
        group = resistor_group(resistor["path"])
        row = {"name": resistor["path"], "class": group[0], "group": group[1], "w": resistor["w"] * 1e6,
               "l": resistor["l"] * 1e6, "id": 0.0, "vgt": 0.0, "terms": {}}
        rows.append(row)
        for parameter in RESISTOR_PARAMETERS:
            for sign in (1, -1):
                steps.append((resistor["name"], parameter, sign, 0))
            owners.append((row, parameter))

    window = (fo_wide * WINDOW[0], fo_wide * WINDOW[1])
    session.run("split_steps", params, steps_control(steps, window, resistor_prelude(resistors)), extra=start)
    sweeps = read_blocks(os.path.join(session.folder, "split_steps.txt"), len(steps) + 2, WINDOW_POINTS)
    peaks = [peak_frequency(freq, gain) for freq, gain in sweeps]
    fo, fo_after = peaks[0], peaks[-1]
    if abs(fo_after / fo - 1) > RETURN_TOLERANCE:
        raise MeasureError(f"fo came back at {fo_after:.9g} Hz after the steps, against {fo:.9g} Hz before")

    terms = []
    for index, (row, parameter) in enumerate(owners):
        linear, quadratic = step_terms(fo, peaks[1 + 2 * index], peaks[2 + 2 * index])
        row["terms"][parameter] = (linear, quadratic)
        terms.append((row["class"], linear, quadratic))
    for row in rows:
        row["sigma"] = math.sqrt(sum(a ** 2 + 2 * b ** 2 for a, b in row["terms"].values()))
    write_devices(os.path.join(session.folder, "split_devices.md"), rows)

    split, total = combine(terms)
    groups, _ = combine([(row["group"], *row["terms"][parameter]) for row in rows for parameter in row["terms"]])
    parameters, _ = combine([(parameter, *row["terms"][parameter]) for row in rows for parameter in row["terms"]])

    # the class table first, because signoff sim shows only the first figures
    figure("code", trim.KNOWN_CODE)
    figure("fo_mhz", fo / 1e6)
    figure("sigma_total_pct", total)
    for name, label in CLASSES:
        sigma, share, _ = split.get(name, (0.0, 0.0, 0.0))
        figure(f"sigma_{label}_pct", sigma)
        figure(f"share_{label}_pct", 100 * share)
    for group in ("IB reference", "IA reference", "IB legs", "IA legs"):
        figure("sigma_dac_" + group.lower().replace(" ", "_") + "_pct", groups.get(group, (0.0,))[0])
    figure("mean_shift_pct", sum(value[2] for value in split.values()))
    for parameter in PARAMETERS + ("scale",) + RESISTOR_PARAMETERS:
        figure(f"sigma_{parameter}_pct", parameters.get(parameter, (0.0,))[0])
    figure("fo_wide_mhz", fo_wide / 1e6)
    figure("q", q)
    figure("devices", len(rows))
    figure("devices_left_out", left_out)
    figure("steps", len(steps))

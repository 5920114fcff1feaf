# ----------------------------------------------------------------------
# bench.py  command benches: trim, THD, drift, headroom and model
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np

from . import measure, mismatch_split, model_bench, trim, wrdata
from .measure import MeasureError
from .post import figure

SWEEP = "ac dec 200 200k 100meg"
OUTPUTS = ("lp", "bp", "hp")


class SimulationError(RuntimeError):
    pass


# KLU factors the drawn filter's matrix about twenty times faster than
# Sparse at -40 C, where Sparse spends nearly all its time in factoring,
# but ngspice refuses a noise analysis under KLU, so those runs keep Sparse.
def solver_options(control):
    if re.search(r"(?m)^\s*noise\s", control):
        return ".options method=gear reltol=1e-4"
    return ".options method=gear reltol=1e-4 klu"


class Session:
    """ngspice runs in the sign-off run folder, on the header and netlist it supplies."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = environ["SIGNOFF_DIR"]
            self.header = open(environ["SIGNOFF_HEADER"]).read()
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.supply = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set; run this from signoff") from None
        except ValueError as garbled:
            raise SimulationError(f"SIGNOFF_TEMP or SIGNOFF_VDD is not a number ({garbled})") from None
        self.root = os.getcwd()
        if not environ.get("PDK_ROOT"):
            raise SimulationError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
        pdk = os.path.join(environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        if not os.path.isdir(pdk):
            raise SimulationError(f"PDK_ROOT holds no ihp-sg13g2 ngspice models ({pdk} is missing)")
        models = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
        with open(os.path.join(self.folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\nset ng_nomodcheck\n")
            for model in models:
                init.write(f"osdi {os.path.join(pdk, model + '.osdi')}\n")
            init.write(f"setcs sourcepath = ( $sourcepath {self.root} )\n")

    def run(self, name, params, control, temp=None, supply=None, fixture="fixture_ac", extra=""):
        header = self.header
        if temp is not None:
            header = replace_line(header, r"\.temp\s+\S+", f".temp {temp}")
        if supply is not None:
            header = replace_line(header, r"\.param\s+vdd\s*=\s*\S+", f".param vdd={supply}")
        deck = "\n".join([
            f"* {name}",
            header,
            f".include {self.netlist}",
            ".param " + " ".join(f"{key} = {value}" for key, value in params.items()),
            f".include {os.path.join(self.root, 'benches', fixture + '.spice')}",
            extra,
            solver_options(control),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            control,
            ".endc",
            ".end",
            "",
        ])
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as file:
            file.write(deck)
        log = os.path.join(self.folder, name + ".log")
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=1200)
        text = open(log).read()
        problems = [line for line in text.splitlines()
                    if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()]
        if result.returncode != 0 or problems:
            raise SimulationError(f"{name}: ngspice failed ({result.returncode}): "
                                  + "; ".join(problems[:3]) + f"; see {log}")

    def table(self, name, columns):
        return wrdata.read(os.path.join(self.folder, name), columns)


def replace_line(header, pattern, line):
    header, count = re.subn(r"(?mi)^" + pattern + r"[ \t]*$", line, header)
    if count != 1:
        raise SimulationError(f"the header has no single line matching {line.split()[0]}")
    return header


HOLD_COLUMNS = ["v(xdut.released)", "v(vdd)"]


def hold_table(table):
    """Name of the operating-point table written beside an AC table."""
    return table.rsplit(".", 1)[0] + "_op.txt"


def ac_block(code, range_bit, table):
    return "\n".join([
        f"alterparam code = {code}",
        f"alterparam rng = {range_bit}",
        "reset",
        "op",
        f"wrdata {hold_table(table)} {' '.join(HOLD_COLUMNS)}",
        SWEEP,
        "let bp_gain = mag(v(bp)/v(in))",
        "let core_gain = mag(v(xdut.bp_core)/v(in))",
        f"wrdata {table} bp_gain core_gain",
    ])


def peaks(session, name, settings, temp=None, supply=None):
    """fo and Q of the bandpass at each (code, range) setting, in one ngspice run."""
    tables = {setting: f"{name}_code{setting[0]}_range{setting[1]}.txt" for setting in settings}
    control = "\n".join(ac_block(code, range_bit, tables[(code, range_bit)])
                        for code, range_bit in settings)
    first = settings[0]
    session.run(name, {"code": first[0], "rng": first[1]}, control, temp=temp, supply=supply)
    result = {}
    for setting, table in tables.items():
        check_released(os.path.join(session.folder, hold_table(table)))
        data = session.table(table, ["frequency", "bp_gain"])
        fo, _, q = measure.bandpass_peak(data["frequency"], data["bp_gain"])
        result[setting] = (fo, q)
    return result


def check_released(path):
    """The range hold latch is a bistable circuit, so an operating point could
    in principle hold it anywhere; an AC run is only read with it released."""
    point = wrdata.read_point(path, HOLD_COLUMNS)
    released, supply = point["v(xdut.released)"], point["v(vdd)"]
    if not released > 0.9 * supply:
        raise MeasureError(f"{path}: the range hold has not released in the operating point "
                           f"(released at {released:.3g} V with vdd at {supply:.3g} V)")


def peak_reading_pct(session, table):
    """Bandpass peak at the bp pin against bp_core, through the buffer into its load, in percent."""
    data = session.table(table, ["frequency", "bp_gain", "core_gain"])
    pin = measure.bandpass_peak(data["frequency"], data["bp_gain"])[0]
    core = measure.bandpass_peak(data["frequency"], data["core_gain"])[0]
    return 100 * (pin - core) / core


def trimmed_codes(session, range_names, temp=None):
    """Peak at the known code and own stored code for each range, with the test temperature."""
    test_temp = session.temp if temp is None else temp
    settings = [(trim.KNOWN_CODE, trim.RANGE_BITS[name]) for name in range_names]
    measured = peaks(session, "trim_measure", settings, temp=temp)
    codes = {}
    for name, setting in zip(range_names, settings):
        fo_known = measured[setting][0]
        codes[name] = trim.trim_code(name, trim.KNOWN_CODE, fo_known, test_temp, session.supply)
        figure(f"fo_{name}_known_mhz", fo_known / 1e6)
    return codes


# ---------------------------------------------------------------- benches

def trim_bench(session):
    codes = trimmed_codes(session, tuple(trim.TARGETS))

    # the peak that the trim reads, at the pin against the core node
    readings = {}
    for name in codes:
        readings[name] = peak_reading_pct(session, f"trim_measure_code{trim.KNOWN_CODE}_range{trim.RANGE_BITS[name]}.txt")
        figure(f"bp_peak_reading_{name}_pct", readings[name])
    figure("bp_peak_reading_pct", measure.largest_magnitude(readings)[1])

    settings = []
    for name, code in codes.items():
        settings += [(c, trim.RANGE_BITS[name]) for c in (code - 1, code, code + 1) if c in trim.CODES]
    results = peaks(session, "trim_check", settings)
    for name, code in codes.items():
        range_bit = trim.RANGE_BITS[name]
        target = trim.TARGETS[name]
        fo, q = results[(code, range_bit)]
        figure(f"code_{name}", code)
        figure(f"fo_{name}_error_pct", trim.error_pct(fo, target))
        figure(f"q_{name}", q)
        for label, neighbour in (("below", code - 1), ("above", code + 1)):
            if (neighbour, range_bit) in results:
                figure(f"fo_{name}_error_{label}_pct",
                       trim.error_pct(results[(neighbour, range_bit)][0], target))


THD_TONE_HZ = 1e6
THD_PERIODS = 4
THD_STOP = 10e-6


def thd_bench(session):
    code = trimmed_codes(session, ("low",))["low"]
    control = "\n".join([
        "save v(lp)",
        f"tran 2n {THD_STOP:g} 0 2n",
        "linearize v(lp)",
        "wrdata thd.txt v(lp)",
    ])
    fixture_params = {"code": code}
    session.run("thd", fixture_params, control + "\n", fixture="fixture_thd")
    data = session.table("thd.txt", ["time", "v(lp)"])
    figure("code", code)
    time, lp = data["time"], data["v(lp)"]
    figure("thd_lp_dbc", measure.thd_dbc(time, lp, THD_TONE_HZ, THD_PERIODS))

    # settled: the two halves of the analysed window agree
    half = THD_PERIODS / 2 / THD_TONE_HZ
    windows = [(THD_STOP - 2 * half, THD_STOP - half), (THD_STOP - half, THD_STOP)]
    means = [measure.window_mean(time, lp, start, stop) for start, stop in windows]
    amplitudes = [measure.sine_fit(time, lp, THD_TONE_HZ, start, stop)[0] for start, stop in windows]
    figure("lp_drift_mv", 1e3 * (means[1] - means[0]))
    figure("lp_amplitude_change_pct", 100 * (amplitudes[1] - amplitudes[0]) / amplitudes[1])


LARGE_AMPLITUDES_MVPP = (100, 200, 300, 400, 600, 800, 1000, 1200, 1400, 1600)
LARGE_START = 4e-6
LARGE_SEGMENT = 3e-6
LARGE_EDGE = 0.1e-6
LARGE_PERIODS = 2
LARGE_LIMIT_DBC = -40


def large_signal_source(amplitudes):
    """Tone on the common mode whose amplitude steps once a segment, as a pwl in time."""
    points = [(0.0, amplitudes[0])]
    for index, amplitude in enumerate(amplitudes[1:], start=1):
        start = LARGE_START + index * LARGE_SEGMENT
        points += [(start, amplitudes[index - 1]), (start + LARGE_EDGE, amplitude)]
    points.append((1.0, amplitudes[-1]))
    table = ", ".join(f"{time:g}, {amplitude / 2e3:g}" for time, amplitude in points)
    return (f"binput in_source 0 V = 1.65 + pwl(time, {table}) * sin({2 * np.pi * THD_TONE_HZ:.10g} * time)\n"
            "vrange range_source 0 dc 0\n"
            "vpd    pd_source    0 dc 0\n")


def minus40_input(amplitudes, thd):
    """Input where the THD first rises through the limit, interpolated in dB against log amplitude."""
    for index in range(1, len(amplitudes)):
        low, high = thd[index - 1], thd[index]
        if low < LARGE_LIMIT_DBC <= high:
            fraction = (LARGE_LIMIT_DBC - low) / (high - low)
            return float(np.exp(np.log(amplitudes[index - 1])
                                + fraction * np.log(amplitudes[index] / amplitudes[index - 1])))
    if thd[0] >= LARGE_LIMIT_DBC:
        raise MeasureError(f"THD is {thd[0]:.1f} dBc already at {amplitudes[0]} mVpp")
    raise MeasureError(f"THD stays below {LARGE_LIMIT_DBC} dBc up to {amplitudes[-1]} mVpp")


def large_signal_bench(session):
    """Lowpass THD at 1 MHz against input amplitude at the 4.5 MHz trimmed code."""
    code = trimmed_codes(session, ("low",))["low"]
    stop = LARGE_START + len(LARGE_AMPLITUDES_MVPP) * LARGE_SEGMENT
    control = "\n".join(["save v(lp)", f"tran 2n {stop:g} 0 2n", "linearize v(lp)",
                         "wrdata large_signal.txt v(lp)"])
    session.run("large_signal", {"code": code}, control, fixture="fixture_tran",
                extra=large_signal_source(LARGE_AMPLITUDES_MVPP))
    data = session.table("large_signal.txt", ["time", "v(lp)"])
    figure("code", code)
    thd = []
    for index, amplitude in enumerate(LARGE_AMPLITUDES_MVPP):
        end = LARGE_START + (index + 1) * LARGE_SEGMENT
        thd.append(measure.thd_dbc(data["time"], data["v(lp)"], THD_TONE_HZ, LARGE_PERIODS, stop=end))
        figure(f"thd_{amplitude}mvpp_dbc", thd[-1])
    figure("input_minus40_mvpp", minus40_input(LARGE_AMPLITUDES_MVPP, thd))


SETTLING_STEP_AT = 4e-6
SETTLING_STOP = 40e-6


def settling_bench(session):
    """Lowpass step at code 63 in the high range, against the same run without the step."""
    runs = {}
    for name, source in (("with_step", f"pwl(0 0 {{ramp}} 1.65 {SETTLING_STEP_AT:g} 1.65 "
                                        f"{SETTLING_STEP_AT + 1e-9:g} 1.70)"),
                         ("without_step", "pwl(0 0 {ramp} 1.65)")):
        extra = (f"vinput in_source 0 {source}\n"
                 "vrange range_source 0 pwl(0 0 {ramp} {vdd})\n"
                 "vpd    pd_source    0 dc 0\n")
        control = "\n".join(["save v(lp) v(xdut.xbanks.bottom2)", f"tran 1n {SETTLING_STOP:g} 0 1n",
                             "linearize v(lp) v(xdut.xbanks.bottom2)",
                             f"wrdata settling_{name}.txt v(lp) v(xdut.xbanks.bottom2)"])
        session.run(f"settling_{name}", {"code": 63}, control, fixture="fixture_tran", extra=extra)
        runs[name] = session.table(f"settling_{name}.txt", ["time", "v(lp)", "v(xdut.xbanks.bottom2)"])
    time = runs["with_step"]["time"]
    if len(time) != len(runs["without_step"]["time"]) or np.any(time != runs["without_step"]["time"]):
        raise MeasureError("the runs with and without the step are not on one time grid")

    step = runs["with_step"]["v(lp)"] - runs["without_step"]["v(lp)"]
    for label, tolerance in (("1pct", 1e-2), ("0p1pct", 1e-3)):
        figure(f"settling_{label}_us", 1e6 * measure.settling_time(time, step, SETTLING_STEP_AT, tolerance))

    # power-up tail: lp and the open bottom plate of its bank, 4 and 40 us after the ramp
    quiet = runs["without_step"]
    ends = (SETTLING_STEP_AT, SETTLING_STOP)
    lp_at = [measure.window_mean(time, quiet["v(lp)"], at - 0.1e-6, at) for at in ends]
    figure("lp_powerup_drift_mv", 1e3 * (lp_at[1] - lp_at[0]))
    for at in ends:
        plate = float(np.interp(at, time, quiet["v(xdut.xbanks.bottom2)"]))
        figure(f"bottom_plate_{1e6 * at:.0f}us_mv", 1e3 * plate)


# The reference phase is taken just before pd rises, once the filter has
# settled after the supply ramp. With the drawn trim DAC the high range at
# slow_cold settles about 0.25 us later than on the schematic, just after
# the old window of 4.5 to 6 us (note Layout: the drawn trim DAC,
# section 6), so pd rises at 8 us.
PD_RISE = 8e-6
PD_FALL = 18e-6
PD_STOP = 26e-6
PD_TONE_MVPP = 20
PD_REFERENCE = (6.5e-6, 8e-6)
PD_HELD = 2e-6
PD_PERIODS = 2
PD_HOP = 0.05e-6
PD_PHASE_DEG = 1.0


def power_down_source(fo, range_bit):
    """Tone at the trimmed fo on the common mode, range held, pd high from PD_RISE to PD_FALL."""
    edge = 1e-9
    return (f"vinput in_source 0 sin(1.65 {PD_TONE_MVPP / 2e3:g} {fo:.6g} 0 0 0)\n"
            f"vrange range_source 0 pwl(0 0 {{ramp}} {{vdd*{range_bit}}})\n"
            f"vpd    pd_source    0 pwl(0 0 {PD_RISE:g} 0 {PD_RISE + edge:g} {{vdd}} "
            f"{PD_FALL:g} {{vdd}} {PD_FALL + edge:g} 0)\n")


def phase_deg(time, output, source, frequency, start, stop):
    """Phase of output against source at frequency over a window, in degrees within +-180."""
    _, out_phase = measure.sine_fit(time, output, frequency, start, stop)
    _, in_phase = measure.sine_fit(time, source, frequency, start, stop)
    return float((np.degrees(out_phase - in_phase) + 180) % 360 - 180)


def wake_time(time, bp, source, frequency, reference):
    """Time after pd falls from which every later window's bp phase stays within PD_PHASE_DEG of reference."""
    span = PD_PERIODS / frequency
    starts = np.arange(PD_FALL, time[-1] - span, PD_HOP)
    if starts.size < 10:
        raise MeasureError("the run is too short after pd falls to judge the wake-up")
    errors = [abs((phase_deg(time, bp, source, frequency, start, start + span) - reference + 180) % 360 - 180)
              for start in starts]
    outside = [index for index, error in enumerate(errors) if error > PD_PHASE_DEG]
    if not outside:
        return 0.0
    if outside[-1] >= len(starts) - 10:
        raise MeasureError(f"bp phase is still {errors[-1]:.2f} degrees off at the end of the run")
    # the window that first stays inside ends here
    return float(starts[outside[-1] + 1] + span - PD_FALL)


def power_down_bench(session):
    """Supply current, pin levels and reference pin in power-down, and the wake-up by bp phase, both ranges."""
    codes = trimmed_codes(session, tuple(trim.TARGETS))
    saved = "v(vdd) i(vsupply) @ireference[current] v(iref) v(lp) v(bp) v(hp) v(in)"
    columns = ["time", "v(vdd)", "i(vsupply)", "@ireference[current]", "v(iref)",
               "v(lp)", "v(bp)", "v(hp)", "v(in)"]
    held = {}
    wake = {}
    for name, code in codes.items():
        range_bit = trim.RANGE_BITS[name]
        fo = trim.TARGETS[name]
        control = "\n".join([f"save {saved}", f"tran 2n {PD_STOP:g} 0 2n", f"linearize {saved}",
                             f"wrdata power_down_{name}.txt {saved}"])
        session.run(f"power_down_{name}", {"code": code}, control, fixture="fixture_tran",
                    extra=power_down_source(fo, range_bit))
        data = session.table(f"power_down_{name}.txt", columns)
        time = data["time"]
        start, stop = PD_FALL - PD_HELD, PD_FALL
        ip_current = -data["i(vsupply)"] - data["@ireference[current]"]
        held[name] = {"idd_pd_ua": 1e6 * measure.window_mean(time, ip_current, start, stop),
                      "iref_pd_v": measure.window_mean(time, data["v(iref)"], start, stop)}
        for output in OUTPUTS:
            held[name][f"{output}_pd_v"] = measure.window_mean(time, data[f"v({output})"], start, stop)
        reference = phase_deg(time, data["v(bp)"], data["v(in)"], fo, *PD_REFERENCE)
        wake[name] = 1e6 * wake_time(time, data["v(bp)"], data["v(in)"], fo, reference)
        figure(f"code_{name}", code)
        figure(f"bp_phase_{name}_deg", reference)
        figure(f"wake_{name}_us", wake[name])
        for key, value in held[name].items():
            figure(f"{key.replace('_pd', '_pd_' + name)}", value)
    figure("idd_pd_ua", max(values["idd_pd_ua"] for values in held.values()))
    figure("iref_pd_v", max(values["iref_pd_v"] for values in held.values()))
    figure("wake_us", max(wake.values()))


RANGE_CODE = 32
RANGE_TONE = "sin(1.65 0.05 1meg 0 0 0)"
RANGE_PD_RISE = 9.5e-6
RANGE_PD_FALL = 10e-6
RANGE_STOP = 19e-6
RANGE_DELAY = 0.1e-6
RANGE_WINDOW = 2.2e-6
RANGE_TOLERANCE = 1e-3
RANGE_RESIDUAL_WINDOW = 2e-6
RANGE_EDGE = 1e-9
RANGE_SAVED = "v(lp) v(xdut.released) v(xdut.xbanks.bottom1) v(xdut.xbanks.bottom2)"
RANGE_COLUMNS = ["time", "v(lp)", "v(xdut.released)", "v(xdut.xbanks.bottom1)", "v(xdut.xbanks.bottom2)"]


def range_source(start_bit, changes):
    """Range pin from the supply ramp, toggled at each time in changes."""
    points = ["0 0", f"{{ramp}} {{vdd*{start_bit}}}"]
    bit = start_bit
    for time in changes:
        points += [f"{time:.9g} {{vdd*{bit}}}", f"{time + RANGE_EDGE:.9g} {{vdd*{1 - bit}}}"]
        bit = 1 - bit
    pd = (f"pwl(0 0 {RANGE_PD_RISE:g} 0 {RANGE_PD_RISE + RANGE_EDGE:g} {{vdd}} "
          f"{RANGE_PD_FALL:g} {{vdd}} {RANGE_PD_FALL + RANGE_EDGE:g} 0)")
    return (f"vinput in_source 0 {RANGE_TONE}\n"
            f"vrange range_source 0 pwl({' '.join(points)})\n"
            f"vpd    pd_source    0 {pd}\n")


def range_run(session, name, start_bit, changes):
    control = "\n".join([f"save {RANGE_SAVED}", f"tran 10n {RANGE_STOP:g} 0 10n",
                         f"linearize {RANGE_SAVED}", f"wrdata {name}.txt {RANGE_SAVED}"])
    session.run(name, {"code": RANGE_CODE}, control, fixture="fixture_tran",
                extra=range_source(start_bit, changes))
    return session.table(f"{name}.txt", RANGE_COLUMNS)


def release_time(time, released, after, supply):
    """First time after the given one at which the hold has released the banks."""
    index = np.nonzero((time > after) & (released > supply / 2))[0]
    if index.size == 0:
        raise MeasureError(f"the hold has not released the banks after {after:g} s")
    return float(time[index[0]])


def range_change_bench(session):
    """Range falls and rises right after the hold releases, after the supply ramp and after pd falls, against runs in one range."""
    high = range_run(session, "range_change_high", 1, [])
    time = high["time"]
    released = high["v(xdut.released)"]
    if np.any(released[(time > RANGE_PD_FALL - RANGE_DELAY) & (time < RANGE_PD_FALL)] > session.supply / 2):
        raise MeasureError("the hold does not return in power-down")
    releases = {"powerup": release_time(time, released, 0.0, session.supply),
                "wake": release_time(time, released, RANGE_PD_FALL, session.supply)}
    figure("release_powerup_us", 1e6 * releases["powerup"])
    figure("release_wake_us", 1e6 * (releases["wake"] - RANGE_PD_FALL))

    # rise left on the open bottom plates, averaged over two periods of the tone
    for label, release in releases.items():
        start = release + RANGE_DELAY
        left = [measure.window_mean(time, high[plate], start, start + RANGE_RESIDUAL_WINDOW)
                for plate in ("v(xdut.xbanks.bottom1)", "v(xdut.xbanks.bottom2)")]
        figure(f"plate_residual_{label}_mv", 1e3 * max(left, key=abs))

    # fall, then rise one window later, after each release
    events = {}
    for label, release in releases.items():
        events[f"fall_{label}"] = release + RANGE_DELAY
        events[f"rise_{label}"] = release + RANGE_DELAY + RANGE_WINDOW
    if events["rise_powerup"] + RANGE_WINDOW > RANGE_PD_RISE:
        raise MeasureError(f"the hold releases too late after the ramp ({releases['powerup']:g} s)")
    if events["rise_wake"] + RANGE_WINDOW > RANGE_STOP:
        raise MeasureError(f"the hold releases too late after pd falls ({releases['wake']:g} s)")
    changing = range_run(session, "range_change", 1, sorted(events.values()))
    low = range_run(session, "range_change_low", 0, [])
    references = {"fall": low, "rise": high}
    for run in (changing, low):
        if len(run["time"]) != len(time) or np.any(run["time"] != time):
            raise MeasureError("the range-change runs are not on one time grid")

    departures, recoveries = {}, {}
    for name, start in events.items():
        reference = references[name.split("_")[0]]
        inside = (time >= start) & (time <= start + RANGE_WINDOW)
        difference = np.abs(changing["v(lp)"] - reference["v(lp)"])[inside]
        window = time[inside]
        departures[name] = 1e3 * float(np.max(difference))
        outside = np.nonzero(difference > RANGE_TOLERANCE)[0]
        # Without recovery inside the window the window itself is printed,
        # which is longer than the row allows, so the departure is still read.
        if outside.size and outside[-1] == len(window) - 1:
            print(f"lp is still {1e3 * difference[-1]:.2f} mV away {RANGE_WINDOW:g} s after the {name}",
                  file=sys.stderr)
            recoveries[name] = 1e6 * RANGE_WINDOW
        else:
            recoveries[name] = 1e6 * (float(window[outside[-1] + 1]) - start if outside.size else 0.0)
        figure(f"departure_{name}_mv", departures[name])
        figure(f"recovery_{name}_us", recoveries[name])
        if name.startswith("fall"):
            before = (time >= start - RANGE_DELAY) & (time <= start)
            plates = np.abs(np.concatenate([changing["v(xdut.xbanks.bottom1)"][before],
                                            changing["v(xdut.xbanks.bottom2)"][before]]))
            figure(f"bottom_plate_{name}_mv", 1e3 * float(np.max(plates)))
    figure("departure_mv", max(departures.values()))
    figure("recovery_us", max(recoveries.values()))


def drift_bench(session):
    code = trimmed_codes(session, ("low",), temp=27)["low"]
    fo = {temp: peaks(session, f"drift_{label}", [(code, 0)], temp=temp)[(code, 0)][0]
          for label, temp in (("room", 27), ("cold", -40), ("hot", 85))}
    figure("code", code)
    figure("fo_cold_pct", 100 * (fo[-40] - fo[27]) / fo[27])
    figure("fo_hot_pct", 100 * (fo[85] - fo[27]) / fo[27])


HEADROOM_SETTINGS = [(0, 1.60), (0, 1.70), (63, 1.60), (63, 1.70)]
# switches, power-down switches and logic run in triode by design
TRIODE = re.compile(r"xswitch|xinv|xmi_|xleak|_off|xdummy_pd|xterm_pd|xm_pdgate|xm_pdin")


def headroom_bench(session):
    """Vds - Vdsat of every MOS of the filter, low range, codes 0 and 63, in at 1.60 and 1.70 V."""
    params = {"code": 63, "rng": 0}
    session.run("headroom_listing", params, "listing e > listing.txt\nop")
    listing = open(os.path.join(session.folder, "listing.txt")).read()
    devices = sorted(set(re.findall(r"(?m)^\s*\d+\s*:\s*(n\.\S+\.nsg13_hv_[np]mos)\b", listing)))
    if not devices:
        raise MeasureError("the listing holds no sg13_hv device")

    control = []
    for code, vin in HEADROOM_SETTINGS:
        table = f"margin_{code}_{int(vin * 100)}.txt"
        control += [f"alterparam code = {code}", "reset", f"alter @vinput[dc] = {vin}", "op",
                    f"echo \"device ids vds vdss\" > {table}"]
        control += [f"echo \"{device} $&@{device}[ids] $&@{device}[vds] $&@{device}[vdss]\" >> {table}"
                    for device in devices]
    session.run("headroom", params, "\n".join(control))

    lines = ["| code | in (V) | device | Id (uA) | Vds - Vdsat (mV) |", "|---|---|---|---|---|"]
    worst = []
    for code, vin in HEADROOM_SETTINGS:
        data = open(os.path.join(session.folder, f"margin_{code}_{int(vin * 100)}.txt")).read().splitlines()[1:]
        rows = []
        for line in data:
            name, ids, vds, vdss = line.split()
            short = re.sub(r"\.nsg13_hv_[np]mos$", "", name[len("n.xdut."):])
            if abs(float(ids)) < 1e-8 or TRIODE.search(short):
                continue
            rows.append((1e3 * (float(vds) - float(vdss)), short, 1e6 * abs(float(ids))))
        if not rows:
            raise MeasureError(f"no saturated device at code {code}, in {vin} V")
        rows.sort()
        lines += [f"| {code} | {vin:.2f} | {short} | {current:.1f} | {margin:.0f} |"
                  for margin, short, current in rows[:5]]
        worst.append(rows[0][0])
    with open(os.path.join(session.folder, "headroom.md"), "w") as listing_file:
        listing_file.write("\n".join(lines) + "\n")
    figure("devices", len(devices))
    figure("margin_min_mv", min(worst))


PSRR_SWEEP = "ac dec 40 10k 100meg"
PSRR_FREQUENCIES = (("10khz", 1e4), ("1mhz", 1e6), ("4p5mhz", 4.5e6))


def psrr_bench(session):
    """Gain from vdd to each output at the 4.5 MHz trimmed code, against the output's largest signal gain."""
    code = trimmed_codes(session, ("low",))["low"]
    gains = " ".join(f"{output}_gain" for output in OUTPUTS)
    control = "\n".join([
        PSRR_SWEEP,
        *(f"let {output}_gain = mag(v({output})/v(in))" for output in OUTPUTS),
        f"wrdata psrr_signal.txt {gains}",
        "alter @vinput[acmag] = 0",
        "alter @vsupply[acmag] = 1",
        PSRR_SWEEP,
        *(f"let {output}_gain = mag(v({output})/v(vdd))" for output in OUTPUTS),
        f"wrdata psrr_supply.txt {gains}",
    ])
    session.run("psrr", {"code": code, "rng": trim.RANGE_BITS["low"]}, control)
    columns = ["frequency"] + [f"{output}_gain" for output in OUTPUTS]
    signal = session.table("psrr_signal.txt", columns)
    supply = session.table("psrr_supply.txt", columns)
    figure("code", code)
    worst = {}
    for output in OUTPUTS:
        largest = float(np.max(signal[f"{output}_gain"]))
        figure(f"{output}_signal_gain_max_db", 20 * np.log10(largest))
        for label, frequency in PSRR_FREQUENCIES:
            gain = 10 ** (measure.gain_at(supply["frequency"], supply[f"{output}_gain"], frequency) / 20)
            figure(f"{output}_supply_gain_{label}_mv_per_v", 1e3 * gain)
            rejection = 20 * np.log10(largest / gain)
            figure(f"{output}_rejection_{label}_db", rejection)
            if label == "1mhz":
                worst[output] = rejection
    figure("rejection_1mhz_db", measure.lowest(worst)[1])


def noise_bench(session):
    """Lowpass noise at the 4.5 MHz trimmed code on the transistors, split by device class."""
    code = trimmed_codes(session, ("low",))["low"]
    freq, total, classes = model_bench.run_noise(session, code, model_bench.vdta_devices(session.netlist))
    own = total - classes.get("source resistance", 0)
    noise = model_bench.model.integrate(freq, own)
    model_bench.write_noise_classes(os.path.join(session.folder, "noise_classes.md"), freq, classes)
    figure("code", code)
    figure("noise_uv", 1e6 * noise)
    figure("dynamic_range_db", model_bench.model.dynamic_range_db(noise))
    for name, class_noise in model_bench.noise_classes_ranked(freq, classes):
        figure("noise_" + re.sub(r"\W+", "_", name.lower()).strip("_") + "_uv", 1e6 * class_noise)


BENCHES = {"trim": trim_bench, "thd": thd_bench, "drift": drift_bench, "headroom": headroom_bench,
           "model": model_bench.model_bench, "noise": noise_bench,
           "psrr": psrr_bench, "large_signal": large_signal_bench,
           "settling": settling_bench, "power_down": power_down_bench,
           "mismatch_split": mismatch_split.mismatch_split_bench,
           "range_change": range_change_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m donquad.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](Session())
    except (MeasureError, SimulationError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

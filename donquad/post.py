# ----------------------------------------------------------------------
# post.py  figures of the deck benches, from their tables
# ----------------------------------------------------------------------
import os
import sys

import numpy as np

from . import measure, wrdata
from .measure import MeasureError


def table(name, columns):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return wrdata.read(os.path.join(folder, name), columns)


def figure(name, value):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def peak(name):
    data = table(name, ["frequency", "bp_gain"])
    return measure.bandpass_peak(data["frequency"], data["bp_gain"])


# ---------------------------------------------------------------- AC benches

def range_bench():
    fo_low, _, q_low = peak("range_low.txt")
    fo_high, _, q_high = peak("range_high.txt")
    figure("fo_low_mhz", fo_low / 1e6)
    figure("fo_high_mhz", fo_high / 1e6)
    figure("ratio", fo_high / fo_low)
    figure("q_low", q_low)
    figure("q_high", q_high)


def tuning_bench():
    for range_name, range_bit in (("low", 0), ("high", 1)):
        for code in (0, 63):
            fo, _, q = peak(f"tuning_code{code}_range{range_bit}.txt")
            figure(f"fo_{range_name}_code{code}_mhz", fo / 1e6)
            figure(f"q_{range_name}_code{code}", q)


def passband(name):
    data = table(name, ["frequency", "lp_gain", "bp_gain", "hp_gain"])
    freq = data["frequency"]
    fo, bp_db, q = measure.bandpass_peak(freq, data["bp_gain"])
    gains = {
        "lp": measure.gain_at(freq, data["lp_gain"], fo / 10),
        "bp": bp_db,
        "hp": measure.gain_at(freq, data["hp_gain"], 4 * fo),
    }
    return fo, q, gains


def response_bench():
    for range_name in ("low", "high"):
        fo, q, gains = passband(f"response_{range_name}.txt")
        figure(f"fo_{range_name}_mhz", fo / 1e6)
        figure(f"q_{range_name}", q)
        for output, value in gains.items():
            figure(f"{output}_{range_name}_db", value)
        if range_name == "low":
            figure("passband_min_db", measure.lowest(gains)[1])


# ---------------------------------------------------------------- gm law

def gm_law_bench():
    data = table("gm_law.txt", ["code", "ib_f_ua", "ib_s_ua", "gm_f_us", "gm_s_us",
                                "ib_c_ua", "ia_c_ua", "isq_ua"])
    errors = {}
    for stage in ("f", "s"):
        current = data[f"ib_{stage}_ua"]
        gm = data[f"gm_{stage}_us"]
        errors[stage] = measure.line_error_pct(current, gm)
        figure(f"line_error_{stage}_pct", errors[stage])
        figure(f"drop_{stage}_pct", measure.ratio_drop_pct(current, gm))
        figure(f"km_{stage}_us_per_ua", gm[-1] / current[-1])
    figure("line_error_pct", max(errors.values()))

    for code, ib, ia, isq in zip(data["code"], data["ib_c_ua"], data["ia_c_ua"], data["isq_ua"]):
        if int(code) in (0, 32, 63):
            ideal = ib * ib / (8 * ia)
            figure(f"isq_code{int(code)}_ua", isq)
            figure(f"isq_error_code{int(code)}_pct", 100 * (isq - ideal) / ideal)


# ---------------------------------------------------------------- transient benches

STEP_AT = 4e-6
STEP_SETTLED_FROM = 5.5e-6


def step_bench():
    data = table("step.txt", ["time", "v(lp)"])
    figure("overshoot_pct", measure.overshoot_pct(data["time"], data["v(lp)"], STEP_AT, STEP_SETTLED_FROM))


TRANSIENT_WINDOWS = {"high_powerup": (6e-6, 10e-6), "low": (16e-6, 20e-6), "high_again": (26e-6, 30e-6)}


def transient_bench():
    data = table("transient.txt", ["time", "v(lp)", "v(in)", "i(vcommon)"])
    time = data["time"]
    gains = {}
    for name, (start, stop) in TRANSIENT_WINDOWS.items():
        lp, _ = measure.sine_fit(time, data["v(lp)"], 1e6, start, stop)
        source, _ = measure.sine_fit(time, data["v(in)"], 1e6, start, stop)
        gains[name] = 20 * np.log10(lp / source)
        figure(f"lp_gain_{name}_db", gains[name])
    figure("lp_gain_db", measure.lowest(gains)[1])

    # start-up: lp reaches the bottom of its first settled swing
    start, stop = TRANSIENT_WINDOWS["high_powerup"]
    settled_low = float(np.min(data["v(lp)"][(time >= start) & (time <= stop)]))
    figure("startup_us", 1e6 * measure.first_reach(time, data["v(lp)"], settled_low))
    # the vcm pin must carry gate current only once each window has settled
    settled = np.zeros_like(time, dtype=bool)
    for start, stop in TRANSIENT_WINDOWS.values():
        settled |= (time >= start) & (time <= stop)
    figure("vcm_current_max_na", 1e9 * float(np.max(np.abs(data["i(vcommon)"][settled]))))


POWER_WINDOW = 1e-6


def power_bench():
    data = table("power.txt", ["time", "v(vdd)", "i(vsupply)"])
    time = data["time"]
    stop = time[-1]
    if stop - time[0] < 3 * POWER_WINDOW:
        raise MeasureError("power.txt is too short for two 1 us windows after the ramp")
    power = -data["v(vdd)"] * data["i(vsupply)"]
    late = measure.window_mean(time, power, stop - POWER_WINDOW, stop)
    early = measure.window_mean(time, power, stop - 2 * POWER_WINDOW, stop - POWER_WINDOW)
    figure("power_mw", 1e3 * late)
    figure("supply_current_ma", -1e3 * measure.window_mean(time, data["i(vsupply)"], stop - POWER_WINDOW, stop))
    # settled: the last two windows agree
    figure("power_change_pct", 100 * (late - early) / late)


BENCHES = {
    "range": range_bench,
    "tuning": tuning_bench,
    "response": response_bench,
    "gm_law": gm_law_bench,
    "step": step_bench,
    "transient": transient_bench,
    "power": power_bench,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m donquad.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]]()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

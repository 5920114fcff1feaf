# ----------------------------------------------------------------------
# plots.py  datasheet plots from a sign-off run
# ----------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import textwrap

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.lines import Line2D

from . import measure, model, trim, wrdata
from .bench import LARGE_AMPLITUDES_MVPP, LARGE_LIMIT_DBC, THD_PERIODS, THD_TONE_HZ as TONE_HZ
from .measure import THD_POINTS_PER_PERIOD as TONE_POINTS, MeasureError
from .post import STEP_AT, STEP_SETTLED_FROM as SETTLED_FROM

CORNERS   = ("tt", "slow_cold", "slow_hot", "fast_cold")
CROSSINGS = ("fast_hot_low", "slow_cold_bcs", "fast_cold_wcs", "fast_hot_wcs")
CROSSINGS_COMMAND = ("signoff sim signoff/crossings/crossings.toml trim"
                     " --corner " + ",".join(CROSSINGS) +
                     " --samples 0 -j 2 --out build/signoff/crossings.trim")

COLORS  = {"tt": "tab:blue", "slow_cold": "tab:green", "slow_hot": "tab:red", "fast_cold": "tab:purple"}
MARKERS = {"tt": "o", "slow_cold": "s", "slow_hot": "^", "fast_cold": "v"}
OUTPUTS = {"lp_gain": ("lp", "tab:blue"), "bp_gain": ("bp", "tab:orange"), "hp_gain": ("hp", "tab:green")}

SIZE_IN      = (6.4, 4.0)
DPI          = 100
FOOTER_SIZE  = 6.5
FOOTER_WIDTH = 130      # characters
SPECTRUM_TOP = 10e6
SPECTRUM_FLOOR_DBC = -200
STEP_WINDOW  = (3.5e-6, 6e-6)
FIGURE_LINE  = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


# ---------------------------------------------------------------- reading

def table(path, columns):
    return wrdata.read(path, columns)


def figures(path, names):
    """Named numbers of a command.log, from its lines of the form name = number."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such log")
    found = {}
    with open(path, errors="replace") as log:
        lines = log.read().splitlines()
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in found and found[name] != value:
            raise MeasureError(f"{path}: {name} is given twice, as {found[name]:g} and {value:g}")
        found[name] = value
    for name in names:
        if name not in found:
            written = [line for line in lines if line.strip().startswith(f"{name} =")]
            if written:
                raise MeasureError(f"{path}: {name} is not a number ({written[0].strip()})")
            raise MeasureError(f"{path}: no {name}")
    return {name: found[name] for name in names}


def decibels(path, name, magnitude):
    if np.any(magnitude <= 0):
        raise MeasureError(f"{path}: column {name} is not positive everywhere, so it has no dB value")
    return 20 * np.log10(magnitude)


def code_text(value):
    return f"{int(value)}" if float(value).is_integer() else f"{value:g}"


# ---------------------------------------------------------------- figure

def blank_figure():
    fig = Figure(figsize=SIZE_IN, dpi=DPI)
    FigureCanvasAgg(fig)
    return fig


def new_figure(rows=1, columns=1, **options):
    fig = blank_figure()
    return fig, fig.subplots(rows, columns, **options)


def save(fig, out, name, text, top=1.0):
    """Footer with the run, bench and corners, on the figure and in the PNG's Comment."""
    wrapped = "\n".join(textwrap.fill(line, FOOTER_WIDTH, subsequent_indent="    ",
                                       break_on_hyphens=False, break_long_words=False)
                         for line in text.splitlines())
    fig.text(0.01, 0.01, wrapped, fontsize=FOOTER_SIZE, color="0.35", ha="left", va="bottom")
    height = (FOOTER_SIZE * 1.35 * (wrapped.count("\n") + 1) + 6) / (72 * SIZE_IN[1])
    fig.tight_layout(rect=(0, height, 1, top), pad=0.6)
    path = os.path.join(out, name)
    fig.savefig(path, dpi=DPI, metadata={"Comment": text})
    return path


def footer(label, bench, corners):
    return f"{label}, {bench} bench, {'corner' if len(corners) == 1 else 'corners'} {', '.join(corners)}"


# ---------------------------------------------------------------- plots

def responses(run, out, label):
    fig, ax = new_figure()
    for name, style in (("low", "-"), ("high", "--")):
        path = os.path.join(run, "spec", "response", "tt", f"response_{name}.txt")
        data = table(path, ["frequency", *OUTPUTS])
        for column, (_, color) in OUTPUTS.items():
            ax.semilogx(data["frequency"], decibels(path, column, data[column]),
                        color=color, linestyle=style, linewidth=1.2)

    handles = [Line2D([], [], color=color, label=output) for output, color in OUTPUTS.values()]
    handles += [Line2D([], [], color="0.3", linestyle=style, label=f"{name} range")
                for name, style in (("low", "-"), ("high", "--"))]
    ax.legend(handles=handles, fontsize=8, ncol=2, loc="lower center")
    ax.set_ylim(-60, 10)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title("Outputs over the input pin, code 32", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    return save(fig, out, "responses.png", footer(label, "response", ["tt"]))


def fo_code(run, out, label):
    fig = blank_figure()
    grid = fig.add_gridspec(2, 2, height_ratios=[3, 1.4])
    panels = [fig.add_subplot(grid[0, 0]), fig.add_subplot(grid[0, 1])]
    error_panel = fig.add_subplot(grid[1, :])

    columns = ["code", "range", "fo_mhz", "q", "fo_model_mhz", "q_model", "fo_error_pct"]
    for corner in CORNERS:
        path = os.path.join(run, "spec", "model", corner, "model_codes.txt")
        data = table(path, columns)
        unknown = sorted(set(np.unique(data["range"])) - {0.0, 1.0})
        if unknown:
            raise MeasureError(f"{path}: range {unknown[0]:g} is neither 0 nor 1")
        color = COLORS[corner]
        for range_bit, ax, style in ((0, panels[0], "-"), (1, panels[1], "--")):
            rows = data["range"] == range_bit
            if np.count_nonzero(rows) < 2:
                raise MeasureError(f"{path}: fewer than two codes in range {range_bit}")
            order = np.argsort(data["code"][rows])
            code = data["code"][rows][order]
            ax.plot(code, data["fo_mhz"][rows][order], MARKERS[corner], color=color, markersize=3,
                    markerfacecolor="none", markeredgewidth=0.7)
            ax.plot(code, data["fo_model_mhz"][rows][order], color=color, linewidth=0.9)
            error_panel.plot(code, data["fo_error_pct"][rows][order], color=color, linestyle=style, linewidth=0.9)

    handles = [Line2D([], [], color=COLORS[corner], marker=MARKERS[corner], markerfacecolor="none",
                      markersize=4, label=corner) for corner in CORNERS]
    fig.legend(handles=handles, fontsize=7, ncol=4, loc="upper center", frameon=False)
    for ax, name in zip(panels, ("low", "high")):
        ax.text(0.03, 0.95, f"{name} range\nmarkers transistors, lines model", transform=ax.transAxes,
                fontsize=7, va="top")
        ax.set_xlim(0, 63)
        ax.set_xticks(range(0, 64, 16))
        ax.grid(True, alpha=0.3)
    panels[0].set_ylabel("fo (MHz)")
    error_panel.axhline(0, color="0.5", linewidth=0.6)
    error_panel.set_ylabel("model error (%)", fontsize=8)
    error_panel.set_xlabel("code (error of the high range dashed)")
    error_panel.set_xlim(0, 63)
    error_panel.set_xticks(range(0, 64, 8))
    error_panel.grid(True, alpha=0.3)
    return save(fig, out, "fo_code.png", footer(label, "model", CORNERS), top=0.95)


def gm_ib(run, out, label):
    fig, axes = new_figure(1, 2, sharey=True)
    columns = ["code", "ib_f_ua", "ib_s_ua", "gm_f_us", "gm_s_us", "ib_c_ua", "ia_c_ua", "isq_ua"]
    for corner in CORNERS:
        path = os.path.join(run, "spec", "gm_law", corner, "gm_law.txt")
        data = table(path, columns)
        for ax, stage in zip(axes, ("f", "s")):
            order = np.argsort(data[f"ib_{stage}_ua"])
            ax.plot(data[f"ib_{stage}_ua"][order], data[f"gm_{stage}_us"][order], "o-",
                    color=COLORS[corner], markersize=3, linewidth=1, label=corner)

    for ax, stage in zip(axes, ("F", "S")):
        ax.set_title(f"{stage} stage", fontsize=10)
        ax.set_xlabel("IB (uA)")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("gm (uS)")
    axes[0].legend(fontsize=8)
    return save(fig, out, "gm_ib.png", footer(label, "gm_law", CORNERS))


def trim_error(run, crossings, out, label):
    names = ["code_low", "fo_low_error_pct", "code_high", "fo_high_error_pct"]
    places = [(corner, os.path.join(run, "spec", "trim", corner, "command.log")) for corner in CORNERS]
    places += [(crossing, os.path.join(crossings, "spec", "trim", crossing, "command.log"))
               for crossing in CROSSINGS]
    results = [(place, figures(path, names)) for place, path in places]

    fig, ax = new_figure()
    limit = 100 * trim.TOLERANCE
    for level in (-limit, limit):
        ax.axhline(level, color="tab:red", linewidth=0.9, linestyle=":")
    ranges = (("low",  -0.12, "o", "tab:blue"),
              ("high",  0.12, "s", "tab:orange"))
    for index, (_, result) in enumerate(results):
        for range_name, offset, marker, color in ranges:
            error = result[f"fo_{range_name}_error_pct"]
            ax.plot(index + offset, error, marker, color=color, markersize=5)
            ax.annotate(code_text(result[f"code_{range_name}"]), (index + offset, error),
                        xytext=(4, 3), textcoords="offset points", fontsize=7)
    ax.axvline(len(CORNERS) - 0.5, color="0.6", linewidth=0.6)

    ax.legend(handles=[Line2D([], [], color=color, marker=marker, linestyle="", label=f"{range_name} range")
                       for range_name, _, marker, color in ranges], fontsize=8, loc="lower left")
    ax.set_xticks(range(len(results)))
    ax.set_xticklabels([place for place, _ in results], fontsize=7, rotation=20)
    ax.set_xlim(-0.6, len(results) - 0.4)
    span = max(limit + 0.5, max(abs(result[name]) for _, result in results
                                for name in ("fo_low_error_pct", "fo_high_error_pct")) + 0.5)
    ax.set_ylim(-span, span)
    ax.set_ylabel("trimmed fo error (%)")
    ax.set_title("Trimmed fo at the corners and crossings, chosen code beside each point", fontsize=10)
    ax.grid(True, axis="y", alpha=0.3)
    text = (footer(label, "trim", CORNERS) + f", crossings {', '.join(CROSSINGS)}"
            f"\ncrossings from: {CROSSINGS_COMMAND}")
    return save(fig, out, "trim_error.png", text)


def large_signal(run, out, label):
    names = [f"thd_{amplitude}mvpp_dbc" for amplitude in LARGE_AMPLITUDES_MVPP] + ["input_minus40_mvpp"]
    results = {corner: figures(os.path.join(run, "spec", "large_signal", corner, "command.log"), names)
               for corner in CORNERS}

    fig, ax = new_figure()
    ax.axhline(LARGE_LIMIT_DBC, color="tab:red", linewidth=0.9, linestyle=":")
    for corner, result in results.items():
        thd = [result[f"thd_{amplitude}mvpp_dbc"] for amplitude in LARGE_AMPLITUDES_MVPP]
        ax.semilogx(LARGE_AMPLITUDES_MVPP, thd, marker=MARKERS[corner], color=COLORS[corner], markersize=4,
                    linewidth=1.2, label=f"{corner}, {result['input_minus40_mvpp']:.0f} mVpp at {LARGE_LIMIT_DBC} dBc")
    ax.legend(fontsize=8, loc="upper left")
    ax.set_xlabel("input at 1 MHz (mVpp)")
    ax.set_ylabel("lowpass THD (dBc)")
    ax.set_title("Lowpass THD against input, trimmed to 4.5 MHz", fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    return save(fig, out, "large_signal.png", footer(label, "large_signal", CORNERS))


def thd_spectrum(run, out, label):
    folder = os.path.join(run, "spec", "thd", "tt")
    path = os.path.join(folder, "thd.txt")
    data = table(path, ["time", "v(lp)"])
    code = figures(os.path.join(folder, "command.log"), ["code"])["code"]

    # last whole periods, resampled exactly as the THD figure is
    time, value = data["time"], data["v(lp)"]
    points = THD_PERIODS * TONE_POINTS
    try:
        _, samples = measure.resample(time, value, time[-1] - THD_PERIODS / TONE_HZ, time[-1], points)
        thd = measure.thd_dbc(time, value, TONE_HZ, THD_PERIODS)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / points
    frequency = np.arange(len(spectrum)) * TONE_HZ / THD_PERIODS
    fundamental = spectrum[THD_PERIODS]
    if fundamental <= 0:
        raise MeasureError(f"{path}: no fundamental")
    shown = (frequency > 0) & (frequency <= SPECTRUM_TOP * 1.001)
    level = 20 * np.log10(np.maximum(spectrum[shown] / fundamental, 10 ** (SPECTRUM_FLOOR_DBC / 20)))

    fig, ax = new_figure()
    ax.vlines(frequency[shown] / 1e6, SPECTRUM_FLOOR_DBC, level, color="tab:blue", linewidth=1)
    ax.plot(frequency[shown] / 1e6, level, "o", color="tab:blue", markersize=2.5)
    for harmonic in range(2, 11):
        bin_index = harmonic * THD_PERIODS
        if bin_index < len(spectrum) and frequency[bin_index] <= SPECTRUM_TOP:
            ax.annotate(f"H{harmonic}", (frequency[bin_index] / 1e6, level[bin_index - 1]),
                        xytext=(0, 5), textcoords="offset points", ha="center", fontsize=7)
    ax.set_ylim(SPECTRUM_FLOOR_DBC, 10)
    ax.set_xlim(0, SPECTRUM_TOP / 1e6 + 0.25)
    ax.set_xlabel(f"frequency (MHz), last {THD_PERIODS} periods, rectangular window")
    ax.set_ylabel("lp (dBc)")
    ax.set_title(f"lp spectrum of a 1 MHz tone, code {code_text(code)}, THD {thd:.1f} dBc", fontsize=10)
    ax.grid(True, alpha=0.3)
    return save(fig, out, "thd_spectrum.png", footer(label, "thd", ["tt"]))


def step(run, out, label):
    path = os.path.join(run, "spec", "step", "tt", "step.txt")
    data = table(path, ["time", "v(lp)", "v(in)"])
    time = data["time"]
    if time[0] > STEP_WINDOW[0] or time[-1] < STEP_WINDOW[1]:
        raise MeasureError(f"{path}: time runs from {time[0]:g} to {time[-1]:g} s, "
                           f"short of {STEP_WINDOW[0]:g} to {STEP_WINDOW[1]:g} s")
    try:
        overshoot = measure.overshoot_pct(time, data["v(lp)"], STEP_AT, SETTLED_FROM)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    before = np.nonzero(time <= STEP_AT)[0][-1]
    shown = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])

    fig, ax = new_figure()
    for column, color in (("v(in)", "0.5"), ("v(lp)", "tab:blue")):
        relative = 1e3 * (data[column] - data[column][before])
        ax.plot(1e6 * time[shown], relative[shown], color=color, linewidth=1.2, label=column[2:-1])
    ax.legend(fontsize=8, loc="lower right")
    ax.set_xlim(1e6 * STEP_WINDOW[0], 1e6 * STEP_WINDOW[1])
    ax.set_xlabel("time (us)")
    ax.set_ylabel("change from before the step (mV)")
    ax.set_title(f"Lowpass step, code 63, high range, overshoot {overshoot:.1f} %", fontsize=10)
    ax.grid(True, alpha=0.3)
    return save(fig, out, "step.png", footer(label, "step", ["tt"]))


def noise(run, out, label):
    folder = os.path.join(run, "spec", "model", "tt")
    path = os.path.join(folder, "model_noise.txt")
    data = table(path, ["frequency", "transistors_v2hz", "model_v2hz"])
    code = figures(os.path.join(folder, "command.log"), ["code_low"])["code_low"]
    frequency = data["frequency"]
    start = model.NOISE_BAND[0]
    if frequency[0] > start * 1.001:
        raise MeasureError(f"{path}: the sweep starts at {frequency[0]:g} Hz, above {start:g} Hz")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequency does not rise strictly from above 0")
    kept = frequency >= start * 0.999
    if np.count_nonzero(kept) < 2:
        raise MeasureError(f"{path}: fewer than two points from {start:g} Hz")
    frequency = frequency[kept]

    fig, ax = new_figure()
    twin = ax.twinx()
    for column, name, style in (("transistors_v2hz", "transistors", "-"), ("model_v2hz", "model", "--")):
        density = data[column][kept]
        if np.any(density < 0):
            raise MeasureError(f"{path}: column {column} holds a negative density")
        ax.loglog(frequency, 1e9 * np.sqrt(density), color="tab:blue", linestyle=style, label=f"{name}, density")

        # running integral, trapezoids in log frequency as model.integrate
        steps = 0.5 * (density[1:] * frequency[1:] + density[:-1] * frequency[:-1]) * np.diff(np.log(frequency))
        running = np.sqrt(np.concatenate([[0.0], np.cumsum(steps)]))
        twin.semilogx(frequency, 1e6 * running, color="tab:orange", linestyle=style, label=f"{name}, integral")

    lines = ax.get_legend_handles_labels()
    twin_lines = twin.get_legend_handles_labels()
    ax.legend(lines[0] + twin_lines[0], lines[1] + twin_lines[1], fontsize=7, loc="center left")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("lp noise (nV/sqrt(Hz))", color="tab:blue")
    twin.set_ylabel(f"integral from {start / 1e3:g} kHz (uV rms)", color="tab:orange")
    twin.set_ylim(bottom=0)
    ax.set_title(f"lp noise, low range, code {code_text(code)} (trimmed to {trim.TARGETS['low'] / 1e6:g} MHz)",
                 fontsize=10)
    ax.grid(True, which="both", alpha=0.3)
    return save(fig, out, "noise.png", footer(label, "model", ["tt"]))


# ---------------------------------------------------------------- command

def run_label():
    """The default label: the checked-out commit, with + when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"git cannot name the run ({error}); give --label") from None
    return f"signoff run of {head.stdout.strip()}{'+' if status.stdout.strip() else ''}"


def make_all(run, crossings, out, label):
    for folder, maker in ((run, "signoff run signoff/donquad.toml"), (crossings, "make crossings-trim")):
        if not os.path.isdir(os.path.join(folder, "spec")):
            raise MeasureError(f"{os.path.join(folder, 'spec')}: no such folder; it is written by {maker}")
    os.makedirs(out, exist_ok=True)
    written = [responses(run, out, label),
               fo_code(run, out, label),
               gm_ib(run, out, label),
               trim_error(run, crossings, out, label),
               thd_spectrum(run, out, label),
               large_signal(run, out, label),
               step(run, out, label),
               noise(run, out, label)]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m donquad.plots",
                                     description="Datasheet plots from the run folders of a sign-off run.")
    parser.add_argument("--run", default="build/signoff/donquad", help="run of signoff/donquad.toml")
    parser.add_argument("--crossings", default="build/signoff/crossings.trim", help="output of make crossings-trim")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs")
    parser.add_argument("--label", help="run named in each footer (default: signoff run of the git HEAD)")
    options = parser.parse_args(argv)
    try:
        label = options.label if options.label is not None else run_label()
        for path in make_all(options.run, options.crossings, options.out, label):
            print(f"wrote {path}")
    except (MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

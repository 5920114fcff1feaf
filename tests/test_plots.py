# ----------------------------------------------------------------------
# test_plots.py  datasheet plots on a small made-up run
# ----------------------------------------------------------------------
import os
import re

import matplotlib  # noqa: F401  a missing matplotlib must fail these tests
import numpy as np
import pytest
from PIL import Image

from donquad import bench, plots
from donquad.measure import MeasureError

LABEL = "signoff run of test0001"
NAMES = ["responses.png", "fo_code.png", "gm_ib.png", "trim_error.png",
         "thd_spectrum.png", "large_signal.png", "step.png", "noise.png"]


def write_table(path, header, rows):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as table:
        table.write(" ".join(header) + "\n")
        for row in rows:
            table.write(" ".join(f"{value:.8g}" for value in row) + "\n")


def write_log(path, values):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as log:
        log.write("Note: no compatibility mode selected!\n")
        for name, value in values.items():
            log.write(f"{name} = {value}\n")


def lowpass(frequency, fo):
    s = 1j * frequency / fo
    return np.abs(1 / (s * s + s + 1))


@pytest.fixture
def run(tmp_path):
    spec = tmp_path / "run" / "spec"
    crossings = tmp_path / "crossings" / "spec"

    # response at tt
    frequency = np.logspace(5, 8, 7)
    for name, fo in (("low", 4.5e6), ("high", 9e6)):
        gain = lowpass(frequency, fo)
        write_table(str(spec / "response" / "tt" / f"response_{name}.txt"),
                    ["frequency", "lp_gain", "bp_gain", "hp_gain"],
                    zip(frequency, gain, gain * frequency / fo, gain * (frequency / fo) ** 2))

    # model and gm law at the corners
    for number, corner in enumerate(plots.CORNERS):
        rows = [(code, bit, (bit + 1) * (2.6 + 0.1 * code + number), 1.0,
                 (bit + 1) * (2.61 + 0.1 * code + number), 1.0, 0.3)
                for bit in (0, 1) for code in (0, 1, 2)]
        write_table(str(spec / "model" / corner / "model_codes.txt"),
                    ["code", "range", "fo_mhz", "q", "fo_model_mhz", "q_model", "fo_error_pct"], rows)
        rows = [(code, 21 + code / 2, 21 + code / 2, 100 + 3 * code, 100 + 3 * code, 21, 24, 2 + code / 20)
                for code in (0, 32, 63)]
        write_table(str(spec / "gm_law" / corner / "gm_law.txt"),
                    ["code", "ib_f_ua", "ib_s_ua", "gm_f_us", "gm_s_us", "ib_c_ua", "ia_c_ua", "isq_ua"], rows)
        thd = {f"thd_{amplitude}mvpp_dbc": -65 + 20 * np.log10(amplitude / 100)
               for amplitude in bench.LARGE_AMPLITUDES_MVPP}
        write_log(str(spec / "large_signal" / corner / "command.log"), {**thd, "input_minus40_mvpp": 1778.3})
        write_log(str(spec / "trim" / corner / "command.log"),
                  {"code_low": 25, "fo_low_error_pct": 0.7, "code_high": 24, "fo_high_error_pct": -0.6})
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    write_table(str(spec / "model" / "tt" / "model_noise.txt"),
                ["frequency", "transistors_v2hz", "model_v2hz"],
                zip(frequency, 1e-13 * 1e4 / frequency, 1.1e-13 * 1e4 / frequency))
    write_log(str(spec / "model" / "tt" / "command.log"), {"code_low": 25, "noise_uv": 141.4})

    # crossings
    for crossing in plots.CROSSINGS:
        write_log(str(crossings / "trim" / crossing / "command.log"),
                  {"code_low": 20, "fo_low_error_pct": -0.7, "code_high": 19, "fo_high_error_pct": 1.1})

    # THD tone over its last four periods and the step
    time = np.arange(4e-6, 8e-6 + 1e-12, 25e-9)
    tone = 0.04 * np.sin(2 * np.pi * 1e6 * time) + 4e-5 * np.sin(4 * np.pi * 1e6 * time)
    write_table(str(spec / "thd" / "tt" / "thd.txt"), ["time", "v(lp)"], zip(time, 1.65 + tone))
    write_log(str(spec / "thd" / "tt" / "command.log"), {"code": 25, "thd_lp_dbc": -60})
    time = np.array([0, 3.5, 3.9, 4.0, 4.001, 4.05, 4.2, 5.5, 5.8, 6.0]) * 1e-6
    lp = np.where(time > 4e-6, 1.69, 1.65) + np.where(np.isclose(time, 4.05e-6), 0.005, 0)
    write_table(str(spec / "step" / "tt" / "step.txt"), ["time", "v(lp)", "v(in)"],
                zip(time, lp, np.where(time > 4e-6, 1.70, 1.65)))

    return tmp_path


def arguments(folder):
    return ["--run", str(folder / "run"), "--crossings", str(folder / "crossings"),
            "--out", str(folder / "plots"), "--label", LABEL]


def test_every_plot_is_written_with_its_label(run):
    assert plots.main(arguments(run)) == 0

    for name in NAMES:
        path = run / "plots" / name
        with open(path, "rb") as png:
            assert png.read(8) == b"\x89PNG\r\n\x1a\n"
        with Image.open(path) as image:
            assert image.size == (640, 400)
            assert LABEL in image.text["Comment"]
        assert os.path.getsize(path) < 150e3
    with Image.open(run / "plots" / "trim_error.png") as image:
        assert "signoff sim signoff/crossings/crossings.toml trim" in image.text["Comment"]


def test_missing_table_stops_with_its_name(run, capsys):
    missing = run / "run" / "spec" / "step" / "tt" / "step.txt"
    os.remove(missing)

    assert plots.main(arguments(run)) == 1
    assert str(missing) in capsys.readouterr().err
    assert not (run / "plots" / "step.png").exists()


def test_missing_column_and_garbled_number_name_the_table(run):
    path = run / "run" / "spec" / "gm_law" / "slow_hot" / "gm_law.txt"
    path.write_text("code ib_f_ua ib_s_ua gm_f_us gm_s_us ib_c_ua ia_c_ua\n0 1 1 1 1 1 1\n1 2 2 2 2 2 2\n")
    with pytest.raises(MeasureError, match=re.escape(f"{path}: no column isq_ua")):
        plots.gm_ib(str(run / "run"), str(run), LABEL)

    path = run / "run" / "spec" / "response" / "tt" / "response_high.txt"
    path.write_text("frequency lp_gain bp_gain hp_gain\n1e5 1 0.1 0.01\n1e6 nan 1 0.1\n")
    with pytest.raises(MeasureError, match=re.escape(f"{path}:3: nan or inf")):
        plots.responses(str(run / "run"), str(run), LABEL)


def test_command_log_figures(run):
    path = run / "crossings" / "spec" / "trim" / "fast_hot_wcs" / "command.log"
    path.write_text("code_low = 37\nfo_low_error_pct = -0.2\ncode_high = 37\n"
                    "fo_high_error_pct = nan\nvdd = 3.0 V\n")
    with pytest.raises(MeasureError, match=re.escape(f"{path}: fo_high_error_pct is not a number")):
        plots.trim_error(str(run / "run"), str(run / "crossings"), str(run), LABEL)

    path.write_text("code_low = 37\nfo_low_error_pct = -0.2\ncode_high = 37\n")
    with pytest.raises(MeasureError, match=re.escape(f"{path}: no fo_high_error_pct")):
        plots.trim_error(str(run / "run"), str(run / "crossings"), str(run), LABEL)

    assert plots.figures(str(path), ["code_low", "fo_low_error_pct"]) == {"code_low": 37, "fo_low_error_pct": -0.2}


def test_run_folder_must_exist(tmp_path, capsys):
    assert plots.main(["--run", str(tmp_path / "none"), "--crossings", str(tmp_path),
                       "--out", str(tmp_path / "plots"), "--label", LABEL]) == 1
    assert str(tmp_path / "none" / "spec") in capsys.readouterr().err


def test_large_signal_stops_on_a_missing_amplitude(run):
    path = run / "run" / "spec" / "large_signal" / "slow_hot" / "command.log"
    path.write_text("thd_100mvpp_dbc = -65\ninput_minus40_mvpp = 1200\n")
    with pytest.raises(MeasureError, match=re.escape(f"{path}: no thd_200mvpp_dbc")):
        plots.large_signal(str(run / "run"), str(run), LABEL)

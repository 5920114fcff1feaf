# ----------------------------------------------------------------------
# test_model.py  model equations, gm law fit and block tables
# ----------------------------------------------------------------------
import math
import os
import shutil

import numpy as np
import pytest

from donquad import model, model_bench, wrdata
from donquad.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GM = 200e-6
C = 6e-12


def ideal(**changes):
    values = dict(gm_f=GM, gm_s_plus=GM, gm_s_minus=GM, c1=C, c2=C, r_source=1e-3)
    values.update(changes)
    return model.Filter(**values)


# ---------------------------------------------------------------- hand cases

def test_natural_frequency_is_gm_over_c():
    assert model.natural_frequency(GM, GM, GM, GM, C, C) == pytest.approx(GM / C)
    fo, q = model.peak(ideal())
    assert fo == pytest.approx(GM / C / (2 * math.pi), rel=1e-4)


def test_equal_gm_and_c_give_q_of_one_and_unit_gain():
    assert model.quality(GM, GM, GM, GM, C, C) == pytest.approx(1.0)
    assert model.passband_gain(GM, GM) == pytest.approx(1.0)
    _, q = model.peak(ideal())
    assert q == pytest.approx(1.0, rel=1e-3)


def test_twice_c2_gives_q_of_one_over_root_two():
    assert model.quality(GM, GM, GM, GM, C, 2 * C) == pytest.approx(1 / math.sqrt(2))
    fo, q = model.peak(ideal(c2=2 * C))
    assert q == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert fo == pytest.approx(GM / (C * math.sqrt(2)) / (2 * math.pi), rel=1e-3)


def test_lowpass_gain_is_one_and_highpass_falls_at_low_frequency():
    out = model.responses([1e3, 1e9], ideal())
    assert abs(out["lp"][0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(out["hp"][0]) < 1e-6
    assert abs(out["hp"][1]) == pytest.approx(1.0, rel=1e-3)


def test_bp_reads_through_its_own_buffer():
    fo = GM / C / (2 * math.pi)
    slow_lp = ideal(buffer_gain=0.8, buffer_pole=fo)
    out = model.responses([fo], slow_lp)
    assert abs(out["bp"][0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(out["lp"][0]) == pytest.approx(0.8 / math.sqrt(2), rel=1e-4)

    # a bp pole at 10 fo moves the Q = 1 peak down by about (1/10)^2 / 4
    found, _ = model.peak(ideal(bp_buffer_pole=10 * fo))
    assert (found - fo) / fo == pytest.approx(-0.0025, rel=0.1)


def test_one_integrator_makes_kt_over_c():
    temp = 27.0
    kt = model.BOLTZMANN * (temp + 273.15)
    freq = np.logspace(1, 11, 2001)
    density = model.noise_density(freq, ideal(), {"f2": model.Noise(4 * kt * GM)},
                                  temp=temp, source_resistance=False)
    assert model.integrate(freq, density) ** 2 == pytest.approx(kt / C, rel=0.01)


def test_dynamic_range_of_100_mvpp():
    assert model.dynamic_range_db(35.355e-6) == pytest.approx(60.0, abs=1e-3)


def test_dac_design_law():
    assert model.ib_design(0, 21.0, 52.5) == pytest.approx(21.0)
    assert model.ib_design(32, 21.0, 52.5) == pytest.approx(37.0)
    assert model.ib_design(63, 21.0, 52.5) == pytest.approx(52.5)
    with pytest.raises(MeasureError):
        model.ib_design(64, 21.0, 52.5)


# ---------------------------------------------------------------- gm law fit

def test_fit_recovers_a_synthetic_gm_law():
    ib = np.array([21.0, 25.0, 29.0, 33.0, 37.0, 41.0, 45.0, 49.0, 52.5])
    gm = model.gm_law(ib, 1.52, 0.0173)
    scale, c, theta = model.fit_gm_law(ib, gm)
    assert scale == pytest.approx(1.52, rel=1e-4)
    assert c == pytest.approx(0.0173, rel=1e-3)
    assert theta == pytest.approx(0.0, abs=1e-5)


def test_fit_recovers_the_loss_at_large_overdrive():
    ib = np.array([21.0, 25.0, 29.0, 33.0, 37.0, 41.0, 45.0, 49.0, 52.5])
    gm = model.gm_law(ib, 2.7, 0.038, 0.0095)
    scale, c, theta = model.fit_gm_law(ib, gm)
    assert theta == pytest.approx(0.0095, rel=1e-2)
    assert np.max(np.abs(model.gm_law(ib, scale, c, theta) / gm - 1)) < 1e-4
    # without the loss term the same points leave a residual of percents
    two = model.fit_shape(ib, gm)
    assert np.max(np.abs(model.gm_law(ib, two[0], two[1]) / gm - 1)) > 5e-3


def test_fit_refuses_too_few_or_bad_points():
    with pytest.raises(MeasureError, match="four points"):
        model.fit_gm_law([21.0, 30.0, 52.5], [100.0, 150.0, 290.0])
    with pytest.raises(MeasureError, match="positive"):
        model.fit_gm_law([21.0, 30.0, 40.0, 52.5], [100.0, float("nan"), 200.0, 290.0])


# ---------------------------------------------------------------- bad block tables

def test_missing_block_table_fails_clearly(tmp_path):
    with pytest.raises(MeasureError, match="model_ib.txt: no such table"):
        model_bench.read_blocks(str(tmp_path), {})


def test_garbled_block_table_fails_clearly(tmp_path):
    shutil.copy(os.path.join(CASES, "model_ib_garbled.txt"), tmp_path / "model_ib.txt")
    with pytest.raises(MeasureError, match=r"model_ib.txt:4: not a number"):
        model_bench.read_blocks(str(tmp_path), {})


def test_block_table_with_codes_missing_fails_clearly(tmp_path):
    shutil.copy(os.path.join(CASES, "model_ib_codes_missing.txt"), tmp_path / "model_ib.txt")
    with pytest.raises(MeasureError, match="holds codes"):
        model_bench.read_blocks(str(tmp_path), {})


def test_cut_rawfile_fails_clearly():
    with pytest.raises(MeasureError, match="7 values where 8 were expected"):
        wrdata.read_raw(os.path.join(CASES, "model_noise_cut_raw.txt"))


# ---------------------------------------------------------------- netlists

def test_top_level_loads_are_summed_from_the_wiring():
    wires, extra = model_bench.top_level(os.path.join(ROOT, "cells", "donquad.spice"),
                                         os.path.join(CASES, "top_wiring.spice"))
    expected = {"in": 30e-15, "hp": 52e-15, "bp": 80e-15, "lp": 82e-15}
    assert set(wires) == set(expected)
    for node, value in expected.items():
        assert wires[node] == pytest.approx(value)
    assert extra.startswith("xextra extra 0 cap_cmim w=")


def test_top_level_without_wiring_on_a_node_fails(tmp_path):
    path = tmp_path / "wired.spice"
    text = open(os.path.join(CASES, "top_wiring.spice")).read()
    path.write_text("\n".join(line for line in text.splitlines() if "bp_core" not in line))
    with pytest.raises(MeasureError, match="bp_core"):
        model_bench.top_level(os.path.join(ROOT, "cells", "donquad.spice"), str(path))


def test_top_level_without_its_capacitor_fails(tmp_path):
    path = tmp_path / "donquad.spice"
    text = open(os.path.join(ROOT, "cells", "donquad.spice")).read()
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xcap_q")))
    with pytest.raises(MeasureError, match="xcap_q"):
        model_bench.top_level(str(path), os.path.join(CASES, "top_wiring.spice"))


def test_noise_classes_of_vdta_devices():
    nmos, pmos = "sg13_hv_nmos", "sg13_hv_pmos"
    assert model_bench.vdta_class(["xgm_f_loadp", "p", "xgm_f_tail", "vss"], nmos) == "input pairs"
    assert model_bench.vdta_class(["vss", "isq_f", "xgm_f_tail", "vss"], nmos) == "tail mirrors"
    assert model_bench.vdta_class(["vss", "xgm_s_mirn", "xp", "vss"], nmos) == "NMOS output mirrors"
    assert model_bench.vdta_class(["vdd", "xgm_s_loadp", "xp", "vdd"], pmos) == "PMOS loads"
    assert model_bench.vdta_class(["vdd", "xsquare_f_p", "xsquare_f_q", "vdd"], pmos) == "squarers"
    assert model_bench.vdta_class(["vss", "vss", "vss", "vss"], nmos) == "dummies"
    assert model_bench.vdta_class(["term", "pd", "vdd", "vdd"], pmos) == "PMOS loads"


@pytest.mark.parametrize("vector, name", [
    ("onoise_n.xdut.xvdta1.xgm_f.xcopyn.nsg13_hv_pmos", "PMOS loads"),
    ("onoise_n.xdut.xvdta2.xgm_s.xsinkp.nsg13_hv_nmos", "NMOS output mirrors"),
    ("onoise_n.xdut.xvdta2.xgm_s.xpairn.nsg13_hv_nmos", "input pairs"),
    ("onoise_n.xdut.xvdta1.xgm_f.xtaild.nsg13_hv_nmos", "tail mirrors"),
    ("onoise_n.xdut.xvdta1.xsquare_s.xmpp.nsg13_hv_pmos", "squarers"),
])
def test_noise_classes_of_the_vdta_schematic(vector, name):
    devices = {"xterm_n": (["zc", "zc", "vss", "vss"], "sg13_hv_nmos")}
    assert model_bench.noise_class(vector, devices) == name


@pytest.mark.parametrize("vector, name", [
    ("onoise_n.xdut.xbanks.xm1.nsg13_hv_nmos", "range switches"),
    ("onoise_n.xdut.xbanks.xm4.nsg13_hv_pmos", "range gates"),
    ("onoise_n.xdut.xbanks.x10.nr1", "leakers"),
    ("onoise_r.xdut.xbanks.x3.r1", "MIM series resistance"),
    ("onoise_n.xdut.xbanks.xswitch2.nsg13_hv_nmos", "range switches"),
])
def test_noise_classes_of_the_extracted_banks(vector, name):
    netlist = """.subckt cap_pair vdd vss top1 top2 range released
X3 bottom1 top1 cap_cmim l=38.6u w=38.6u
X10 bottom1 net_1 vss rhigh l=25u w=0.5u
XM1 bottom1 gate1 vss vss sg13_hv_nmos w=1.4e-05 l=0.45u ng=4
XM4 gate2 range vdd vdd sg13_hv_pmos w=2e-06 l=0.45u ng=1
C1 bottom1 vss 1f
.ends cap_pair
"""
    devices = model_bench.bank_devices(netlist)
    assert model_bench.noise_class(vector, devices) == name


def test_unknown_device_of_the_vdta_schematic_fails():
    with pytest.raises(MeasureError, match="no known device"):
        model_bench.noise_class("onoise_n.xdut.xvdta1.xgm_f.xextra.nsg13_hv_nmos", {})


def test_device_totals_leave_out_generators():
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xbuf_lp.xm_ref.nsg13_hv_nmos",
             "onoise_n.xdut.xbuf_lp.xm_ref.nsg13_hv_nmos_idid", "onoise_rinput"]
    assert model_bench.device_totals(names) == ["onoise_n.xdut.xbuf_lp.xm_ref.nsg13_hv_nmos",
                                                "onoise_rinput"]

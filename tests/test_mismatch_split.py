# ----------------------------------------------------------------------
# test_mismatch_split.py  fo mismatch split by device class
# ----------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

from donquad import mismatch_split as split
from donquad.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def biquad_bandpass(freq, fo, q):
    s = 2j * np.pi * freq
    wo = 2 * np.pi * fo
    return np.abs(s * wo / q / (s * s + s * wo / q + wo * wo))


# ---------------------------------------------------------------- peak in a narrow window

@pytest.mark.parametrize("fo, centre", [(4.26e6, 4.26e6), (4.25e6, 4.3e6), (4.32e6, 4.28e6)])
def test_peak_frequency_known_answer(fo, centre):
    freq = np.linspace(0.98 * centre, 1.02 * centre, 11)
    assert split.peak_frequency(freq, 0.9 * biquad_bandpass(freq, fo, 1.0)) == pytest.approx(fo, rel=1e-5)


def test_peak_frequency_resolves_a_small_shift():
    freq = np.linspace(0.98 * 4.26e6, 1.02 * 4.26e6, 11)
    base = split.peak_frequency(freq, biquad_bandpass(freq, 4.26e6, 1.0))
    moved = split.peak_frequency(freq, biquad_bandpass(freq, 4.26e6 * (1 + 1e-5), 1.0))
    assert (moved / base - 1) == pytest.approx(1e-5, rel=2e-2)


def test_peak_frequency_at_window_edge_fails():
    freq = np.linspace(4.0e6, 4.2e6, 11)
    with pytest.raises(MeasureError):
        split.peak_frequency(freq, biquad_bandpass(freq, 4.5e6, 1.0))


@pytest.mark.parametrize("freq, magnitude", [
    ([1, 2, 3, 4], [1, 2, 2, 1]),
    ([1, 2, 3, 4, 5], [1, 2, np.nan, 2, 1]),
    ([1, 2, 4, 3, 5], [1, 2, 3, 2, 1]),
    ([1, 2, 3, 4, 5], [1, 2, -3, 2, 1]),
    ([1, 2, 3, 4, 5], [3, 1, 2, 1, 3]),
])
def test_peak_frequency_garbled_input_fails(freq, magnitude):
    with pytest.raises(MeasureError):
        split.peak_frequency(freq, magnitude)


# ---------------------------------------------------------------- steps and their sum

def test_step_terms_known_answer():
    fo = 4.26e6
    linear, quadratic = split.step_terms(fo, fo * (1 + 0.003 + 0.0004), fo * (1 - 0.003 + 0.0004))
    assert linear == pytest.approx(0.003, rel=1e-9)
    assert quadratic == pytest.approx(0.0004, rel=1e-9)


def test_step_terms_keep_the_sign():
    linear, _ = split.step_terms(4.26e6, 4.25e6, 4.27e6)
    assert linear == pytest.approx(-0.01 / 4.26, rel=1e-9)


@pytest.mark.parametrize("values", [(0.0, 4.2e6, 4.3e6), (4.26e6, -4.2e6, 4.3e6), (4.26e6, np.nan, 4.3e6)])
def test_step_terms_refuse_a_non_frequency(values):
    with pytest.raises(MeasureError):
        split.step_terms(*values)


def test_combine_known_answer():
    classes, total = split.combine([("pairs", 0.003, 0.0), ("tails", 0.004, 0.0)])
    assert total == pytest.approx(0.5, rel=1e-9)
    assert classes["pairs"][0] == pytest.approx(0.3, rel=1e-9)
    assert classes["pairs"][1] == pytest.approx(0.36, rel=1e-9)
    assert classes["tails"][1] == pytest.approx(0.64, rel=1e-9)


def test_combine_adds_devices_of_a_class_in_quadrature_and_counts_the_square_twice():
    classes, total = split.combine([("tails", 0.003, 0.0), ("tails", -0.004, 0.0), ("pairs", 0.0, 0.001)])
    assert classes["tails"][0] == pytest.approx(0.5, rel=1e-9)
    assert classes["pairs"][0] == pytest.approx(100 * math.sqrt(2) * 0.001, rel=1e-9)
    assert classes["pairs"][2] == pytest.approx(0.1, rel=1e-9)
    assert total == pytest.approx(100 * math.sqrt(0.003 ** 2 + 0.004 ** 2 + 2 * 0.001 ** 2), rel=1e-9)


def test_combine_does_not_depend_on_the_order():
    terms = [("pairs", 0.001, 0.0), ("tails", 0.004, 0.0002), ("pairs", 0.002, 0.0)]
    assert split.combine(terms) == split.combine(terms[::-1])


@pytest.mark.parametrize("terms", [[], [("pairs", np.nan, 0.0)], [("pairs", 0.0, 0.0)]])
def test_combine_refuses_nothing_to_combine(terms):
    with pytest.raises(MeasureError):
        split.combine(terms)


# ---------------------------------------------------------------- kit coefficients

MOS_VALUES = """* mismatch
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
"""


def mos_law(kind):
    return (f"Nsg13_hv_{kind} d g s b sg13g2_hv_{kind}_psp\n"
            f"+ w='agauss(w, sg13g2_hv_{kind}_dw_mm, (mm_ok != 1 ? 0 : 1))'\n"
            f"+ l='agauss(l, sg13g2_hv_{kind}_dl_mm, (mm_ok != 1 ? 0 : 1))'\n"
            f"+ delvto='agauss(0, sg13g2_hv_{kind}_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n"
            f"+ factuo='agauss(1, sg13g2_hv_{kind}_factuo_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n")


CAP_LAW = """.subckt cap_cmim PLUS MINUS
.param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'
  C1 1 MINUS cmim_core l=l/sf w=w/sf scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'
.ends cap_cmim
"""


RPPD_LAW = """.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 trise=0 m=1 sw_et=0
NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for w
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for l
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd
"""
RESISTOR_LAW = RPPD_LAW + RPPD_LAW.replace("rppd", "rhigh").replace("smm_rsh=1.5", "smm_rsh=5")


def write_kit(folder, values=MOS_VALUES, law=None, caps=CAP_LAW, resistors=RESISTOR_LAW):
    (folder / split.MOS_FILE).write_text(values)
    (folder / split.MOS_LAW_FILE).write_text(law if law is not None else mos_law("nmos") + mos_law("pmos"))
    (folder / split.CAP_FILE).write_text(caps)
    (folder / split.RESISTOR_FILE).write_text(resistors)
    return str(folder)


def test_kit_coefficients_known_answer(tmp_path):
    coefficients = split.kit_coefficients(write_kit(tmp_path))
    assert coefficients["nmos"] == {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9}
    assert coefficients["pmos"]["delvto"] == 0.0045
    assert coefficients["pmos"]["factuo"] == 0.004
    assert coefficients["cmim"] == 0.01
    assert coefficients["resistors"]["rppd"] == {"rsh": 1.5, "w": 0.01, "l": 0.01}
    assert coefficients["resistors"]["rhigh"]["rsh"] == 5


def test_kit_coefficients_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no"):
        split.kit_coefficients(str(tmp_path))


def test_kit_coefficients_missing_parameter_fails(tmp_path):
    values = MOS_VALUES.replace(".param sg13g2_hv_pmos_factuo_mm  = 0.004\n", "")
    with pytest.raises(MeasureError, match="pmos_factuo"):
        split.kit_coefficients(write_kit(tmp_path, values=values))


def test_kit_coefficients_garbled_value_fails(tmp_path):
    values = MOS_VALUES.replace("= 0.007", "= 0.0o7")
    with pytest.raises(MeasureError):
        split.kit_coefficients(write_kit(tmp_path, values=values))


def test_kit_coefficients_other_area_law_fails(tmp_path):
    law = (mos_law("nmos") + mos_law("pmos")).replace("sqrt(m*l*w*1e12)", "(m*l*w*1e12)")
    with pytest.raises(MeasureError, match="area"):
        split.kit_coefficients(write_kit(tmp_path, law=law))


def test_kit_coefficients_other_resistor_law_fails(tmp_path):
    resistors = RPPD_LAW + RPPD_LAW.replace("rppd", "rhigh").replace("nsmm_w='gauss(1, 1,", "nsmm_w='gauss(1, 0.5,")
    with pytest.raises(MeasureError, match="nsmm_w"):
        split.kit_coefficients(write_kit(tmp_path, resistors=resistors))


def test_kit_coefficients_without_rhigh_fails(tmp_path):
    with pytest.raises(MeasureError, match="rhigh"):
        split.kit_coefficients(write_kit(tmp_path, resistors=RPPD_LAW))


def test_sigmas_known_answer():
    coefficients = {"nmos": {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9}}
    pair = {"name": "pair", "kind": "nmos", "w": 10.5e-6, "l": 1e-6, "mult": 1.0}
    sigmas = split.mos_sigmas(pair, coefficients)
    assert sigmas["delvto"] == pytest.approx(0.007 / math.sqrt(10.5), rel=1e-9)
    assert sigmas["factuo"] == pytest.approx(0.005 / math.sqrt(10.5), rel=1e-9)
    assert sigmas["l"] == 3e-9 and sigmas["w"] == 3e-9
    assert split.cap_sigma({"name": "c", "w": 50.0, "l": 50.0}, {"cmim": 0.01}) == pytest.approx(2e-4, rel=1e-9)


# ---------------------------------------------------------------- listing and classes

def test_listing_devices_reads_mos_mim_and_rppd():
    mos, caps, resistors = split.listing_devices(open(case("split_listing.txt")).read())
    assert [device["path"] for device in mos] == ["xdut.xvdta1.xm44", "xdut.xdac.xmp_f1_b"]
    tail = mos[0]
    assert tail["kind"] == "nmos" and mos[1]["kind"] == "pmos"
    assert tail["nets"] == ["xdut.xvdta1.isq_f", "xdut.xvdta1.isq_f", "0", "0"]
    assert tail["w"] == pytest.approx(12e-6) and tail["l"] == pytest.approx(1.5e-6)
    assert tail["mult"] == 1.0 and tail["delvto"] == 0.0 and tail["factuo"] == 1.0
    assert caps == [{"name": "c.xdut.xcap1.xfixed.c1", "path": "xdut.xcap1.xfixed",
                     "w": pytest.approx(50.84), "l": pytest.approx(50.84), "scale": 1.0}]
    assert resistors == [{"name": "n.xdut.xbuf_bp.xr_sink.nr1", "path": "xdut.xbuf_bp.xr_sink", "kind": "rppd",
                          "w": pytest.approx(40.006e-6), "l": pytest.approx(154e-6)}]


def test_listing_with_an_unknown_kit_device_fails():
    with pytest.raises(MeasureError, match="sg13g2_lv_nmos_psp"):
        split.listing_devices(open(case("split_listing_lv_device.txt")).read())


def test_listing_without_a_width_fails():
    with pytest.raises(MeasureError, match="no w="):
        split.listing_devices(open(case("split_listing_no_width.txt")).read())


def test_empty_listing_fails():
    with pytest.raises(MeasureError):
        split.listing_devices(open(case("empty.txt")).read())


@pytest.mark.parametrize("nets, kind, expected", [
    (["isq_f", "isq_f", "vss", "vss"], "nmos", "tails"),
    (["vss", "isq_s", "xgm_s_tail", "vss"], "nmos", "tails"),
    (["xgm_f_loadp", "p", "xgm_f_tail", "vss"], "nmos", "pairs"),
    (["xgm_f_tail", "n", "xgm_f_loadn", "vss"], "nmos", "pairs"),
    (["vdd", "xgm_s_loadn", "xn", "vdd"], "pmos", "PMOS loads and copies"),
    (["vss", "xgm_f_mirp", "zc", "vss"], "nmos", "NMOS sink mirrors"),
    (["vdd", "xsquare_f_p", "xsquare_f_q", "vdd"], "pmos", "sum mirrors"),
    (["ibf", "ibf", "vss", "vss"], "nmos", "squarer loops and replicas"),
    (["isq_f", "xsquare_f_vk", "xsquare_f_q", "xsquare_f_q"], "pmos", "squarer loops and replicas"),
    (["vdd", "pdb", "xsquare_f_p", "vdd"], "pmos", "other"),
    (["zc", "zc", "vss", "vss"], "nmos", "other"),
    (["vss", "vss", "vss", "vss"], "nmos", None),
])
def test_vdta_class_known_nets(nets, kind, expected):
    assert split.vdta_class(nets, kind) == expected


def test_vdta_class_unknown_device_fails():
    with pytest.raises(MeasureError, match="fits no class"):
        split.vdta_class(["a", "b", "c", "vss"], "nmos")


def test_device_group_by_block():
    vdta = {"xm44": ["isq_f", "isq_f", "vss", "vss"]}
    assert split.device_group("xdut.xvdta2.xm44", [], "nmos", vdta) == ("tails", "xvdta2 tails")
    assert split.device_group("xdut.xvdta1.xgm_f.xpairp", [], "nmos", {}) == ("pairs", "xvdta1 pairs")
    assert split.device_group("xdut.xvdta1.xsquare_s.xmpq", [], "pmos", {}) == ("sum mirrors", "xvdta1 sum mirrors")
    assert split.device_group("xdut.xdac.xmp_s2_4", [], "pmos", {}) == ("DAC legs", "IB legs")
    assert split.device_group("xdut.xdac.xmp_ref", [], "pmos", {}) == ("DAC legs", "IB reference")
    assert split.device_group("xdut.xdac.xmp_ia3", [], "pmos", {}) == ("DAC legs", "IA legs")
    assert split.device_group("xdut.xdac.xmp_buf1", [], "pmos", {}) == ("other", "buffer bias")
    assert split.device_group("xdut.xbuf_lp.xm_sf", [], "nmos", {}) == ("other", "xbuf_lp")
    assert split.device_group("xdut.xdummy_n", [], "nmos", {}) == ("other", "xdummy_n")
    assert split.cap_group("xdut.xcap_q") == ("capacitors", "xcap_q")
    assert split.cap_group("xdut.xdac.xc_gp") == ("other", "xdac capacitors")
    assert split.resistor_group("xdut.xdac.xr_gn") == ("other", "xdac resistors")
    assert split.resistor_group("xdut.xbanks.xleak2a") == ("other", "xbanks resistors")
    with pytest.raises(MeasureError):
        split.resistor_group("xdut.xvdta1.xr_new")


@pytest.mark.parametrize("ids, vgt, expected", [
    (1e-13, -0.6, True),
    (0.0, 2.65, False),
    (5e-9, -0.1, False),
    (-2e-6, 0.3, False),
])
def test_off_means_below_threshold_and_no_current(ids, vgt, expected):
    assert split.off(ids, vgt) is expected


@pytest.mark.parametrize("path", ["xdut.xvdta1.xm99", "xdut.xdac.xmp_new", "xdut.xtuner.xm1", "xother.xm1"])
def test_device_group_unknown_device_fails(path):
    with pytest.raises(MeasureError):
        split.device_group(path, [], "nmos", {"xm44": ["isq_f", "isq_f", "vss", "vss"]})


def test_vdta_devices_without_subcircuit_fails():
    with pytest.raises(MeasureError, match="no vdta"):
        split.vdta_devices(".subckt other a b\n.ends\n")


# ---------------------------------------------------------------- appended sweeps

def test_read_blocks_reads_every_sweep():
    blocks = split.read_blocks(case("split_steps.txt"), 2, 3)
    assert len(blocks) == 2
    assert list(blocks[1][0]) == [4.1e6, 4.2e6, 4.3e6]
    assert list(blocks[1][1]) == [0.89, 0.93, 0.92]


@pytest.mark.parametrize("name, count, points", [
    ("split_steps.txt", 3, 3),
    ("split_steps.txt", 2, 4),
    ("split_steps_garbled.txt", 2, 3),
    ("split_steps_short.txt", 2, 3),
    ("no_such_table.txt", 2, 3),
    ("empty.txt", 2, 3),
])
def test_read_blocks_refuses_a_wrong_table(name, count, points):
    with pytest.raises(MeasureError):
        split.read_blocks(case(name), count, points)


def test_steps_control_restores_every_step():
    control = split.steps_control([("n.a", "delvto", 0.002, 0.0), ("n.a", "delvto", -0.002, 0.0)], (4.1e6, 4.4e6))
    lines = control.splitlines()
    assert lines.count("wrdata split_steps.txt bp_gain") == 4
    assert lines.count("alter @n.a[delvto] = 0") == 2
    assert "alter @n.a[delvto] = -0.002" in lines


def test_steps_control_puts_the_prelude_before_the_first_sweep():
    control = split.steps_control([("n.r.nr1", "nsmm_rsh", 1, 0)], (4.1e6, 4.4e6),
                                  split.resistor_prelude([{"name": "n.r.nr1"}]))
    lines = control.splitlines()
    first_sweep = next(index for index, line in enumerate(lines) if line.startswith("ac lin"))
    assert lines.index("alter @n.r.nr1[sw_mman] = 1") < first_sweep
    assert lines.index("alter @n.r.nr1[nsmm_l] = 0") < first_sweep
    assert "alter @n.r.nr1[nsmm_rsh] = 1" in lines[first_sweep:]
    assert lines.count("wrdata split_steps.txt bp_gain") == 3


def test_kit_coefficients_of_the_installed_kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2"
    coefficients = split.kit_coefficients(os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models"))
    assert coefficients["nmos"]["delvto"] > 0 and coefficients["pmos"]["delvto"] > 0
    assert 0 < coefficients["cmim"] < 0.1
    assert set(coefficients["resistors"]) == {"rppd", "rhigh"}

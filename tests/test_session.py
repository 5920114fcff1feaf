# ----------------------------------------------------------------------
# test_session.py  command-bench session set-up
# ----------------------------------------------------------------------
import pytest

from donquad.bench import Session, SimulationError


def environment(tmp_path, **extra):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"),
               "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "3.3"}
    environ.update(extra)
    return environ


def test_missing_pdk_root_fails(tmp_path):
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        Session(environment(tmp_path))


def test_empty_pdk_root_fails(tmp_path):
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        Session(environment(tmp_path, PDK_ROOT=""))


def test_pdk_root_without_the_kit_fails(tmp_path):
    kit = tmp_path / "nokit"
    kit.mkdir()
    with pytest.raises(SimulationError, match="no ihp-sg13g2 ngspice models"):
        Session(environment(tmp_path, PDK_ROOT=str(kit)))


def test_missing_signoff_variable_fails(tmp_path):
    environ = environment(tmp_path, PDK_ROOT=str(tmp_path))
    del environ["SIGNOFF_HEADER"]
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        Session(environ)


def test_session_writes_its_spiceinit(tmp_path, monkeypatch):
    kit = tmp_path / "kit"
    (kit / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").mkdir(parents=True)
    Session(environment(tmp_path, PDK_ROOT=str(kit)))
    init = (tmp_path / ".spiceinit").read_text()
    assert "set num_threads=1" in init
    assert "psp103.osdi" in init

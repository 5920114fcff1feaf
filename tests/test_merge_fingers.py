# ----------------------------------------------------------------------
# test_merge_fingers.py  parallel fingers of an extracted netlist
# ----------------------------------------------------------------------
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def merge(source, target):
    return subprocess.run([sys.executable, os.path.join("layout", "merge_fingers.py"), source, target],
                          capture_output=True, text=True, cwd=ROOT)


def test_fingers_on_the_same_nets_become_one_device(tmp_path):
    target = tmp_path / "merged.spice"
    result = merge(os.path.join(CASES, "fingers.spice"), str(target))
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    devices = [line.split() for line in lines if line.startswith("XM")]
    assert len(devices) == 2
    first = dict(item.split("=") for item in devices[0][6:])
    # X1 has drain and source the other way round, so its areas are swapped
    assert devices[0][1:5] == ["a", "g", "vss", "vss"]
    assert (float(first["w"]), first["ng"], first["l"]) == (4e-6, "2", "1u")
    assert float(first["ad"]) == 1.36e-12 and float(first["as"]) == 0.68e-12
    assert devices[1][1:5] == ["b", "g", "vss", "vss"] and dict(
        item.split("=") for item in devices[1][6:])["ng"] == "1"
    assert "Cw0 a b 1.5e-15" in lines
    assert lines[-1] == ".ends pair"


def test_a_netlist_without_mos_is_refused(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt none a\nCw0 a 0 1f\n.ends none\n")
    result = merge(str(source), str(tmp_path / "out.spice"))
    assert result.returncode == 1 and "holds no MOS" in result.stderr


def test_a_device_with_fingers_already_is_refused(tmp_path):
    source = tmp_path / "ng.spice"
    source.write_text(".subckt one a g\nX0 a g 0 0 sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u ng=2\n.ends one\n")
    result = merge(str(source), str(tmp_path / "out.spice"))
    assert result.returncode == 1 and "already has ng" in result.stderr

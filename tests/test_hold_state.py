# ----------------------------------------------------------------------
# test_hold_state.py  operating-point table and the released check of AC runs
# ----------------------------------------------------------------------
import pytest

from donquad import bench, wrdata
from donquad.measure import MeasureError


def write_point(path, released, supply=3.6):
    path.write_text(" vdd             v(xdut.released) v(vdd)\n"
                    f" {supply:.8e}  {released:.8e}  {supply:.8e}\n")
    return str(path)


def test_reads_one_operating_point(tmp_path):
    point = wrdata.read_point(write_point(tmp_path / "op.txt", 3.6), bench.HOLD_COLUMNS)
    assert point == {"v(xdut.released)": 3.6, "v(vdd)": 3.6}


def test_released_passes(tmp_path):
    bench.check_released(write_point(tmp_path / "op.txt", 3.59))


# the half-way state that the latch showed at fast_cold before its tail was
# taken from kill
def test_half_way_latch_fails(tmp_path):
    with pytest.raises(MeasureError, match="not released"):
        bench.check_released(write_point(tmp_path / "op.txt", 1.42))


def test_hold_fails(tmp_path):
    with pytest.raises(MeasureError, match="not released"):
        bench.check_released(write_point(tmp_path / "op.txt", 0.0))


def test_two_rows_fail(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdd v(xdut.released) v(vdd)\n 3.6 3.6 3.6\n 3.6 3.6 3.6\n")
    with pytest.raises(MeasureError, match="2 rows"):
        wrdata.read_point(str(path), bench.HOLD_COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        bench.check_released(str(tmp_path / "none.txt"))


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdd v(xdut.released) v(vdd)\n 3.6 nan 3.6\n")
    with pytest.raises(MeasureError, match="nan"):
        bench.check_released(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" vdd v(vdd)\n 3.6 3.6\n")
    with pytest.raises(MeasureError, match="no column"):
        bench.check_released(str(path))


def test_hold_table_beside_ac_table():
    assert bench.hold_table("trim_check_code10_range0.txt") == "trim_check_code10_range0_op.txt"

"""Table reading of doc/plots/split_code.py."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import split_code  # noqa: E402

TABLE = (ROOT / "tests" / "cases" / "split_table_small.rst").read_text()


def test_columns_read_values_marks_and_gaps():
    found = split_code.columns(TABLE)
    assert list(found) == ["tt", "ss"]
    assert found["tt"][0] == (0, 86.54, False)
    assert found["tt"][6] == (6, -3.19, True)
    assert found["ss"][1] == (1, None, True)
    assert found["ss"][7] == (7, 1.0, False)


def test_a_garbled_split_fails():
    with pytest.raises(split_code.TableError):
        split_code.columns(TABLE.replace("58.59", "58.5.9"))


def test_a_missing_table_or_cell_fails():
    with pytest.raises(split_code.TableError):
        split_code.columns(TABLE.replace("Split at sense enable", "Split"))
    with pytest.raises(split_code.TableError):
        split_code.columns(TABLE.replace("     - 45.33\n", ""))


def test_butterfly_fails_without_its_curves(tmp_path):
    import butterfly
    with pytest.raises(butterfly.snm_margin.CurveError):
        butterfly.plot(tmp_path, tmp_path / "butterfly.png")
    assert not (tmp_path / "butterfly.png").exists()

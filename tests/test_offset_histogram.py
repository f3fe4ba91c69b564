"""Sample reading and statistics of doc/plots/offset_histogram.py."""

import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "plots"))
import offset_histogram  # noqa: E402


def write_samples(folder, pairs):
    for number, (body, tied) in enumerate(pairs, start=1):
        run = folder / f"typ_vdd_0.9_sample_{number}"
        run.mkdir()
        (run / "command.log").write_text(f"xp1_delvto_body_v: 1e-3\noffset_mv = {body}\noffset_tied_mv = {tied}\n")


def test_known_sigmas_and_ratio(tmp_path):
    pairs = [(1.0, 2.0), (-1.0, -2.0), (3.0, 6.0), (-3.0, -6.0)]
    write_samples(tmp_path, pairs)
    figures = offset_histogram.summary(offset_histogram.read_samples(tmp_path))
    assert figures["samples"] == 4
    assert figures["sigma_mv"] == pytest.approx(statistics.stdev([1, -1, 3, -3]))
    assert figures["sigma_tied_mv"] == pytest.approx(2 * figures["sigma_mv"])
    assert figures["ratio"] == pytest.approx(0.5)


def test_ties_are_not_swapped(tmp_path):
    write_samples(tmp_path, [(2.0, 1.0), (-2.0, -1.0)])
    figures = offset_histogram.summary(offset_histogram.read_samples(tmp_path))
    assert figures["ratio"] == pytest.approx(2.0)


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, [(1.0, 2.0), (-1.0, -2.0)])
    (tmp_path / "typ_vdd_0.9_sample_2" / "command.log").unlink()
    with pytest.raises(offset_histogram.HistogramError, match="missing"):
        offset_histogram.read_samples(tmp_path)


@pytest.mark.parametrize("text", ["offset_mv = 1.0\n", "offset_mv = 1.0\noffset_tied_mv = nan\n",
                                  "offset_mv = x\noffset_tied_mv = 1.0\n"])
def test_garbled_log_fails(tmp_path, text):
    write_samples(tmp_path, [(1.0, 2.0), (-1.0, -2.0)])
    (tmp_path / "typ_vdd_0.9_sample_1" / "command.log").write_text(text)
    with pytest.raises(offset_histogram.HistogramError):
        offset_histogram.read_samples(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(offset_histogram.HistogramError):
        offset_histogram.read_samples(tmp_path)

"""Offset search of benches/bisect.ctl, run on behavioural comparators with known thresholds."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "offset_standin.sp"
BENCH = ROOT / "benches" / "offset.sp"
SEARCH = ROOT / "benches" / "bisect.ctl"

# bisection step after 12 halvings of the 120 mV window is 0.029 mV
TOLERANCE_MV = 0.05
FIGURE = re.compile(r"^(offset_mv|offset_tied_mv) = (\S+)\s*$", re.M)


def run_search(tmp_path, thr_a, thr_b, garble=0, drop=()):
    text = STANDIN.read_text()
    text, count = re.subn(
        r"^\.param thr_a=.*$",
        f".param thr_a={thr_a} thr_b={thr_b} garble={garble}",
        text,
        flags=re.M,
    )
    assert count == 1
    text, count = re.subn(r"^\.include .*bisect\.ctl$", f".include {SEARCH}", text, flags=re.M)
    assert count == 1
    if drop:
        text = "".join(line for line in text.splitlines(True) if not line.startswith(drop))
    deck = tmp_path / "standin.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=tmp_path,
        capture_output=True,
        text=True,
        timeout=120,
    )
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.mark.parametrize("thr_a, thr_b", [(17.3, -23.9), (-23.9, 17.3), (4.1, -41.7)])
def test_finds_known_thresholds(tmp_path, thr_a, thr_b):
    result, figures = run_search(tmp_path, thr_a, thr_b)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["offset_mv"] == pytest.approx(thr_a, abs=TOLERANCE_MV)
    assert figures["offset_tied_mv"] == pytest.approx(thr_b, abs=TOLERANCE_MV)


def test_stress_precedes_each_trial(tmp_path):
    result, _ = run_search(tmp_path, 17.3, -23.9)
    trials = re.findall(r"^step (\d+) amplifier a trial (\S+) mV stress (\S+) mV", result.stdout, re.M)
    assert len(trials) == 12
    for _, trial, stress in trials:
        trial, stress = float(trial), float(stress)
        expected = -trial - 70 if trial >= 0 else 70 - trial
        assert stress == pytest.approx(expected, abs=1e-3)


def test_unclear_read_fails(tmp_path):
    result, figures = run_search(tmp_path, 17.3, -23.9, garble=1)
    assert result.returncode != 0
    assert "no clear read" in result.stdout
    assert not figures


def test_missing_output_fails(tmp_path):
    result, figures = run_search(tmp_path, 17.3, -23.9, drop=("bq_b", "cq_b", "rq_b"))
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("thr_a", [75.0, -75.0])
def test_threshold_outside_window_fails(tmp_path, thr_a):
    result, figures = run_search(tmp_path, thr_a, -23.9)
    assert result.returncode != 0
    assert "offset search failed" in result.stdout
    assert not figures


def test_standin_shares_bench_timing():
    def timing(path):
        lines = path.read_text().splitlines()
        return [line for line in lines if line.startswith((".param edge", ".param tsel", ".param ts0", ".csparam"))]

    bench = timing(BENCH)
    assert len(bench) == 9
    assert timing(STANDIN) == bench
    assert re.search(r"^\.include bisect\.ctl$", BENCH.read_text(), re.M)

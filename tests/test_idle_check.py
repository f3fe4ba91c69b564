"""Idle check of benches/idle_check.ctl, run on sources with known faults."""

import re
from pathlib import Path

import pytest
from standin import run_standin

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "startup_standin.sp"
CHECK = ROOT / "benches" / "idle_check.ctl"
BENCH = ROOT / "benches" / "startup.sp"
FIGURE = re.compile(r"^wrong_idle = (\S+)\s*$", re.M)


def run_check(tmp_path, drop=(), **faults):
    settings = {"bad_pre": 0, "wl_glitch": 0, "sae_dip": 0, "droop": 0} | faults
    line = ".param " + " ".join(f"{name}={value}" for name, value in settings.items())
    result = run_standin(tmp_path, STANDIN, line, CHECK, drop)
    found = FIGURE.findall(result.stdout)
    return result, [float(value) for value in found]


def test_idle_sources_count_nothing(tmp_path):
    result, found = run_check(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert found == [0]


@pytest.mark.parametrize("fault, node", [("bad_pre", "pre_n"), ("wl_glitch", "wl7"), ("sae_dip", "sae_n")])
def test_each_fault_counts_once(tmp_path, fault, node):
    result, found = run_check(tmp_path, **{fault: 1})
    assert found == [1]
    assert re.search(rf"^not idle: {node} ", result.stdout, re.M)


def test_faults_add_up(tmp_path):
    _, found = run_check(tmp_path, bad_pre=1, wl_glitch=1, sae_dip=1)
    assert found == [3]


def test_short_supply_fails(tmp_path):
    result, found = run_check(tmp_path, droop=0.05)
    assert result.returncode != 0
    assert not found


def test_missing_node_is_not_idle(tmp_path):
    result, found = run_check(tmp_path, drop=("rwl12 ",))
    assert result.returncode != 0 or found != [0]


def test_bench_includes_the_check():
    assert re.search(r"^\.include idle_check\.ctl$", BENCH.read_text(), re.M)

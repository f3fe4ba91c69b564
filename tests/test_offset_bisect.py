"""Offset search of benches/bisect.ctl, on a behavioural stand-in and on the real amplifier."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest
from standin import run_standin

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "offset_standin.sp"
BENCH = ROOT / "benches" / "offset.sp"
SEARCH = ROOT / "benches" / "bisect.ctl"
CELLS = ROOT / "build" / "cells"
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402

# half the last window of the 120 mV search after ten steps, 120 / 2**11
TOLERANCE_MV = 0.06
FIGURE = re.compile(r"^(offset_mv|hysteresis_mv|threshold_rise_mv|threshold_fall_mv|slowest_read_ns|transient_runs) = (\S+)\s*$",
                    re.M)
STEP = re.compile(r"^step (\d+) rising trial (\S+) mV read (\S+), falling trial (\S+) mV read (\S+)$", re.M)


def run_search(tmp_path, thr, hys=0.0, garble=0, lag=0.0, delay="3n", never=0, drop=(), guess=(1000, 1000)):
    line = (f".param thr={thr} hys={hys} garble={garble} lag={lag} delay={delay} never={never} "
            f"guess_rise={guess[0]} guess_fall={guess[1]}")
    result = run_standin(tmp_path, STANDIN, line, SEARCH, drop)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


@pytest.mark.parametrize("thr, hys", [(17.3, 0.0), (-23.9, 0.0), (3.0, 5.0), (-4.1, 2.5), (9.7, -1.5)])
def test_finds_known_threshold_and_hysteresis(tmp_path, thr, hys):
    result, figures = run_search(tmp_path, thr, hys)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["offset_mv"] == pytest.approx(thr, abs=TOLERANCE_MV)
    assert figures["hysteresis_mv"] == pytest.approx(hys, abs=TOLERANCE_MV)
    assert figures["threshold_rise_mv"] == pytest.approx(thr + hys, abs=TOLERANCE_MV)
    assert figures["threshold_fall_mv"] == pytest.approx(thr - hys, abs=TOLERANCE_MV)


def test_each_search_keeps_its_own_history(tmp_path):
    # A search whose stress always opposed the trial would return 0 here, inside the hysteresis.
    result, _ = run_search(tmp_path, 3.0, 5.0)
    steps = STEP.findall(result.stdout)
    assert len(steps) == 10
    rises = [float(rise) for _, rise, _, _, _ in steps]
    falls = [float(fall) for _, _, _, fall, _ in steps]
    assert rises[-1] == pytest.approx(8.0, abs=0.12)
    assert falls[-1] == pytest.approx(-2.0, abs=0.12)


@pytest.mark.parametrize("thr, hys, miss", [(17.3, 0.0, 0.03), (-4.1, 2.5, 0.08), (3.0, 5.0, -0.15), (-23.9, 0.0, 0.05)])
def test_guess_near_the_flip_saves_steps(tmp_path, thr, hys, miss):
    result, figures = run_search(tmp_path, thr, hys, guess=(thr + hys + miss, thr - hys + miss))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["offset_mv"] == pytest.approx(thr, abs=TOLERANCE_MV)
    assert figures["hysteresis_mv"] == pytest.approx(hys, abs=TOLERANCE_MV)
    assert figures["transient_runs"] < 10


@pytest.mark.parametrize("thr, guess", [(17.3, -40.0), (-23.9, 59.9), (0.05, 0.0), (-0.3, 30.0), (9.7, 9.83), (-23.9, -23.6)])
def test_wrong_or_exact_guess_takes_at_most_ten_steps(tmp_path, thr, guess):
    result, figures = run_search(tmp_path, thr, guess=(guess, guess))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["offset_mv"] == pytest.approx(thr, abs=TOLERANCE_MV)
    assert figures["threshold_rise_mv"] == pytest.approx(thr, abs=TOLERANCE_MV)
    assert figures["transient_runs"] <= 10
    assert len(STEP.findall(result.stdout)) == figures["transient_runs"]


def test_slow_reads_wait_for_completion(tmp_path):
    result, figures = run_search(tmp_path, 17.3, 1.0, lag=0.5)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["offset_mv"] == pytest.approx(17.3, abs=TOLERANCE_MV)
    assert figures["hysteresis_mv"] == pytest.approx(1.0, abs=TOLERANCE_MV)
    assert figures["slowest_read_ns"] == pytest.approx(2.95, abs=0.1)
    assert "still pending" not in result.stdout
    _, figures = run_search(tmp_path, 17.3, 1.0)
    assert figures["slowest_read_ns"] < 0.1


def test_read_past_the_limit_runs_again_with_longer_phases(tmp_path):
    # 9 ns after SAE_N is past the first run's limit and inside the second's.
    result, figures = run_search(tmp_path, -23.9, 1.0, lag=0.5, delay="9n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "run 1: phase" in result.stdout
    assert "run 2: phase" not in result.stdout
    assert figures["offset_mv"] == pytest.approx(-23.9, abs=TOLERANCE_MV)
    assert figures["slowest_read_ns"] == pytest.approx(8.95, abs=0.1)


def test_read_that_never_resolves_fails(tmp_path):
    result, figures = run_search(tmp_path, 17.3, never=1)
    assert result.returncode != 0
    assert "read undecided at the limit at step 1" in result.stdout
    assert "run 4: phase 1 still pending" in result.stdout
    assert not figures


def test_read_that_resolves_only_after_the_last_limit_fails(tmp_path):
    result, figures = run_search(tmp_path, 17.3, lag=0.5, delay="200n")
    assert result.returncode != 0
    assert "read undecided at the limit" in result.stdout
    assert not figures


def test_unclear_read_fails(tmp_path):
    result, figures = run_search(tmp_path, 17.3, garble=1)
    assert result.returncode != 0
    assert "no clear read" in result.stdout
    assert not figures


def test_missing_output_fails(tmp_path):
    result, figures = run_search(tmp_path, 17.3, drop=("bq ", "cq ", "rq "))
    assert result.returncode != 0
    assert not figures


@pytest.mark.parametrize("thr", [75.0, -75.0])
def test_threshold_outside_window_fails(tmp_path, thr):
    result, figures = run_search(tmp_path, thr)
    assert result.returncode != 0
    assert "offset search failed" in result.stdout
    assert not figures


def test_standin_shares_bench_timing():
    def timing(path):
        lines = path.read_text().splitlines()
        return [line for line in lines if line.startswith((".param extension", ".param edge", ".param tsource",
                                                            ".param ts1", ".csparam"))]

    bench = timing(BENCH)
    assert len(bench) == 21
    assert timing(STANDIN) == bench
    assert re.search(r"^\.include bisect\.ctl$", BENCH.read_text(), re.M)


def test_tied_slice_swaps_only_the_amplifier():
    body, tied = offset.slice_text(False).splitlines(), offset.slice_text(True).splitlines()
    changed = [(a, b) for a, b in zip(body, tied) if a != b]
    assert len(body) == len(tied)
    assert changed == [("xsa DL DLB OUT OUTB SAE_N VSS sense_amp", "xsa DL DLB OUT OUTB SAE_N VDD VSS sense_amp_tied")]


def kit_setup(folder):
    """Nominal tt models at 0.9 V and the leaf cells, as signoff would hand them to the bench."""
    init = folder / "init"
    init.mkdir()
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    assert osdi, f"no OSDI models under {MODELS}"
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi))
    header = "\n".join([
        f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/models/cornerCAP.lib cap_typ",
        ".option seed=1 reltol=1e-4 method=gear klu",
        ".temp 27",
        ".param vdd=0.9",
    ])
    cells = []
    for name in ["precharge", "column_mux", "sense_amp", "output_latch", "write_driver"]:
        path = CELLS / f"{name}.spice"
        assert path.is_file(), f"{path} is missing; run make cells"
        text = path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
        cells += [line for line in text.splitlines() if line.strip().lower() != ".end"]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(cells) + "\n")
    return init, header, netlist


def bisect_real(folder, device=None, shift="0", series=None):
    """Offset of the schematic slice, with delvto on amplifier devices (names joined by commas) or
    a source of series volts between the slice's DL and the amplifier's DL input."""
    folder.mkdir()
    init, header, netlist = kit_setup(folder)
    search = SEARCH.read_text()
    for name in device.split(",") if device else []:
        kind = "nmos" if name.startswith("xn") else "pmos"
        search, count = re.subn(r"(?m)^      reset$",
                                f"      reset\n      alter @n.xslice.xsa.{name}.nsg13_lv_{kind}[delvto] = {shift}", search)
        assert count == 1
    (folder / "bisect.ctl").write_text(search)
    body = [f".include {folder / 'bisect.ctl'}" if line == f".include {SEARCH}" else line
            for line in offset.deck_body(folder, tied=False)]
    if series:
        path = folder / "column_slice.sp"
        text, count = re.subn(r"(?m)^xsa DL DLB ", f"vseries DL_SHIFTED DL {series}\nxsa DL_SHIFTED DLB ", path.read_text())
        assert count == 1
        path.write_text(text)
    (folder / "deck.sp").write_text("\n".join(["* offset known answer", header, f".include {netlist}"] + body + [".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(init)))
    assert result.returncode == 0 and "search failed" not in result.stdout, result.stdout[-3000:]
    return float(dict(FIGURE.findall(result.stdout))["offset_mv"])


def test_known_shift_on_the_real_amplifier(tmp_path):
    # The pre-discharge phase lets the data lines take up part of a switch device's offset, so
    # +5 mV on P3 reads back at about 2.1 mV (tt, 0.9 V), and the same on its mirror P4 at -2.1 mV.
    nominal = bisect_real(tmp_path / "nominal")
    p3 = bisect_real(tmp_path / "p3", "xp3", "5m") - nominal
    p4 = bisect_real(tmp_path / "p4", "xp4", "5m") - nominal
    assert abs(nominal) < 1.0
    assert 1.6 < p3 < 3.2
    assert -3.2 < p4 < -1.6
    assert abs(p3 + p4) < 0.3


def test_series_source_reads_back_one_to_one(tmp_path):
    # The amplifier sees DL 5 mV higher than the bench applies, so it flips 5 mV lower.
    nominal = bisect_real(tmp_path / "nominal")
    shifted = bisect_real(tmp_path / "series", series="5m") - nominal
    assert shifted == pytest.approx(-5.0, abs=0.25)


def fake_runs(monkeypatch, tmp_path, body_probes, tied_probes):
    figures = {"offset_mv": 1.5, "hysteresis_mv": -0.2, "threshold_rise_mv": 1.3, "threshold_fall_mv": 1.7,
               "slowest_read_ns": 0.4, "transient_runs": 10}
    tied = dict(figures, offset_mv=2.5, transient_runs=8)
    results = iter([(figures, body_probes), (tied, tied_probes)])
    guesses = []

    def fake_run(*args, guess=None, **kwargs):
        guesses.append(guess)
        return next(results)

    monkeypatch.setattr(offset, "run", fake_run)
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return guesses


def test_same_draw_prints_both_ties(monkeypatch, tmp_path, capsys):
    guesses = fake_runs(monkeypatch, tmp_path, {"xp1": 1e-3, "xp3": -2e-3}, {"xp1": 1e-3, "xp3": -2e-3})
    offset.main()
    printed = capsys.readouterr().out
    assert re.search(r"^offset_mv = 1\.5000$", printed, re.M)
    assert re.search(r"^offset_tied_mv = 2\.5000$", printed, re.M)
    assert re.search(r"^transient_runs_tied = 8$", printed, re.M)
    assert guesses[0] is None
    assert guesses[1] == pytest.approx((1.3 * offset.TIED_SCALE, 1.7 * offset.TIED_SCALE))


@pytest.mark.parametrize("device", ["xp1", "xp3"])
def test_different_draws_fail(monkeypatch, tmp_path, capsys, device):
    tied = {"xp1": 1e-3, "xp3": -2e-3}
    tied[device] *= 1.001
    fake_runs(monkeypatch, tmp_path, {"xp1": 1e-3, "xp3": -2e-3}, tied)
    with pytest.raises(offset.OffsetError, match=device):
        offset.main()
    assert "offset_mv" not in capsys.readouterr().out


CONTROL_CASE = """.subckt control SAE SAE_N VDD VSS
xsense_set SAE ACTIVE WE_N SENSE_SET_N VDD VSS ctl_nand3 wn=1u wp=0.3u lp=0.13u
xsense SENSE_SET_N SENSE_HOLD_N SENSE VDD VSS ctl_nand2 wn=1.2u wp=1u lp=0.13u
xsense_hold SENSE ACTIVE SENSE_HOLD_N VDD VSS ctl_nand2 wn=0.3u wp=1u lp=0.13u
xsae_n SENSE SAE_N VDD VSS ctl_inv
+ wn=2u wp=3u lp=0.13u
xopen SAE SENSE OPEN VDD VSS ctl_nor2 wn=2.5u wp=1.5u lp=0.13u
xrsel0 READ PRE_N A0_N OPEN RSEL_N0 VDD VSS ctl_read_gate
xrsel1 READ PRE_N A0_Q OPEN RSEL_N1 VDD VSS ctl_read_gate
xother CLK CLOCK_N VDD VSS ctl_inv
.ends control
"""


def test_sense_path_copies_the_control_gates():
    lines = offset.sense_path(CONTROL_CASE, offset.SENSE_PATH).splitlines()
    assert [line.split()[0] for line in lines] == offset.SENSE_PATH
    assert lines[3] == "xsae_n SENSE SAE_N VDD VSS ctl_inv  wn=2u wp=3u lp=0.13u"


def test_sense_path_refuses_a_net_the_bench_does_not_drive():
    text = CONTROL_CASE.replace("xsae_n SENSE SAE_N", "xsae_n SENSE_LATE SAE_N")
    with pytest.raises(offset.OffsetError, match="sense_late"):
        offset.sense_path(text, offset.SENSE_PATH)


def test_sense_path_refuses_a_missing_gate():
    text = CONTROL_CASE.replace("xopen SAE", "xclose SAE")
    with pytest.raises(offset.OffsetError, match="xopen"):
        offset.sense_path(text, offset.SENSE_PATH)


def test_bench_takes_the_macro_sense_path():
    lines = offset.sense_path(offset.CONTROL.read_text()).splitlines()
    assert [line.split()[0] for line in lines] == offset.SENSE_PATH + offset.ACCESS_STATE


def test_bench_takes_one_branch_of_the_completion_tree():
    lines = offset.sense_path(offset.CONTROL.read_text(), offset.COMPLETION, "sense_done", offset.COMPLETION_NETS)
    cards = [line.split() for line in lines.splitlines()]
    assert [card[0] for card in cards] == offset.COMPLETION
    assert cards[0][1:4] == ["out", "outb", "PENDING0"]
    assert cards[-1][3] == "RESOLVED"


def test_completion_branch_refuses_an_unrenamed_output():
    with pytest.raises(offset.OffsetError, match="out0"):
        offset.sense_path(offset.CONTROL.read_text(), offset.COMPLETION, "sense_done")

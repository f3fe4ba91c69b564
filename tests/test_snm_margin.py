"""Tests of the read noise margin post script on butterfly curves with a known answer."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm_margin.py"
STEP = 1e-3
SUPPLY = 1.0


def ramp(x, start, stop):
    """Ideal inverter: 1 below start, 0 above stop, a straight line between."""
    if x <= start:
        return SUPPLY
    if x >= stop:
        return 0.0
    return SUPPLY * (stop - x) / (stop - start)


def sweep():
    return [round(k * STEP, 9) for k in range(round(SUPPLY / STEP) + 1)]


def write_curve(path, rows, header=" v-sweep v(xcell.q) v(xcell.qb)"):
    lines = [header] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_butterfly(folder, q_to_qb, qb_to_q):
    """Write both half-curves as the deck does: Q forced with QB read, then QB forced with Q read."""
    write_curve(folder / "snm_curve_q.txt", [(x, x, q_to_qb(x)) for x in sweep()])
    write_curve(folder / "snm_curve_qb.txt", [(x, qb_to_q(x), x) for x in sweep()])


def run(folder, supply=SUPPLY):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(supply))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, cwd=ROOT)


def margin_mv(result):
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("read_margin_mv = ")]
    assert len(lines) == 1, result.stdout
    return float(lines[0].split("=")[1])


def no_figure(result):
    return result.returncode != 0 and "read_margin_mv" not in result.stdout


# Known answer
# Q to QB falls from 0.4 V to 0.5 V and QB to Q from 0.3 V to 0.4 V. Worked by hand, the
# lobe at Q low holds a square of 0.46/1.1 = 418.18 mV, with corners at (0, 0.4) and
# (0.418, 0.818), and the lobe at Q high one of 0.35/1.1 = 318.18 mV, with corners at
# (0.5, 0) and (0.818, 0.318). The margin is the smaller one.
def test_known_butterfly(tmp_path):
    write_butterfly(tmp_path, lambda q: ramp(q, 0.4, 0.5), lambda qb: ramp(qb, 0.3, 0.4))
    assert margin_mv(run(tmp_path)) == pytest.approx(350 / 1.1, abs=0.5)


def test_known_butterfly_swapped(tmp_path):
    # The same inverters exchanged, so the smaller lobe is now the one at Q low
    write_butterfly(tmp_path, lambda q: ramp(q, 0.3, 0.4), lambda qb: ramp(qb, 0.4, 0.5))
    assert margin_mv(run(tmp_path)) == pytest.approx(350 / 1.1, abs=0.5)


def test_symmetric_inverters(tmp_path):
    # Both falling from 0.45 V to 0.55 V: (0.45 + 0.1 * 0.45) / 1.1 = 450 mV in each lobe
    write_butterfly(tmp_path, lambda q: ramp(q, 0.45, 0.55), lambda qb: ramp(qb, 0.45, 0.55))
    assert margin_mv(run(tmp_path)) == pytest.approx(450.0, abs=0.5)


def test_read_disturb_lowers_margin(tmp_path):
    # A low level held at 0.2 V, as the access device does in a read, moves the lobe corner
    # from (0, 0.55) to (0.2, 0.53), so the square shrinks to (0.25 + 0.1 * 0.47) / 1.1 = 270 mV
    def raised(x):
        return max(ramp(x, 0.45, 0.55), 0.2)
    write_butterfly(tmp_path, raised, raised)
    assert margin_mv(run(tmp_path)) == pytest.approx(270.0, abs=0.5)


# Failures
def test_one_lobe_fails(tmp_path):
    # QB to Q never pulls Q below 0.6 V, so the curves cross once and the cell is monostable
    write_butterfly(tmp_path, lambda q: ramp(q, 0.45, 0.55),
                    lambda qb: SUPPLY - 0.4 * max(0.0, qb - 0.3) / 0.7)
    assert no_figure(run(tmp_path))


def test_rising_segment_fails(tmp_path):
    # QB climbs 0.2 V over 0.05 V of Q, which no inverter does
    def bumped(q):
        return min(SUPPLY, ramp(q, 0.4, 0.5) + 0.2 * min(1.0, max(0.0, (q - 0.6) / 0.05)))
    write_butterfly(tmp_path, bumped, lambda qb: ramp(qb, 0.3, 0.4))
    assert no_figure(run(tmp_path))


@pytest.mark.parametrize("name", ["snm_curve_q.txt", "snm_curve_qb.txt"])
def test_missing_file_fails(tmp_path, name):
    write_butterfly(tmp_path, lambda q: ramp(q, 0.4, 0.5), lambda qb: ramp(qb, 0.3, 0.4))
    (tmp_path / name).unlink()
    assert no_figure(run(tmp_path))


@pytest.mark.parametrize("name", ["snm_curve_q.txt", "snm_curve_qb.txt"])
def test_empty_file_fails(tmp_path, name):
    write_butterfly(tmp_path, lambda q: ramp(q, 0.4, 0.5), lambda qb: ramp(qb, 0.3, 0.4))
    (tmp_path / name).write_text("")
    assert no_figure(run(tmp_path))


def test_garbled_number_fails(tmp_path):
    write_butterfly(tmp_path, lambda q: ramp(q, 0.4, 0.5), lambda qb: ramp(qb, 0.3, 0.4))
    path = tmp_path / "snm_curve_q.txt"
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-01", "x-01", 1)
    path.write_text("\n".join(lines) + "\n")
    assert no_figure(run(tmp_path))


def test_truncated_file_fails(tmp_path):
    write_butterfly(tmp_path, lambda q: ramp(q, 0.4, 0.5), lambda qb: ramp(qb, 0.3, 0.4))
    path = tmp_path / "snm_curve_qb.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:600]) + "\n" + lines[600][:20] + "\n")
    assert no_figure(run(tmp_path))


def test_wrong_columns_fail(tmp_path):
    write_butterfly(tmp_path, lambda q: ramp(q, 0.4, 0.5), lambda qb: ramp(qb, 0.3, 0.4))
    rows = [(x, x, ramp(x, 0.4, 0.5)) for x in sweep()]
    write_curve(tmp_path / "snm_curve_q.txt", rows, header=" v-sweep v(q) v(qb)")
    assert no_figure(run(tmp_path))


def test_node_not_forced_fails(tmp_path):
    # QB left floating while its sweep ran, as when the forcing resistor is not switched
    write_butterfly(tmp_path, lambda q: ramp(q, 0.4, 0.5), lambda qb: ramp(qb, 0.3, 0.4))
    write_curve(tmp_path / "snm_curve_qb.txt", [(x, 0.0, SUPPLY) for x in sweep()])
    assert no_figure(run(tmp_path))


def test_sweep_short_of_supply_fails(tmp_path):
    write_butterfly(tmp_path, lambda q: ramp(q, 0.4, 0.5), lambda qb: ramp(qb, 0.3, 0.4))
    assert no_figure(run(tmp_path, supply=1.2))


def test_no_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                            capture_output=True, text=True, cwd=ROOT)
    assert no_figure(result)

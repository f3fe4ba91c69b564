"""Tests of the own layout rule scripts and the n-well report on small drawn cases."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "own_rules.py"
sys.path.insert(0, str(ROOT / "layout"))

import own_rules  # noqa: E402


def load(name):
    return own_rules.layout_from_text(CASES / name)


def far_parts(name):
    layout, cell = load(name)
    return own_rules.lu_b(layout, cell)


def wide_rules(name):
    layout, cell = load(name)
    return [(layer, space) for layer, width, run, space, pair in own_rules.wide_spacing(layout, cell)]


# LU.b

def test_tie_at_15um_covers_the_diffusion():
    assert far_parts("lu_b_tie_15um.txt") == []


def test_tie_at_25um_leaves_the_diffusion_out_of_reach():
    far = far_parts("lu_b_tie_25um.txt")
    assert len(far) == 1
    assert (far[0].left, far[0].bottom, far[0].right, far[0].top) == pytest.approx((0, 0, 1, 1))


def test_every_part_of_a_long_strip_counts():
    far = far_parts("lu_b_long_strip.txt")
    assert len(far) == 1
    assert 19.4 <= far[0].left <= 19.55
    assert far[0].right == pytest.approx(30)


def test_p_plus_inside_a_well_is_no_tie():
    assert len(far_parts("lu_b_tie_in_well.txt")) == 1


def test_tie_without_contact_is_no_tie():
    assert len(far_parts("lu_b_tie_without_contact.txt")) == 1


# Wide-metal spacing

def test_metal1_wide_line_flags_both_sides_and_only_long_close_runs():
    layout, cell = load("wide_metal1.txt")
    found = own_rules.wide_spacing(layout, cell)
    assert [(layer, space) for layer, width, run, space, pair in found] == [("Metal1", 0.22), ("Metal1", 0.22)]
    sides = sorted(min(pair.first.y1, pair.second.y1) for *rule, pair in found)
    assert sides == pytest.approx([0.4, 39.8])


def test_metal2_to_metal5_use_0_24_um():
    assert wide_rules("wide_metal2_metal5.txt") == [("Metal2", 0.24)]


def test_ten_um_lines_need_0_6_um_over_a_ten_um_run():
    assert wide_rules("wide_metal3_ten.txt") == [("Metal3", 0.6)]


def test_topmetal2_needs_5_um():
    assert wide_rules("wide_topmetal2.txt") == [("TopMetal2", 5.0)]


# Inputs that must fail

def test_garbled_case_is_refused():
    with pytest.raises(ValueError):
        load("layout_garbled.txt")


def test_missing_case_is_refused():
    with pytest.raises(FileNotFoundError):
        load("no_such_case.txt")


def run(argument):
    return subprocess.run([sys.executable, str(SCRIPT), argument], capture_output=True, text=True)


def test_command_fails_on_a_violation_and_passes_a_clean_case():
    assert run(str(CASES / "lu_b_tie_25um.txt")).returncode == 1
    clean = run(str(CASES / "lu_b_tie_15um.txt"))
    assert clean.returncode == 0
    assert "LU.b violations = 0" in clean.stdout


def test_command_fails_on_a_missing_gds():
    assert run(str(CASES / "no_such_layout.gds")).returncode != 0


# Well report

WELL_SCRIPT = ROOT / "layout" / "well_report.py"
EXTRACTED = """* test slice
.subckt pair DL DLB VSS
X0 DL DLB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pair
"""


def draw_well(layout, cell, x, width, height, net):
    """An n-well from x with an N+ tie, stacked vias and a labelled Metal3 pad on net."""
    import klayout.db as db

    def put(layer, box):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    put((31, 0), (x, 0, x + width, height))
    put((1, 0), (x + 0.5, 0.5, x + 1.0, 1.0))
    for layer in [(6, 0), (19, 0), (29, 0)]:
        put(layer, (x + 0.67, 0.67, x + 0.83, 0.83))
    for layer in [(8, 0), (10, 0), (30, 0)]:
        put(layer, (x + 0.5, 0.5, x + 1.0, 1.0))
    if net:
        cell.shapes(layout.layer(30, 25)).insert(db.DText(net, x + 0.75, 0.75))


def well_run(folder, wells, extracted=EXTRACTED):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")
    for x, width, height, net in wells:
        draw_well(layout, cell, x, width, height, net)
    gds = folder / "pair.gds"
    layout.write(str(gds))
    (folder / "extracted.spice").write_text(extracted)
    return subprocess.run(
        [sys.executable, str(WELL_SCRIPT), str(gds), str(folder / "extracted.spice"),
         str(folder / "wells.spice"), str(folder / "wells.txt"), "--nets", "DL DLB"],
        capture_output=True, text=True)


def junctions(folder):
    values = {}
    for line in (folder / "wells.spice").read_text().splitlines():
        if line.startswith("cwell"):
            name, net, ground, value = line.split()
            assert ground == "VSS"
            values[net] = values.get(net, 0.0) + float(value.rstrip("f"))
    return values


def test_well_junction_has_the_known_value_on_its_own_net(tmp_path):
    # DL: 6 um2 and 10 um of edge, 5.134 fF. DLB: 12 um2 and 16 um, 8.383 fF.
    result = well_run(tmp_path, [(0, 2, 3, "DL"), (5, 2, 6, "DLB")])
    assert result.returncode == 0, result.stderr
    assert junctions(tmp_path) == pytest.approx({"DL": 5.134, "DLB": 8.383}, abs=0.002)
    assert "DL          1      6.00    10.00         5.13" in (tmp_path / "wells.txt").read_text()


def test_well_junctions_follow_the_labels_when_swapped(tmp_path):
    result = well_run(tmp_path, [(0, 2, 3, "DLB"), (5, 2, 6, "DL")])
    assert result.returncode == 0, result.stderr
    assert junctions(tmp_path) == pytest.approx({"DLB": 5.134, "DL": 8.383}, abs=0.002)


def test_merged_wells_on_two_nets_fail(tmp_path):
    result = well_run(tmp_path, [(0, 2, 3, "DL"), (2, 2, 3, "DLB")])
    assert result.returncode != 0
    assert "not one" in result.stderr


def test_well_without_a_named_net_fails(tmp_path):
    assert well_run(tmp_path, [(0, 2, 3, "")]).returncode != 0


def test_net_missing_from_the_extracted_netlist_fails(tmp_path):
    result = well_run(tmp_path, [(0, 2, 3, "DL")], extracted=".subckt pair A VSS\n.ends pair\n")
    assert result.returncode != 0


def test_missing_extracted_netlist_fails(tmp_path):
    result = well_run(tmp_path, [(0, 2, 3, "DL")])
    (tmp_path / "extracted.spice").unlink()
    again = subprocess.run(
        [sys.executable, str(WELL_SCRIPT), str(tmp_path / "pair.gds"), str(tmp_path / "extracted.spice"),
         str(tmp_path / "w.spice"), str(tmp_path / "w.txt")], capture_output=True, text=True)
    assert result.returncode == 0 and again.returncode != 0

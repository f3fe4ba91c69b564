"""How the read energy bench groups the macro's elements onto their meters."""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import energy_blocks  # noqa: E402
from energy_blocks import OFF_SUPPLY, SPLIT, EnergyError, Rule  # noqa: E402

CASES = ROOT / "tests" / "cases"
SMALL = (CASES / "energy_small.sp").read_text()
EXTRACTED = (CASES / "energy_slice_extracted.spice").read_text()

SMALL_RULES = {
    "bowlatch": [
        Rule(SPLIT, cell="control"),
        Rule(SPLIT, cell="column_slice"),
        Rule("array", cell="array"),
        Rule(OFF_SUPPLY, instance=r"c\w+", cell=""),
    ],
    "control": [
        Rule("clock", instance=r"xclock"),
        Rule("pre_n", instance=r"xpre", cell="inverter"),
    ],
    "column_slice": energy_blocks.RULES["column_slice"],
}


def small_plan(text=SMALL, rules=SMALL_RULES):
    return energy_blocks.plan(energy_blocks.parse(text), rules)


def supply_nodes(subckt):
    return [item.name for item in subckt.elements if any(node.upper() == "VDD" for node in item.nodes)]


# small case

def test_every_element_of_the_small_case_has_its_group():
    assert small_plan().assignment == {
        "xcontrol.xclock": "clock",
        "xcontrol.xpre": "pre_n",
        "xarray": "array",
        "xslice.Xxpre_XM1": "restore",
        "xslice.Xxpre_XM2": "restore",
        "xslice.Xxpre_XM3": "slices",
        "xslice.xdl": "slices",
        "xslice.xxout_xp": "slices",
        "xslice.xxout_xn": "slices",
        "xslice.cdl": "slices",
        "cwire": None,
    }


def test_each_meter_feeds_its_own_supply_net():
    plan = small_plan()
    meters = {item.name: item.nodes for item in plan.top.elements if item.name.startswith("vmeter_")}
    assert meters == {f"vmeter_{meter}": ["VDD", f"VDD_{meter}"] for meter in ("clock", "pre_n", "array", "slices", "restore")}
    assert supply_nodes(plan.top) == ["xcontrol", "xslice"] + list(meters)
    for subckt in plan.subckts:
        assert supply_nodes(subckt) == []


def test_a_split_instance_takes_its_meters_as_ports():
    plan = small_plan()
    control = next(item for item in plan.top.elements if item.name == "xcontrol")
    assert control.nodes == ["CLK", "PRE_N", "VDD", "VSS", "VDD_clock", "VDD_pre_n"]
    assert control.tail == ["control_metered"]
    metered = next(subckt for subckt in plan.subckts if subckt.name == "control_metered")
    assert metered.ports[-2:] == ["VDD_clock", "VDD_pre_n"]


def test_an_instance_that_no_group_takes_fails():
    text = SMALL.replace("xpre CLOCK_N PRE_N VDD VSS inverter\n", "xpre CLOCK_N PRE_N VDD VSS inverter\nxspare PRE_N SPARE VDD VSS inverter\n")
    with pytest.raises(EnergyError, match="no group takes xspare"):
        small_plan(text)


def test_an_instance_that_two_groups_take_fails():
    rules = dict(SMALL_RULES, control=SMALL_RULES["control"] + [Rule("start", instance=r"x\w+")])
    with pytest.raises(EnergyError, match="taken by 2 groups"):
        small_plan(rules=rules)


def test_an_element_taken_off_the_supply_must_not_touch_it():
    with pytest.raises(EnergyError, match="off the supply"):
        small_plan(SMALL.replace("cwire PRE_N VSS 8f", "cwire PRE_N VDD 8f"))


def test_a_slice_without_bitline_precharge_fails():
    text = SMALL.replace("xpre BL BLB PRE_N VDD precharge", "xpre BL BLB VSS VDD precharge")
    with pytest.raises(EnergyError, match="no bitline precharge"):
        small_plan(text)


# the drawn slice

def test_the_extracted_slice_is_split_by_gate_and_source():
    library = energy_blocks.parse(SMALL.replace(".subckt column_slice BL BLB PRE_N D OUT VDD VSS", ".subckt unused BL BLB PRE_N D OUT VDD VSS")
                                  .replace(".ends column_slice", ".ends unused")
                                  .replace("xslice BL BLB PRE_N D OUT VDD VSS column_slice",
                                           "xslice BL BLB BL1 BLB1 R0 R1 W0 W1 PRE_N SAE_N D WEN OUT OUTB VDD VSS column_slice")
                                  .replace("xarray BL BLB WL VDD VSS array", "xarray BL BLB WL VDD VSS array\nxarray1 BL1 BLB1 WL VDD VSS array")
                                  + EXTRACTED)
    plan = energy_blocks.plan(library, SMALL_RULES)
    restore = sorted(name for name, meter in plan.assignment.items() if meter == "restore")
    assert restore == ["xslice.X14", "xslice.X2", "xslice.X23", "xslice.X5"]
    assert plan.assignment["xslice.X12"] == "slices"
    assert plan.assignment["xslice.X0"] == "slices"
    assert plan.assignment["xslice.Cw5"] == "slices"


# the project's own netlists

def test_the_project_netlists_fill_every_meter():
    plan = energy_blocks.plan(energy_blocks.library_of(EXTRACTED))
    assert set(plan.meters) == set(energy_blocks.METERS)
    assert {meter for meter, _ in energy_blocks.METERS.values()} == {key for key, _ in energy_blocks.ROWS}
    restore = [name for name, meter in plan.assignment.items() if meter == "restore"]
    assert len(restore) == 4 * 8
    assert sum(name.startswith("xcontrol.xreg_") and meter == "clock" for name, meter in plan.assignment.items()) == 18
    text = energy_blocks.metered_macro(EXTRACTED, plan)
    assert ".subckt bowlatch " in text and "column_slice.sp" not in text


def test_the_header_loses_klu_only():
    header = "* typ\n.option seed=1 reltol=1e-4 method=gear klu\n.param vdd=1.2"
    assert energy_blocks.sparse_header(header) == "* typ\n.option seed=1 reltol=1e-4 method=gear\n.param vdd=1.2"


def test_the_short_deck_reads_the_far_row_at_code_0():
    accesses = energy_blocks.accesses()
    assert [(access.write, access.address, access.word, access.trim) for access in accesses] == [
        (True, 30, 0xFF, 0), (True, 31, 0x00, 0), (False, 30, 0xFF, 0), (False, 31, 0x00, 0), (False, 30, 0xFF, 0)]
    assert energy_blocks.pattern_reltol() == "{vdd > 1 ? 5e-4 : 2e-4}"


# figures

def test_energies_are_taken_over_the_pattern_window():
    time = numpy.linspace(0, 120e-9, 12001)
    edges = [energy_blocks.sequence.edge_time(index) for index in energy_blocks.MEASURED_READS]
    pulse = sum(((time >= edge + 1e-9) & (time < edge + 2e-9)).astype(float) for edge in edges)
    meters = {"time": time, "meter_clock": 1e-3 * pulse, "meter_array": 2e-3 * pulse}
    trace = {"time": time, "i(vsup)": -3e-3 * pulse}
    energies, supply = energy_blocks.read_energies(trace, meters, ["clock", "array"], 1.2)
    assert energies["clock"] == pytest.approx(1.2e-12, rel=1e-2)
    assert energies["array"] == pytest.approx(2.4e-12, rel=1e-2)
    assert supply == pytest.approx(3.6e-12, rel=1e-2)
    lines = energy_blocks.table_lines(energies, supply)
    assert lines[1].startswith("  Clock, clock gates and 18 registers") and lines[1].split()[-1] == f"{energies['clock'] * 1e12:.3f}"
    assert lines[-2].split()[-1] == lines[-1].split()[-1]

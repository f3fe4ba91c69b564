import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import input_timing
import measure
from input_timing import Trial, edge_time, PERIOD

VDD = 0.9
STEP = 10e-12
WORDLINE = 2.5e-9


def synthetic(changes, tests, late=None):
    """A trace in which every register takes its expected level 1 ns after each edge and WLEN rises
    WORDLINE after it. late = (pin, seconds): that register's output moves that much later at the
    first test edge."""
    count = 2 * len(tests)
    time = numpy.arange(0, edge_time(count) + PERIOD, STEP)
    table = {"time": time, "clk": numpy.zeros_like(time), "wlen": numpy.zeros_like(time)}
    for index in range(count):
        edge = edge_time(index)
        table["clk"][(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        table["wlen"][(time >= edge + WORDLINE) & (time < edge + PERIOD / 2)] = VDD
    levels = {pin: numpy.zeros_like(time) for pin in input_timing.OUTPUTS}
    for index, expected, _ in tests:
        for pin, level in expected.items():
            delay = 1e-9
            if late and pin == late[0] and index == tests[0][0]:
                delay += late[1]
            levels[pin][time >= edge_time(index) + delay] = VDD * level
    for pin, values in levels.items():
        table[input_timing.OUTPUTS[pin]] = values
    for pin, points in changes.items():
        if pin == "CLK":
            continue
        table[pin.lower()] = numpy.interp(time, *zip(*[(t, VDD * level) for t, level in input_timing.pwl(points)]), right=None)
    return table


def data_slots(offset):
    return [{group: Trial(group, "setup", 1, offset) for group in ("a", "d", "trim")}]


def test_plan_puts_a_setup_change_its_offset_ahead_of_the_test_edge():
    changes, tests = input_timing.plan("data", data_slots(0.3e-9))
    assert [index for index, _, _ in tests] == [1]
    assert (edge_time(1) - 0.3e-9, 1) in changes["A2"]
    assert (edge_time(0) - PERIOD / 2, 0) in changes["A2"]
    assert tests[0][1]["A2"] == 1 and tests[0][1]["D7"] == 1 and tests[0][1]["TRIM0"] == 1


def test_plan_puts_a_hold_change_its_offset_after_the_test_edge():
    slots = [{group: Trial(group, "hold", 0, 0.4e-9) for group in ("a", "d", "trim")}]
    changes, tests = input_timing.plan("data", slots)
    assert (edge_time(1) + 0.4e-9, 1) in changes["D3"]
    assert tests[0][1]["D3"] == 0


def test_plan_of_a_chip_select_setup_leaves_cs_low_before_the_test_edge():
    changes, tests = input_timing.plan("cs", [{"cs": Trial("cs", "setup", 1, 0.2e-9)}])
    assert changes["CS"][:3] == [(edge_time(0) - PERIOD / 2, 1), (edge_time(0) + PERIOD / 4, 0), (edge_time(1) - 0.2e-9, 1)]
    # the detectors go from 1 at the first edge to 0 at the test edge, and CS lets them through
    assert tests[0][1]["CS"] == 1 and tests[0][1]["A0"] == 0 and tests[0][1]["D0"] == 0


def test_plan_of_a_chip_select_going_low_keeps_the_detectors():
    changes, tests = input_timing.plan("cs", [{"cs": Trial("cs", "setup", 0, 0.2e-9)}])
    assert changes["CS"][:2] == [(edge_time(0) - PERIOD / 2, 1), (edge_time(1) - 0.2e-9, 0)]
    assert tests[0][1]["CS"] == 0 and tests[0][1]["A0"] == 1 and tests[0][1]["D0"] == 1


def test_registers_follow_the_clock_gates():
    state = {pin: 0 for pin in input_timing.PINS if pin != "CLK"}
    levels = {pin: 1 for pin in state} | {"CS": 0}
    assert input_timing.registers(levels, state)["A0"] == 0
    levels["CS"], levels["WE"] = 1, 0
    after = input_timing.registers(levels, state)
    assert after["A0"] == 1 and after["D0"] == 0 and after["WE"] == 0
    levels["WE"] = 1
    assert input_timing.registers(levels, state)["D0"] == 1


def test_verdict_passes_registers_that_settle_before_the_wordline():
    changes, tests = input_timing.plan("data", data_slots(0.3e-9))
    found = input_timing.verdicts(synthetic(changes, tests), tests, VDD)
    assert all(passed for group in found.values() for _, passed in group)


def test_verdict_fails_a_register_that_settles_after_the_wordline():
    changes, tests = input_timing.plan("data", data_slots(0.3e-9))
    found = input_timing.verdicts(synthetic(changes, tests, late=("D5", 2e-9)), tests, VDD)
    assert [passed for _, passed in found["d"]] == [False]
    assert [passed for _, passed in found["a"]] == [True]


def test_verdict_fails_an_access_that_starts_with_chip_select_low():
    changes, tests = input_timing.plan("cs", [{"cs": Trial("cs", "setup", 0, 0.3e-9)}])
    table = synthetic(changes, tests)
    assert [passed for _, passed in input_timing.verdicts(table, tests, VDD)["cs"]] == [False]
    edge = edge_time(tests[0][0])
    table["wlen"][(table["time"] >= edge) & (table["time"] < edge + PERIOD)] = 0
    assert [passed for _, passed in input_timing.verdicts(table, tests, VDD)["cs"]] == [True]


def test_verdict_fails_when_a_register_that_moved_early_misses():
    changes, tests = input_timing.plan("data", data_slots(0.3e-9))
    table = synthetic(changes, tests)
    table["xcontrol.we_q"][:] = 0
    with pytest.raises(measure.MeasureError):
        input_timing.verdicts(table, tests, VDD)


def test_narrow_keeps_the_largest_failure_and_the_smallest_pass():
    assert input_timing.narrow([(0.5, True), (-0.5, False), (0.0, False), (1.0, True)], -1, 2) == (0.0, 0.5)
    assert input_timing.narrow([(0.2, True), (0.1, True)], -1, 2) == (-1, 0.1)


def test_narrow_refuses_a_pass_below_a_failure():
    with pytest.raises(input_timing.TimingError):
        input_timing.narrow([(0.0, True), (0.5, False)], -1, 1)


def test_offsets_take_both_ends_first_and_only_inner_points_later():
    first = input_timing.offsets(-1.5e-9, 1.5e-9, True)
    assert first[0] == pytest.approx(-1.5e-9) and first[-1] == pytest.approx(1.5e-9)
    later = input_timing.offsets(0.0, 1e-9, False)
    assert len(later) == input_timing.POINTS and 0 < min(later) and max(later) < 1e-9


def test_worst_takes_the_larger_requirement_in_either_order():
    assert input_timing.worst([120e-12, -40e-12]) == 120e-12
    assert input_timing.worst([-40e-12, 120e-12]) == 120e-12
    with pytest.raises(input_timing.TimingError):
        input_timing.worst([])


def test_pin_offset_is_measured_at_the_pins():
    time = numpy.arange(0, 20e-9, STEP)
    clock = numpy.where(time >= 10e-9, VDD, 0.0)
    pin = numpy.where(time >= 9.7e-9, VDD, 0.0)
    table = {"time": time, "clk": clock, "a0": pin}
    assert input_timing.pin_offset(table, VDD, "A0", 10e-9, 9.7e-9) == pytest.approx(-0.3e-9, abs=2 * STEP)


def test_report_gives_setup_before_the_edge_and_hold_after_it():
    time = numpy.arange(0, 50e-9, STEP)
    edge = edge_time(1)
    clock = numpy.where(time >= edge, VDD, 0.0)
    early = numpy.where(time >= edge - 0.25e-9, VDD, 0.0)
    late = numpy.where(time >= edge + 0.6e-9, VDD, 0.0)
    setup = {"time": time, "clk": clock, "a0": early}
    hold = {"time": time, "clk": clock, "a0": late}
    figure, width = input_timing.report(("a", "setup", 1), (0.2e-9, 0.25e-9, setup, 1, Trial("a", "setup", 1, 0.25e-9)), VDD)
    assert figure == pytest.approx(0.25e-9, abs=2 * STEP) and width == pytest.approx(0.05e-9)
    figure, _ = input_timing.report(("a", "hold", 1), (0.5e-9, 0.6e-9, hold, 1, Trial("a", "hold", 1, 0.6e-9)), VDD)
    assert figure == pytest.approx(0.6e-9, abs=2 * STEP)


def test_a_garbled_trace_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(pathlib.Path(__file__).parent / "cases" / "trace_garbled.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_table(pathlib.Path(__file__).parent / "cases" / "no_such_trace.txt")

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import min_cycle


def threshold(limit, calls):
    def passes(period):
        calls.append(period)
        return period >= limit
    return passes


def test_bisection_brackets_a_known_threshold():
    calls = []
    shortest, failing = min_cycle.bisect(threshold(7.3e-9, calls), 2e-9, 10e-9, 6)
    assert failing < 7.3e-9 <= shortest
    assert shortest - failing == pytest.approx(8e-9 / 2 ** 6)
    assert len(calls) == 2 + 6


def test_bisection_fails_when_the_long_end_fails():
    with pytest.raises(min_cycle.CycleError):
        min_cycle.bisect(threshold(11e-9, []), 2e-9, 10e-9, 6)


def test_bisection_reports_a_short_end_that_passes():
    assert min_cycle.bisect(threshold(1e-9, []), 2e-9, 10e-9, 6) == (2e-9, None)


def test_each_read_follows_a_write_of_the_opposite_word_in_its_column():
    accesses = min_cycle.accesses()
    reads = [index for index, access in enumerate(accesses) if not access.write]
    assert reads
    for index in reads:
        before = accesses[index - 1]
        assert before.write and before.word == 0xFF ^ accesses[index].word
        assert before.address % 2 == accesses[index].address % 2
    words = [accesses[index].word for index in reads]
    assert all(first != second for first, second in zip(words, words[1:]))


def test_window_holds_each_level_from_setup_before_to_hold_after_the_edge():
    import input_window
    import sequence
    plan = input_window.accesses()
    found = input_window.changes(plan, 0.4e-9, 1.1e-9)
    edge = sequence.edge_time(3)
    assert (edge - 0.4e-9, 1) in found["A0"] or (edge - 0.4e-9, 0) in found["A0"]
    level = sequence.pin_levels(plan[3])["D0"]
    assert (edge - 0.4e-9, level) in found["D0"] and (edge + 1.1e-9, 1 - level) in found["D0"]
    idle = plan.index(input_window.IDLE)
    assert (sequence.edge_time(idle) - 0.4e-9, 0) in found["CS"]


def test_window_refuses_changes_closer_than_an_edge():
    import input_window
    with pytest.raises(min_cycle.CycleError):
        input_window.changes(input_window.accesses(), 4.96e-9, 4.96e-9)

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import trim


def test_a_die_that_never_fails_takes_code_seven_less_the_guard():
    assert trim.chosen_code([0] * 8, 5) == 2


def test_the_search_stops_at_the_first_failure():
    assert trim.last_passing([0, 0, 0, 0, 0, 0, 3, 0]) == 5
    assert trim.chosen_code([0, 0, 0, 0, 0, 0, 3, 0], 5) == 0
    assert trim.chosen_code([0, 0, 0, 0, 0, 0, 0, 1], 2) == 4


def test_a_die_whose_code_zero_fails_is_rejected():
    with pytest.raises(trim.TrimError):
        trim.chosen_code([1, 0, 0, 0, 0, 0, 0, 0], 5)


def test_a_die_whose_last_passing_code_is_below_the_guard_is_rejected():
    with pytest.raises(trim.TrimError):
        trim.chosen_code([0, 0, 0, 0, 8, 8, 8, 8], 5)


def test_the_guard_comes_from_the_engine_package():
    assert trim.guard() >= 1


def test_the_far_row_holds_both_values():
    one, zero = trim.words()
    assert (one, zero) == (0xFF, 0x00)
    reads = [access for access in trim.search_accesses() if not access.write]
    assert [access.trim for access in reads] == [code for code in range(8) for _ in range(2)]
    assert all(reads[i].word != reads[i + 1].word for i in range(len(reads) - 1))


def test_the_measured_reads_toggle_q():
    accesses = trim.measure_accesses(3)
    words = [access.word for access in accesses[3:]]
    assert all(a != b for a, b in zip(words, words[1:]))
    assert [access.trim for access in accesses[3:]] == [3, 3, 3, 0, 0]
    assert [access.write for access in accesses] == [True] * 3 + [False] * 5
    assert [accesses[index].trim for index in trim.SPLIT_READS] == [3, 3, 3]
    assert [accesses[index].trim for index in trim.CODE0_READS] == [0, 0]
    assert set(trim.CODE_READS) < set(trim.SPLIT_READS)


def test_the_measured_reads_change_the_row_group():
    accesses = trim.measure_accesses(3)
    groups = [trim.row_group(access.address) for access in accesses]
    first, second, third = trim.SPLIT_READS
    assert accesses[first - 1].write and groups[first] != groups[first - 1]
    assert not accesses[second - 1].write and groups[second] != groups[second - 1]
    assert groups[third] == groups[third - 1]
    assert trim.row_group(0) == 0 and trim.row_group(7) == 0 and trim.row_group(8) == 1 and trim.row_group(31) == 3

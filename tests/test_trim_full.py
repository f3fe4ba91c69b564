import dataclasses
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import sequence
import trim_full
from sequence import Access


def engine_order():
    """The engine's order, written here from its rule: 0, 1, 3, 2 in every group of four."""
    return [group + step for group in range(0, 32, 4) for step in (0, 1, 3, 2)]


def engine_accesses():
    accesses = [Access(True, address, sequence.checkerboard_word(address)) for address in engine_order()]
    for code in range(8):
        accesses += [Access(False, address, sequence.checkerboard_word(address), code) for address in engine_order()]
    return accesses


def dump(accesses):
    return "".join(f"{'write' if a.write else 'read'} {a.address} {a.word:02x} {a.trim}\n" for a in accesses)


def test_a_dump_reads_back_as_its_accesses():
    accesses = engine_accesses()
    assert trim_full.parse_accesses(dump(accesses)) == accesses
    trim_full.check_sequence(accesses)


@pytest.mark.parametrize("line", ["read 3 00", "fetch 3 00 0", "read three 00 0", "read 3 0g 0"])
def test_a_garbled_dump_fails(line):
    with pytest.raises(trim_full.FullSearchError):
        trim_full.parse_accesses(dump(engine_accesses()[:3]) + line + "\n")


def test_reads_in_plain_order_fail_because_neighbours_share_values():
    accesses = engine_accesses()
    reads = [Access(False, address, sequence.checkerboard_word(address), code) for code in range(8) for address in range(32)]
    with pytest.raises(trim_full.FullSearchError, match="share a bit value"):
        trim_full.check_sequence(accesses[:32] + reads)


@pytest.mark.parametrize("index, change", [(5, {"word": 0x5A}), (40, {"trim": 2}), (100, {"address": 1}), (3, {"write": False})])
def test_a_wrong_word_code_address_or_kind_fails(index, change):
    accesses = engine_accesses()
    accesses[index] = dataclasses.replace(accesses[index], **change)
    with pytest.raises(trim_full.FullSearchError):
        trim_full.check_sequence(accesses)


def test_a_short_sequence_fails():
    with pytest.raises(trim_full.FullSearchError):
        trim_full.check_sequence(engine_accesses()[:-1])


def test_read_back_takes_q_just_before_the_next_edge():
    accesses = [Access(True, 1, 0xFF), Access(False, 1, 0xFF), Access(False, 0, 0x00)]
    vdd = 0.9
    times, levels = [0.0], [0]
    for index, word in ((1, 0xA5), (2, 0x3C)):
        edge = sequence.edge_time(index)
        times += [edge + 3e-9, edge + 3.01e-9]
        levels += [levels[-1], word]
    times += [sequence.edge_time(3) + 0.05e-9, sequence.edge_time(3) + 0.1e-9]
    levels += [0x3C, 0xFF]
    end = sequence.edge_time(3) + 1e-9
    times.append(end)
    levels.append(0xFF)
    table = {"time": numpy.array(times)}
    for bit in range(8):
        table[f"q{bit}"] = numpy.array([vdd * ((level >> bit) & 1) for level in levels])
    assert trim_full.read_back(table, accesses, vdd) == [0xA5, 0x3C]


def test_the_replay_result_is_parsed_and_checked():
    text = "reads = 211\ndone = 1\npass = 1\ncode = 2\n"
    assert trim_full.result(text) == {"reads": 211, "done": 1, "pass": 1, "code": 2}
    with pytest.raises(trim_full.FullSearchError):
        trim_full.result(text.replace("done = 1", "done = 0"))
    with pytest.raises(trim_full.FullSearchError):
        trim_full.result(text.replace("code = 2\n", ""))

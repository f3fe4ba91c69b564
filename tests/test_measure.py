import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure
import sequence
from sequence import Access, PERIOD, edge_time

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.2
STEP = 10e-12


def blank(accesses):
    time = numpy.arange(0, edge_time(len(accesses)) + PERIOD, STEP)
    table = {"time": time, "clk": numpy.zeros_like(time), "vdd": numpy.full_like(time, VDD), "i(vsup)": numpy.zeros_like(time),
             "rsel_n0": numpy.full_like(time, VDD), "rsel_n1": numpy.full_like(time, VDD), "sae_n": numpy.full_like(time, VDD)}
    for bit in range(8):
        for name in ("q", "out", "outb"):
            table[f"{name}{bit}"] = numpy.zeros_like(time)
        table[f"dl{bit}"] = numpy.full_like(time, VDD)
        table[f"dlb{bit}"] = numpy.full_like(time, VDD)
    return table


def between(table, start, stop):
    return (table["time"] >= start) & (table["time"] < stop)


def good_read(table, index, word, delay=1e-9):
    """A read that resolves and sets Q to word, delay after the edge."""
    edge = edge_time(index)
    table["clk"][between(table, edge, edge + PERIOD / 2)] = VDD
    after = table["time"] >= edge + delay
    for bit in range(8):
        value = (word >> bit) & 1
        table[f"q{bit}"][after] = VDD * value
        name = "out" if value else "outb"
        table[f"{name}{bit}"][between(table, edge + delay / 2, edge + delay)] = VDD


READS = [Access(True, 0, 0x00), Access(False, 2, 0xFF), Access(False, 0, 0x00)]


def test_clean_reads_have_no_errors():
    table = blank(READS)
    good_read(table, 1, 0xFF)
    good_read(table, 2, 0x00)
    assert measure.bit_errors(table, READS, VDD) == 0


def test_one_wrong_bit_is_one_error():
    table = blank(READS)
    good_read(table, 1, 0xFF)
    good_read(table, 2, 0x00)
    table["q3"][table["time"] >= edge_time(2) + 2e-9] = VDD
    assert measure.read_errors(table, READS, VDD) == {1: 0, 2: 1}


def test_read_that_never_happened_counts():
    table = blank(READS)
    good_read(table, 1, 0xFF)
    # Q would hold 0xFF through the second read; its amplifiers never fire.
    assert measure.read_errors(table, READS, VDD) == {1: 0, 2: 8}


def test_right_q_without_a_firing_amplifier_is_an_error():
    accesses = [Access(False, 2, 0xFF), Access(False, 6, 0xFF)]
    table = blank(accesses)
    good_read(table, 0, 0xFF)
    assert measure.read_errors(table, accesses, VDD) == {0: 0, 1: 8}


def sense(table, index, start=1e-9, stop=2e-9):
    """SAE_N low from start to stop after the edge of access index."""
    edge = edge_time(index)
    table["sae_n"][between(table, edge + start, edge + stop)] = 0


def test_split_max_counts_each_read_until_sae_n_rises():
    table = blank(READS)
    sense(table, 1)
    sense(table, 2)
    table["dlb2"][between(table, edge_time(1) + 1.5e-9, edge_time(1) + 1.9e-9)] = VDD - 0.120
    # after the release, during the pre-discharge and the precharge
    table["dl5"][between(table, edge_time(1) + 2.2e-9, edge_time(1) + 4e-9)] = VDD - 0.400
    # in the write
    table["dl6"][between(table, edge_time(0) + 1e-9, edge_time(0) + 3e-9)] = 0.0
    assert measure.split_max(table, READS) == pytest.approx(0.120, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.050, 0.090), (0.090, 0.050)])
def test_split_max_takes_the_largest_in_either_order(first, second):
    table = blank(READS)
    sense(table, 1)
    sense(table, 2)
    table["dl0"][between(table, edge_time(1) + 0.5e-9, edge_time(1) + 1e-9)] = VDD - first
    table["dlb7"][between(table, edge_time(2) + 0.5e-9, edge_time(2) + 1e-9)] = VDD - second
    assert measure.split_max(table, READS) == pytest.approx(max(first, second), abs=1e-9)


def test_split_max_ignores_the_supply_ramp():
    accesses = [Access(False, 2, 0xFF)]
    table = blank(accesses)
    ramp = table["time"] < 10e-9
    table["vdd"][ramp] = table["time"][ramp] * VDD / 10e-9
    for bit in range(8):
        table[f"dl{bit}"][ramp] = table["vdd"][ramp]
        table[f"dlb{bit}"][ramp] = 0.5 * table["vdd"][ramp]
    # RSEL_N low early in the ramp, which the old window took for an open read gate
    table["rsel_n0"][ramp] = 0.0
    sense(table, 0)
    table["dl3"][between(table, edge_time(0) + 1.2e-9, edge_time(0) + 1.8e-9)] = VDD - 0.070
    assert measure.split_max(table, accesses) == pytest.approx(0.070, abs=1e-9)


def test_release_follows_the_actual_supply():
    accesses = [Access(False, 2, 0xFF)]
    table = blank(accesses)
    table["vdd"][:] = 0.9
    table["sae_n"][:] = 0.9
    sense(table, 0, 1e-9, 2e-9)
    # rises to 0.55 V, above half the actual supply but below half the 1.2 V nominal
    table["sae_n"][between(table, edge_time(0) + 2e-9, edge_time(0) + 3e-9)] = 0.55
    assert measure.release_time(table, 0) == pytest.approx(edge_time(0) + 2e-9, abs=2 * STEP)


def test_a_read_never_released_counts_to_the_next_edge():
    table = blank(READS)
    table["sae_n"][between(table, edge_time(1) + 1e-9, edge_time(2) + 0.5e-9)] = 0
    sense(table, 2)
    table["dl4"][between(table, edge_time(1) + 6e-9, edge_time(1) + 7e-9)] = VDD - 0.200
    assert measure.release_time(table, 1) is None
    assert measure.split_max(table, READS) == pytest.approx(0.200, abs=1e-9)


def test_split_max_without_a_read_fails():
    with pytest.raises(measure.MeasureError):
        measure.split_max(blank(READS), [Access(True, 0, 0x00)])


def test_split_max_without_the_supply_fails():
    table = blank(READS)
    del table["vdd"]
    with pytest.raises(measure.MeasureError):
        measure.split_max(table, READS)


def test_split_at_sense_is_signed_toward_the_data():
    table = blank(READS)
    sense = edge_time(1) + 1.2e-9
    table["sae_n"][between(table, sense, sense + 1e-9)] = 0
    ramp = between(table, edge_time(1), edge_time(1) + 3e-9)
    slope = (table["time"][ramp] - edge_time(1)) * 0.1e9  # 0.1 V/ns, 120 mV at the sense edge
    table["dlb0"][ramp] = VDD - slope
    table["dl1"][ramp] = VDD - slope
    splits = measure.split_at_sense(table, READS, VDD, [1])
    assert splits[0] == pytest.approx(0.120, abs=2e-3)
    assert splits[1] == pytest.approx(-0.120, abs=2e-3)
    assert splits[2:] == pytest.approx([0.0] * 6, abs=1e-9)


def test_split_at_sense_without_sense_enable_fails():
    with pytest.raises(measure.MeasureError):
        measure.split_at_sense(blank(READS), READS, VDD, [1])


@pytest.mark.parametrize("slow_bit", [0, 7])
def test_clock_to_data_takes_the_slowest_bit(slow_bit):
    table = blank(READS)
    good_read(table, 1, 0xFF, delay=1.0e-9)
    table[f"q{slow_bit}"][between(table, edge_time(1) + 1.0e-9, edge_time(1) + 1.7e-9)] = 0
    good_read(table, 2, 0x00, delay=0.6e-9)
    assert measure.clock_to_data(table, READS, VDD, [1]) == pytest.approx([1.7e-9], abs=2 * STEP)
    assert measure.clock_to_data(table, READS, VDD, [2]) == pytest.approx([0.6e-9], abs=2 * STEP)


def test_clock_to_data_needs_a_toggle():
    accesses = [Access(False, 2, 0xFF), Access(False, 6, 0xFF)]
    table = blank(accesses)
    good_read(table, 0, 0xFF)
    good_read(table, 1, 0xFF)
    with pytest.raises(measure.MeasureError):
        measure.clock_to_data(table, accesses, VDD, [1])


def test_read_energy_is_supply_voltage_times_delivered_charge():
    table = blank(READS)
    # 100 uA delivered during the first 2 ns of each read; ngspice gives the source's current as negative.
    for index in (1, 2):
        table["i(vsup)"][between(table, edge_time(index), edge_time(index) + 2e-9)] = -100e-6
    table["i(vsup)"][between(table, edge_time(0), edge_time(0) + 2e-9)] = -500e-6
    assert measure.read_energy(table, READS, VDD) == pytest.approx(VDD * 100e-6 * 2e-9, rel=0.02)


def test_mean_current_over_a_window():
    table = blank(READS)
    table["i(vsup)"][:] = -300e-9
    table["i(vsup)"][between(table, 20e-9, 30e-9)] = -900e-9
    assert measure.mean_current(table, 10e-9, 30e-9) == pytest.approx(600e-9, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(table, 10e-9, 1.0)


def test_crossing_direction():
    time = numpy.linspace(0, 4e-9, 401)
    wave = numpy.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 1, 1, 0])
    assert measure.crossing(time, wave, 0.5, True, 0) == pytest.approx(0.5e-9)
    assert measure.crossing(time, wave, 0.5, False, 0) == pytest.approx(2.5e-9)
    assert measure.crossing(time, wave, 0.5, True, 1e-9) is None


def test_read_table_of_a_written_trace():
    table = measure.read_table(CASES / "trace_small.txt")
    assert sorted(table) == ["clk", "i(vsup)", "q0", "time"]
    assert table["clk"][2] == pytest.approx(1.2)
    assert table["i(vsup)"][1] == pytest.approx(-2.5e-5)


@pytest.mark.parametrize("text", [
    "",
    "v(clk) v(q0)\n1 2\n",
    " time v(clk)\n0 0\n1e-9 x\n",
    " time v(clk)\n0 0\n1e-9\n",
    " time v(clk)\n0 0\n",
    " time v(clk)\n0 0\n1e-9 nan\n",
    " time v(clk)\n1e-9 0\n0 1\n",
])
def test_read_table_refuses_a_garbled_trace(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_table_refuses_a_missing_trace(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "trace.txt")


def test_missing_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.signal({"time": numpy.zeros(2)}, "q0")


@pytest.mark.parametrize("inverse", [False, True])
def test_checkerboard_words_alternate_in_read_order(inverse):
    words = [sequence.checkerboard_word(address, inverse) for address in sequence.read_order(inverse)]
    assert sorted(sequence.read_order(inverse)) == list(range(32))
    assert sorted(sequence.write_order(inverse)) == list(range(32))
    assert set(words) == {0x00, 0xFF}
    assert all(a != b for a, b in zip(words, words[1:]))
    assert sequence.checkerboard_word(0) ^ sequence.checkerboard_word(0, inverse=True) == 0xFF


def test_every_read_of_the_pattern_differs_from_the_one_before():
    reads = [access.word for access in sequence.pattern() if not access.write]
    assert len(reads) == 68
    assert all(a != b for a, b in zip(reads, reads[1:]))


def test_first_read_of_each_pass_flips_the_column_of_the_last_write():
    accesses = sequence.pattern()
    firsts = [index for index in range(1, len(accesses)) if accesses[index - 1].write and not accesses[index].write]
    assert len(firsts) == 3
    for index in firsts:
        last_write, first_read = accesses[index - 1], accesses[index]
        assert last_write.address & 1 == first_read.address & 1
        assert last_write.word ^ first_read.word == 0xFF


def test_checkerboard_cells_differ_from_their_neighbours():
    cells = {}
    for address in range(32):
        word = sequence.checkerboard_word(address)
        for bit in range(8):
            cells[(address >> 1, 2 * bit + (address & 1))] = (word >> bit) & 1
    for (row, column), value in cells.items():
        for other in ((row + 1, column), (row, column + 1)):
            if other in cells:
                assert cells[other] != value


def run_pattern(row_bit=None, stuck=0, swap=None):
    """Reads of the pattern on a memory model whose row address has one stuck bit, or whose Q has two bits swapped."""
    cells = {}
    reads = []
    for access in sequence.pattern():
        address = access.address
        if row_bit is not None:
            address = address | (1 << row_bit) if stuck else address & ~(1 << row_bit)
        if access.write:
            cells[address] = access.word
            continue
        word = cells.get(address, 0)
        if swap:
            first, second = swap
            if (word >> first) & 1 != (word >> second) & 1:
                word ^= (1 << first) | (1 << second)
        reads.append(word != access.word)
    return reads


def test_the_pattern_reads_clean_on_a_good_memory():
    assert not any(run_pattern())


@pytest.mark.parametrize("row_bit", [1, 2, 3, 4])
@pytest.mark.parametrize("stuck", [0, 1])
def test_a_stuck_row_address_bit_is_read_wrong(row_bit, stuck):
    assert any(run_pattern(row_bit=row_bit, stuck=stuck))


@pytest.mark.parametrize("swap", [(first, second) for first in range(8) for second in range(first + 1, 8)])
def test_two_swapped_bits_are_read_wrong(swap):
    assert any(run_pattern(swap=swap))


"""Measurements on the whole-macro transients: bit compare, split, clock-to-data, energy and standby current."""

import math
import os
import pathlib
import re

import numpy

from sequence import BITS, PERIOD, edge_time

# an ngspice log line that makes a run's results worthless
NGSPICE_FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted")


class MeasureError(Exception):
    """The trace can't give the figure: a missing file or signal, a garbled line, or an event that never came."""


def read_table(path):
    """A wrdata file written with wr_singlescale and wr_vecnames: {name in lower case: column}."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0].split()]
    if not names or names[0] != "time":
        raise MeasureError(f"{path} has no header of vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numbers") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no trace")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if numpy.any(numpy.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} runs backwards in time")
    return {name: table[:, index] for index, name in enumerate(names)}


def signal(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the trace has no {name}") from None


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the trace")
    return float(numpy.interp(when, time, values))


def crossing(time, values, level, rising, start, stop=math.inf):
    """The first time in [start, stop) where values cross level in the given direction, interpolated."""
    above = values > level
    change = numpy.flatnonzero(above[1:] != above[:-1])
    for index in change:
        if above[index + 1] != rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= when < stop:
            return float(when)
    return None


def logic(volts, vdd):
    return int(volts > vdd / 2)


def read_word(table, bit_name, when, vdd):
    return sum(logic(value_at(signal(table, "time"), signal(table, bit_name.format(bit=bit)), when), vdd) << bit for bit in range(BITS))


def fired(table, index, start, stop, vdd):
    """Whether amplifier index resolved between start and stop: OUT or OUTB passed half supply."""
    time = signal(table, "time")
    window = (time >= start) & (time < stop)
    if not window.any():
        raise MeasureError(f"the trace has no points between {start:.4g} and {stop:.4g} s")
    high = max(signal(table, f"out{index}")[window].max(), signal(table, f"outb{index}")[window].max())
    return high > vdd / 2


def read_errors(table, accesses, vdd, sample_before=0.5e-9, period=PERIOD):
    """{index of each read: its bits that were not read back}. A bit counts as read back only when Q shows
    it just before the next edge and its amplifier fired in that cycle, so a read that never happened fails."""
    errors = {}
    for index, access in enumerate(accesses):
        if access.write:
            continue
        start, stop = edge_time(index, period), edge_time(index, period) + period - sample_before
        word = read_word(table, "q{bit}", stop, vdd)
        errors[index] = sum(((word >> bit) & 1) != ((access.word >> bit) & 1) or not fired(table, bit, start, stop, vdd)
                            for bit in range(BITS))
    return errors


def bit_errors(table, accesses, vdd):
    return sum(read_errors(table, accesses, vdd).values())


def supply(table):
    return signal(table, "vdd")


def release_time(table, index):
    """When SAE_N rose again in the read at index, after its fall in that cycle, against the actual supply.
    None when it never fell or never rose inside the cycle."""
    time, half = signal(table, "time"), supply(table) / 2
    level = signal(table, "sae_n") - half
    start = edge_time(index)
    fall = crossing(time, level, 0.0, False, start, start + PERIOD)
    if fall is None:
        return None
    return crossing(time, level, 0.0, True, fall, start + PERIOD)


def split_max(table, accesses):
    """The largest |DL - DLB| of any amplifier in any read, in volts. Each read counts from its clock edge
    until SAE_N releases the amplifier, or to the next edge when the amplifier is never released."""
    time = signal(table, "time")
    reads = [index for index, access in enumerate(accesses) if not access.write]
    if not reads:
        raise MeasureError("the sequence has no read")
    window = numpy.zeros(len(time), dtype=bool)
    for index in reads:
        start = edge_time(index)
        stop = release_time(table, index)
        window |= (time >= start) & (time <= (start + PERIOD if stop is None else stop))
    if not window.any():
        raise MeasureError("the trace has no points inside a read")
    return max(float(numpy.abs(signal(table, f"dl{bit}") - signal(table, f"dlb{bit}"))[window].max()) for bit in range(BITS))


def sense_enable_times(table, vdd, start, stop):
    return crossing(signal(table, "time"), signal(table, "sae_n"), vdd / 2, False, start, stop)


def split_at_sense(table, accesses, vdd, indices):
    """For each read in indices: the split at SAE_N's fall for each bit, signed toward the data (V)."""
    time = signal(table, "time")
    found = []
    for index in indices:
        access = accesses[index]
        start = edge_time(index)
        when = sense_enable_times(table, vdd, start, start + PERIOD)
        if when is None:
            raise MeasureError(f"sense enable never fell in the read at {start:.4g} s")
        for bit in range(BITS):
            split = value_at(time, signal(table, f"dl{bit}"), when) - value_at(time, signal(table, f"dlb{bit}"), when)
            found.append(split if (access.word >> bit) & 1 else -split)
    return found


def clock_to_data(table, accesses, vdd, indices):
    """For each read in indices where Q toggles: CLK's rise to the last bit's crossing of half supply (s)."""
    time, clock = signal(table, "time"), signal(table, "clk")
    found = []
    for index in indices:
        start = edge_time(index)
        edge = crossing(time, clock, vdd / 2, True, start - PERIOD / 4, start + PERIOD / 2)
        if edge is None:
            raise MeasureError(f"CLK never rose near {start:.4g} s")
        word = accesses[index].word
        last = edge
        for bit in range(BITS):
            before = logic(value_at(time, signal(table, f"q{bit}"), edge), vdd)
            if before == (word >> bit) & 1:
                raise MeasureError(f"Q{bit} does not toggle in the read at {start:.4g} s")
            when = crossing(time, signal(table, f"q{bit}"), vdd / 2, bool((word >> bit) & 1), edge, start + PERIOD)
            if when is None:
                raise MeasureError(f"Q{bit} never reached its value in the read at {start:.4g} s")
            last = max(last, when)
        found.append(last - edge)
    return found


def charge(table, start, stop):
    """The charge that the supply source delivered between start and stop (C), from its branch current.

    ngspice counts current into the source's positive node as positive, so delivered current is -i."""
    return integral(signal(table, "time"), -signal(table, "i(vsup)"), start, stop)


def integral(time, values, start, stop):
    """The integral of values over time between start and stop, trapezoidal, with both ends interpolated."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the trace")
    inside = (time > start) & (time < stop)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    return float(numpy.trapezoid(numpy.interp(grid, time, values), grid))


def read_energy(table, accesses, vdd):
    """Mean supply energy of a read cycle (J)."""
    reads = [index for index, access in enumerate(accesses) if not access.write]
    if not reads:
        raise MeasureError("the sequence has no read")
    return sum(vdd * charge(table, edge_time(index), edge_time(index) + PERIOD) for index in reads) / len(reads)


def mean_current(table, start, stop):
    return charge(table, start, stop) / (stop - start)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)

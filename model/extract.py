"""Parameter generator of the real-number model: block decks at one corner, then the parameter file."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE = ROOT / "spice"
sys.path.insert(0, str(BENCHES))

import measure
import offset
import sequence
import trim
from sequence import Access

CODES = 8
BITS = sequence.BITS
FAR_ROW = trim.FAR_ROW
# the front end reads the far row's word in column 1, and the wordline's number is the address
FRONT_WORDLINE = f"xmem.wl{trim.ZERO}"
# the slice deck's wordlines of the far row, by column
SLICE_WORDLINES = [f"wl{2 * FAR_ROW + column}" for column in (0, 1)]

# slice deck timing
SLICE_START = 5e-9
SLICE_PERIOD = 10e-9
SLICE_ACTIVE = 0.6


class ExtractError(Exception):
    pass


# decks

def control_cards(text, subckt, names, rename, suffix=""):
    """The instance cards names of subckt in text, with every port net renamed by rename.

    A net that rename does not cover fails, so a copy never leaves a control net floating."""
    body = re.search(rf"(?ims)^\.subckt {subckt}\b.*?$(.*?)^\.ends", text)
    if not body:
        raise ExtractError(f"no subcircuit {subckt}")
    cards = re.sub(r"\n\+", " ", body[1]).splitlines()
    lines = []
    for name in names:
        found = [card.split() for card in cards if card.split()[:1] and card.split()[0].lower() == name]
        if len(found) != 1:
            raise ExtractError(f"the {subckt} holds {len(found)} instances {name}, expected one")
        words = found[0]
        ports = [index for index, word in enumerate(words) if index and "=" not in word][:-1]
        for index in ports:
            net = words[index].lower()
            if net not in rename:
                raise ExtractError(f"{name} in the {subckt} uses {net}, which the deck does not drive")
            words[index] = rename[net]
        words[0] += suffix
        lines.append(" ".join(words))
    return lines


TIMER_LOADS = ["xsense_set", "xopen", "xrsel0", "xrsel1", "xwlen", "xend_set"]


def timer_copies(control):
    """For each code: the gates on SAE, OPEN and PULSE_DONE, in the read state."""
    lines = ["* copied from spice/control.sp by model/extract.py"]
    for code in range(CODES):
        rename = {"sae": f"sae{code}", "pulse_done": f"pulse_done{code}",
                  "active": "vdd", "we_n": "vdd", "sense_set_n": f"sense_set_n{code}", "sense": "0",
                  "open": f"open{code}", "read": "vdd", "pre_n": "vdd",
                  "a0_n": "vdd", "a0_q": "0", "rsel_n0": f"rsel_n0_{code}", "rsel_n1": f"rsel_n1_{code}",
                  "wlen_n": "0", "wlen": f"wlen{code}", "end_set_n": f"end_set_n{code}",
                  "vdd": "vdd", "vss": "0"}
        lines += control_cards(control, "control", TIMER_LOADS, rename, f"_{code}")
    return "\n".join(lines) + "\n"


# The control's access state and sense path from ACTIVE and SAE on, with every gate that loads
# them (the write gates, the end of access, the wordline's end state), as a read drives them.
SLICE_PATH = ["xidle", "xidle_fast", "xbusy", "xread", "xwrite", "xidle_late1", "xidle_late2", "xpre", "xa0_n",
              "xwsel0_n", "xwsel0", "xwsel1_n", "xwsel1", "xwen_n", "xwen", "xwstart", "xsense_set", "xsense",
              "xsense_hold", "xsae_n", "xopen", "xend_set", "xend", "xend_hold", "xread_done", "xdone",
              "xrsel0", "xrsel1"]
SLICE_NETS = ["active", "idle", "idle_fast", "busy", "we_q", "we_n", "read", "write", "idle_late1", "idle_late",
              "pre_n", "a0_q", "a0_n", "wsel0_n", "wsel0", "wsel1_n", "wsel1", "wen_n", "wen", "wstart", "sae",
              "sense_set_n", "sense_hold_n", "sense", "sae_n", "open", "pulse_done", "end_set_n", "end",
              "end_hold_n", "resolved", "read_done_n", "run_write", "done", "rsel_n0", "rsel_n1"]


def slice_copies(control, macro):
    """The control's access state and sense path from ACTIVE and SAE on, and the top level's wires."""
    rename = {net: net for net in SLICE_NETS} | {"vdd": "vdd", "vss": "0"}
    lines = ["* copied from spice/control.sp by model/extract.py"]
    lines += control_cards(control, "control", SLICE_PATH, rename)
    lines.append("* control wires across the slices, copied from spice/bowlatch.sp")
    body = re.search(r"(?ims)^\.subckt bowlatch\b.*?$(.*?)^\.ends", macro)
    if not body:
        raise ExtractError("spice/bowlatch.sp holds no subcircuit bowlatch")
    wires = [line.split() for line in body[1].splitlines() if line.lower().startswith("cwire_")]
    if len(wires) != 7:
        raise ExtractError(f"spice/bowlatch.sp has {len(wires)} control wires, expected 7")
    for words in wires:
        lines.append(" ".join([words[0], words[1].lower(), "0" if words[2].lower() == "vss" else words[2]] + words[3:]))
    return "\n".join(lines) + "\n"


def far_row_array(array):
    """spice/array.sp less rows 0 to 14, as the load on the front end's wordlines and bitlines."""
    lines = []
    for line in array.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name == ".subckt":
            words[1] = "array_far_row"
        elif name.startswith("xcell_") and not name.startswith(f"xcell_r{FAR_ROW}_"):
            continue
        lines.append(" ".join(words))
    if sum(line.lower().startswith("xcell_") for line in lines) != sequence.COLUMNS:
        raise ExtractError("spice/array.sp does not hold one far row of 16 cells")
    return "\n".join(["* the array's far row and its wires, from spice/array.sp"] + lines) + "\n"


def column_pair(array):
    """Columns 0 and 1 of spice/array.sp, every row, with their bitline wires."""
    lines = [".subckt column_pair BL0 BLB0 BL1 BLB1 " + " ".join(f"WL{line}" for line in range(2 * sequence.ROWS))
             + " VDD VSS"]
    for line in array.splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0].lower()
        if re.fullmatch(r"xcell_r\d+_c[01]", name) or name in ("cbl0", "cblb0", "cbl1", "cblb1"):
            lines.append(line)
    if len(lines) != 1 + 2 * sequence.ROWS + 4:
        raise ExtractError("spice/array.sp does not hold two columns of 16 cells and their wires")
    return "\n".join(["* columns 0 and 1 of the array, from spice/array.sp"] + lines + [".ends column_pair"]) + "\n"


def include_absolute(text, made):
    """Deck lines with each .include made absolute; made maps a project file to the run folder's copy."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            path = (BENCHES / words[1]).resolve()
            line = f".include {made.get(path.name, path)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    started = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode or measure.NGSPICE_FAILURE.search(log):
        raise ExtractError(f"ngspice failed on {folder / name}.sp; see {name}.log")
    return time.monotonic() - started


def header_lines():
    return pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()


def netlist_path():
    return os.environ["SIGNOFF_NETLIST"]


# sense timer

def timer_deck(folder, timing):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "timer_copies.sp").write_text(timer_copies((SPICE / "control.sp").read_text()))
    (folder / "timer_stimulus.sp").write_text(timer_stimulus(timing))
    made = {"timer_copies.sp": folder / "timer_copies.sp", "timer_stimulus.sp": folder / "timer_stimulus.sp"}
    body = include_absolute((BENCHES / "model_timer.sp").read_text(), made)
    title, rest = body.split("\n", 1)
    return "\n".join([title, header_lines(), f".include {netlist_path()}", rest])


def timer_delays(table, vdd):
    """WLEN_EARLY's rise to SAE's rise of each code's timer (s)."""
    time_axis = measure.signal(table, "time")
    delays = []
    start = measure.crossing(time_axis, measure.signal(table, "wlen_early"), vdd / 2, True, 0.0)
    if start is None:
        raise ExtractError("WLEN_EARLY never rose")
    for code in range(CODES):
        sense = measure.crossing(time_axis, measure.signal(table, f"sae{code}"), vdd / 2, True, start)
        if sense is None:
            raise ExtractError(f"SAE of timer {code} never rose")
        delays.append(sense - start)
    return delays


def tap_steps(delays):
    """Each code's drop in delay from the code before it, code 1 on (s)."""
    if len(delays) != CODES:
        raise ExtractError(f"{len(delays)} delays for {CODES} codes")
    return [delays[code - 1] - delays[code] for code in range(1, CODES)]


# front end

def front_accesses():
    """The far row's two words written, then the first read at code 0, as the model bench starts, and
    the same word read again at code 7 for the shortest wordline pulse. The first read's row is
    already selected, so its wordline does not wait on the row decoder."""
    one, zero = trim.words()
    return [Access(True, trim.ONE, one), Access(True, trim.ZERO, zero), Access(False, trim.ZERO, zero, 0),
            Access(False, trim.ZERO, zero, CODES - 1)]


FRONT_READ = 2
PULSE_READ = 3

# the read word's wordline at its far end, where the shortest pulse is judged
PULSE_WORDLINE = f"xmem.xarray.wl{trim.ZERO}_far"
# the sense timer's chain node behind PULSE_DONE
PULSE_NODE = "xmem.xsense.chain10"

# The word read sits in column 1 and its bits are 0, so BL1 carries the read in each slice and
# BLB0, in the unselected column, shows that the other word's cells stay off.
SELECTED_BITLINE = "xmem.bl1"
UNSELECTED_BITLINE = "xmem.blb0"
CLOSING_GATE = "xmem.rsel_n1"

FRONT_TRACES = ["clk", "vdd", "xmem.wlen_early", "xmem.xcontrol.active", "xmem.sae", "xmem.sae_n", "xmem.wlen",
                "xmem.pulse_done", "xmem.xsense.replica_wl", PULSE_NODE, CLOSING_GATE, SELECTED_BITLINE, UNSELECTED_BITLINE,
                "xmem.xslice0.dl", "xmem.xslice0.dlb"]


def front_deck(folder):
    netlist = netlist_path()
    macro = trim.macro_text(pathlib.Path(netlist).read_text())
    macro, count = re.subn(r"(?im)^(xarray .*) array$", r"\1 array_far_row", macro)
    if count != 1:
        raise ExtractError("spice/bowlatch.sp does not instantiate the array exactly once")
    (folder / "far_row.sp").write_text(far_row_array((SPICE / "array.sp").read_text()))
    (folder / "bowlatch.sp").write_text(macro)
    accesses = front_accesses()
    stimulus = [line for line in sequence.stimulus(accesses).splitlines()
                if not line.startswith(".ic") or f"_r{FAR_ROW}_" in line]
    probe = (BENCHES / "macro_probe.sp").read_text()
    if probe.count("\n.control") != 1:
        raise ExtractError("benches/macro_probe.sp must hold one .control section")
    supply_and_loads = probe.split("\n.control")[0]
    return "\n".join([
        "* front end: the far row written and read from a supply ramp, clock to wordline",
        header_lines(),
        f".include {netlist}",
        f".include {folder / 'bowlatch.sp'}",
        f".include {folder / 'far_row.sp'}",
        "\n".join(stimulus),
        f".tran 50p {sequence.edge_time(len(accesses)) * 1e9:.4f}n 0 1n",
        f".csparam access_reltol={trim.ACCESS_RELTOL}",
        supply_and_loads,
        (BENCHES / "model_front.ctl").read_text().replace("TRACES", front_vectors()),
        ".end",
    ]) + "\n"


def front_vectors():
    names = list(dict.fromkeys([FRONT_WORDLINE, PULSE_WORDLINE] + FRONT_TRACES))
    return " ".join(f"v({name})" for name in names) + " i(vsup)"


def edge_crossing(table, name, level, rising, start, stop=math.inf):
    found = measure.crossing(measure.signal(table, "time"), measure.signal(table, name), level, rising, start, stop)
    if found is None:
        raise ExtractError(f"{name} never crossed {level:.3f} V {'rising' if rising else 'falling'} after {start:.4g} s")
    return found


def edge_shape(table, name, middle, rising, vdd):
    """The trace of name through its edge at middle, from its last point within 2% of the old level to
    its first within 2% of the new one, as (time from middle, volts). The decks replay these shapes."""
    time_axis, values = measure.signal(table, "time"), measure.signal(table, name)
    old, new = (0.0, vdd) if rising else (vdd, 0.0)
    settled_old = numpy.abs(values - old) <= 0.02 * vdd
    settled_new = numpy.abs(values - new) <= 0.02 * vdd
    before = numpy.flatnonzero(settled_old & (time_axis < middle))
    after = numpy.flatnonzero(settled_new & (time_axis > middle))
    if not len(before) or not len(after):
        raise ExtractError(f"{name} does not settle on both sides of its edge at {middle:.4g} s")
    first, last = before[-1], after[0]
    return [(float(time_axis[index] - middle), float(values[index])) for index in range(first, last + 1)]


def front_timing(table, vdd):
    """Clock to wordline, the replica's lead, and the times and shapes of the edges that the timer and
    slice decks replay (s, V)."""
    edge = edge_crossing(table, "clk", vdd / 2, True, sequence.edge_time(FRONT_READ) - sequence.PERIOD / 4)
    wordline = edge_crossing(table, FRONT_WORDLINE, vdd / 2, True, edge)
    early = edge_crossing(table, "xmem.wlen_early", vdd / 2, True, edge)
    active = edge_crossing(table, "xmem.xcontrol.active", vdd / 2, True, edge)
    sense = edge_crossing(table, "xmem.sae", vdd / 2, True, early)
    wordline_fall = edge_crossing(table, FRONT_WORDLINE, vdd / 2, False, wordline)
    sense_fall = edge_crossing(table, "xmem.sae", vdd / 2, False, sense)
    shortest = wordline_pulse(table, vdd, FRONT_WORDLINE)
    return {
        "clock_to_wordline": wordline - edge,
        "wordline_lead": wordline - early,
        "active_to_wordline": wordline - active,
        "sense_to_wordline_fall": wordline_fall - sense,
        "wordline_fall_to_sense_fall": sense_fall - wordline_fall,
        "shortest_wordline": shortest["width"],
        "shapes": {
            "early": edge_shape(table, "xmem.wlen_early", early, True, vdd),
            "active": edge_shape(table, "xmem.xcontrol.active", active, True, vdd),
            "wordline": edge_shape(table, FRONT_WORDLINE, wordline, True, vdd),
            "wordline_fall": edge_shape(table, FRONT_WORDLINE, wordline_fall, False, vdd),
            "sense": edge_shape(table, "xmem.sae", sense, True, vdd),
            "sense_fall": edge_shape(table, "xmem.sae", sense_fall, False, vdd),
        },
    }


def wordline_pulse(table, vdd, name=PULSE_WORDLINE):
    """The code-7 read's pulse on the named wordline: its highest level before WLEN falls, as a fraction
    of VDD, its width at half VDD (s), and how far the sense timer's end node comes after the replica
    beyond the replica's lead plus the wordline's 10-90% rise (s). The peak stops at WLEN's fall
    because the driver's turn-off kicks the wordline above VDD just before it falls."""
    start = sequence.edge_time(PULSE_READ)
    stop = start + sequence.PERIOD
    time_axis, values = measure.signal(table, "time"), measure.signal(table, name)
    replica = edge_crossing(table, "xmem.xsense.replica_wl", vdd / 2, True, start, stop)
    driven = edge_crossing(table, FRONT_WORDLINE, vdd / 2, True, start, stop)
    end_node = edge_crossing(table, PULSE_NODE, vdd / 2, True, replica, stop)
    end = edge_crossing(table, "xmem.wlen", vdd / 2, False, replica, stop)
    low = measure.crossing(time_axis, values, 0.1 * vdd, True, start, stop)
    high = measure.crossing(time_axis, values, 0.9 * vdd, True, start, end)
    rise = measure.crossing(time_axis, values, vdd / 2, True, start, end)
    before_end = (time_axis >= start) & (time_axis <= end)
    if low is None:
        raise ExtractError(f"{name} never rose in the code-7 read")
    # a wordline that never reaches 90% before WLEN falls counts its rise until then
    rising = (high if high is not None else end) - low
    found = {"peak": float(values[before_end].max()) / vdd, "width": 0.0,
             "end_margin": (end_node - replica) - (driven - replica) - rising}
    if rise is not None:
        found["width"] = edge_crossing(table, name, vdd / 2, False, rise, stop) - rise
    return found


def read_figures(table, vdd):
    """The code-0 read of the front end: the wordline's time above half VDD, the split that the read
    gates hold (DL - DLB of slice 0 as SAE_N falls), the lowest selected and unselected bitline by the
    gates' close (V), and the supply's energy over the read's period (J)."""
    edge = sequence.edge_time(FRONT_READ)
    stop = edge + sequence.PERIOD
    time_axis = measure.signal(table, "time")
    rise = edge_crossing(table, FRONT_WORDLINE, vdd / 2, True, edge, stop)
    fall = edge_crossing(table, FRONT_WORDLINE, vdd / 2, False, rise, stop)
    sense = edge_crossing(table, "xmem.sae", vdd / 2, True, edge, stop)
    close = edge_crossing(table, CLOSING_GATE, vdd / 2, True, sense, stop)
    sense_n = edge_crossing(table, "xmem.sae_n", vdd / 2, False, sense, stop)
    split = measure.value_at(time_axis, measure.signal(table, "xmem.xslice0.dl"), sense_n) - \
        measure.value_at(time_axis, measure.signal(table, "xmem.xslice0.dlb"), sense_n)
    before = (time_axis >= edge) & (time_axis <= close)
    inside = (time_axis >= edge) & (time_axis <= stop)
    power = -measure.signal(table, "i(vsup)") * measure.signal(table, "vdd")
    return {
        "wordline_up": fall - rise,
        "wordline_to_close": close - rise,
        "close_to_wordline_fall": fall - close,
        "held_split": split,
        "selected_low": float(measure.signal(table, SELECTED_BITLINE)[before].min()),
        "unselected_low": float(measure.signal(table, UNSELECTED_BITLINE)[before].min()),
        "read_energy": float(numpy.trapezoid(power[inside], time_axis[inside])),
    }


def pwl_source(name, breakpoints, resistance):
    """A PWL source into name through resistance, with its breakpoints eight to a line."""
    tokens = [f"{moment * 1e9:.5f}n {level:.5f}" for moment, level in breakpoints]
    lines = [f"v{name} {name}_src 0 pwl("]
    lines += [f"+ {' '.join(tokens[first:first + 8])}" for first in range(0, len(tokens), 8)]
    lines += ["+ )", f"r{name} {name}_src {name} {resistance}"]
    return lines


def replay(points, shape, middle, name):
    """Appends an edge of the given shape, centred on middle, to a PWL's breakpoints."""
    start = middle + shape[0][0]
    if start <= points[-1][0]:
        raise ExtractError(f"the edges of {name} overlap")
    points.append((start, points[-1][1]))
    points += [(middle + offset_time, level) for offset_time, level in shape[1:]]


TIMER_STEP = 1e-9


def timer_stimulus(timing):
    """WLEN_EARLY for the timer deck, replaying its rise in the front end at 1 ns."""
    points = [(0.0, 0.0)]
    shape = timing["shapes"]["early"]
    replay(points, shape, TIMER_STEP - shape[0][0], "wlen_early")
    return "\n".join(["* generated by model/extract.py from the front end's WLEN_EARLY"]
                     + pwl_source("wlen_early", points, "1")) + "\n"


# slice with its columns

def slice_reads():
    """(code, column) of each read of the slice deck: a first read of the 1 in column 0 sets Q, then
    every code reads the 0 in column 1 and the 1 in column 0, so that Q moves in every read."""
    return [(0, 0)] + [(code, column) for code in range(CODES) for column in (1, 0)]


def slice_stimulus(timing, wordline_to_sense, vdd):
    """PWL sources for ACTIVE, A0, the far row's wordline and SAE. Each read replays the front end's
    edges, with SAE at the code's own wordline-to-sense delay."""
    shapes = timing["shapes"]
    points = {"active": [(0.0, 0.0)], "a0_q": [(0.0, 0.0)], "sae": [(0.0, 0.0)]}
    points |= {name: [(0.0, 0.0)] for name in SLICE_WORDLINES}
    step = [(-50e-12, 0.0), (50e-12, 1.0)]

    def scaled(shape, level_from, level_to):
        return [(moment, level_from + (level_to - level_from) * fraction) for moment, fraction in shape]

    for index, (code, column) in enumerate(slice_reads()):
        start = SLICE_START + index * SLICE_PERIOD
        if points["a0_q"][-1][1] != column * vdd:
            replay(points["a0_q"], scaled(step, points["a0_q"][-1][1], column * vdd), start - SLICE_PERIOD / 4, "A0")
        replay(points["active"], shapes["active"], start, "ACTIVE")
        wordline = start + timing["active_to_wordline"]
        sense = wordline + wordline_to_sense[code]
        # the wordline ends at the later of the sense enable and the timer's earliest end
        wordline_fall = max(sense + timing["sense_to_wordline_fall"], wordline + timing["shortest_wordline"])
        sense_fall = wordline_fall + timing["wordline_fall_to_sense_fall"]
        selected = SLICE_WORDLINES[column]
        replay(points[selected], shapes["wordline"], wordline, selected.upper())
        replay(points["sae"], shapes["sense"], sense, "SAE")
        replay(points[selected], shapes["wordline_fall"], wordline_fall, selected.upper())
        replay(points["sae"], shapes["sense_fall"], sense_fall, "SAE")
        # ACTIVE ends on the amplifiers' completion in the macro; here it ends at a fixed time
        replay(points["active"], scaled(step, vdd, 0.0), start + SLICE_ACTIVE * SLICE_PERIOD, "ACTIVE")
    lines = ["* generated by model/extract.py from the front end's edges and the sense timer's delays"]
    for name, breakpoints in points.items():
        lines += pwl_source(name, breakpoints, "1")
    stop = SLICE_START + len(slice_reads()) * SLICE_PERIOD
    lines.append(f".tran 10p {stop * 1e9:.4f}n 0 100p")
    return "\n".join(lines) + "\n"


def other_slices():
    """Slices 1 to 7 on ideal copies of slice 0's bitlines."""
    lines = ["* generated by model/extract.py"]
    for bit in range(1, BITS):
        nets = [f"{line}_{bit}" for line in ("bl0", "blb0", "bl1", "blb1")]
        lines += [f"e{net} {net} 0 {net.split('_')[0]} 0 1" for net in nets]
        lines.append(f"xslice{bit} {' '.join(nets)} rsel_n0 rsel_n1 wsel0 wsel1 pre_n sae_n d wen out{bit} outb{bit} "
                     "vdd 0 column_slice")
    return "\n".join(lines) + "\n"


def cell_states(vdd, kick=0.1):
    """The far row holds a 1 in column 0 and a 0 in column 1 (Q on the BL side). Every other cell
    starts tipped as in the whole-macro benches."""
    cards = []
    for row in range(sequence.ROWS):
        for column in (0, 1):
            cell = f"xcolumns.xcell_r{row}_c{column}"
            if row == FAR_ROW:
                high = vdd if column == 0 else 0.0
                cards += [f"v({cell}.q)={high:g}", f"v({cell}.qb)={vdd - high:g}"]
            else:
                cards.append(f"v({cell}.qb)={kick}")
    return "".join(f".ic {' '.join(cards[first:first + 4])}\n" for first in range(0, len(cards), 4))


def slice_deck(folder, timing, wordline_to_sense, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    control = (SPICE / "control.sp").read_text()
    made = {"slice_copies.sp": folder / "slice_copies.sp", "columns.sp": folder / "columns.sp",
            "slice_stimulus.sp": folder / "slice_stimulus.sp", "other_slices.sp": folder / "other_slices.sp"}
    made["other_slices.sp"].write_text(other_slices())
    made["slice_copies.sp"].write_text(slice_copies(control, (SPICE / "bowlatch.sp").read_text()))
    made["columns.sp"].write_text(column_pair((SPICE / "array.sp").read_text()))
    made["slice_stimulus.sp"].write_text(slice_stimulus(timing, wordline_to_sense, vdd) + cell_states(vdd))
    body = include_absolute((BENCHES / "model_slice.sp").read_text(), made)
    title, rest = body.split("\n", 1)
    return "\n".join([title, header_lines(), f".include {netlist_path()}", rest])


def slice_figures(table, vdd):
    """For each read of the slice deck: its code, the wordline-to-sense time, the split at SAE_N's
    fall signed toward the data (V), whether Q read right and, when Q moved, SAE's rise to Q (s)."""
    time_axis = measure.signal(table, "time")
    found = []
    previous = None
    for index, (code, column) in enumerate(slice_reads()):
        start = SLICE_START + index * SLICE_PERIOD
        stop = start + SLICE_PERIOD
        data = 1 - column
        wordline = edge_crossing(table, "wl", vdd / 2, True, start, stop)
        sense = edge_crossing(table, "sae", vdd / 2, True, start, stop)
        sense_n = edge_crossing(table, "sae_n", vdd / 2, False, start, stop)
        split = measure.value_at(time_axis, measure.signal(table, "dl"), sense_n) - \
            measure.value_at(time_axis, measure.signal(table, "dlb"), sense_n)
        read = measure.logic(measure.value_at(time_axis, measure.signal(table, "q0"), stop - 0.5e-9), vdd)
        before = measure.logic(measure.value_at(time_axis, measure.signal(table, "q0"), start), vdd)
        moved = measure.crossing(time_axis, measure.signal(table, "q0"), vdd / 2, bool(data), sense, stop)
        found.append({
            "code": code,
            "data": data,
            "first": previous is None,
            "wordline_to_sense": sense - wordline,
            "split": split if data else -split,
            "right": read == data,
            "sense_to_q": moved - sense if moved is not None and before != data else None,
        })
        previous = read
    return found


def fit_slew(points):
    """Least-squares line split = slew * (time - lag) through (time, split) points; (slew, lag)."""
    if len(points) < 2:
        raise ExtractError("a slew needs at least two reads")
    times = numpy.array([point[0] for point in points])
    splits = numpy.array([point[1] for point in points])
    if numpy.ptp(times) <= 0:
        raise ExtractError("the reads of the slew fit are all at one time")
    slope, intercept = numpy.polyfit(times, splits, 1)
    if slope <= 0:
        raise ExtractError(f"the split falls with time ({slope:.4g} V/s), so the reads are not a bitline's slew")
    return float(slope), float(-intercept / slope)


def code_splits(reads):
    """Each code's split (V) from its read of a 0 and its read of a 1, as (the part that follows the
    data, the part of DL - DLB that does not), in code order."""
    found = {}
    for read in reads:
        key = (read["code"], read["data"])
        if key in found:
            raise ExtractError(f"code {read['code']} read a {read['data']} twice")
        found[key] = read["split"]
    if sorted(found) != [(code, data) for code in range(CODES) for data in (0, 1)]:
        raise ExtractError(f"the slice reads cover {sorted(found)}, not a 0 and a 1 at every code")
    return [((found[code, 1] + found[code, 0]) / 2, (found[code, 1] - found[code, 0]) / 2) for code in range(CODES)]


def code_lags(splits, slew, wordline_to_sense):
    """Each code's lag (s): its wordline-to-sense delay less the time that the fitted slew needs for
    the split that follows the data, so the model gives every code its measured split."""
    if len(splits) != CODES or len(wordline_to_sense) != CODES:
        raise ExtractError(f"lags need {CODES} splits and delays")
    return [wordline_to_sense[code] - splits[code] / slew for code in range(CODES)]


def fit_resolve(points):
    """Sense-to-Q against the amplifier's margin over its offset, (margin V, time s) points, fitted by
    time = settled + charge / margin with charge at least 0. Returns (settled s, charge V s)."""
    margins = numpy.array([point[0] for point in points], dtype=float)
    times = numpy.array([point[1] for point in points], dtype=float)
    if len(points) < 2 or len(numpy.unique(margins)) < 2:
        raise ExtractError("a resolve curve needs reads at two or more margins")
    if numpy.any(margins <= 0):
        raise ExtractError("a read that resolved right has a margin of 0 or less")
    charge, settled = numpy.polyfit(1 / margins, times, 1)
    if charge < 0:
        charge, settled = 0.0, numpy.mean(times)
    return float(settled), float(charge)


# offsets

def nominal_offset(folder):
    figures, _ = offset.run(folder, header_lines(), netlist_path(), tied=False)
    return figures["offset_mv"] * 1e-3


SAMPLE_OFFSET = re.compile(r"(?m)^offset_mv = (\S+)\s*$")


def offset_sigma(run):
    """The sample sigma of offset_mv over the samples of an offset bench run folder (V), and the count."""
    logs = sorted(pathlib.Path(run).glob("spec/offset/*/command.log"))
    values = []
    for log in logs:
        found = SAMPLE_OFFSET.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise ExtractError(f"{log} holds {len(found)} offset_mv lines, expected one")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise ExtractError(f"{log}: offset_mv {found[0]} is not a number") from None
    if len(values) < 2:
        raise ExtractError(f"{run} holds {len(values)} offset samples; a sigma needs two or more")
    return float(numpy.std(values, ddof=1)) * 1e-3, len(values)


def draw_offsets(nominal, sigma, seed):
    generator = numpy.random.default_rng(seed)
    return [nominal + sigma * float(value) for value in generator.standard_normal(BITS)]


# parameter file

def parameter_text(title, values, comments):
    lines = [f"# {title}"] + [f"# {comment}" for comment in comments]
    lines += [f"{name} {value:.6g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def front_and_timer(folder, vdd, seconds):
    """The front end, then the sense timer on its replayed WLEN_EARLY edge. Returns the front end's timing
    and each code's timer delay (s), and adds each deck's run time (s) to seconds."""
    front = folder / "front"
    front.mkdir(parents=True, exist_ok=True)
    seconds["front end"] = run_deck(front, "front", front_deck(front))
    table = measure.read_table(front / "front.txt")
    timing = front_timing(table, vdd)
    timing["pulse"] = wordline_pulse(table, vdd)
    timing["read"] = read_figures(table, vdd)
    seconds["sense timer"] = run_deck(folder / "timer", "timer", timer_deck(folder / "timer", timing))
    return timing, timer_delays(measure.read_table(folder / "timer" / "timer.txt"), vdd)


def generate(out, sigma_run=None, seed=1):
    """Runs the block decks at the signoff corner in the environment and writes the parameter file out.
    Returns the parameters, each code's timer delay (s) and each block's run time (s)."""
    folder = measure.run_folder() / "extract"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = f"{os.environ['SIGNOFF_CORNER']} ({os.environ['SIGNOFF_PROCESS']}, {vdd:g} V, {os.environ['SIGNOFF_TEMP']} C)"
    seconds = {}

    timing, delays = front_and_timer(folder, vdd, seconds)
    wordline_to_sense = [delay - timing["wordline_lead"] for delay in delays]

    seconds["slice"] = run_deck(folder / "slice", "slice", slice_deck(folder / "slice", timing, wordline_to_sense, vdd))
    reads = slice_figures(measure.read_table(folder / "slice" / "slice.txt"), vdd)
    coded = [read for read in reads if not read["first"]]
    splits = code_splits(coded)
    differential = [split for split, _ in splits]
    slew, _ = fit_slew(list(zip(wordline_to_sense, differential)))
    lags = code_lags(differential, slew, wordline_to_sense)
    started = time.monotonic()
    nominal = nominal_offset(folder / "offset")
    seconds["offset"] = time.monotonic() - started
    moved = [(abs((read["split"] if read["data"] else -read["split"]) - nominal), read["sense_to_q"])
             for read in coded if read["right"] and read["sense_to_q"] is not None]
    sense_to_q, charge = fit_resolve(moved)

    if sigma_run:
        sigma, samples = offset_sigma(sigma_run)
        offsets = draw_offsets(nominal, sigma, seed)
        die = f"offsets drawn with seed {seed} from the sigma of {samples} samples in {sigma_run}"
    else:
        sigma, offsets = 0.0, [nominal] * BITS
        die = "nominal die: every offset is the nominal slice's own and the sigma is 0"

    values = {"clock_to_wordline_ns": timing["clock_to_wordline"] * 1e9,
              "slew_mv_per_ns": slew * 1e3 / 1e9,
              "sense_to_q_ns": sense_to_q * 1e9,
              "resolve_mv_ns": charge * 1e12,
              "offset_nominal_mv": nominal * 1e3,
              "offset_sigma_mv": sigma * 1e3}
    values |= {f"wordline_to_sense{code}_ns": wordline_to_sense[code] * 1e9 for code in range(CODES)}
    values |= {f"lag{code}_ns": lags[code] * 1e9 for code in range(CODES)}
    values |= {f"common{code}_mv": splits[code][1] * 1e3 for code in range(CODES)}
    values |= {f"offset{bit}_mv": offsets[bit] * 1e3 for bit in range(BITS)}

    run = os.path.relpath(os.environ["SIGNOFF_DIR"], ROOT)
    title = f"Generated by model/extract.py at {corner} in {run}; do not edit."
    comments = [
        die,
        "blocks: sense timer alone (wordline-to-sense), front end with the far row (clock to wordline),",
        "slice with its two bitcell columns (slew, lags, common splits, sense to Q and its resolve curve),",
        "offset bench deck (nominal offset)",
        "slice reads (code, data, wordline to sense ns, split mV toward the data, read right, sense to Q ns):",
    ]
    for read in coded:
        sense_q = "-" if read["sense_to_q"] is None else f"{read['sense_to_q'] * 1e9:.4f}"
        comments.append(f"  {read['code']} {read['data']} {read['wordline_to_sense'] * 1e9:.4f} "
                        f"{read['split'] * 1e3:.2f} {int(read['right'])} {sense_q}")
    comments.append("block run times (s): " + ", ".join(f"{name} {value:.0f}" for name, value in seconds.items()))
    pathlib.Path(out).write_text(parameter_text(title, values, comments))
    return values, delays, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="parameter file to write (default: params.txt in the run folder)")
    parser.add_argument("--sigma-run", help="offset bench run folder whose samples give the sigma; "
                                            "without it the die is nominal and every offset is the nominal one")
    parser.add_argument("--seed", type=int, default=1, help="seed of the offset draw")
    options = parser.parse_args()
    out = pathlib.Path(options.out) if options.out else measure.run_folder() / "params.txt"
    values, delays, seconds = generate(out, options.sigma_run, options.seed)
    print(f"tap_step_min_ps = {min(tap_steps(delays)) * 1e12:.2f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"extract_minutes = {sum(seconds.values()) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ExtractError, measure.MeasureError, offset.OffsetError) as error:
        print(f"model generator: {error}", file=sys.stderr)
        sys.exit(1)

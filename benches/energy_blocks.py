"""Read energy by block: the whole macro with each block on its own 0 V meter in the supply, in a short deck."""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure
import sequence
import trim
from sequence import Access

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "bowlatch"
SUPPLY = "VDD"
PRECHARGE_GATE = "PRE_N"
ARRAY_METER = "array"
MEASURED_READS = (3, 4)
# The meters and the main supply see the same node, so only rounding in the trace separates them.
MATCH_TOLERANCE_J = 0.5e-15


class EnergyError(Exception):
    pass


# Rows of the plan's read energy table, then the meters that add up to each

ROWS = [
    ("clock", "Clock, clock gates and 18 registers"),
    ("access", "Start pulse, access state, write gates and the end of access"),
    ("wordline", "WLEN, row decoder and wordline drivers"),
    ("sense", "PRE_N, read gates, sense state and SAE_N drivers"),
    ("timer", "Replica, chain, taps and completion"),
    ("restore", "Bitline restore"),
    ("columns", "Column slices and output latches"),
    ("cells", "Bitcell array (its own supply)"),
]

METERS = {
    "clock": ("clock", "Clock buffer, clock gates and the 18 registers"),
    "start": ("access", "Start pulse and access state"),
    "write_gates": ("access", "Operation, write gates and the end of access"),
    "write_timer": ("access", "Write timer"),
    "wlen": ("wordline", "WLEN and WLEN_EARLY drivers"),
    "decoder": ("wordline", "Row decoder, group gates and wordline drivers"),
    "pre_n": ("sense", "PRE_N driver and its delay"),
    "read_gates": ("sense", "Read gate drivers"),
    "sense_state": ("sense", "Sense state, OPEN and SAE_N"),
    "replica": ("timer", "Replica wordline"),
    "chain": ("timer", "Tracking chain"),
    "taps": ("timer", "Taps, tap mux and SAE buffer"),
    "completion": ("timer", "Completion tree"),
    "restore": ("restore", "Bitline precharge"),
    "slices": ("columns", "Column slices less the bitline precharge"),
    "latches": ("columns", "Output latches"),
    "array": ("cells", "Bitcell array"),
}


# Grouping table

SPLIT = "split"
OFF_SUPPLY = None


@dataclasses.dataclass(frozen=True)
class Rule:
    """Takes the elements of a subcircuit whose name and cell match (whole, any case) for a meter.

    SPLIT hands an instance's own elements to the rules of its cell, and OFF_SUPPLY takes elements
    that must not touch the supply. restore, when set, also asks whether the element is a bitline
    precharge device."""
    meter: object
    instance: str = r".*"
    cell: str = r".*"
    restore: object = None


RULES = {
    TOP: [
        Rule(SPLIT, cell="control"),
        Rule(SPLIT, cell="sense_timer"),
        Rule(SPLIT, cell="column_slice"),
        Rule("completion", cell="sense_done"),
        Rule("write_timer", cell="write_timer"),
        Rule("decoder", cell="row_decoder"),
        Rule("array", cell="array"),
        Rule("latches", cell="output_latch"),
        Rule(OFF_SUPPLY, instance=r"c\w+", cell=""),
    ],
    "control": [
        Rule("clock", instance=r"xclock\d+|xaccess_latch|xwrite_request|xwrite_latch|xaccess_clock|xdata_clock"),
        Rule("clock", instance=r"xreg_\w+", cell="register"),
        Rule("start", instance=r"xlate\d+|xwidth\d+|xset|xactive_\w+|xidle|xidle_fast|xbusy"),
        Rule("pre_n", instance=r"xidle_late\d+|xpre"),
        Rule("read_gates", instance=r"xrsel\d+", cell="ctl_read_gate"),
        Rule("write_gates", instance=r"xwe_n|xa0_n|xread|xwrite"),
        Rule("write_gates", instance=r"xwsel\d+(_n)?|xwen(_n)?|xwstart"),
        Rule("write_gates", instance=r"xread_done|xdone|xreset"),
        Rule("wlen", instance=r"xstop_write|xwlen_n|xwlen|xwlen_early|xend_set|xend|xend_hold"),
        Rule("sense_state", instance=r"xsense_set|xsense|xsense_hold|xsae_n|xopen"),
    ],
    "sense_timer": [
        Rule("replica", instance=r"xreplica", cell="wordline_driver"),
        Rule("replica", instance=r"xm1|xc1"),
        Rule("chain", instance=r"xstage\d+", cell="delay_stage"),
        Rule("taps", instance=r"xtap\d+_[pn]\d?"),
        Rule("taps", instance=r"xtaps", cell="tap_mux"),
        Rule("taps", instance=r"xm2|xm3"),
        Rule("chain", instance=r"xpulse_done\d_[pn]"),
    ],
    # taken device by device, whether the slice comes extracted or as the schematic's cells
    "column_slice": [
        Rule("restore", restore=True),
        Rule("slices", restore=False),
    ],
}
FLATTENED = {"column_slice"}


# Netlists

NODE_COUNT = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "m": 4, "e": 4, "g": 4, "f": 2, "h": 2}


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    cell: str
    tail: list

    @property
    def letter(self):
        return self.name[0].lower()

    def line(self):
        return " ".join([self.name] + self.nodes + self.tail)


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    params: list
    elements: list
    cards: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise EnergyError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element(line):
    tokens = line.split()
    letter = tokens[0][0].lower()
    if letter == "x":
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        first_parameter = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        cell_index = max(index for index in plain if index < first_parameter)
        if cell_index < 2:
            raise EnergyError(f"instance without nodes: {line!r}")
        return Element(tokens[0], tokens[1:cell_index], tokens[cell_index], tokens[cell_index:])
    if letter not in NODE_COUNT:
        raise EnergyError(f"element of an unknown kind: {line!r}")
    count = NODE_COUNT[letter]
    if len(tokens) < count + 1:
        raise EnergyError(f"element with too few nodes: {line!r}")
    cell = tokens[count + 1] if letter == "m" else ""
    return Element(tokens[0], tokens[1:count + 1], cell, tokens[count + 1:])


def parse(text):
    """{subcircuit name in lower case: Subckt} for every definition in text."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current is not None:
                raise EnergyError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            params = [word for word in words[2:] if "=" in word]
            if len(ports) + len(params) != len(words) - 2 or words[2 + len(ports):] != params:
                raise EnergyError(f"subcircuit {words[1]} mixes ports and parameters")
            current = Subckt(words[1], ports, params, [], [])
        elif card == ".ends":
            if current is None:
                raise EnergyError(".ends outside a subcircuit")
            found[current.name.lower()] = current
            current = None
        elif current is None:
            continue
        elif card.startswith("."):
            current.cards.append(line)
        else:
            current.elements.append(element(line))
    if current is not None:
        raise EnergyError(f"subcircuit {current.name} has no .ends")
    return found


def same(a, b):
    return a.lower() == b.lower()


def flatten(subckt, library):
    """subckt with every instance of a library cell replaced by that cell's elements, down to devices."""
    elements = []
    for item in subckt.elements:
        inner = library.get(item.cell.lower()) if item.letter == "x" else None
        if inner is None:
            elements.append(item)
            continue
        if inner.params or inner.cards or len(item.tail) > 1:
            raise EnergyError(f"{item.name} in {subckt.name} holds {inner.name}, which takes parameters and can't be flattened")
        if len(inner.ports) != len(item.nodes):
            raise EnergyError(f"{item.name} in {subckt.name} gives {len(item.nodes)} nodes to {inner.name} of {len(inner.ports)} ports")
        ports = {port.lower(): node for port, node in zip(inner.ports, item.nodes)}
        for part in flatten(inner, library).elements:
            nodes = [node if node == "0" else ports.get(node.lower(), f"{item.name}_{node}") for node in part.nodes]
            elements.append(Element(f"{part.name[0]}{item.name}_{part.name}", nodes, part.cell, part.tail))
    return Subckt(subckt.name, subckt.ports, subckt.params, elements, subckt.cards)


def on_supply(item):
    return any(same(node, SUPPLY) for node in item.nodes)


def bitline_precharge(item, bitlines):
    """A PMOS with its gate on PRE_N between VDD and a bitline."""
    if item.letter not in "xm" or len(item.nodes) != 4 or "pmos" not in item.cell.lower():
        return False
    drain, gate, source, _ = (node.lower() for node in item.nodes)
    if gate != PRECHARGE_GATE.lower():
        return False
    supply = SUPPLY.lower()
    return (source == supply and drain in bitlines) or (drain == supply and source in bitlines)


def take(rules, item, bitlines=frozenset()):
    """The one rule that takes item. None or two rules is an error, so a changed netlist fails here."""
    found = []
    for rule in rules:
        if not re.fullmatch(rule.instance, item.name, re.IGNORECASE):
            continue
        if not re.fullmatch(rule.cell, item.cell, re.IGNORECASE):
            continue
        if rule.restore is not None and rule.restore != bitline_precharge(item, bitlines):
            continue
        found.append(rule)
    if not found:
        raise EnergyError(f"no group takes {item.name} ({item.cell or item.letter})")
    if len(found) > 1:
        raise EnergyError(f"{item.name} ({item.cell or item.letter}) is taken by {len(found)} groups: "
                          + ", ".join(str(rule.meter) for rule in found))
    return found[0]


def meter_net(meter):
    return f"{SUPPLY}_{meter}"


def move(item, meter):
    if meter is OFF_SUPPLY:
        if on_supply(item):
            raise EnergyError(f"{item.name} is taken as off the supply but touches {SUPPLY}")
        return item
    return dataclasses.replace(item, nodes=[meter_net(meter) if same(node, SUPPLY) else node for node in item.nodes])


@dataclasses.dataclass
class Plan:
    """Where every element of the macro draws its supply."""
    assignment: dict
    subckts: list
    top: Subckt
    meters: list


def array_nets(top, rules):
    """The array's own nets, that is its nets less the macro's pins and supplies."""
    nets = set()
    for item in top.elements:
        if take(rules[TOP], item).meter == ARRAY_METER:
            nets |= {node.lower() for node in item.nodes}
    return nets - {port.lower() for port in top.ports} - {"0"}


def split(subckt, rules, library, bitlines):
    """The metered copy of subckt, {element: meter} and the meters it uses, in order of first use."""
    name = subckt.name.lower()
    if name not in rules:
        raise EnergyError(f"the table has no groups for the elements of {subckt.name}")
    source = flatten(subckt, library) if name in FLATTENED else subckt
    assignment, elements, meters = {}, [], []
    for item in source.elements:
        meter = take(rules[name], item, bitlines).meter
        if meter is SPLIT:
            raise EnergyError(f"{item.name} in {subckt.name} would split a second level")
        assignment[item.name] = meter
        elements.append(move(item, meter))
        if meter is not OFF_SUPPLY and meter not in meters:
            meters.append(meter)
    if bitlines:
        for bitline in sorted(bitlines):
            if not any(assignment[item.name] == "restore" and bitline in (node.lower() for node in item.nodes)
                       for item in source.elements):
                raise EnergyError(f"{subckt.name} has no bitline precharge on {bitline}")
    ports = subckt.ports + [meter_net(meter) for meter in meters]
    return Subckt(f"{subckt.name}_metered", ports, subckt.params, elements, subckt.cards), assignment, meters


def plan(library, rules=RULES):
    """Every element of the macro assigned to a meter, with the metered subcircuits."""
    if TOP not in library:
        raise EnergyError(f"the netlists hold no {TOP}")
    top = library[TOP]
    near_array = array_nets(top, rules)
    assignment, subckts, split_done, elements, meters = {}, [], {}, [], []

    def use(meter):
        if meter is not OFF_SUPPLY and meter not in meters:
            meters.append(meter)

    for item in top.elements:
        rule = take(rules[TOP], item)
        if rule.meter is not SPLIT:
            assignment[item.name] = rule.meter
            elements.append(move(item, rule.meter))
            use(rule.meter)
            continue
        cell = library.get(item.cell.lower())
        if cell is None:
            raise EnergyError(f"{item.name} holds {item.cell}, which no netlist defines")
        if len(cell.ports) != len(item.nodes):
            raise EnergyError(f"{item.name} gives {len(item.nodes)} nodes to {cell.name} of {len(cell.ports)} ports")
        bitlines = frozenset(port.lower() for port, node in zip(cell.ports, item.nodes) if node.lower() in near_array) \
            if cell.name.lower() in FLATTENED else frozenset()
        key = (cell.name.lower(), bitlines)
        if key not in split_done:
            if any(done[0] == key[0] for done in split_done):
                raise EnergyError(f"the instances of {cell.name} meet the array on different ports")
            metered, inner, inner_meters = split(cell, rules, library, bitlines)
            split_done[key] = (metered, inner, inner_meters)
            subckts.append(metered)
        metered, inner, inner_meters = split_done[key]
        for name, meter in inner.items():
            assignment[f"{item.name}.{name}"] = meter
        for meter in inner_meters:
            use(meter)
        nodes = item.nodes + [meter_net(meter) for meter in inner_meters]
        elements.append(dataclasses.replace(item, nodes=nodes, cell=metered.name, tail=[metered.name] + item.tail[1:]))

    taken = {net.lower() for item in top.elements for net in item.nodes}
    for meter in meters:
        if meter not in METERS:
            raise EnergyError(f"meter {meter} has no row in the table")
        if meter_net(meter).lower() in taken:
            raise EnergyError(f"{TOP} already has a net {meter_net(meter)}")
        elements.append(Element(f"vmeter_{meter}", [SUPPLY, meter_net(meter)], "", ["0"]))
    metered_top = Subckt(top.name, top.ports, top.params, elements, top.cards)
    return Plan(assignment, subckts, metered_top, meters)


def subckt_text(subckt):
    lines = [f".subckt {' '.join([subckt.name] + subckt.ports + subckt.params)}"]
    lines += subckt.cards
    lines += [item.line() for item in subckt.elements]
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"


def macro_files(netlist_text):
    """The files that spice/bowlatch.sp includes, less its column slice when the cells hold one."""
    return [pathlib.Path(line.split()[1]) for line in trim.macro_text(netlist_text).splitlines()
            if line.split()[:1] == [".include"]]


def library_of(netlist_text):
    library = parse(netlist_text)
    for path in macro_files(netlist_text):
        for name, subckt in parse(path.read_text()).items():
            if name in library:
                raise EnergyError(f"{subckt.name} is defined twice, the second time in {path}")
            library[name] = subckt
    top = parse((ROOT / "spice" / "bowlatch.sp").read_text())
    library.update(top)
    return library


def metered_macro(netlist_text, meter_plan):
    """spice/bowlatch.sp with the metered subcircuits and the metered top in place of its own top."""
    lines = ["* Metered macro, written by benches/energy_blocks.py from spice/bowlatch.sp and its includes."]
    lines += [f".include {path}" for path in macro_files(netlist_text)]
    text = "\n".join(lines) + "\n\n"
    for subckt in meter_plan.subckts + [meter_plan.top]:
        text += subckt_text(subckt) + "\n"
    return text


# Deck

def accesses():
    one, zero = trim.words()
    return [Access(True, trim.ONE, one), Access(True, trim.ZERO, zero),
            Access(False, trim.ONE, one), Access(False, trim.ZERO, zero), Access(False, trim.ONE, one)]


def pattern_reltol():
    found = re.findall(r"(?m)^\.csparam access_reltol=(.+)$", (ROOT / "benches" / "pattern.sp").read_text())
    if len(found) != 1:
        raise EnergyError("benches/pattern.sp must set access_reltol exactly once")
    return found[0].strip()


def sparse_header(text):
    """The corner's header without KLU. KLU with this many meters was many times slower than the default solver."""
    lines = []
    for line in text.splitlines():
        if re.match(r"(?i)\.options?\b", line):
            line = " ".join(word for word in line.split() if word.lower() != "klu")
        lines.append(line)
    return "\n".join(lines)


def meter_vector(meter):
    return f"meter_{meter}"


def deck(folder, netlist, header_text, meters, count):
    save = " ".join(f"v.xmem.vmeter_{meter}#branch" for meter in meters)
    lets = [f"let {meter_vector(meter)} = v.xmem.vmeter_{meter}#branch" for meter in meters]
    return "\n".join([
        "* bowlatch read energy by block, metered short deck",
        sparse_header(header_text),
        f".include {netlist}",
        f".include {folder / 'bowlatch.sp'}",
        sequence.stimulus(accesses()),
        f".tran 50p {sequence.edge_time(count) * 1e9:.4f}n 0 1n",
        f".csparam access_reltol={pattern_reltol()}",
        "* meters, saved before the probe's run and written after it",
        ".control",
        f"save {save}",
        ".endc",
        f".include {ROOT}/benches/macro_probe.sp",
        ".control",
        *lets,
        f"wrdata meters.txt {' '.join(meter_vector(meter) for meter in meters)}",
        ".endc",
        ".end",
    ]) + "\n"


# Figures

def read_energies(table, meter_table, meters, vdd, reads=MEASURED_READS):
    """{meter: mean energy of the reads (J)} and the main supply's mean energy over the same windows."""
    time = measure.signal(meter_table, "time")
    probe_time = measure.signal(table, "time")
    if len(time) != len(probe_time) or numpy.abs(time - probe_time).max() > 1e-15:
        raise EnergyError("the meters and the probe's trace do not share their time points")
    energies = {}
    for meter in meters:
        current = measure.signal(meter_table, meter_vector(meter))
        energies[meter] = sum(vdd * measure.integral(time, current, sequence.edge_time(index), sequence.edge_time(index) + sequence.PERIOD)
                              for index in reads) / len(reads)
    supply = sum(vdd * measure.charge(table, sequence.edge_time(index), sequence.edge_time(index) + sequence.PERIOD)
                 for index in reads) / len(reads)
    return energies, supply


def row_energies(energies):
    rows = {key: 0.0 for key, _ in ROWS}
    for meter, energy in energies.items():
        rows[METERS[meter][0]] += energy
    return rows


def table_lines(energies, supply):
    rows = row_energies(energies)
    width = max(len(label) for _, label in ROWS) + 2
    lines = ["Read energy by block (pJ)"]
    for key, label in ROWS:
        lines.append(f"  {label:<{width}}{rows[key] * 1e12:7.3f}")
        parts = [(meter_label, energies[meter]) for meter, (row, meter_label) in METERS.items() if row == key and meter in energies]
        if len(parts) > 1:
            lines += [f"      {meter_label:<{width - 4}}{energy * 1e12:7.3f}" for meter_label, energy in parts]
    lines.append(f"  {'Total of the meters':<{width}}{sum(energies.values()) * 1e12:7.3f}")
    lines.append(f"  {'Main supply':<{width}}{supply * 1e12:7.3f}")
    return lines


def slice_source(netlist_text):
    first = next((line for line in netlist_text.splitlines() if re.match(r"(?i)\.subckt\s+column_slice\s", line)), None)
    if first is None:
        return "schematic (spice/column_slice.sp)"
    extracted = re.search(r"(?im)^\*.*column_slice.*extracted", netlist_text)
    return "extracted (from the cells that signoff hands over)" if extracted else "from the cells that signoff hands over"


def run_deck(folder):
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode or measure.NGSPICE_FAILURE.search(text):
        raise EnergyError(f"ngspice failed in {folder}; see ngspice.log")
    if "Using SPARSE" not in text:
        raise EnergyError(f"ngspice in {folder} did not run the default sparse solver")


def main():
    folder = measure.run_folder()
    netlist = os.environ["SIGNOFF_NETLIST"]
    netlist_text = pathlib.Path(netlist).read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # metered deck
    meter_plan = plan(library_of(netlist_text))
    empty = [meter for meter in METERS if meter not in meter_plan.meters]
    if empty:
        raise EnergyError("no instance falls in " + ", ".join(empty))
    (folder / "bowlatch.sp").write_text(metered_macro(netlist_text, meter_plan))
    (folder / "groups.txt").write_text("".join(f"{name} {meter}\n" for name, meter in meter_plan.assignment.items()))
    sequence_accesses = accesses()
    (folder / "deck.sp").write_text(deck(folder, netlist, trim.header(), meter_plan.meters, len(sequence_accesses)))
    run_deck(folder)

    # reads and meters checked
    table = measure.read_table(folder / "trace.txt")
    meter_table = measure.read_table(folder / "meters.txt")
    errors = measure.read_errors(table, sequence_accesses, vdd)
    if sum(errors.values()):
        raise EnergyError(f"the short deck read {sum(errors.values())} wrong bits")
    energies, supply = read_energies(table, meter_table, meter_plan.meters, vdd)
    mismatch = sum(energies.values()) - supply
    if abs(mismatch) > MATCH_TOLERANCE_J:
        raise EnergyError(f"the meters add up to {mismatch * 1e15:+.3f} fJ off the main supply")

    # table and figures
    print(f"column slice: {slice_source(netlist_text)}")
    print(f"meters: {len(meter_plan.meters)}, elements grouped: {len(meter_plan.assignment)}")
    print("\n".join(table_lines(energies, supply)))
    for key, energy in row_energies(energies).items():
        print(f"{key}_pj = {energy * 1e12:.4f}")
    for meter, energy in energies.items():
        print(f"meter_{meter}_pj = {energy * 1e12:.4f}")
    print(f"total_pj = {sum(energies.values()) * 1e12:.4f}")
    print(f"supply_pj = {supply * 1e12:.4f}")
    print(f"meter_mismatch_fj = {abs(mismatch) * 1e15:.4f}")

    # split and clock-to-data, means of the same two reads
    splits = measure.split_at_sense(table, sequence_accesses, vdd, list(MEASURED_READS))
    smallest = [min(splits[start:start + sequence.BITS]) for start in range(0, len(splits), sequence.BITS)]
    delays = measure.clock_to_data(table, sequence_accesses, vdd, list(MEASURED_READS))
    print(f"split_mv = {sum(smallest) / len(smallest) * 1e3:.2f}")
    print(f"ctd_ns = {sum(delays) / len(delays) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (EnergyError, trim.TrimError, measure.MeasureError) as error:
        print(f"energy bench: {error}", file=sys.stderr)
        sys.exit(1)

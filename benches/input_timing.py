"""Input setup and hold on the macro's input stage."""

import dataclasses
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import numpy

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

# bench timing, seconds
PERIOD = 10e-9
FIRST_EDGE = 30e-9
EDGE = 100e-12
RESISTANCE = 500
WIRE = "5f"
# each round tries this many offsets in its window, for a fixed count of rounds
POINTS = 4
ROUNDS = 3
# first window of every search: the pin's change from 1.5 ns before the edge to 1.5 ns after it
WINDOW = (-1.5e-9, 1.5e-9)

GROUPS = {
    "cs": ["CS"],
    "we": ["WE"],
    "a": [f"A{i}" for i in range(5)],
    "d": [f"D{i}" for i in range(8)],
    "trim": [f"TRIM{i}" for i in range(3)],
}
PINS = ["CLK"] + [pin for group in GROUPS.values() for pin in group]
# register outputs in the control, by the pin that they capture
OUTPUTS = {"CS": "xcontrol.cs_q", "WE": "xcontrol.we_q"}
OUTPUTS |= {f"A{i}": f"ra{i}" for i in range(5)}
OUTPUTS |= {f"D{i}": f"dq{i}" for i in range(8)}
OUTPUTS |= {f"TRIM{i}": f"tq{i}" for i in range(3)}
# Each deck searches the groups that it lets change late. The other pins either stay put or
# change half a period ahead of every edge, so that their registers show whether a clock came.
DECKS = {"data": ["a", "d", "trim"], "cs": ["cs"], "we": ["we"]}
KINDS = ("setup", "hold")


class TimingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Trial:
    """One late change of a group at one test edge. For setup the group moves to its new level
    offset seconds before the edge; for hold it leaves its level offset seconds after the edge.
    level is the value that the registers must hold after the edge."""
    group: str
    kind: str
    level: int
    offset: float


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def registers(levels, state):
    """The register state after an edge: CS always, WE, A and TRIM with CS, D with CS and WE."""
    state = dict(state)
    state["CS"] = levels["CS"]
    if levels["CS"]:
        for pin in ["WE"] + GROUPS["a"] + GROUPS["trim"]:
            state[pin] = levels[pin]
        if levels["WE"]:
            for pin in GROUPS["d"]:
                state[pin] = levels[pin]
    return state


def plan(deck, slots):
    """Pin changes and expected register states for one deck.

    slots: a list with, for each pair of edges, {group: Trial} for the groups that this deck
    searches. The first edge of a pair is a write with every input set up half a period ahead,
    and the second is the test edge. Returns (changes {pin: [(time, level)]}, tests), where each
    test is (edge index, {pin: expected level}, {group: Trial})."""
    searched = DECKS[deck]
    changes = {pin: [] for pin in PINS}
    state = {pin: 0 for pin in PINS if pin != "CLK"}
    tests = []
    detector = 0
    for slot, trials in enumerate(slots):
        first, test = 2 * slot, 2 * slot + 1
        detector ^= 1
        # first edge: a write that sets every register to a known level
        levels = {pin: 1 for pin in ("CS", "WE")}
        for group in ("a", "d", "trim"):
            for pin in GROUPS[group]:
                levels[pin] = detector if group not in trials else 1 - trials[group].level
        for pin, level in levels.items():
            changes[pin].append((edge_time(first) - PERIOD / 2, level))
        state = registers(levels, state)

        # test edge: the searched groups move late, every other pin half a period ahead
        at_edge = {"CS": 1, "WE": 1}
        for group in ("a", "d", "trim"):
            for pin in GROUPS[group]:
                at_edge[pin] = 1 - detector
        for group, trial in trials.items():
            for pin in GROUPS[group]:
                at_edge[pin] = trial.level
        for pin, level in at_edge.items():
            group = next(name for name, pins in GROUPS.items() if pin in pins)
            if group in trials:
                continue
            changes[pin].append((edge_time(test) - PERIOD / 2, level))
        for group, trial in trials.items():
            edge = edge_time(test)
            for pin in GROUPS[group]:
                before = levels[pin]
                if trial.kind == "setup":
                    if before == trial.level:
                        # CS and WE leave the first edge's level a quarter period after it
                        changes[pin].append((edge_time(first) + PERIOD / 4, 1 - trial.level))
                    changes[pin].append((edge - trial.offset, trial.level))
                else:
                    changes[pin].append((edge - PERIOD / 2, trial.level))
                    changes[pin].append((edge + trial.offset, 1 - trial.level))
        state = registers(at_edge, state)
        tests.append((test, dict(state), dict(trials)))
        if any(group not in searched for group in trials):
            raise TimingError(f"the {deck} deck does not search {sorted(trials)}")
    count = 2 * len(slots)
    for pin in PINS[1:]:
        changes[pin].append((edge_time(count) - PERIOD / 2, 0))
    changes["CLK"] = [(edge_time(index) + half, level) for index in range(count) for half, level in ((0, 1), (PERIOD / 2, 0))]
    for pin, points in changes.items():
        times = [time for time, _ in points]
        if any(later <= earlier + EDGE for earlier, later in zip(times, times[1:])):
            raise TimingError(f"the changes of {pin} overlap or run backwards")
    return changes, tests


def pwl(changes):
    """Breakpoints from level changes, each a ramp of EDGE centred on its time."""
    level, points = 0, [(0.0, 0)]
    for time, new in changes:
        if new == level:
            continue
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level = new
    return points


def stimulus(changes):
    lines = []
    for pin, points in changes.items():
        name = pin.lower()
        tokens = [f"{time * 1e9:.4f}n {'{vdd}' if level else '0'}" for time, level in pwl(points)]
        lines.append(f"vin_{name} drive_{name} 0 pwl(")
        lines += [f"+ {' '.join(tokens[start:start + 8])}" for start in range(0, len(tokens), 8)]
        lines.append("+ )")
        lines.append(f"rin_{name} drive_{name} {name} {RESISTANCE}")
        lines.append(f"cin_{name} {name} 0 {WIRE}")
    return lines


def deck_text(name, changes, count, header_text, netlist):
    saved = " ".join(f"v({pin.lower()})" for pin in PINS) + " v(wlen) " + " ".join(f"v({node})" for node in OUTPUTS.values())
    stop = edge_time(count) + PERIOD / 2
    return "\n".join([
        f"* bowlatch input stage, {name}",
        header_text,
        f".include {netlist}",
        f".include {ROOT}/spice/control.sp",
        f".include {ROOT}/spice/sense_timer.sp",
        f".include {ROOT}/spice/write_timer.sp",
        f".include {ROOT}/spice/row_decoder.sp",
        "vsup vdd 0 pwl(0 0 10n {vdd})",
        f".include {ROOT}/benches/input_stage.sp",
        *stimulus(changes),
        f".tran 10p {stop * 1e9:.4f}n 0 0.25n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"save {saved}",
        "run",
        f"wrdata trace.txt {saved}",
        ".endc",
        ".end",
    ]) + "\n"


def wordline_delay(table, vdd, edge):
    """CLK's edge to WLEN's rise (s), in a write whose inputs were set up half a period ahead."""
    time = measure.signal(table, "time")
    clock = measure.crossing(time, measure.signal(table, "clk"), vdd / 2, True, edge - PERIOD / 4, edge + PERIOD / 4)
    when = measure.crossing(time, measure.signal(table, "wlen"), vdd / 2, True, edge, edge + PERIOD)
    if clock is None or when is None:
        raise measure.MeasureError(f"CLK or WLEN did not rise after the edge at {edge:.4g} s")
    return when - clock


def holds(table, node, level, vdd, start, stop):
    """Whether node is on level's side of half supply at start and stays there until stop."""
    time, values = measure.signal(table, "time"), measure.signal(table, node)
    window = (time >= start) & (time <= stop)
    inside = numpy.concatenate(([measure.value_at(time, values, start)], values[window], [measure.value_at(time, values, stop)]))
    return bool(numpy.all(inside > vdd / 2) if level else numpy.all(inside < vdd / 2))


def access_started(table, vdd, edge):
    """Whether WLEN rose between this edge and the next."""
    time = measure.signal(table, "time")
    return measure.crossing(time, measure.signal(table, "wlen"), vdd / 2, True, edge, edge + PERIOD - EDGE) is not None


def verdicts(table, tests, vdd):
    """{group: [(trial, passed)]}. A group passes a trial when every register of the deck shows its
    expected level when WLEN rises, as late after CLK as in the slot's first write, and keeps it
    until just before the next edge, and when an access starts in that cycle exactly if CS was
    high. The registers of groups that moved half a period ahead must pass every time, or the
    bench itself is wrong."""
    found = {}
    for index, expected, trials in tests:
        edge = edge_time(index)
        start, stop = edge + wordline_delay(table, vdd, edge_time(index - 1)), edge + PERIOD - EDGE
        good = {pin: holds(table, OUTPUTS[pin], level, vdd, start, stop) for pin, level in expected.items()}
        # an access starts exactly when CS was high at the edge
        good["access"] = access_started(table, vdd, edge) == bool(expected["CS"])
        for group, pins in GROUPS.items():
            if group in trials:
                continue
            if not all(good[pin] for pin in pins) or (group == "cs" and not good["access"]):
                if any(trial.group in ("cs", "we") for trial in trials.values()):
                    continue
                raise measure.MeasureError(f"the {group} registers missed an input set up half a period ahead at {edge:.4g} s")
        for group, trial in trials.items():
            if group in ("cs", "we"):
                passed = all(good.values())
            else:
                passed = all(good[pin] for pin in GROUPS[group])
            found.setdefault(group, []).append((trial, passed))
    return found


def pin_offset(table, vdd, pin, edge, around):
    """The pin's actual crossing of half supply nearest around, less the CLK pin's at edge (s)."""
    time = measure.signal(table, "time")
    clock = measure.crossing(time, measure.signal(table, "clk"), vdd / 2, True, edge - PERIOD / 4, edge + PERIOD / 4)
    values = measure.signal(table, pin.lower())
    crossings = [measure.crossing(time, values, vdd / 2, rising, around - 0.5e-9, around + 0.5e-9) for rising in (True, False)]
    crossings = [when for when in crossings if when is not None]
    if clock is None or not crossings:
        raise measure.MeasureError(f"{pin} or CLK did not cross half supply near {around:.4g} s")
    return min(crossings, key=lambda when: abs(when - around)) - clock


def simulate(name, changes, count, header_text):
    folder = measure.run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ["SIGNOFF_NETLIST"]
    (folder / "deck.sp").write_text(deck_text(name, changes, count, header_text, netlist))
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text):
        raise TimingError(f"ngspice failed in {folder}; see ngspice.log")
    return measure.read_table(folder / "trace.txt")


def offsets(low, high, first):
    """The offsets that a round tries: both ends and the points between in the first round, and
    only the points between in the later ones."""
    if first:
        return list(numpy.linspace(low, high, POINTS))
    return list(numpy.linspace(low, high, POINTS + 2)[1:-1])


def narrow(results, low, high):
    """The new window from one round's (offset, passed): the largest failing and the smallest
    passing offset. A pass below a failure means the search is not monotonic, which fails."""
    results = sorted(results)
    passing = [offset for offset, passed in results if passed]
    failing = [offset for offset, passed in results if not passed]
    if passing and failing and min(passing) < max(failing):
        raise TimingError("a pass lies below a failure, so the window has no single edge")
    return (max(failing, default=low), min(passing, default=high))


def search(deck, header_text, vdd):
    """Every search of one deck, a round at a time. Returns {(group, kind, level): (low, high, table, test)}."""
    searched = DECKS[deck]
    keys = [(group, kind, level) for group in searched for kind in KINDS for level in (1, 0)]
    windows = {key: WINDOW for key in keys}
    proven = {key: {"pass": None, "fail": None} for key in keys}
    last_pass = {}
    for round_index in range(ROUNDS):
        first = round_index == 0
        tried = {key: offsets(*windows[key], first) for key in keys}
        slots = []
        for kind in KINDS:
            for level in (1, 0):
                for point in range(len(tried[keys[0]])):
                    slots.append({group: Trial(group, kind, level, tried[(group, kind, level)][point]) for group in searched})
        changes, tests = plan(deck, slots)
        table = simulate(f"{deck}_round{round_index + 1}", changes, 2 * len(slots), header_text)
        found = verdicts(table, tests, vdd)
        for key in keys:
            group, kind, level = key
            results = [(trial.offset, passed) for trial, passed in found[group] if (trial.kind, trial.level) == (kind, level)]
            if first:
                if not results[-1][1]:
                    raise TimingError(f"{group} {kind} for a {'rising' if level else 'falling'} pin fails even at the window's late end")
                if results[0][1]:
                    raise TimingError(f"{group} {kind} for a {'rising' if level else 'falling'} pin passes even at the window's early end")
            windows[key] = narrow(results, *windows[key])
            for index, _, trials in tests:
                trial = trials[group]
                if (trial.kind, trial.level) == (kind, level) and trial.offset == windows[key][1]:
                    last_pass[key] = (table, index, trial)
    return {key: windows[key] + last_pass[key] for key in keys}


def report(key, found, vdd):
    """The figure of a search at the pins: setup is how long before CLK the pin must have crossed,
    hold how long after CLK it must stay, both from the last passing trial, and the window's width."""
    group, kind, level = key
    low, high, table, index, trial = found
    edge = edge_time(index)
    around = edge - trial.offset if kind == "setup" else edge + trial.offset
    pin = GROUPS[group][0]
    at_pins = pin_offset(table, vdd, pin, edge, around)
    figure = -at_pins if kind == "setup" else at_pins
    return figure, high - low


def worst(figures):
    """The larger requirement of the rising and the falling pin."""
    if not figures:
        raise TimingError("no figure to take the worst of")
    return max(figures)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    header_text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    results = {}
    for deck in DECKS:
        for key, found in search(deck, header_text, vdd).items():
            figure, width = report(key, found, vdd)
            group, kind, level = key
            print(f"{group} {kind}, level {level}: {figure * 1e12:.1f} ps, window {width * 1e12:.1f} ps", flush=True)
            results.setdefault((group, kind), []).append(figure)
    for (group, kind), figures in results.items():
        print(f"{kind}_{group}_ps = {worst(figures) * 1e12:.1f}")
    print(f"setup_worst_ps = {worst([worst(f) for (g, k), f in results.items() if k == 'setup']) * 1e12:.1f}")
    print(f"hold_worst_ps = {worst([worst(f) for (g, k), f in results.items() if k == 'hold']) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (TimingError, measure.MeasureError) as error:
        print(f"input timing: {error}", file=sys.stderr)
        sys.exit(1)

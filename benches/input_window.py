"""Whole macro with every input valid only inside its setup and hold window."""

import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure
import min_cycle
import sequence
import trim
from sequence import Access

# A chip-select-low cycle stands between accesses, and every read's word differs from the last read's.
# TRIM stays at code 5 or below, which reads right at slow on the drawn slice, where codes 6 and 7
# fail by design.
IDLE = None


def accesses():
    return [Access(True, 30, 0xFF, 0), Access(True, 28, 0x00, 5), Access(True, 13, 0x5A, 2),
            Access(False, 30, 0xFF, 0), IDLE, Access(False, 28, 0x00, 3),
            Access(False, 13, 0x5A, 4), IDLE, Access(True, 28, 0xA5, 1), Access(False, 30, 0xFF, 0),
            Access(False, 28, 0xA5, 0)]


def levels(access):
    if access is IDLE:
        return {pin: 0 for pin in sequence.PINS[1:]}
    return sequence.pin_levels(access)


def changes(plan, setup, hold, period=sequence.PERIOD):
    """{pin: [(time, level)]}: the access's level from setup before each edge, its opposite from hold after it."""
    found = {pin: [] for pin in sequence.PINS}
    for index, access in enumerate(plan):
        edge = sequence.edge_time(index, period)
        for pin, level in levels(access).items():
            found[pin] += [(edge - setup, level), (edge + hold, 1 - level)]
        found["CLK"] += [(edge, 1), (edge + period / 2, 0)]
    for pin, points in found.items():
        times = [time for time, _ in points]
        if any(later < earlier + sequence.EDGE for earlier, later in zip(times, times[1:])):
            raise min_cycle.CycleError(f"the window leaves {pin} no time between its changes")
    return found


def stimulus(found):
    lines = ["* input window stimulus, written by benches/input_window.py"]
    for pin, points in found.items():
        name = pin.lower()
        # each ramp is centred on its time, so the pin crosses half supply there
        level, tokens = 0, ["0n 0"]
        for time, new in points:
            if new != level:
                tokens += [f"{(time - sequence.EDGE / 2) * 1e9:.4f}n {'{vdd}' if level else '0'}",
                           f"{(time + sequence.EDGE / 2) * 1e9:.4f}n {'{vdd}' if new else '0'}"]
                level = new
        lines.append(f"vin_{name} drive_{name} 0 pwl(")
        lines += [f"+ {' '.join(tokens[start:start + 8])}" for start in range(0, len(tokens), 8)]
        lines.append("+ )")
        lines.append(f"rin_{name} drive_{name} {name} 500")
        lines.append(f"cin_{name} {name} 0 5f")
    return "\n".join(lines + sequence.power_up_state()) + "\n"


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    setup = float(os.environ["SIGNOFF_SETUP_PS"]) * 1e-12
    hold = float(os.environ["SIGNOFF_HOLD_PS"]) * 1e-12
    plan = accesses()
    found = changes(plan, setup, hold)
    folder = measure.run_folder() / "window"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ["SIGNOFF_NETLIST"]
    (folder / "bowlatch.sp").write_text(trim.macro_text(pathlib.Path(netlist).read_text()))
    deck = "\n".join([
        "* bowlatch input window",
        pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(),
        f".include {netlist}",
        f".include {folder / 'bowlatch.sp'}",
        stimulus(found),
        f".tran 50p {(sequence.edge_time(len(plan)) + sequence.PERIOD) * 1e9:.4f}n 0 1n",
        f".csparam access_reltol={min_cycle.ACCESS_RELTOL}",
        f".include {trim.ROOT}/benches/macro_probe.sp",
        ".end",
    ])
    (folder / "deck.sp").write_text(deck + "\n")
    table = min_cycle.run_deck(folder)
    if table is None:
        raise min_cycle.CycleError("the solver stopped (timestep too small)")
    # an idle cycle counts as a write, which read_errors passes over
    checked = [Access(True, 0, 0) if access is IDLE else access for access in plan]
    print(f"bit_errors = {measure.bit_errors(table, checked, vdd)}")


if __name__ == "__main__":
    try:
        main()
    except (min_cycle.CycleError, trim.TrimError, measure.MeasureError) as error:
        print(f"input window: {error}", file=sys.stderr)
        sys.exit(1)

"""Minimum cycle of a write followed by an opposite read in one column, whole macro."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure
import sequence
import trim
from sequence import Access

# two rows of column 0, far from the decoder
FIRST, SECOND = 30, 28
PATTERN_PERIOD = sequence.PERIOD
SHORTEST = 2e-9
STEPS = 6
# Q is strobed this long before the next rising edge
STROBE = 0.1e-9


class CycleError(Exception):
    pass


def accesses():
    """Each read follows a write of the opposite word into the same column, and each read's word
    differs from the last read's, so a read that never happens leaves wrong bits on Q."""
    return [Access(True, FIRST, 0xFF), Access(True, SECOND, 0x00),
            Access(False, FIRST, 0xFF), Access(True, FIRST, 0xFF),
            Access(False, SECOND, 0x00), Access(True, SECOND, 0x00),
            Access(False, FIRST, 0xFF)]


def bisect(passes, fast, slow, steps):
    """The shortest passing period between fast and slow after a fixed count of steps. slow must pass.
    Returns (shortest passing, longest failing or None when fast itself passed)."""
    if not passes(slow):
        raise CycleError(f"the sequence fails at {slow * 1e9:.3f} ns")
    if passes(fast):
        return fast, None
    for _ in range(steps):
        middle = (fast + slow) / 2
        if passes(middle):
            slow = middle
        else:
            fast = middle
    return slow, fast


def simulate(period, header_text, sequence_accesses):
    name = f"period_{period * 1e12:.0f}ps"
    folder = measure.run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    tran = f".tran 50p {(sequence.edge_time(len(sequence_accesses), period) + period) * 1e9:.4f}n 0 1n"
    deck = trim.macro_deck(folder, f"bowlatch minimum cycle, {period * 1e9:.4f} ns", sequence_accesses,
                           header_text, tran, period)
    (folder / "deck.sp").write_text(deck)
    return run_deck(folder)


def run_deck(folder):
    """Runs folder/deck.sp. Returns its trace, or None when the solver stopped with 'timestep too small'."""
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if re.search(r"(?i)timestep too small", text) and not re.search(r"(?im)^\s*(error|fatal)\b", text):
        return None
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted", text):
        raise CycleError(f"ngspice failed in {folder}; see ngspice.log")
    return measure.read_table(folder / "trace.txt")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    header_text = trim.header()
    sequence_accesses = accesses()

    def passes(period):
        table = simulate(period, header_text, sequence_accesses)
        if table is None:
            # The solver stopped, which is no pass; the bisection moves toward longer periods.
            print(f"period {period * 1e9:.4f} ns: the solver stopped (timestep too small)", flush=True)
            return False
        errors = sum(measure.read_errors(table, sequence_accesses, vdd, STROBE, period).values())
        print(f"period {period * 1e9:.4f} ns: {errors} bit errors", flush=True)
        return errors == 0

    shortest, failing = bisect(passes, SHORTEST, PATTERN_PERIOD, STEPS)
    if failing is None:
        raise CycleError(f"the sequence passes at {SHORTEST * 1e9:.3f} ns, the bottom of the search")
    print(f"longest_failing_ns = {failing * 1e9:.4f}")
    print(f"min_cycle_ns = {shortest * 1e9:.4f}")
    print(f"margin_ns = {(PATTERN_PERIOD - shortest) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (CycleError, trim.TrimError, measure.MeasureError) as error:
        print(f"minimum cycle: {error}", file=sys.stderr)
        sys.exit(1)

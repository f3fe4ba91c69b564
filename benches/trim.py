"""Trim bench: the short search at 0.9 V and 27 C, then a read at the chosen code at the point."""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure
import sequence
from sequence import Access

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEARCH_VDD = 0.9
SEARCH_TEMP = 27
FAR_ROW = 15
# a word of the first row group, whose read after the far row's waits on a new group line PB
NEAR_WORD = 0
# Above 1 V the split at the chosen code stays within 3% of reltol 1e-4 at 3e-4. At 0.9 V the
# slow tracking chain moved the code-0 split by 6% at 3e-4, so that supply keeps 1e-4.
ACCESS_RELTOL = "{vdd > 1 ? 3e-4 : 1e-4}"
ONE, ZERO = 2 * FAR_ROW, 2 * FAR_ROW + 1


class TrimError(Exception):
    pass


def guard():
    text = (ROOT / "rtl" / "trim_pkg.sv").read_text()
    found = re.findall(r"(?m)^\s*localparam\s+int(?:\s+unsigned)?\s+GUARD\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise TrimError("rtl/trim_pkg.sv must define GUARD exactly once")
    return int(found[0])


def words():
    one, zero = sequence.checkerboard_word(ONE), sequence.checkerboard_word(ZERO)
    if {one, zero} != {0xFF, 0x00}:
        raise TrimError("the far row's two words are not all ones and all zeros")
    return one, zero


def row_group(address):
    """The group of four rows that A[4:3] selects, one group line PB each."""
    return address >> 3


def search_accesses():
    one, zero = words()
    accesses = [Access(True, ONE, one), Access(True, ZERO, zero)]
    for code in range(8):
        accesses += [Access(False, ONE, one, code), Access(False, ZERO, zero, code)]
    return accesses


def measure_accesses(code):
    """Three words written, then read at the code: word 0 right after a write in the far row's group,
    word 30 after that read, so both change the row group, and word 31 in word 30's row. Two reads at
    code 0 follow. Each read is unlike the one before, and the first is of zeros, so every bit of Q moves."""
    one, zero = words()
    near = sequence.checkerboard_word(NEAR_WORD)
    if near != zero or row_group(NEAR_WORD) == row_group(ONE):
        raise TrimError("word 0 must hold zeros in another row group than the far row")
    return [Access(True, ZERO, zero), Access(True, NEAR_WORD, near), Access(True, ONE, one),
            Access(False, NEAR_WORD, near, code), Access(False, ONE, one, code), Access(False, ZERO, zero, code),
            Access(False, ONE, one, 0), Access(False, ZERO, zero, 0)]


# reads of measure_accesses: those at the code, those that toggle Q from a known word, and those at code 0
SPLIT_READS = [3, 4, 5]
CODE_READS = [4, 5]
CODE0_READS = [6, 7]


def last_passing(errors_by_code):
    """The last code of the unbroken run of passing codes from 0, or None when code 0 fails."""
    last = None
    for code in range(8):
        if errors_by_code[code]:
            break
        last = code
    return last


def chosen_code(errors_by_code, guard_codes):
    last = last_passing(errors_by_code)
    if last is None:
        raise TrimError("code 0 fails, so the die is rejected")
    if last < guard_codes:
        raise TrimError(f"the last passing code {last} is below the guard {guard_codes}, so the die is rejected")
    return last - guard_codes


def header(vdd=None, temp=None):
    text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", text)
        if count != 1:
            raise TrimError("the header does not set vdd exactly once")
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp \S+$", f".temp {temp}", text)
        if count != 1:
            raise TrimError("the header does not set the temperature exactly once")
    return text


def deck_key(text, folder, depth=0):
    """A digest of what a deck simulates: its lines without comments, with each .include and .lib
    replaced by the digest of the file it names, so the same deck in another run folder has the
    same key."""
    digest = hashlib.sha256()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card in (".include", ".lib") and len(words) >= 2 and not (card == ".lib" and len(words) == 2):
            path = pathlib.Path(folder, words[1].strip("'\""))
            if not path.is_file():
                raise TrimError(f"the deck includes {path}, which does not exist")
            inner = path.read_text(errors="replace")
            if depth < 2:
                inner = deck_key(inner, path.parent, depth + 1)
            line = " ".join([card, hashlib.sha256(inner.encode()).hexdigest()] + words[2:])
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:20]


def macro_text(netlist_text):
    """spice/bowlatch.sp with absolute includes, less its own column slice when signoff hands one over."""
    given = re.search(r"(?im)^\.subckt\s+column_slice\s", netlist_text)
    lines = []
    for line in (ROOT / "spice" / "bowlatch.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            if given and words[1] == "column_slice.sp":
                continue
            line = f".include {ROOT / 'spice' / words[1]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def macro_deck(folder, title, accesses, header_text, tran, period=sequence.PERIOD):
    """A whole-macro deck: the macro written to folder, the stimulus of accesses at period, the transient
    card tran and the shared supply, loads and probe."""
    netlist = os.environ["SIGNOFF_NETLIST"]
    (folder / "bowlatch.sp").write_text(macro_text(pathlib.Path(netlist).read_text()))
    return "\n".join([
        f"* {title}",
        header_text,
        f".include {netlist}",
        f".include {folder / 'bowlatch.sp'}",
        sequence.stimulus(accesses, period=period),
        tran,
        f".csparam access_reltol={ACCESS_RELTOL}",
        f".include {ROOT}/benches/macro_probe.sp",
        ".end",
    ]) + "\n"


def simulate(name, accesses, header_text):
    """Runs one deck, or takes the trace of an identical deck that an earlier point of this bench ran.

    The slow corner's own point and its 0.9 V point are the same simulation, and every corner's
    search deck is the same at both points, so each distinct deck runs once. A lock makes a second
    point wait for the first rather than run the deck again.
    """
    folder = measure.run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = macro_deck(folder, f"bowlatch trim bench, {name}", accesses, header_text, sequence.tran_card(len(accesses)))
    (folder / "deck.sp").write_text(deck)
    store = ROOT / "build" / "trim_decks" / deck_key(deck, folder)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "trace.txt").is_file() and (store / "ngspice.log").is_file():
            print(f"{name}: the same deck already ran for this bench ({store.name}); its trace is used")
            shutil.copy(store / "trace.txt", folder / "trace.txt")
            shutil.copy(store / "ngspice.log", folder / "ngspice.log")
        else:
            with open(folder / "ngspice.log", "w") as log:
                done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            text = (folder / "ngspice.log").read_text(errors="replace")
            if done.returncode or measure.NGSPICE_FAILURE.search(text):
                raise TrimError(f"ngspice failed in {folder}; see ngspice.log")
            shutil.copy(folder / "trace.txt", store / "trace.txt")
            shutil.copy(folder / "ngspice.log", store / "ngspice.log")
    return measure.read_table(folder / "trace.txt")


def main():
    guard_codes = guard()
    accesses = search_accesses()
    table = simulate("search", accesses, header(SEARCH_VDD, SEARCH_TEMP))
    errors = measure.read_errors(table, accesses, SEARCH_VDD)
    errors_by_code = [errors[2 + 2 * code] + errors[3 + 2 * code] for code in range(8)]
    print("search bit errors by code: " + " ".join(str(count) for count in errors_by_code))
    code = chosen_code(errors_by_code, guard_codes)

    vdd = float(os.environ["SIGNOFF_VDD"])
    accesses = measure_accesses(code)
    table = simulate("measure", accesses, header())
    if sum(measure.read_errors(table, accesses, vdd).values()):
        raise TrimError(f"the read at code {code} fails at {vdd} V")
    split = min(measure.split_at_sense(table, accesses, vdd, SPLIT_READS))
    print(f"code = {code}")
    print(f"split_mv = {split * 1e3:.2f}")
    print(f"ctd_ns = {max(measure.clock_to_data(table, accesses, vdd, CODE_READS)) * 1e9:.4f}")
    print(f"ctd_code0_ns = {max(measure.clock_to_data(table, accesses, vdd, CODE0_READS)) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, measure.MeasureError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)

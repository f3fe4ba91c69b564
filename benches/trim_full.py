"""The trim engine's full search on the transistor macro at 0.9 V and 27 C.

The engine's accesses do not depend on Q until it stops, so its whole sequence is dumped from the
RTL, played on the macro in one deck, and the words read back are replayed into the RTL for its result.
"""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure
import sequence
import trim
from sequence import Access

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/trim_pkg.sv", "rtl/trim_engine.sv", "tb/trim_replay_tb.sv"]
WRITES = sequence.WORDS
READS = 8 * sequence.WORDS
SAMPLE_BEFORE = 0.5e-9


class FullSearchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text(errors="replace")
    if done.returncode or re.search(r"(?m)^(FATAL|ERROR)", text):
        raise FullSearchError(f"{' '.join(command)} failed; see {log}")
    return text


def parse_accesses(text):
    """Accesses from the engine's dump, one 'write|read ADDRESS WORD CODE' a line."""
    accesses = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if len(words) != 4 or words[0] not in ("write", "read"):
            raise FullSearchError(f"line {number} of the dump is not an access: {line!r}")
        try:
            address, word, code = int(words[1]), int(words[2], 16), int(words[3])
        except ValueError:
            raise FullSearchError(f"line {number} of the dump is not an access: {line!r}") from None
        accesses.append(Access(words[0] == "write", address, word, code))
    return accesses


def check_sequence(accesses):
    """The dump must be the checkerboard written once, then every word read at codes 0 to 7, each read
    unlike the one before it."""
    if len(accesses) != WRITES + READS:
        raise FullSearchError(f"the engine made {len(accesses)} accesses, not {WRITES + READS}")
    writes, reads = accesses[:WRITES], accesses[WRITES:]
    if not all(access.write for access in writes) or any(access.write for access in reads):
        raise FullSearchError("the engine does not write every word before it reads")
    if sorted(access.address for access in writes) != list(range(sequence.WORDS)):
        raise FullSearchError("the engine does not write every word once")
    for access in accesses:
        if access.word != sequence.checkerboard_word(access.address):
            raise FullSearchError(f"address {access.address} carries {access.word:02x}, not the checkerboard")
    for code in range(8):
        block = reads[code * sequence.WORDS:(code + 1) * sequence.WORDS]
        if sorted(access.address for access in block) != list(range(sequence.WORDS)):
            raise FullSearchError(f"code {code} does not read every word once")
        if any(access.trim != code for access in block):
            raise FullSearchError(f"a read among code {code}'s is made at another code")
    if any(a.word ^ b.word != 0xFF for a, b in zip(reads, reads[1:])):
        raise FullSearchError("two consecutive reads share a bit value")


def read_back(table, accesses, vdd):
    """The word on Q just before the edge after each read."""
    return [measure.read_word(table, "q{bit}", sequence.edge_time(index) + sequence.PERIOD - SAMPLE_BEFORE, vdd)
            for index, access in enumerate(accesses) if not access.write]


def result(text):
    found = {}
    for name in ("reads", "done", "pass", "code"):
        values = re.findall(rf"(?m)^{name} = (\d+)$", text)
        if len(values) != 1:
            raise FullSearchError(f"the replay printed {name} {len(values)} times")
        found[name] = int(values[0])
    if found["done"] != 1:
        raise FullSearchError("the engine did not finish on the replayed words")
    return found


def main():
    folder = measure.run_folder()
    image = folder / "trim_replay.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + SOURCES, folder / "iverilog.log")
    dump = folder / "accesses.txt"
    run(["vvp", "-n", str(image), f"+dump={dump}"], folder / "dump.log")
    accesses = parse_accesses(dump.read_text())
    check_sequence(accesses)

    table = trim.simulate("full_search", accesses, trim.header(trim.SEARCH_VDD, trim.SEARCH_TEMP))
    errors = measure.read_errors(table, accesses, trim.SEARCH_VDD, SAMPLE_BEFORE)
    errors_by_code = [sum(count for index, count in errors.items() if accesses[index].trim == code) for code in range(8)]
    print("bit errors by code: " + " ".join(str(count) for count in errors_by_code))
    far = [sum(count for index, count in errors.items()
               if accesses[index].trim == code and accesses[index].address in (trim.ONE, trim.ZERO)) for code in range(8)]
    print("far-row bit errors by code: " + " ".join(str(count) for count in far))

    words = read_back(table, accesses, trim.SEARCH_VDD)
    (folder / "read_words.txt").write_text("".join(f"{word:02x}\n" for word in words))
    replay = result(run(["vvp", "-n", str(image), f"+replay={folder / 'read_words.txt'}"], folder / "replay.log"))
    last = trim.last_passing(errors_by_code)
    print(f"last_passing = {-1 if last is None else last}")
    print(f"engine_reads = {replay['reads']}")
    print(f"pass = {replay['pass']}")
    print(f"code = {replay['code']}")


if __name__ == "__main__":
    try:
        main()
    except (FullSearchError, trim.TrimError, measure.MeasureError) as error:
        print(f"full trim search: {error}", file=sys.stderr)
        sys.exit(1)

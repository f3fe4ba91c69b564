"""Trim engine testbench in Icarus: compiles once, runs at the model's tester point and at a wide window."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/trim_pkg.sv", "rtl/trim_engine.sv", "model/bowlatch_model.sv", "tb/trim_tb.sv"]

# The nominal die may fail the fastest codes at the tester point, so the die that never fails is
# required only at a point of our own whose split is positive at every code.
RUNS = [
    ("tester", ["+params=model/params/tester.txt", "+dies=200", "+seed=1"]),
    ("wide_window", ["+params=tests/cases/trim_wide_window.txt", "+dies=50", "+seed=2", "+never_fails"]),
]
FIGURES = ("failures", "unknown_outputs")
LISTED_UNKNOWNS = 50


class LogicBenchError(Exception):
    pass


def run(command, log):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    text = pathlib.Path(log).read_text(errors="replace")
    if done.returncode:
        raise LogicBenchError(f"{command[0]} exited with {done.returncode}; see {log}")
    if re.search(r"(?m)^(FATAL|ERROR|Error|error)\b|: error:", text):
        raise LogicBenchError(f"{command[0]} reported an error; see {log}")
    return text


def figures(text, name):
    """The run's failures and unknown outputs, each printed once, after the run reached $finish."""
    if not re.search(r"\$finish called", text):
        raise LogicBenchError(f"the {name} run did not reach its end")
    found = {}
    for figure in FIGURES:
        values = re.findall(rf"(?m)^{figure} = (\d+)$", text)
        if len(values) != 1:
            raise LogicBenchError(f"the {name} run printed {figure} {len(values)} times")
        found[figure] = int(values[0])
    return found


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_logic"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_tb.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image)] + SOURCES, folder / "iverilog.log")
    totals = dict.fromkeys(FIGURES, 0)
    for name, arguments in RUNS:
        text = run(["vvp", "-n", str(image)] + arguments, folder / f"{name}.log")
        found = figures(text, name)
        unknowns = 0
        first_failing = {}
        for line in text.splitlines():
            if line.startswith("UNKNOWN "):
                unknowns += 1
                if unknowns > LISTED_UNKNOWNS:
                    continue
            die = re.match(r"random die \d+ \(seed \d+\): first failing code (\d+),", line)
            if die:
                first_failing[int(die.group(1))] = first_failing.get(int(die.group(1)), 0) + 1
            elif line.startswith(("FAIL ", "UNKNOWN ", "note:", "model window")) or " first failing code " in line:
                print(f"{name}: {line}")
        if unknowns > LISTED_UNKNOWNS:
            print(f"{name}: {unknowns - LISTED_UNKNOWNS} more unknown outputs in {folder / (name + '.log')}")
        print(f"{name}: random dies by first failing code (8 for none): "
              + " ".join(f"{code}:{first_failing[code]}" for code in sorted(first_failing)))
        print(f"{name}: " + ", ".join(f"{figure} {found[figure]}" for figure in FIGURES))
        for figure in FIGURES:
            totals[figure] += found[figure]
    for figure in FIGURES:
        print(f"{figure} = {totals[figure]}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        print(f"trim logic bench: {error}", file=sys.stderr)
        sys.exit(1)

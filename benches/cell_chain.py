"""Delay of a chain of kit standard cells, for scaling the engine's Liberty timing to another supply."""

import os
import pathlib
import re
import subprocess
import sys

STAGES = 8
# each stage drives the next and two more NAND inputs, about a fanout of three
FANOUT = 2


class ChainError(Exception):
    pass


def deck(header, netlist, library, vdd):
    # The project's netlist is included as every command bench does, though the chain uses none of its cells.
    lines = ["* kit standard-cell chain", header, f".include {netlist}", f".include {library}",
             "vsup vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)"]
    node = "in"
    for stage in range(STAGES):
        out = f"n{stage + 1}"
        if stage % 2:
            lines.append(f"xstage{stage} {out} {node} vdd vdd 0 sg13g2_nand2_1")
        else:
            lines.append(f"xstage{stage} {out} {node} vdd 0 sg13g2_inv_1")
        for load in range(FANOUT):
            lines.append(f"xload{stage}_{load} load{stage}_{load} {out} vdd vdd 0 sg13g2_nand2_1")
        node = out
    lines += [".tran 2p 12n",
              ".control",
              "run",
              f"meas tran rise_delay trig v(in) val={vdd / 2} rise=1 targ v({node}) val={vdd / 2} rise=1",
              f"meas tran fall_delay trig v(in) val={vdd / 2} fall=1 targ v({node}) val={vdd / 2} fall=1",
              "echo chain_delays $&rise_delay $&fall_delay",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    """The mean of the rise and fall delays that the deck echoed (s)."""
    found = re.findall(r"(?m)^chain_delays (\S+) (\S+)\s*$", text)
    if len(found) != 1:
        raise ChainError("the log has no single line of chain delays")
    try:
        rise, fall = (float(word) for word in found[0])
    except ValueError:
        raise ChainError(f"the chain delays are not numbers: {found[0]}") from None
    if not (0 < rise < 10e-9 and 0 < fall < 10e-9):
        raise ChainError(f"the chain delays are out of range: {rise} and {fall}")
    return (rise + fall) / 2


def main():
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / "chain.sp").write_text(deck(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), os.environ["SIGNOFF_NETLIST"], library, float(os.environ["SIGNOFF_VDD"])))
    done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "chain.log").write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small", done.stdout + done.stderr):
        raise ChainError(f"ngspice failed in {folder}; see chain.log")
    print(f"chain_ns = {parse(done.stdout) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ChainError as error:
        print(f"cell chain: {error}", file=sys.stderr)
        sys.exit(1)

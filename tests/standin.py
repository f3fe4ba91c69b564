"""Runs a stand-in deck from tests/cases with its parameter line set and its control file included."""

import re
import subprocess


def run_standin(tmp_path, standin, parameters, control, drop=()):
    """parameters: the .param line to put in place of the deck's first one, whose first name it must keep.
    control: the .control file that the deck includes by name. drop: prefixes of lines to leave out."""
    first = parameters.split()[1].split("=")[0]
    text = standin.read_text()
    text, count = re.subn(rf"^\.param {first}=.*$", parameters, text, flags=re.M)
    assert count == 1
    text, count = re.subn(rf"^\.include .*{re.escape(control.name)}$", f".include {control}", text, flags=re.M)
    assert count == 1
    if drop:
        text = "".join(line for line in text.splitlines(True) if not line.startswith(drop))
    deck = tmp_path / "standin.sp"
    deck.write_text(text)
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)

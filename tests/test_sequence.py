import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequence


def array_cells():
    text = (ROOT / "spice" / "array.sp").read_text()
    return set(re.findall(r"(?m)^(xcell_r\d+_c\d+) ", text))


def test_power_up_state_names_every_cell_of_the_array_once():
    cards = " ".join(line[4:] for line in sequence.power_up_state() if line.startswith(".ic "))
    named = re.findall(r"v\(xmem\.xarray\.(xcell_r\d+_c\d+)\.qb\)=0\.1\b", cards)
    assert len(named) == len(set(named)) == 256
    assert set(named) == array_cells()


def test_stimulus_carries_the_power_up_state():
    text = sequence.stimulus(sequence.pattern()[:2])
    assert text.count(".qb)=") == 256
    assert ".q)=" not in text

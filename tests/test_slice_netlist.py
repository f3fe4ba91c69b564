"""How the trim and offset benches take the column slice that signoff hands them."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset  # noqa: E402
import trim  # noqa: E402

FLAT = (ROOT / "tests" / "cases" / "flat_slice.spice").read_text()
OTHER_CELL = ".subckt output_latch OUT OUTB Q VDD VSS\n.ends output_latch\n"


def test_the_macro_keeps_its_own_slice_when_none_is_given():
    text = trim.macro_text(OTHER_CELL)
    assert f".include {ROOT / 'spice' / 'column_slice.sp'}" in text.splitlines()
    assert f".include {ROOT / 'spice' / 'control.sp'}" in text.splitlines()


def test_the_macro_drops_its_own_slice_when_one_is_given():
    text = trim.macro_text(OTHER_CELL + FLAT)
    assert "column_slice.sp" not in text
    assert f".include {ROOT / 'spice' / 'array.sp'}" in text.splitlines()
    assert "xslice7 " in text


def test_the_given_slice_is_found_whole():
    given = offset.given_slice(OTHER_CELL + FLAT + OTHER_CELL)
    assert given.startswith(".subckt column_slice") and given.endswith(".ends column_slice")
    assert offset.given_slice(OTHER_CELL) is None
    with pytest.raises(offset.OffsetError):
        offset.given_slice(FLAT + FLAT)


def test_p1_and_p3_are_found_by_gate_and_well():
    assert offset.given_probes(FLAT) == {"xp1": "xslice.x16", "xp3": "xslice.x34"}
    # P1 and P4 swapped in gate: the names must follow the gates, not the order
    swapped = FLAT.replace("X16 xsa_x1 OUTB dl dlb", "X16 xsa_x1 SAE_N dl dlb").replace(
        "X34 xsa_x1 SAE_N OUT dlb", "X34 xsa_x1 OUTB OUT dlb")
    assert offset.given_probes(swapped) == {"xp1": "xslice.x34", "xp3": "xslice.x16"}


def test_tying_moves_only_the_amplifier_wells():
    body, tied = FLAT.splitlines(), offset.tied_given(FLAT).splitlines()
    changed = {a.split()[0]: b.split() for a, b in zip(body, tied) if a != b}
    assert len(body) == len(tied)
    assert sorted(changed) == ["X16", "X27", "X34", "X7", "cwell0", "cwell2"]
    assert all(words[4] == "VDD" for name, words in changed.items() if name.startswith("X"))
    assert all(words[1] == "VDD" for name, words in changed.items() if name.startswith("cwell"))


def test_a_slice_without_four_amplifier_wells_fails():
    three = FLAT.replace("X27 OUTB SAE_N xsa_x2 dl", "X27 OUTB SAE_N xsa_x2 VDD")
    with pytest.raises(offset.OffsetError):
        offset.tied_given(three)
    with pytest.raises(offset.OffsetError):
        offset.given_probes(three)

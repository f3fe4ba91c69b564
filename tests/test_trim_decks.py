import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import trim


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_key_follows_every_included_file(tmp_path):
    write(tmp_path, "models.lib", ".lib mos_tt\n.include inner.lib\n.endl mos_tt\n")
    inner = write(tmp_path, "inner.lib", "r1 a b 1k\n")
    write(tmp_path, "cells.sp", ".subckt a x\n.ends a\n")
    deck = ".lib models.lib mos_tt\n.include cells.sp\n.end\n"
    first = trim.deck_key(deck, tmp_path)
    assert trim.deck_key(deck, tmp_path) == first
    inner.write_text("r1 a b 2k\n")
    assert trim.deck_key(deck, tmp_path) != first


def test_same_deck_in_two_run_folders_has_one_key(tmp_path):
    keys = []
    for corner in ("typ", "typ_vdd_0.9"):
        folder = tmp_path / corner
        folder.mkdir()
        write(folder, "cells.spice", ".subckt a x\n.ends a\n")
        keys.append(trim.deck_key(f"* {corner}\n.include {folder}/cells.spice\n.param vdd=0.9\n", folder))
    assert keys[0] == keys[1]


def test_key_follows_the_deck(tmp_path):
    write(tmp_path, "cells.sp", "* cells\n")
    assert trim.deck_key(".include cells.sp\n.param vdd=0.9\n", tmp_path) != trim.deck_key(".include cells.sp\n.param vdd=1.2\n", tmp_path)


def test_section_headers_are_not_files(tmp_path):
    write(tmp_path, "models.lib", ".LIB mos_ss\n* ss\n.ENDL mos_ss\n")
    assert trim.deck_key(".lib models.lib mos_ss\n", tmp_path)


def test_missing_include_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.deck_key(".include absent.sp\n", tmp_path)

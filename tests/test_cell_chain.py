import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import cell_chain


def test_chain_delay_is_the_mean_of_rise_and_fall():
    assert cell_chain.parse("noise\nchain_delays 8.0e-10 1.0e-09\n") == pytest.approx(0.9e-9)


def test_missing_or_garbled_delays_fail():
    with pytest.raises(cell_chain.ChainError):
        cell_chain.parse("Error: &rise_delay: no such variable.\n")
    with pytest.raises(cell_chain.ChainError):
        cell_chain.parse("chain_delays abc 1e-9\n")
    with pytest.raises(cell_chain.ChainError):
        cell_chain.parse("chain_delays -1e-10 1e-9\n")


def test_deck_alternates_kit_cells_and_measures_at_half_supply():
    text = cell_chain.deck("* header", "cells.spice", "stdcell.spice", 0.9)
    assert text.count("sg13g2_inv_1") == cell_chain.STAGES // 2
    assert "val=0.45 rise=1" in text and "val=0.45 fall=1" in text

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fdc  # noqa: E402
from wadringclock import bandplates  # noqa: E402


def fits_for(band, offset=-0.1, coupling=0.8):
    return {node: bandplates.Plate(offset, coupling, offset, 0.0) for _, node in fdc.floating_plates(band)}


def initial_conditions(deck):
    values = {}
    for line in deck.splitlines():
        if line.startswith(".ic"):
            values.update(item.split("=") for item in line.split()[1:])
    return {node: float(volts) for node, volts in values.items()}


# FLOATING PLATES

def test_floating_plates_follow_the_band_bits():
    assert fdc.floating_plates(0) == []
    assert len(fdc.floating_plates(7)) == 9
    assert fdc.floating_plates(1) == [(1, "xring.bank1_0"), (2, "xring.bank2_0"), (3, "xring.bank3_0")]
    assert {node for _, node in fdc.floating_plates(6)} == {f"xring.bank{stage}_{bit}" for stage in (1, 2, 3)
                                                            for bit in (1, 2)}


def test_plate_run_spans_tap_search_and_start_delay():
    assert fdc.PLATE_RUN == pytest.approx(156 * fdc.REF_PERIOD)


# READING DECK

def test_reading_starts_each_floating_plate_at_its_fit():
    deck = fdc.fdc_deck("header.spice", "cells.spice", 1.8, 6, 15, 50e-9, 40e-9, 2.6e-6, "out.txt",
                        fits_for(6, offset=-0.1, coupling=0.8))
    values = initial_conditions(deck)
    assert values["v(xring.n1)"] == pytest.approx(1.8, abs=1e-4)
    assert values["v(xring.n2)"] == pytest.approx(0.0, abs=1e-4)
    assert values["v(xring.n3)"] == pytest.approx(0.0, abs=1e-4)
    assert values["v(xring.bank1_2)"] == pytest.approx(-0.1 + 0.8 * 1.8, abs=1e-4)
    assert values["v(xring.bank2_1)"] == pytest.approx(-0.1, abs=1e-4)
    assert "v(xring.bank1_0)" not in values


def test_reading_without_a_fit_for_a_floating_plate_fails():
    with pytest.raises(KeyError):
        fdc.fdc_deck("header.spice", "cells.spice", 1.8, 7, 15, 50e-9, 40e-9, 2.6e-6, "out.txt", fits_for(6))


def test_plate_deck_saves_the_end_of_its_run_only():
    deck = fdc.plate_deck("header.spice", "cells.spice", 1.8, 3, 17, "plates.txt")
    tran = next(line for line in deck.splitlines() if line.startswith("tran"))
    step, stop, start = (float(value) for value in tran.split()[1:4])
    assert stop == pytest.approx(fdc.PLATE_RUN)
    assert stop - start == pytest.approx(fdc.PLATE_FIT)
    assert "v(xring.bank1_0)" in deck and "v(xring.bank1_2)" not in deck


def test_reading_deck_logs_its_iterations_after_the_transient():
    deck = fdc.fdc_deck("header.spice", "cells.spice", 1.8, 6, 15, 50e-9, 40e-9, 2.6e-6, "out.txt", fits_for(6))
    lines = deck.splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran"))
    assert lines[tran + 1] == "rusage traniter tranpoints trantime"

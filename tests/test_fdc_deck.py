import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import fdc  # noqa: E402


def initial_conditions(deck):
    values = {}
    for line in deck.splitlines():
        if line.startswith(".ic"):
            values.update(item.split("=") for item in line.split()[1:])
    return {node: float(volts) for node, volts in values.items()}


OPERATING_POINT = {"vdd": 1.8, "xbias.enb": 2e-7, "ib_ring": 0.546, "vctrl": 0.9, "xring.n1": 1.79, "osc": 0.01}


def reading_deck(band=6, nodesets=OPERATING_POINT):
    return fdc.fdc_deck("header.spice", "cells.spice", 1.8, band, 15, 50e-9, 40e-9, 2.6e-6, "out.txt", nodesets)


def nodesets(deck):
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(".nodeset"))
    items = lines[first].split()[1:]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        items += line.split()[1:]
    return {item.split("=")[0]: float(item.split("=")[1]) for item in items}


# BAND PLATES

def test_off_plates_follow_the_band_bits():
    assert fdc.off_plates(0) == []
    assert len(fdc.off_plates(7)) == 9
    assert fdc.off_plates(1) == ["xring.bank1_0", "xring.bank2_0", "xring.bank3_0"]
    assert set(fdc.off_plates(6)) == {f"xring.bank{stage}_{bit}" for stage in (1, 2, 3) for bit in (1, 2)}


# READING DECK

def test_reading_starts_the_stages_and_leaves_the_plates_to_the_operating_point():
    values = initial_conditions(reading_deck(6))
    assert values["v(xring.n1)"] == pytest.approx(1.8, abs=1e-4)
    assert values["v(xring.n2)"] == pytest.approx(0.0, abs=1e-4)
    assert values["v(xring.n3)"] == pytest.approx(0.0, abs=1e-4)
    assert not [node for node in values if "bank" in node]


def test_reading_saves_the_off_plates_only():
    wrdata = next(line for line in reading_deck(6).splitlines() if line.startswith("wrdata"))
    assert "v(xring.bank1_2)" in wrdata and "v(xring.bank3_1)" in wrdata
    assert "v(xring.bank1_0)" not in wrdata


def test_reading_starts_every_node_but_the_initial_conditions_from_the_operating_point():
    assert nodesets(reading_deck()) == {"v(vdd)": 1.8, "v(xbias.enb)": 2e-7, "v(ib_ring)": 0.546}


def test_neither_the_reading_nor_the_operating_point_run_uses_device_bypass():
    operating_point = fdc.operating_point_deck("header.spice", "cells.spice", 1.8, 6, 15, 50e-9)
    reading = reading_deck()
    for deck in (reading, operating_point):
        assert not [line for line in deck.splitlines() if "bypass=" in line]
    assert [line for line in operating_point.splitlines() if line.startswith("tran")] == ["tran 4e-11 4e-11"]
    circuit = fdc.reading_circuit(1.8, 6, 15, 50e-9)
    for deck in (reading, operating_point):
        lines = deck.splitlines()
        first = lines.index(circuit[0])
        assert lines[first:first + len(circuit)] == circuit


# START OF THE READING

def test_start_shift_is_the_largest_node_difference_in_either_direction():
    reference = {"a": 0.5, "b": 1.0, "c": 0.0}
    assert fdc.start_shift(reference, {"a": 0.5, "b": 0.99, "c": 0.03}) == (pytest.approx(0.03), "c")
    assert fdc.start_shift(reference, {"a": 0.5, "b": 0.97, "c": 0.01}) == (pytest.approx(0.03), "b")
    assert fdc.start_shift(reference, {"a": 0.5, "b": 1.0, "c": 0.0, "d": 0.9}) == (0.0, "a")


def test_start_shift_fails_on_a_missing_node():
    with pytest.raises(fdc.BenchError, match="missing"):
        fdc.start_shift({"a": 0.5, "b": 1.0}, {"a": 0.5})


def test_bench_has_no_plate_run():
    assert not hasattr(fdc, "plate_deck")
    assert not hasattr(fdc, "PLATE_RUN")


def test_reading_deck_logs_its_iterations_after_the_transient():
    lines = reading_deck(6).splitlines()
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran"))
    assert lines[tran + 1] == "rusage traniter tranpoints trantime"


# LOGIC

def test_logic_runs_on_the_late_clock_with_the_slow_cells_delay():
    deck = reading_deck()
    bridge = next(line for line in deck.splitlines() if line.startswith("aadc"))
    assert bridge.split("[")[1].split()[0] == "clk_div"
    assert "div_out clk_div divider" in deck
    model = next(line for line in deck.splitlines() if "d_cosim" in line)
    assert "delay=2.76e-09" in model

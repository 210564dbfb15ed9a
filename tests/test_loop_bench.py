import importlib.util
from pathlib import Path

import pytest

from wadringclock import ringsearch
from wadringclock.model import measure

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def control_lines(deck):
    lines = deck.splitlines()
    return lines[lines.index(".control"):]


# DECK

@pytest.mark.parametrize("closed", [True, False])
def test_one_plain_transient_without_bypass(closed):
    loop = bench()
    setting = ringsearch.Setting(5, 0.97, 19, 675e6, 1e9)
    deck = loop.loop_deck("h", "n", 1.8, setting, 40, 5e-9, 1e-6, "w.txt", closed)
    assert not [line for line in deck.splitlines() if "option" in line and "bypass" in line]
    control = control_lines(deck)
    assert [line for line in control if line.startswith(("tran ", "stop ", "resume"))] == ["tran 2e-11 1e-06 0 2e-11"]
    assert control.index("tran 2e-11 1e-06 0 2e-11") < next(i for i, line in enumerate(control) if line.startswith("wrdata"))


@pytest.mark.parametrize("closed", [True, False])
def test_presets_are_the_filter_and_stages_only(closed):
    loop = bench()
    setting = ringsearch.Setting(6, 0.97, 19, 675e6, 1e9)
    deck = loop.loop_deck("h", "n", 1.8, setting, 40, 5e-9, 1e-6, "w.txt", closed)
    presets = [line for line in deck.splitlines() if line.startswith(".ic")]
    assert len(presets) == 1
    values = {node: float(volts) for node, volts in (item.split("=") for item in presets[0].split()[1:])}
    assert values == pytest.approx({"v(xpll.vctrl)": 0.97, "v(xpll.c1)": 0.97, "v(xpll.xring.n1)": 1.8,
                                    "v(xpll.xring.n2)": 0.0, "v(xpll.xring.n3)": 0.0}, abs=1e-4)
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert "v(xpll.xring.bank2_1)" in wrdata and "v(xpll.xring.bank2_0)" not in wrdata


# START FROM THE RING TABLE'S DECK

def test_table_start_picks_band_then_its_taps(monkeypatch):
    loop = bench()
    calls = []

    def ring_frequencies(header, netlist, vdd, points, workdir, name):
        calls.append(points)
        return {(band, tap): 600e6 + 100e6 * band + 20e6 * tap for band, tap in points}

    monkeypatch.setattr(measure, "ring_frequencies", ring_frequencies)
    band, vtune, gain = loop.table_start("h", "n", 1.8, "w")
    assert band == 1
    assert calls[0] == [(b, tap) for b in range(8) for tap in (0, 31)]
    assert calls[1] == [(1, tap) for tap in measure.RING_TAPS[1:-1]]
    assert vtune == pytest.approx(1.8 * (16 + 15) / 64, abs=1e-4)
    assert gain == pytest.approx(20e6 * 64 / 1.8, rel=1e-3)


def test_table_start_fails_when_no_band_reaches(monkeypatch):
    loop = bench()
    monkeypatch.setattr(measure, "ring_frequencies",
                        lambda header, netlist, vdd, points, workdir, name: {point: 500e6 for point in points})
    with pytest.raises(ringsearch.RingSearchError, match="no band reaches"):
        loop.table_start("h", "n", 1.8, "w")

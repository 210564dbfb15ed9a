import importlib.util
from pathlib import Path

import numpy as np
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
    deck = loop.loop_deck("h", "n", 1.8, setting, 40, {}, 5e-9, 1e-6, "w.txt", closed)
    assert not [line for line in deck.splitlines() if "option" in line and "bypass" in line]
    control = control_lines(deck)
    assert [line for line in control if line.startswith(("tran ", "stop ", "resume"))] == ["tran 2e-11 1e-06 0 2e-11"]
    assert control.index("tran 2e-11 1e-06 0 2e-11") < next(i for i, line in enumerate(control) if line.startswith("wrdata"))


@pytest.mark.parametrize("closed", [True, False])
def test_presets_are_the_filter_and_the_ring_state(closed):
    loop = bench()
    setting = ringsearch.Setting(6, 0.97, 19, 675e6, 1e9)
    state = {f"xring.node{index}": 0.1 * index for index in range(12)}
    deck = loop.loop_deck("h", "n", 1.8, setting, 40, state, 5e-9, 1e-6, "w.txt", closed)
    presets = [line for line in deck.splitlines() if line.startswith(".ic")]
    values = {node: float(volts) for line in presets for node, volts in (item.split("=") for item in line.split()[1:])}
    expected = {"v(xpll.vctrl)": 0.97, "v(xpll.c1)": 0.97, **{f"v(xpll.{node})": volts for node, volts in state.items()}}
    assert values == pytest.approx(expected, abs=1e-6)
    assert "vlpf_bypass lpf_bypass 0 dc 0.0" in deck.splitlines()
    wrdata = next(line for line in deck.splitlines() if line.startswith("wrdata"))
    assert "v(xpll.xring.bank2_1)" in wrdata and "v(xpll.xring.bank2_0)" not in wrdata
    assert "v(xpll.osc)" in wrdata


def test_nodesets_leave_out_the_preset_nodes():
    loop = bench()
    setting = ringsearch.Setting(6, 0.97, 19, 675e6, 1e9)
    guesses = {"xpll.vctrl": 0.5, "xpll.xring.n1": 0.3, "xpll.up": 1.8, "ref": 0.0}
    deck = loop.loop_deck("h", "n", 1.8, setting, 40, {"xring.n1": 1.8}, 5e-9, 1e-6, "w.txt", True, guesses)
    nodesets = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [".nodeset v(xpll.up)=1.8 v(ref)=0"]
    plain = loop.loop_deck("h", "n", 1.8, setting, 40, {"xring.n1": 1.8}, 5e-9, 1e-6, "w.txt", True)
    assert ".nodeset" not in plain


# BEHAVIOURAL OSCILLATOR AND DIVIDER

def test_tuning_curve_runs_the_frequency_with_the_gain():
    loop = bench()
    volts = np.linspace(0.45, 1.32, 9)
    curve = 500e6 + 900e6 * volts - 200e6 * volts ** 2
    points, hertz = loop.tuning_curve(volts, curve, 0.8, 1e9, 450e6)
    assert np.all(np.diff(points) > 0) and points[0] == volts[0] and points[-1] == volts[-1]
    at = int(np.argmin(np.abs(points - 0.8)))
    assert points[at] == pytest.approx(0.8, abs=1e-12)
    assert hertz[at] == pytest.approx(1e9, rel=1e-12)
    slope = (hertz[at + 1] - hertz[at - 1]) / (points[at + 1] - points[at - 1])
    assert slope == pytest.approx(450e6, rel=0.01)
    # the table's own shape, scaled by the gain over its slope of 900 - 400 v MHz/V at 0.8 V
    assert hertz[-1] - hertz[at] == pytest.approx(450 / 580 * (900e6 * 0.52 - 200e6 * (1.32 ** 2 - 0.64)), rel=1e-3)


@pytest.mark.parametrize("vtune, curve, message", [
    (1.5, None, "outside"),
    (0.8, "falling", "must be positive"),
    (0.8, "short", "two or more"),
])
def test_tuning_curve_fails(vtune, curve, message):
    loop = bench()
    volts = np.linspace(0.45, 1.32, 9)
    table = 1e9 + 500e6 * (volts - 0.8)
    if curve == "falling":
        table = table[::-1]
    if curve == "short":
        volts, table = volts[:1], table[:1]
    with pytest.raises(loop.BenchError, match=message):
        loop.tuning_curve(volts, table, vtune, 1e9, 450e6)


def test_settling_deck_keeps_the_blocks_on_transistors():
    loop = bench()
    setting = ringsearch.Setting(6, 0.97, 19, 675e6, 1e9)
    behaviour = loop.Behaviour(np.array([0.9, 0.97, 1.0]), np.array([0.95e9, 1e9, 1.02e9]), 300e-15, 330e-12, 40e-12)
    deck = loop.settling_deck("h", "n", 1.8, setting, 40, behaviour, 6.9e-9, 1e-6, "w.txt").splitlines()
    instances = {line.split()[-1] for line in deck if line.startswith("x")}
    assert instances == {"bias", "pfd", "chargepump", "loopfilter", "calhold"}
    assert "rref ref_source ref 50" in deck
    assert not [line for line in deck if line.split()[-1:] in (["ring"], ["divider"], ["pll_analog"])]
    oscillator = next(line for line in deck if line.startswith("bexcess"))
    assert "0.90000, -5e+07, 0.97000, 0, 1.00000, 2e+07" in oscillator
    divider = next(line for line in deck if line.startswith("bdivider"))
    assert "time - 7.67e-09" in divider
    assert "td=3.3e-10" in next(line for line in deck if line.startswith("tdivider"))
    assert "cring vtune 0 3e-13 ; ring's tuning input" in deck


# START FROM THE RING TABLE'S DECK

def test_table_start_picks_band_then_its_taps(monkeypatch):
    loop = bench()
    calls = []

    def ring_frequencies(header, netlist, vdd, points, workdir, name):
        calls.append(points)
        return {(band, tap): 600e6 + 100e6 * band + 20e6 * tap for band, tap in points}

    monkeypatch.setattr(measure, "ring_frequencies", ring_frequencies)
    band, vtune, gain, volts, curve = loop.table_start("h", "n", 1.8, "w")
    assert band == 1
    assert calls[0] == [(b, tap) for b in range(8) for tap in (0, 31)]
    assert calls[1] == [(1, tap) for tap in measure.RING_TAPS[1:-1]]
    assert vtune == pytest.approx(1.8 * (16 + 15) / 64, abs=1e-4)
    assert gain == pytest.approx(20e6 * 64 / 1.8, rel=1e-3)
    assert curve == pytest.approx([700e6 + 20e6 * tap for tap in measure.RING_TAPS])
    assert volts == pytest.approx([1.8 * (16 + tap) / 64 for tap in measure.RING_TAPS])


def test_table_start_fails_when_no_band_reaches(monkeypatch):
    loop = bench()
    monkeypatch.setattr(measure, "ring_frequencies",
                        lambda header, netlist, vdd, points, workdir, name: {point: 500e6 for point in points})
    with pytest.raises(ringsearch.RingSearchError, match="no band reaches"):
        loop.table_start("h", "n", 1.8, "w")


def test_printed_values_reads_numbers_and_skips_garbage(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nup_a = 2.7e-05\n  r_ohm = 9998.4  \ninput_f = nan?\nc1_f = abc\nnote = 1 = 2\n")
    values = bench().printed_values(log)
    assert values == {"up_a": pytest.approx(2.7e-05), "r_ohm": pytest.approx(9998.4)}


def test_printed_values_fails_without_a_log(tmp_path):
    with pytest.raises(OSError):
        bench().printed_values(tmp_path / "missing.log")


# START FROM THE LOCK POINT

@pytest.mark.parametrize("lock_point, offset, placed", [
    (49e-12, -50e-12, -1e-12),
    (10e-12, -50e-12, -40e-12),
    (-30e-12, 50e-12, 20e-12),
    (120e-12, -50e-12, 70e-12),
])
def test_start_is_50_ps_from_the_lock_point_toward_zero(lock_point, offset, placed):
    found_offset, found_placed = bench().start_error(lock_point)
    assert found_offset == pytest.approx(offset, abs=1e-18)
    assert found_placed == pytest.approx(placed, abs=1e-18)


# NODES THAT FOLLOW THE BYPASS

FOLLOWING = """* ring in the form of an extraction
.subckt ring vdd vss en lpf_bypass ib_ring vtune band0 band1 band2 osc
X1 bypass_b lpf_bypass vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1
+ l=0.15
X2 bypass_b lpf_bypass vss vss sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
X3 bypass_bb bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 net_n1_2 bypass_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ; series finger
X5 bypass_bb bypass_b net_n1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X6 nfix_raw lpf_bypass nfix vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X7 nfix bypass_b nfix vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X12 nfix_raw nfix_raw vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.9
X13 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X14 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X15 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X16 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X8 mixed bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X9 mixed en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X10 pulled bypass_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X11 pulled vss sky130_fd_pr__res_high_po w=0.35 l=25
Cw1 bypass_b en 2.7e-15
Cw2 bypass_bb nfix 1e-15
.ends
"""


def test_followers_of_an_extracted_form(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FOLLOWING)
    assert bench().bypass_followers(netlist) == {"bypass_b", "bypass_bb", "net_n1_2"}


def test_followers_through_an_include(tmp_path):
    (tmp_path / "ring.spice").write_text(FOLLOWING)
    top = tmp_path / "top.spice"
    top.write_text(".include ring.spice\n")
    assert bench().bypass_followers(top) == {"bypass_b", "bypass_bb", "net_n1_2"}


def test_followers_of_the_ring_schematic():
    assert bench().bypass_followers(ROOT / "analog" / "ring.spice") == {"bypass_b"}


@pytest.mark.parametrize("text, message", [
    (FOLLOWING.replace(".subckt ring", ".subckt other"), "no subcircuit ring"),
    (FOLLOWING.replace(" lpf_bypass ib_ring", " bypass ib_ring", 1), "no port lpf_bypass"),
    (FOLLOWING.replace(".ends", ""), "no .ends"),
    (FOLLOWING.replace("X9 mixed en vss vss", "X9 mixed en"), "too few nodes"),
    (FOLLOWING + FOLLOWING, "twice"),
])
def test_followers_fail_on_a_garbled_netlist(tmp_path, text, message):
    loop = bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(loop.BenchError, match=message):
        loop.bypass_followers(netlist)


def test_followers_fail_without_a_netlist(tmp_path):
    loop = bench()
    with pytest.raises(loop.BenchError, match="cannot read"):
        loop.bypass_followers(tmp_path / "missing.spice")


def fake_start_run(names):
    """run_ngspice stand-in that writes a start run's wrdata file with the given ring nodes."""
    def run(deck, workdir, name):
        time = np.arange(0, 10e-9, 10e-12)
        columns = {"time": time, "osc": 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time),
                   **{name: np.full(time.size, 0.1 * index) for index, name in enumerate(names)}}
        rows = [" ".join(columns)] + [" ".join(f"{column[row]:.6e}" for column in columns.values())
                                      for row in range(time.size)]
        (Path(workdir).resolve() / "start.txt").write_text("\n".join(rows) + "\n")
        return Path(workdir) / "start.log"
    return run


def test_start_state_leaves_out_the_followers(tmp_path, monkeypatch):
    loop = bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FOLLOWING)
    names = ["xring.n1", "xring.n2", "xring.n3", "xring.nfix", "xring.bypass_b", "xring.bypass_bb",
             "xring.net_n1_2", "xring.mixed"]
    monkeypatch.setattr(ringsearch, "run_ngspice", fake_start_run(names))
    state, frequency, followers = loop.start_state("h", netlist, 1.8, 5, 0.9, tmp_path)
    assert set(state) == {"xring.n1", "xring.n2", "xring.n3", "xring.nfix", "xring.mixed"}
    assert state["xring.nfix"] == pytest.approx(0.3)
    assert followers == ["xring.bypass_b", "xring.bypass_bb", "xring.net_n1_2"]
    assert frequency == pytest.approx(1e9, rel=1e-3)


def test_start_state_fails_when_a_follower_is_not_in_the_run(tmp_path, monkeypatch):
    loop = bench()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FOLLOWING)
    monkeypatch.setattr(ringsearch, "run_ngspice", fake_start_run(["xring.n1", "xring.n2", "xring.n3", "xring.bypass_b"]))
    with pytest.raises(loop.BenchError, match="xring.bypass_bb, xring.net_n1_2"):
        loop.start_state("h", netlist, 1.8, 5, 0.9, tmp_path)

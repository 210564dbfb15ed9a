from pathlib import Path

import numpy as np
import pytest

from wadringclock.model import measure
from wadringclock.model.measure import MeasureError
from wadringclock.model.params import Ring

CASES = Path(__file__).parent / "cases"


def square(frequency, stop=40e-9, step=5e-12, vdd=1.8, delay=0.0):
    time = np.arange(0, stop, step)
    volts = vdd * (np.sin(2 * np.pi * frequency * (time - delay)) > 0)
    return time, volts


# FILTER

def test_filter_fit_recovers_known_network():
    frequency = np.logspace(4, 9, 51)
    admittance = measure.filter_admittance(frequency, 10e3, 32e-12, 2e-12)
    r, c1, c2 = measure.fit_filter(frequency, admittance)
    assert r == pytest.approx(10e3, rel=1e-4)
    assert c1 == pytest.approx(32e-12, rel=1e-4)
    assert c2 == pytest.approx(2e-12, rel=1e-4)


def test_filter_fit_tells_c1_from_c2():
    frequency = np.logspace(4, 9, 51)
    r, c1, c2 = measure.fit_filter(frequency, measure.filter_admittance(frequency, 20e3, 4e-12, 16e-12))
    assert (r, c1, c2) == pytest.approx((20e3, 4e-12, 16e-12), rel=1e-4)


def test_filter_fit_fails_on_garbled_admittance():
    frequency = np.logspace(4, 9, 51)
    admittance = measure.filter_admittance(frequency, 10e3, 32e-12, 2e-12)
    admittance[7] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_filter(frequency, admittance)
    with pytest.raises(MeasureError):
        measure.fit_filter(frequency, np.full(frequency.size, 1e-4 + 0j))
    with pytest.raises(MeasureError):
        measure.fit_filter(frequency[:3], admittance[:3])


# PUMP

def pump_wave(up, down):
    time = np.arange(0, 18.5e-9, 10e-12)
    current = np.zeros_like(time)
    current[(time > 2.2e-9) & (time < 8e-9)] = up - down
    current[(time > 12.2e-9) & (time < 18e-9)] = up
    return time, current


@pytest.mark.parametrize("up, down", [(13e-6, 12e-6), (12e-6, 13e-6)])
def test_pulse_currents_split_up_and_down(up, down):
    assert measure.pulse_currents(*pump_wave(up, down)) == pytest.approx((up, down), rel=1e-9)


def test_pulse_currents_fail_on_wrong_sign_or_short_run():
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.pulse_currents(*pump_wave(-13e-6, -12e-6))
    time, current = pump_wave(13e-6, 12e-6)
    with pytest.raises(MeasureError, match="ends before"):
        measure.pulse_currents(time[:1000], current[:1000])


# RING

@pytest.mark.parametrize("frequency", [430e6, 1.5e9])
def test_settled_frequency_of_known_square(frequency):
    time, volts = square(frequency)
    assert measure.settled_frequency(time, volts, 1.8) == pytest.approx(frequency, rel=2e-4)


def test_settled_frequency_fails_when_ring_stops():
    time, volts = square(1e9)
    volts[time > 6e-9] = 0.0
    with pytest.raises(MeasureError, match="does not oscillate"):
        measure.settled_frequency(time, volts, 1.8)


def test_nearest_setting_takes_band_nearest_target_in_either_order():
    vtune = [0.45, 0.9, 1.32]
    rows = [[300e6 + 100e6 * b, 500e6 + 100e6 * b, 700e6 + 100e6 * b] for b in range(8)]
    ring = Ring(vtune_v=vtune, f_hz=rows)
    assert measure.nearest_setting(ring, 1.8) == (5, 16)
    ring = Ring(vtune_v=vtune, f_hz=rows[::-1])
    assert measure.nearest_setting(ring, 1.8) == (2, 16)


# IMPULSE SENSITIVITY

def known_isf(phase):
    return 2e3 * np.sin(2 * np.pi * phase) + 500.0


def kicked_edges(period=1e-9, kicks=24, spacing_periods=5, charge=2e-15, settle=10e-9):
    spacing = (spacing_periods + 1 / kicks) * period
    kick_times = settle + spacing * np.arange(kicks)
    plain = np.arange(0, settle + (kicks + 1) * spacing, period) + 0.3e-9
    kicked = plain.copy()
    phases = np.mod((kick_times - 0.3e-9) / period, 1.0)
    for time, phase in zip(kick_times, phases):
        shift = known_isf(phase) * charge
        after = plain > time
        kicked[after] += shift
        # the edge right after a kick is disturbed by a decaying transient
        first = np.argmax(after)
        kicked[first] += 0.5 * shift
    return plain, kicked, kick_times, phases, charge


def test_kick_shifts_recover_known_isf():
    plain, kicked, kick_times, phases, charge = kicked_edges()
    isf = measure.kick_shifts(plain, kicked, kick_times) / charge
    assert isf == pytest.approx(known_isf(phases), rel=1e-6, abs=1e-3)


def test_kick_shifts_recover_known_isf_at_the_bench_spacing():
    plain, kicked, kick_times, phases, charge = kicked_edges(kicks=measure.KICKS,
                                                             spacing_periods=measure.KICK_PERIODS)
    isf = measure.kick_shifts(plain, kicked, kick_times) / charge
    assert isf == pytest.approx(known_isf(phases), rel=1e-6, abs=1e-3)
    early = measure.kick_shifts(plain, kicked, kick_times, skip=0) / charge
    assert np.max(np.abs(early - known_isf(phases))) > 100


def test_kick_shifts_keep_sign():
    plain, kicked, kick_times, phases, charge = kicked_edges()
    isf = measure.kick_shifts(kicked, plain, kick_times) / charge
    assert isf == pytest.approx(-known_isf(phases), rel=1e-6, abs=1e-3)


def test_kick_shifts_fail_on_lost_edges_or_slip():
    plain, kicked, kick_times, _, _ = kicked_edges()
    with pytest.raises(MeasureError, match="edges"):
        measure.kick_shifts(plain, kicked[:-5], kick_times)
    with pytest.raises(MeasureError, match="slipped"):
        measure.kick_shifts(plain, kicked + 0.4e-9, kick_times)


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert measure.periodic_interpolate(phases, values, 0.0) == pytest.approx(5.0)
    assert measure.periodic_interpolate(phases, values, -0.6) == pytest.approx(4.0)


# KICK COVERAGE

def test_kicks_spread_over_the_cycle_pass():
    phases = np.mod(0.3 + np.arange(32) * (5 + 1 / 32), 1.0)
    assert measure.kick_coverage(phases) == pytest.approx(1 / 32)
    assert measure.kick_coverage(phases[::-1]) == pytest.approx(1 / 32)


def test_kicks_walked_off_part_of_the_cycle_fail():
    # spaced from a table period 1.2% short of the deck's: the kicks walk over 0.91 of the cycle
    phases = np.mod(0.7 + np.arange(32) * (5 + 1 / 32) / 1.012, 1.0)
    with pytest.raises(MeasureError, match="gap"):
        measure.kick_coverage(phases)
    with pytest.raises(MeasureError, match="gap"):
        measure.kick_coverage(phases[::-1])


def test_kick_coverage_allows_two_spacings_and_no_more():
    spread = np.arange(32) / 32
    assert measure.kick_coverage(np.delete(spread, 5)) == pytest.approx(2 / 32)
    with pytest.raises(MeasureError, match="gap"):
        measure.kick_coverage(np.delete(spread, [5, 6]))


def test_kick_coverage_fails_on_garbled_phases():
    with pytest.raises(MeasureError):
        measure.kick_coverage([0.5])
    with pytest.raises(MeasureError):
        measure.kick_coverage([0.1, float("nan"), 0.6])


# SETTLING BEFORE THE KICKS

def settling_edges(stop=112e-9, period=1e-9, drift=-4e-3, tau=12e-9):
    """Rising edges of a ring whose period starts drift short of its settled value and settles with tau."""
    edges, time = [], 0.3e-9
    while time < stop:
        edges.append(time)
        time += period * (1 + drift * np.exp(-time / tau))
    return np.array(edges)


@pytest.mark.parametrize("tau", [7e-9, 20e-9])
def test_settle_time_of_a_known_exponential(tau):
    # the period is within 1e-4 once 4e-3 exp(-t / tau) is, at t = tau ln 40
    expected = tau * np.log(40)
    assert measure.settle_time(settling_edges(stop=300e-9, tau=tau)) == pytest.approx(expected, abs=1.1e-9)


def test_settle_time_holds_for_a_period_that_rises_or_falls():
    rising = measure.settle_time(settling_edges(drift=4e-3))
    falling = measure.settle_time(settling_edges(drift=-4e-3))
    assert rising == pytest.approx(falling, abs=1.1e-9)
    assert measure.settle_time(settling_edges(drift=0.0)) == pytest.approx(0.3e-9)


def test_settle_time_fails_while_the_ring_still_drifts():
    with pytest.raises(MeasureError, match="still drifts"):
        measure.settle_time(settling_edges(stop=60e-9, tau=20e-9))


def test_settle_time_fails_on_garbled_edges():
    with pytest.raises(MeasureError):
        measure.settle_time(settling_edges()[:20])
    edges = settling_edges()
    edges[50] = float("nan")
    with pytest.raises(MeasureError):
        measure.settle_time(edges)
    with pytest.raises(MeasureError):
        measure.settle_time(settling_edges()[::-1])


# DEVICE NOISE

SWEEP = np.logspace(3, 9, 31)
SLOW = 1e-9 * (1 / SWEEP - 1 / SWEEP[-1])     # nothing left at the top of the sweep
HALF = np.arange(24) < 12
OFFSET_POINTS = SWEEP[[5, 10, 15, 20]]         # on the sweep, 1e4 to 1e7


def cycle(spectrum, active):
    return np.where(np.asarray(active)[:, None], spectrum[None, :], 0.0)


def test_slow_sources_in_disjoint_halves_give_half_the_coherent_power():
    split = measure.device_rates(SWEEP, {"a": cycle(SLOW, HALF), "b": cycle(SLOW, ~HALF)}, OFFSET_POINTS)
    whole = measure.device_rates(SWEEP, {"a": cycle(SLOW, np.ones(24, bool))}, OFFSET_POINTS)
    expected = 1e-9 * (1 / OFFSET_POINTS - 1 / SWEEP[-1])
    assert whole["a"] == pytest.approx(expected, rel=1e-9)
    assert split["a"] + split["b"] == pytest.approx(0.5 * expected, rel=1e-9)
    assert split["a"] == pytest.approx(split["b"], rel=1e-12)


def test_white_sources_in_disjoint_halves_give_the_same_power_either_way():
    white = np.full(SWEEP.size, 3e-17)
    split = measure.device_rates(SWEEP, {"a": cycle(white, HALF), "b": cycle(white, ~HALF)}, OFFSET_POINTS)
    whole = measure.device_rates(SWEEP, {"a": cycle(white, np.ones(24, bool))}, OFFSET_POINTS)
    assert whole["a"] == pytest.approx(np.full(4, 3e-17), rel=1e-9)
    assert split["a"] + split["b"] == pytest.approx(whole["a"], rel=1e-9)


def test_slow_and_white_parts_of_one_device_add():
    # white on every point, slow on a third of the cycle: (1/3 sqrt s)^2 + w
    density = cycle(SLOW, np.arange(24) < 8) + 2e-17
    rate = measure.device_rates(SWEEP, {"a": density}, OFFSET_POINTS)["a"]
    slow = 1e-9 * (1 / OFFSET_POINTS - 1 / SWEEP[-1])
    assert rate == pytest.approx(slow / 9 + 2e-17, rel=1e-9)


def test_density_is_read_straight_in_log_between_sweep_points():
    rate = measure.device_rates(SWEEP, {"a": cycle(1e-6 / SWEEP**2, np.ones(24, bool))}, [3e4])["a"]
    assert rate == pytest.approx(1e-6 / 9e8 - 1e-24, rel=1e-6)


def test_phase_level_of_known_white_rate():
    # S_rate = 1e-16 /Hz at 1 GHz: L(1 MHz) = 0.5 * (1e9/1e6)^2 * 1e-16, or -103 dBc/Hz
    assert measure.phase_level(1e9, [1e-16, 1e-16], [1e6, 1e7]) == pytest.approx([-103.0103, -123.0103], abs=1e-3)


def test_device_rates_fail_on_garbled_or_missing_input():
    good = cycle(SLOW, HALF)
    with pytest.raises(MeasureError):
        measure.device_rates(SWEEP, {}, OFFSET_POINTS)
    with pytest.raises(MeasureError):
        measure.device_rates(SWEEP, {"a": good[:, :-1]}, OFFSET_POINTS)
    with pytest.raises(MeasureError):
        measure.device_rates(SWEEP, {"a": np.where(HALF[:, None], np.nan, good)}, OFFSET_POINTS)
    with pytest.raises(MeasureError):
        measure.device_rates(SWEEP, {"a": -good}, OFFSET_POINTS)
    with pytest.raises(MeasureError, match="outside"):
        measure.device_rates(SWEEP, {"a": good}, [1e2])
    with pytest.raises(MeasureError):
        measure.device_rates(SWEEP[::-1], {"a": good}, OFFSET_POINTS)


def test_device_spectra_take_each_device_once_from_ngspice():
    data = measure.read_table(CASES / "device_noise.txt", ["onoise_spectrum"])
    spectra, kinds = measure.device_spectra(data)
    assert kinds == {"xc.xm1": "nfet_01v8", "xc.xp1": "pfet_01v8", "xc.xr1": "resistor", "rtop": "element"}
    body, head = data["onoise_r.xc.xr1.rbody"], data["onoise_r.xc.xr1.rhead"]
    assert spectra["xc.xr1"] == pytest.approx(body + head, rel=1e-12)
    assert head[0] > 0 and body[0] > 0
    assert sum(spectra.values()) == pytest.approx(data["onoise_spectrum"], rel=1e-6)


def test_device_spectra_fail_without_devices_or_when_they_do_not_add_up():
    data = measure.read_table(CASES / "device_noise.txt", ["onoise_spectrum"])
    with pytest.raises(MeasureError, match="summary count"):
        measure.device_spectra({name: data[name] for name in ("frequency", "onoise_spectrum")})
    lost = {name: value for name, value in data.items() if "xc.xr1.rbody" not in name}
    with pytest.raises(MeasureError, match="add up"):
        measure.device_spectra(lost)
    doubled = dict(data, **{"onoise_rtop": 2 * data["onoise_rtop"]})
    with pytest.raises(MeasureError, match="add up"):
        measure.device_spectra(doubled)


@pytest.mark.parametrize("device, stage", [
    ("xring.xsn1", True), ("xring.xip3", True), ("xring.xsw2_1", True), ("xring.xcb1_2", True),
    ("xring.xspf2", True), ("xring.xsnt3", True), ("xring.xph1_0", True), ("xring.xstop2", True),
    ("xring.xndiode", False), ("xring.xpdiode2", False), ("xring.xrdeg", False), ("xring.xisop1", False),
    ("xring.xsn4", False), ("xring.xsn1.extra", False), ("xbias.xsn1", False), ("xbias.xn1", False),
])
def test_stage_devices_and_bias_chain(device, stage):
    assert measure.stage_device(device) is stage


def test_chain_levels_add_the_devices_in_power():
    ring_noise = {"offset_hz": [1e5, 1e7],
                  "device_l_dbc_hz": {"xring.xndiode": [-60.0, -100.0], "xbias.xn1": [-60.0, -100.0],
                                      "xring.xsn1": [-70.0, -90.0]}}
    assert measure.chain_level(ring_noise, 1e6) == pytest.approx(-80.0 + 10 * np.log10(2))
    assert measure.chain_level(ring_noise, 1e6, stage=True) == pytest.approx(-80.0)
    with pytest.raises(MeasureError, match="per-device"):
        measure.chain_level({"offset_hz": [1e5, 1e7]}, 1e6)
    with pytest.raises(MeasureError):
        measure.chain_level(dict(ring_noise, device_l_dbc_hz={"xbias.xn1": [-60.0]}), 1e6)


# FM CHECK

RING_NETLIST = """.subckt bias vdd vss ib
xn1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends bias
.subckt ring vdd vss en ib_ring vtune osc
xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ; comment naming nfix
xpdiode2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3
.ends ring
"""


def test_gate_lines_of_the_ring_are_found(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(RING_NETLIST)
    measure.check_gate_lines(netlist, ("nbias", "pbias"))
    with pytest.raises(MeasureError, match="nfix, ntune not in the ring"):
        measure.check_gate_lines(netlist, ("nfix", "pbias", "ntune"))
    with pytest.raises(MeasureError, match="ib not in the ring"):
        measure.check_gate_lines(netlist, ("ib",))
    netlist.write_text(RING_NETLIST.replace(".subckt ring", ".subckt notring"))
    with pytest.raises(MeasureError, match="no ring subcircuit"):
        measure.check_gate_lines(netlist, ("nbias",))


def test_line_resistances_from_the_tf_log():
    log = "fm_resistance 0 1527.39\nother\nfm_resistance 1 1826.11\n"
    assert measure.line_resistances(log, 2) == pytest.approx([1527.39, 1826.11])
    with pytest.raises(MeasureError, match="line 1"):
        measure.line_resistances("fm_resistance 0 1527.39\n", 2)
    with pytest.raises(MeasureError, match="resistance of"):
        measure.line_resistances("fm_resistance 0 -5\n", 1)


def test_frequency_and_levels_over_whole_periods():
    time, osc = square(1e9, stop=25e-9)
    lines = [0.8 + 0.01 * np.sin(2 * np.pi * 1e9 * time), 0.6 - 0.02 * np.cos(2 * np.pi * 1e9 * time)]
    frequency, levels = measure.frequency_and_levels(time, osc, lines, 1.8)
    assert frequency == pytest.approx(1e9, rel=1e-4)
    assert levels == pytest.approx([0.8, 0.6], abs=1e-5)
    with pytest.raises(MeasureError, match="oscillate"):
        measure.frequency_and_levels(time, np.zeros_like(time), lines, 1.8)


def test_line_gains_do_not_count_a_following_line_twice():
    # pushing nbias by 6 mV pulls pbias down by 4.8 mV; K = 4 GHz/V on nbias, -1 GHz/V on pbias
    gains = np.array([4e9, -1e9])
    moves = np.array([[6e-3, -4.8e-3], [0.0, 6e-3]])
    assert measure.line_gains(moves @ gains, moves, ("nbias", "pbias")) == pytest.approx(gains, rel=1e-12)
    swapped = moves[::-1, ::-1]
    assert measure.line_gains(swapped @ gains[::-1], swapped, ("pbias", "nbias")) == pytest.approx(gains[::-1])


def test_line_gains_fail_when_a_line_does_not_move_or_runs_are_missing():
    moves = np.array([[6e-3, -4.8e-3], [0.0, 0.5e-3]])
    with pytest.raises(MeasureError, match="pbias moved by 0.50 mV"):
        measure.line_gains([1e7, 1e6], moves, ("nbias", "pbias"))
    with pytest.raises(MeasureError, match="runs"):
        measure.line_gains([1e7], moves, ("nbias", "pbias"))
    with pytest.raises(MeasureError, match="runs"):
        measure.line_gains([1e7, float("nan")], np.diag([6e-3, 6e-3]), ("nbias", "pbias"))


def test_fm_level_of_known_frequency_noise():
    # S_f = 2e6 Hz^2/Hz at 1 MHz: L = 2e6 / (2 * 1e12), or -60 dBc/Hz; at 500 MHz 6 dB more at 1 GHz
    sweep = np.logspace(3, 9, 31)
    level = measure.fm_level(sweep, np.full(31, 2e6), 1e9, [1e6, 1e7])
    assert level == pytest.approx([-60.0, -80.0], abs=1e-9)
    assert measure.fm_level(sweep, np.full(31, 2e6), 0.5e9, [1e6]) == pytest.approx([-60 + 20 * np.log10(2)])
    with pytest.raises(MeasureError):
        measure.fm_level(sweep, np.zeros(31), 1e9, [1e6])
    with pytest.raises(MeasureError):
        measure.fm_level(sweep, np.full(31, 2e6), 1e9, [1e10])


# RING TABLE DECK

def test_ring_table_deck_runs_each_point_once_with_its_band():
    deck = measure.ring_table_deck("h", "n", 1.8, "/w", points=[(3, 0), (3, 31), (6, 8)])
    runs = [line for line in deck.splitlines() if line.startswith("wrdata")]
    assert [run.split()[1] for run in runs] == ["/w/ring_3_0.txt", "/w/ring_3_31.txt", "/w/ring_6_8.txt"]
    alters = [line for line in deck.splitlines() if line.startswith("alter")]
    assert alters == ["alter vband0 dc=1.8", "alter vband1 dc=1.8", "alter vband2 dc=0.0", "alter vtune dc=0.450000",
                      "alter vtune dc=1.321875",
                      "alter vband0 dc=0.0", "alter vband1 dc=1.8", "alter vband2 dc=1.8", "alter vtune dc=0.675000"]


def test_ring_table_deck_defaults_to_every_band_and_tap():
    deck = measure.ring_table_deck("h", "n", 1.8, "/w")
    assert deck.count("wrdata") == measure.BANDS * len(measure.RING_TAPS)
    assert deck.count("alter vband0") == measure.BANDS


def test_ring_frequencies_fail_without_waveforms(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "run_ngspice", lambda text, workdir, name: "")
    with pytest.raises(MeasureError):
        measure.ring_frequencies("h", "n", 1.8, [(0, 0)], tmp_path)


def fake_ring_runs(frequencies, runs, steps=None, written=None):
    """run_ngspice stand-in that writes a square wave of each point's frequency up to the deck's first stop, with
    its step from steps (5 ps where not given), and notes each run's points in written."""
    def run(text, workdir, name):
        first = next(line for line in text.splitlines() if line.startswith(("tran", "set ringstop")))
        stop = float(first.split()[-1] if first.startswith("set") else first.split()[2])
        runs.append((name, stop))
        for line in text.splitlines():
            if line.startswith("wrdata"):
                path = Path(line.split()[1])
                band, tap = (int(part) for part in path.stem.split("_")[1:])
                if written is not None:
                    written.setdefault(name, []).append((band, tap))
                time, volts = square(frequencies.get((band, tap), 800e6), stop=stop,
                                     step=(steps or {}).get((band, tap), 5e-12))
                path.write_text("time v(osc)\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, volts)))
        return ""
    return run


def test_table_runs_coarse_points_again_at_the_fixed_step(tmp_path, monkeypatch):
    frequencies = {(0, 0): 280e6, (7, 31): 1.5e9, (4, 16): 1e9, (2, 8): 1e9}
    steps = {(4, 16): 1 / (1e9 * (measure.RING_FEWEST_STEPS - 5)), (2, 8): 1 / (1e9 * (measure.RING_FEWEST_STEPS + 5))}
    runs, written = [], {}
    monkeypatch.setattr(measure, "run_ngspice", fake_ring_runs(frequencies, runs, steps, written))
    result = measure.table_frequencies("h", "n", 1.8, tmp_path)
    assert runs == [("ringtable", measure.RING_STOP), ("ringtable_long", measure.RING_STOP)]
    assert len(written["ringtable"]) == len(result) == measure.BANDS * len(measure.RING_TAPS)
    assert written["ringtable_long"] == [(4, 16)]
    for point, frequency in frequencies.items():
        assert result[point] == pytest.approx(frequency, rel=2e-3)


def test_table_fails_when_the_long_run_is_short_too(tmp_path, monkeypatch):
    monkeypatch.setattr(measure, "run_ngspice", fake_ring_runs({(0, 0): 150e6}, []))
    with pytest.raises(MeasureError, match="does not oscillate"):
        measure.table_frequencies("h", "n", 1.8, tmp_path)


def test_run_step_is_the_largest_step_and_garbled_time_fails():
    assert measure.run_step([0.0, 1e-12, 11e-12, 15e-12]) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        measure.run_step([0.0, 2e-12, 1e-12])
    with pytest.raises(MeasureError):
        measure.run_step([0.0])


def paced_runs(deck):
    """The control lines of the paced deck, grouped by run from one tran to the next."""
    control = deck.split(".control")[1].splitlines()
    starts = [index for index, line in enumerate(control) if line.startswith("tran")]
    return control[:starts[0]], [control[start:end] for start, end in zip(starts, starts[1:] + [len(control)])]


def test_paced_table_starts_at_the_fixed_step_and_paces_by_the_slower_run():
    head, runs = paced_runs(measure.paced_table_deck("h", "n", 1.8, "/w"))
    assert f"set ringstep = {measure.RING_STEP:.4g}" in head
    assert f"set ringstop = {measure.RING_STOP:.6g}" in head
    assert len(runs) == measure.BANDS * len(measure.RING_TAPS)
    assert all(run[0] == "tran $ringstep $ringstop 0 $ringstep" for run in runs)
    assert all(any(line.startswith("meas tran ringperiod") and "rise=3" in line and "rise=4" in line for line in run)
               for run in runs)
    taps = len(measure.RING_TAPS)
    within = runs[0]
    across = runs[taps - 1]
    assert f"let ringnext = ringperiod / {measure.TAP_RATIO * measure.RING_STEPS:.6g}" in within
    assert f"let stopnext = {measure.RING_SETTLE:.6g} + {measure.RING_WINDOW} * ringperiod" in within
    assert 'set bandperiod = "$&ringperiod"' in within
    assert f"let ringnext = $bandperiod / {measure.BAND_RATIO * measure.RING_STEPS:.6g}" in across
    assert f"let stopnext = {measure.RING_SETTLE:.6g} + {measure.RING_WINDOW} * $bandperiod" in across
    assert f"if stopnext > {measure.RING_STOP:.6g}" in within
    assert all('set ringstep = "$&ringnext"' in run and 'set ringstop = "$&stopnext"' in run for run in runs)


def test_paced_table_sets_each_band_before_its_taps():
    deck = measure.paced_table_deck("h", "n", 1.8, "/w")
    control = deck.split(".control")[1].splitlines()
    writes = [line.split()[1] for line in control if line.startswith("wrdata")]
    assert writes[:2] == ["/w/ring_0_0.txt", "/w/ring_0_4.txt"] and writes[-1] == "/w/ring_7_31.txt"
    band_lines = [index for index, line in enumerate(control) if line.startswith("alter vband0")]
    first_taps = [index for index, line in enumerate(control) if line == "alter vtune dc=0.450000"]
    assert len(band_lines) == measure.BANDS and all(band < tap for band, tap in zip(band_lines, first_taps))


# NGSPICE OUTPUT

def test_garbled_ngspice_table_fails():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "measure_garbled.txt", ["onoise_spectrum"])


def test_missing_ngspice_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "filter.txt", ["yr", "yi"])


def test_failing_deck_fails(tmp_path):
    deck = "* broken deck\nr1 a 0 1k\nxmissing a 0 nosuch_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice failed"):
        measure.run_ngspice(deck, tmp_path, "broken")


def test_measure_corner_fails_without_netlist(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.measure_corner(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27, "tt", tmp_path)


def test_stage_devices_of_an_extracted_ring_follow_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt bias vdd vss n1\nX0 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends bias\n"
        ".subckt ring vdd vss en n1 n2 n3\n"
        "X0 n1 n3 vp1 vdd sky130_fd_pr__pfet_01v8 ad=0.87 w=6 l=0.2\n"
        "X1 dummy1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
        "X2 vi_source vi_bottom vss sky130_fd_pr__res_high_po_0p69 l=60\n"
        "X3 n2 bank2_1 sky130_fd_pr__cap_mim_m3_1 l=2.7 w=2.7\n"
        "X4 bank1_0 connect0 vss vss sky130_fd_pr__nfet_01v8\n+ w=2 l=0.15\n"
        "X5 vn3 ntune vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.9\n"
        "X6 bank3_2 level2 vss sky130_fd_pr__res_high_po_0p35 l=16.67\n"
        "C0 n1 vss 1e-15\n.ends ring\n")
    assert measure.stage_devices(netlist) == {"xring.x0", "xring.x3", "xring.x4", "xring.x5", "xring.x6"}
    ring_noise = {"offset_hz": [1e5, 1e7], "stage_devices": ["xring.x0"],
                  "device_l_dbc_hz": {"xring.x0": [-70.0, -90.0], "xring.x2": [-60.0, -100.0]}}
    assert measure.stage_device("xring.x0", ring_noise) is True
    assert measure.stage_device("xring.xsn1", ring_noise) is False
    assert measure.chain_level(ring_noise, 1e6) == pytest.approx(-80.0)
    assert measure.chain_level(ring_noise, 1e6, stage=True) == pytest.approx(-80.0)


def test_stage_devices_need_a_ring_with_stage_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring vdd vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends ring\n")
    with pytest.raises(MeasureError, match="no device"):
        measure.stage_devices(netlist)
    with pytest.raises(MeasureError, match="cannot read"):
        measure.stage_devices(tmp_path / "missing.spice")


# DIVIDER'S FIRST CARRY
def first_carry_log(release, carry):
    return f"Circuit: * divider: first carry after the release\nrelease_s           =  {release}\ncarry_s             =  {carry}\n"


@pytest.mark.parametrize("release, carry, periods", [(9.5e-9, 11.4e-9, 1.9), (9.5e-9, 10.3e-9, 0.8)])
def test_first_carry_in_ring_periods(release, carry, periods):
    assert measure.first_carry_periods(first_carry_log(release, carry)) == pytest.approx(periods)
    assert measure.first_carry_periods(first_carry_log(release, carry), period=2e-9) == pytest.approx(periods / 2)


@pytest.mark.parametrize("log", [
    first_carry_log(11.4e-9, 9.5e-9),                      # carry before the release
    "release_s           =  9.5e-09\n",                   # no carry
    first_carry_log(9.5e-9, "nan0x"),
    first_carry_log(9.5e-9, 11.4e-9) + "carry_s = 12e-9\n",
])
def test_first_carry_fails_on_garbled_or_missing_runs(log):
    with pytest.raises(MeasureError):
        measure.first_carry_periods(log)

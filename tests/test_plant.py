import json

import numpy as np
import pytest

from wadringclock.model.params import F_REF, CornerParameters, Filter, ParameterError, Pump, Ring, tap_volts
from wadringclock.plant import PFD_RESET_DELAY, Plant, PlantError

VDD = 1.8
T_REF = 1 / F_REF
FIRST_CARRY = 1.9       # ring periods from the release to the first carry, near the divider bench's


def linear_parameters(f_mid=800e6, kvco=500e6, r=10e3, c1=32e-12, c2=2e-12, first_carry=FIRST_CARRY):
    """Every band the same straight line through f_mid at V_mid."""
    vtune = [0.0, 0.9, 1.8]
    row = [f_mid + kvco * (v - 0.9) for v in vtune]
    return CornerParameters(corner="tt", vdd=VDD, temp_c=27.0, ring=Ring(vtune_v=vtune, f_hz=[row] * 8),
                            pump=Pump(codes=[0, 127], current_a=[1e-12, 127e-6]), filter=Filter(r, c1, c2),
                            fdc_error_count=0.0, first_carry_periods=first_carry)


def run(plant, until, on_edge=None):
    edges = []
    while plant.next_event()[0] <= until:
        edge = plant.step()
        edges.append(edge)
        if on_edge:
            on_edge(plant, edge)
    return edges


def held(plant, tap, n):
    plant.set_controls(rst_n=1, en=1, band=3, hold=1, tap=tap, pre=1, pre_tap=16, mod=n, nhalf=n // 2, fdc_ih=n,
                       div_rst=1)


def times(edges, kind):
    return np.array([edge.time for edge in edges if edge.kind == kind])


# RING AND DIVIDER
@pytest.mark.parametrize("tap, n, first", [(16, 16, 1.9), (20, 12, 1.5), (3, 20, 2.5)])
def test_held_ring_gives_the_carry_period(tap, n, first):
    parameters = linear_parameters(first_carry=first)
    plant = Plant(parameters)
    held(plant, tap, n)
    plant.set_controls(div_rst=0)
    edges = run(plant, 2e-6)

    # the counter leaves reset by loading nhalf + 3, so the first carry does not wait for a modulus
    f_ring = 800e6 + 500e6 * (float(tap_volts(tap, VDD)) - 0.9)
    rises, falls = times(edges, "carry_rise"), times(edges, "carry_fall")
    assert rises[0] == pytest.approx(first / f_ring, rel=1e-9)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, n / f_ring), rel=1e-9)
    assert falls[:5] - rises[:5] == pytest.approx(np.full(5, (n // 2) / f_ring), rel=1e-9)


@pytest.mark.parametrize("n", [12, 20])
def test_logic_clock_follows_the_carry_two_periods_late(n):
    f_ring = 800e6
    plant = Plant(linear_parameters(f_mid=f_ring))
    held(plant, 16, n)
    plant.set_controls(tap=int(np.argmin(np.abs(tap_volts(np.arange(32), VDD) - 0.9))), div_rst=0)
    f_ring = plant.frequency()
    edges = run(plant, 1e-6)
    rises, falls = times(edges, "carry_rise"), times(edges, "carry_fall")
    late_rises, late_falls = times(edges, "late_rise"), times(edges, "late_fall")
    count = min(rises.size, late_rises.size) - 1
    assert count > 10
    assert late_rises[:count] - rises[:count] == pytest.approx(np.full(count, 2 / f_ring), rel=1e-9)
    assert late_falls[:count] - falls[:count] == pytest.approx(np.full(count, 2 / f_ring), rel=1e-9)
    assert [edge.pins for edge in edges if edge.kind == "late_rise"][0] == {"clk_div": 1}
    assert not any("clk_div" in edge.pins for edge in edges if edge.kind.startswith("carry"))


@pytest.mark.parametrize("control", ["div_rst", "en"])
def test_logic_clock_drops_at_once_with_the_divider_held(control):
    plant = Plant(linear_parameters())
    held(plant, 16, 16)
    plant.set_controls(div_rst=0)
    while plant.step().kind != "carry_rise":
        pass
    assert plant.set_controls(div_rst=1) == {}
    assert not times(run(plant, plant.time + 100e-9), "late_rise").size

    plant.set_controls(div_rst=0)
    while plant.step().kind != "late_rise":
        pass
    assert plant.pins()["clk_div"] == 1
    assert plant.set_controls(**{control: int(control == "div_rst")}) == {"clk_div": 0}
    kinds = [edge.kind for edge in run(plant, plant.time + 100e-9)]
    assert "late_rise" not in kinds and "late_fall" not in kinds


def test_divider_holds_while_reset():
    plant = Plant(linear_parameters())
    held(plant, 16, 16)
    assert not times(run(plant, 1e-6), "carry_rise").size


def test_reference_edges_and_step():
    plant = Plant(linear_parameters())
    edges = run(plant, 1e-6)
    rises = times(edges, "ref_rise")
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, T_REF), rel=1e-12)
    plant.set_reference(52e6)
    rises = times(run(plant, 2e-6), "ref_rise")
    assert np.diff(rises)[1:] == pytest.approx(np.full(rises.size - 2, 1 / 52e6), rel=1e-12)


# FDC
class Counter:
    """y registered on the logic clock's rise, modulus N + 2y[n] - y[n-1], and two short for the count that the
    first carry starts, as pll_ctrl sets it."""

    def __init__(self, n, first_short=2):
        self.n, self.now, self.last, self.samples = n, 0, 0, []
        self.first_short = first_short

    def __call__(self, plant, edge):
        if edge.kind == "late_rise":
            self.last, self.now = self.now, plant.y
            short = self.first_short if not self.samples else 0
            self.samples.append(plant.y)
            plant.set_controls(mod=self.n + 2 * self.now - self.last - short)
        elif edge.kind == "ref_fall" and plant.controls["div_rst"]:
            plant.set_controls(div_rst=0, fdc_rst=0)


@pytest.mark.parametrize("n, offset", [(20, 0.3), (12, -0.59), (16, 0.05)])
def test_fdc_mean_is_the_ring_offset(n, offset):
    tap = 16
    parameters = linear_parameters(f_mid=F_REF * (n + offset))
    plant = Plant(parameters)
    held(plant, tap, n)
    plant.set_controls(fdc_en=1, fdc_rst=1)
    counter = Counter(n)
    run(plant, 300 * T_REF, counter)

    samples = np.array(counter.samples[:256])
    assert samples.size == 256
    assert samples.mean() == pytest.approx(offset, abs=4 / 256)
    assert set(np.unique(samples)) <= {-1, 0, 1}


@pytest.mark.parametrize("n, offset", [(20, 0.3), (12, -0.6), (16, 0.75)])
def test_fdc_tracks_from_the_first_sample(n, offset):
    plant = Plant(linear_parameters(f_mid=F_REF * (n + offset)))
    held(plant, 16, n)
    plant.set_controls(fdc_en=1, fdc_rst=1)
    counter = Counter(n)
    run(plant, 20 * T_REF, counter)
    assert counter.samples[0] == 0
    assert sum(counter.samples[:16]) == pytest.approx(16 * offset, abs=2)


def test_first_count_at_full_length_lags_the_sums():
    # Without the short first count the divider's start delay comes out of the first sums, about two counts.
    n, offset = 16, 0.75
    plant = Plant(linear_parameters(f_mid=F_REF * (n + offset)))
    held(plant, 16, n)
    plant.set_controls(fdc_en=1, fdc_rst=1)
    counter = Counter(n, first_short=0)
    run(plant, 20 * T_REF, counter)
    assert sum(counter.samples[:16]) <= 16 * offset - 2.5


def test_quantizer_decides_after_the_carry_edge():
    n = 16
    f_ring = F_REF * (n + 0.4)
    plant = Plant(linear_parameters(f_mid=f_ring))
    held(plant, 16, n)
    plant.set_controls(fdc_en=1, fdc_rst=1)
    edges = run(plant, 40 * T_REF, Counter(n))
    rises, decisions = times(edges, "carry_rise"), times(edges, "decide")
    assert decisions[:20] - rises[:20] == pytest.approx(np.full(20, 0.5 / f_ring), rel=1e-9)
    assert not any("fdc_y" in edge.pins for edge in edges if edge.kind != "decide")
    assert any("fdc_y" in edge.pins for edge in edges)


def test_fdc_carry_settles_at_mid_period():
    n = 20
    plant = Plant(linear_parameters(f_mid=F_REF * (n + 0.3)))
    held(plant, 16, n)
    plant.set_controls(fdc_en=1, fdc_rst=1)
    edges = run(plant, 200 * T_REF, Counter(n))
    rises, refs = times(edges, "carry_rise"), times(edges, "ref_rise")
    phases = [(t - refs[refs < t][-1]) / T_REF for t in rises[20:]]
    assert np.mean(phases) == pytest.approx((n // 2) / (n + 0.3), abs=0.05)


# PFD, PUMP AND FILTER
def locked_to_reference(offset, enable_at="ref_fall"):
    """Ring held at exactly N*f_ref, its carries offset from the reference rises by a fixed time."""
    n = 16
    plant = Plant(linear_parameters(f_mid=F_REF * n))
    plant.set_controls(rst_n=1, en=1, band=0, hold=1, tap=16, mod=n, nhalf=n // 2, div_rst=1, icp=50)
    while plant.step().kind != "ref_rise":
        pass

    # the first carry comes FIRST_CARRY ring periods after the release
    release = plant.time + (offset - FIRST_CARRY / (n * F_REF)) % T_REF
    run(plant, release)
    plant.advance(release)
    plant.set_controls(div_rst=0)
    while plant.step().kind != "carry_rise":
        pass
    while plant.step().kind != enable_at:
        pass
    plant.set_controls(pfd_en=1)
    return plant


@pytest.mark.parametrize("offset", [0.3e-9, -0.4e-9])
def test_pump_charge_per_period(offset):
    plant = locked_to_reference(offset)
    start = plant.c1 * plant.v1 + plant.c2 * plant.v2
    edges = run(plant, plant.time + 20 * T_REF + 1e-12)
    charge = plant.c1 * plant.v1 + plant.c2 * plant.v2 - start
    assert times(edges, "pfd_reset").size == 20

    # the carry lags the reference by the offset, so the pump pushes vctrl up
    current = float(plant.pump.current(50))
    assert charge == pytest.approx(current * offset * 20, rel=1e-6, abs=0)


@pytest.mark.parametrize("offset, flagged", [(2e-9, 1), (-2e-9, 1), (0.5e-9, 0), (-0.5e-9, 0)])
def test_phase_big_follows_pulse_width(offset, flagged):
    plant = locked_to_reference(offset)
    edges = run(plant, plant.time + 6 * T_REF)
    levels = [edge.pins.get("phase_big", None) for edge in edges if edge.kind == "ref_fall"]
    assert plant.phase_big == flagged
    assert levels[-1] in (None, flagged)
    width = abs(offset) + PFD_RESET_DELAY
    assert (width > 1e-9) == bool(flagged)


def test_phase_big_set_by_a_pulse_still_running():
    # a DN pulse from 12 ns before the reference's rise is 2 ns old at its fall
    plant = locked_to_reference(-12e-9, enable_at="ref_rise")
    edges = run(plant, plant.time + 0.6 * T_REF)
    assert [edge.kind for edge in edges if edge.kind == "carry_rise" or edge.pins.keys() - {"clk_div"}] == \
        ["carry_rise", "ref_fall"]
    assert plant.down_since is not None
    assert [edge for edge in edges if edge.kind == "ref_fall"][-1].pins.get("phase_big") == 1


@pytest.mark.parametrize("pattern", [[1, 0], [1, 1, 1, 0, 0, 0, 0, 0], [0] * 15 + [1]])
def test_forced_flags_follow_the_pattern(pattern):
    # a wide pulse every cycle would flag each one; the pattern must win over it
    plant = locked_to_reference(2e-9)
    plant.force_flags(pattern)
    edges = run(plant, plant.time + 40 * T_REF)
    level, levels = plant.phase_big, []
    for edge in edges:
        if edge.kind == "ref_fall":
            level = edge.pins.get("phase_big", level)
            levels.append(level)
    want = [pattern[index % len(pattern)] for index in range(len(levels))]
    assert len(levels) >= 39
    assert levels == want
    assert len(plant.flag_times) == len(levels)
    plant.force_flags(None)
    run(plant, plant.time + 4 * T_REF)
    assert plant.phase_big == 1


@pytest.mark.parametrize("pattern", [[], [0, 2], "ab"])
def test_forced_flags_refuse_a_garbled_pattern(pattern):
    plant = Plant(linear_parameters())
    with pytest.raises(PlantError):
        plant.force_flags(pattern)


@pytest.mark.parametrize("n, code", [(16, 50), (12, 30), (20, 80)])
def test_loop_settles(n, code):
    parameters = linear_parameters(f_mid=F_REF * n)
    plant = Plant(parameters)
    plant.set_controls(rst_n=1, en=1, band=0, pre=1, pre_tap=14, mod=n, nhalf=n // 2, div_rst=1, icp=code)
    run(plant, T_REF)
    plant.set_controls(pre=0, div_rst=0, pfd_en=1)
    run(plant, 8e-6)
    assert plant.frequency() == pytest.approx(n * F_REF, rel=2e-5)
    errors = np.array([error for _, error in plant.carries[-10:]])
    assert np.max(np.abs(errors)) < 20e-12
    assert plant.v2 == pytest.approx(0.9, abs=1e-3)


# INPUTS
def test_rejects_unknown_and_garbled_controls():
    plant = Plant(linear_parameters())
    with pytest.raises(PlantError, match="unknown"):
        plant.set_controls(vctrl=1)
    with pytest.raises(PlantError, match="logic level"):
        plant.set_controls(band=None)
    with pytest.raises(PlantError, match="out of range"):
        plant.set_controls(tap=32)
    plant.set_controls(rst_n=1, en=1, div_rst=1, nhalf=10, mod=20)
    plant.set_controls(mod=12, div_rst=0)
    with pytest.raises(PlantError, match="no room"):
        run(plant, 1e-6)


@pytest.mark.parametrize("first", [None, 0.0, -1.9])
def test_rejects_a_divider_without_its_first_carry(first):
    with pytest.raises(PlantError, match="first carry"):
        Plant(linear_parameters(first_carry=first))


def test_rejects_missing_and_garbled_parameters(tmp_path):
    with pytest.raises(ParameterError):
        CornerParameters.load(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    raw = json.loads(json.dumps({"corner": "tt", "vdd": 1.8, "temp_c": 27, "ring": {"vtune_v": [1, 0], "f_hz": []}}))
    garbled.write_text(json.dumps(raw))
    with pytest.raises(ParameterError):
        CornerParameters.load(garbled)

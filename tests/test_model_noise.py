import copy
import math
from pathlib import Path

import numpy as np
import pytest

from wadringclock.model import noise
from wadringclock.model.loop import Loop
from wadringclock.model.params import CornerParameters, ParameterError

CASES = Path(__file__).parent / "cases"
N, KVCO, ICP = 20, 600e6, 45e-6


def corner(**changes):
    params = CornerParameters.load(CASES / "model_corner.json")
    for name, value in changes.items():
        setattr(params, name, value)
    return params


def white_fm(level_at_1mhz):
    """L(f) falling 20 dB a decade, so S_phi = c / f^2 with c = 2 10^(L / 10) (1 MHz)^2."""
    return {"offset_hz": [1e4, 1e6, 1e8], "l_dbc_hz": [level_at_1mhz + 40, level_at_1mhz, level_at_1mhz - 40]}


def test_phase_psd_is_twice_the_single_sideband_level():
    assert noise.phase_psd(-100.0) == pytest.approx(2e-10)


def test_integrate_known_answer():
    f = np.geomspace(1e4, 25e6, 20000)
    assert noise.integrate(f, 3.0 / f**2) == pytest.approx(3.0 * (1 / 1e4 - 1 / 25e6), rel=1e-6)


def test_integrate_rejects_garbled_psd():
    f = np.geomspace(1e4, 25e6, 10)
    with pytest.raises(ValueError, match="finite"):
        noise.integrate(f, np.full(10, np.nan))
    with pytest.raises(ValueError, match="finite"):
        noise.integrate(f, -np.ones(10))


def test_ring_through_the_second_order_loop():
    """c / f^2 through |s^2 / (s^2 + A tau_z s + A)|^2 integrates to pi^2 c / (A tau_z) over all f, less c / f_high
    above the band."""
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=1e-18)
    params = corner(ring_noise=white_fm(-94.0))
    f, psds = noise.shares(loop, params, 64, form="continuous")
    c = 2 * 10 ** (-9.4) * 1e12
    expected = math.pi**2 * c / (loop.gain * loop.tau_z) - c / noise.F_HIGH
    assert noise.integrate(f, psds["ring"]) == pytest.approx(expected, rel=5e-3)


def test_ring_noise_is_shaped_by_one_over_one_plus_l():
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=2e-12)
    params = corner(ring_noise=white_fm(-94.0))
    f, psds = noise.shares(loop, params, 64)
    free = noise.phase_psd(noise.ring_l(params.ring_noise, f))
    assert psds["ring"][0] < 1e-3 * free[0]
    assert psds["ring"][-1] == pytest.approx(free[-1], rel=0.1)


def test_resistor_pump_and_reference_in_band():
    """Well inside the band: resistor 2 pi N C1 s / Icp, pump 2 pi N / Icp per ampere, reference N^2 S_ref."""
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=2e-12)
    params = corner()
    f, psds = noise.shares(loop, params, 64)
    low = f[0]
    resistor_v2 = 4 * noise.BOLTZMANN * (27.0 + 273.15) * 10e3
    expected = resistor_v2 * (2 * math.pi * N * 32e-12 * 2 * math.pi * low / ICP) ** 2
    assert psds["resistor"][0] == pytest.approx(expected, rel=0.02)
    pump_a2 = params.pump.noise_a2_per_hz * noise.RESET_PULSE_S * 50e6
    assert psds["pump"][0] == pytest.approx(pump_a2 * (2 * math.pi * N / ICP) ** 2, rel=0.02)
    assert psds["reference"][0] == pytest.approx(noise.phase_psd(-150.0) * N**2, rel=1e-3)


def test_resistor_noise_follows_temperature():
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=2e-12)
    _, cold = noise.shares(loop, corner(temp_c=-40.0), 64)
    _, hot = noise.shares(loop, corner(temp_c=125.0), 64)
    assert hot["resistor"][5] / cold["resistor"][5] == pytest.approx(398.15 / 233.15)


def test_jitter_adds_the_shares_in_power():
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=2e-12)
    result = noise.jitter(loop, corner(), 64)
    assert result.total_s == pytest.approx(math.sqrt(sum(value**2 for value in result.shares_s.values())))
    assert set(result.shares_s) == {"ring", "resistor", "pump", "reference", "divider"}


def test_missing_ring_noise_fails():
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=2e-12)
    with pytest.raises(ParameterError, match="ring noise"):
        noise.jitter(loop, corner(ring_noise={}), 64)
    with pytest.raises(ParameterError, match="ring noise"):
        noise.jitter(loop, corner(ring_noise={"offset_hz": [1e6], "l_dbc_hz": [-94.0]}), 64)
    with pytest.raises(ParameterError, match="ring noise"):
        noise.jitter(loop, corner(ring_noise={"offset_hz": [1e6, 1e5], "l_dbc_hz": [-94.0, -70.0]}), 64)


def test_missing_pump_noise_fails():
    params = corner()
    params.pump = copy.copy(params.pump)
    params.pump.noise_a2_per_hz = 0.0
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=2e-12)
    with pytest.raises(ParameterError, match="pump"):
        noise.jitter(loop, params, 64)


def test_ring_l_interpolates_in_log_frequency_and_extends_end_slopes():
    table = {"offset_hz": [1e5, 1e6], "l_dbc_hz": [-70.0, -90.0]}
    assert noise.ring_l(table, [math.sqrt(1e11), 1e4, 1e7]) == pytest.approx([-80.0, -50.0, -110.0])


def test_pump_spectrum_is_used_where_measured():
    pump = copy.copy(corner().pump)
    pump.noise_f_hz = [1e3, 1e5, 1e7]
    pump.noise_psd_a2_per_hz = [1e-20, 1e-22, 1e-22]
    assert noise.pump_psd(pump, [1e4, 1e6]) == pytest.approx([1e-21, 1e-22])
    pump.noise_f_hz, pump.noise_psd_a2_per_hz = [], []
    assert noise.pump_psd(pump, [1e4, 1e6]) == pytest.approx([pump.noise_a2_per_hz] * 2)


def test_garbled_pump_spectrum_fails():
    pump = copy.copy(corner().pump)
    pump.noise_f_hz = [1e3, 1e5]
    pump.noise_psd_a2_per_hz = [1e-20]
    with pytest.raises(ParameterError, match="spectrum"):
        noise.pump_psd(pump, [1e4])
    pump.noise_psd_a2_per_hz = [1e-20, float("nan")]
    with pytest.raises(ParameterError, match="spectrum"):
        noise.pump_psd(pump, [1e4])


def split_ring(fractions):
    """The white-FM ring of -94 dBc/Hz at 1 MHz split among devices by fixed fractions of its power."""
    total = white_fm(-94.0)
    levels = np.asarray(total["l_dbc_hz"])
    return dict(total, device_l_dbc_hz={device: list(levels + 10 * np.log10(fraction))
                                        for device, fraction in fractions.items()})


def test_device_jitter_adds_up_to_the_ring_in_power():
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=2e-12)
    params = corner(ring_noise=split_ring({"xring.xndiode": 0.75, "xring.xsn1": 0.25}))
    budget = noise.device_jitter(loop, params)
    ring = noise.jitter(loop, params, 64).shares_s["ring"]
    assert math.sqrt(sum(value**2 for value in budget.values())) == pytest.approx(ring, rel=1e-9)
    assert budget["xring.xndiode"] == pytest.approx(math.sqrt(3) * budget["xring.xsn1"], rel=1e-9)
    assert noise.device_shares(params.ring_noise, 1e6) == pytest.approx({"xring.xndiode": 0.75, "xring.xsn1": 0.25})


def test_device_jitter_fails_without_device_levels():
    loop = Loop(icp=ICP, kvco=KVCO, n=N, r=10e3, c1=32e-12, c2=2e-12)
    with pytest.raises(ParameterError, match="per-device"):
        noise.device_jitter(loop, corner())
    garbled = split_ring({"xring.xsn1": 1.0})
    garbled["device_l_dbc_hz"]["xring.xsn1"] = [-94.0]
    with pytest.raises(ParameterError, match="ring noise"):
        noise.device_jitter(loop, corner(ring_noise=garbled))

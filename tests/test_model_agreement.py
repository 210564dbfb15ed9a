import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wadringclock.model.loop import Loop, LoopError, phase_step

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 20e-9
PARAMETERS = {"band": 3, "vtune_v": 0.9, "code": 40, "icp_a": 40e-6, "kvco_hz_per_v": 1e9, "r_ohm": 10e3,
              "c1_f": 32e-12, "c2_f": 2e-12, "n": 20, "step_s": 2e-9}


def bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_response(cycles, **changes):
    values = {**PARAMETERS, **changes}
    loop = Loop(icp=values["icp_a"], kvco=values["kvco_hz_per_v"], n=values["n"], r=values["r_ohm"],
                c1=values["c1_f"], c2=values["c2_f"])
    return phase_step(loop, values["step_s"], cycles)[1]


def edge_times(cycles):
    # edges of a real run land a few ps off the ideal grid
    return np.arange(cycles) * PERIOD + np.resize([3e-12, -2e-12], cycles)


# KNOWN ANSWERS

def test_same_response_agrees_exactly():
    assert bench().loop_agreement(PARAMETERS, edge_times(49), model_response(49)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3e-9, -0.1e-9), (-0.1e-9, 0.3e-9), (-0.3e-9, 0.1e-9)])
def test_largest_difference_over_the_step(first, second):
    transistor = model_response(49)
    transistor[4] += first
    transistor[30] += second
    assert bench().loop_agreement(PARAMETERS, edge_times(49), transistor) == pytest.approx(15.0)


def test_model_starts_at_the_step_and_follows_the_run_parameters():
    error, step = bench().model_step(PARAMETERS, edge_times(49))
    assert step == 2e-9
    assert error[0] == pytest.approx(2e-9)
    assert error[1] < error[0]
    assert np.allclose(error, model_response(49), rtol=0, atol=1e-18)


def test_sign_and_scale_of_the_response_count():
    measure = bench().loop_agreement
    response = model_response(49)
    assert measure(PARAMETERS, edge_times(49), -response) == pytest.approx(200.0)
    assert measure(PARAMETERS, edge_times(49), 2 * response) == pytest.approx(100.0)
    assert measure({**PARAMETERS, "step_s": -2e-9}, edge_times(49), response) == pytest.approx(200.0)


@pytest.mark.parametrize("name", ["icp_a", "kvco_hz_per_v", "r_ohm", "c1_f"])
def test_each_run_parameter_moves_the_model(name):
    changed = {**PARAMETERS, name: 2 * PARAMETERS[name]}
    assert bench().loop_agreement(changed, edge_times(49), model_response(49)) > 5.0


# MISSING OR GARBLED RESPONSES

def test_missing_response_fails():
    with pytest.raises(LoopError, match="no step response"):
        bench().loop_agreement(PARAMETERS, None, None)


def test_missing_parameter_fails():
    parameters = dict(PARAMETERS)
    parameters.pop("kvco_hz_per_v")
    with pytest.raises(LoopError, match="kvco_hz_per_v"):
        bench().loop_agreement(parameters, edge_times(49), model_response(49))


def test_skipped_edge_fails():
    times = np.delete(edge_times(49), 7)
    with pytest.raises(LoopError, match="skips"):
        bench().loop_agreement(PARAMETERS, times, model_response(48))


def test_response_not_from_the_step_fails():
    with pytest.raises(LoopError, match="skips"):
        bench().loop_agreement(PARAMETERS, edge_times(49)[1:], model_response(49)[1:])


def test_edges_off_the_reference_period_fail():
    with pytest.raises(LoopError, match="period"):
        bench().loop_agreement(PARAMETERS, np.arange(49) * 25e-9, model_response(49))


@pytest.mark.parametrize("times, error", [
    (edge_times(49), model_response(48)),
    (edge_times(49), np.where(np.arange(49) == 9, np.nan, model_response(49))),
    (np.where(np.arange(49) == 9, np.nan, edge_times(49)), model_response(49)),
    (edge_times(1), model_response(1)),
])
def test_garbled_response_fails(times, error):
    with pytest.raises(LoopError):
        bench().loop_agreement(PARAMETERS, times, error)


def test_bad_parameter_value_fails():
    with pytest.raises(LoopError, match="finite and positive"):
        bench().loop_agreement({**PARAMETERS, "icp_a": float("nan")}, edge_times(49), model_response(49))

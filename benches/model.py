import importlib.util
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wadringclock.model import calibration, figures, noise  # noqa: E402
from wadringclock.model.loop import Loop, LoopError, agreement, phase_step  # noqa: E402
from wadringclock import expected  # noqa: E402
from wadringclock.model.params import BANDS, CornerParameters, ParameterError  # noqa: E402

ROWS = ("bw_mhz", "pm_deg", "cal_failures", "jitter_ps", "ring_jitter_ps", "lock_fdc_us", "lock_fallback_us",
        "fdc_slope_db", "fdc_gamma0_q_lsb", "fm_l_1mhz_dbc_hz", "isf_bias_l_1mhz_dbc_hz", "fm_check_db")
NOISE_OFFSETS_HZ = np.geomspace(10e3, 100e6, 161)
SOURCES = ("ring", "resistor", "pump", "reference", "divider")
LOOP_FIGURES = ("lock_error_ps", "count_error", "step_ps", "spur_dbc", "power_mw", "expected_fc_mhz", "lock_point_ps")
EDGE_TOLERANCE = 0.1
BUDGET_DEVICES = 10


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def print_figures(values, stream=sys.stdout):
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}", file=stream, flush=True)


# PIECES OF OTHER BLOCKS

def block_parameters(corner, workdir):
    """Ring, pump, filter and noise of this corner from the block benches' runs on $SIGNOFF_NETLIST."""
    try:
        from wadringclock.model.measure import measure_corner
    except ImportError as missing:
        raise BenchError(f"the block measurement (wadringclock.model.measure) is not in this tree: {missing}")
    try:
        params = measure_corner(corner["header"], corner["netlist"], corner["vdd"], corner["temp"], corner["name"],
                                workdir / "blocks")
    except RuntimeError as failure:
        raise BenchError(f"block measurement: {failure}") from failure
    params.save(workdir / "parameters.json")
    return params, workdir / "parameters.json"


def fm_figures(corner, params, workdir):
    """The bias chain's L(1 MHz) from the FM check beside the ISF estimate's part from the same devices."""
    try:
        from wadringclock.model import measure
    except ImportError as missing:
        raise BenchError(f"the block measurement (wadringclock.model.measure) is not in this tree: {missing}")
    try:
        check = measure.fm_check(corner["header"], corner["netlist"], corner["vdd"], params.ring_noise,
                                 workdir / "fm")
        isf = measure.chain_level(params.ring_noise, measure.FM_OFFSET)
    except RuntimeError as failure:
        raise BenchError(f"FM check: {failure}") from failure
    fm = float(np.interp(np.log10(measure.FM_OFFSET), np.log10(check["offset_hz"]), check["l_dbc_hz"]))
    say(f"{corner['name']}: FM check at {check['f0_hz'] / 1e6:.1f} MHz: "
        + ", ".join(f"{line} {gain / 1e9:+.3f} GHz/V over +-{1e3 * step:.2f} mV" for line, gain, step
                    in zip(check["lines"], check["k_hz_per_v"], check["step_v"])))
    largest = list(check["device_share"].items())[:5]
    say(f"{corner['name']}: FM check's largest devices at {check['share_at_hz'] / 1e6:.2g} MHz: "
        + ", ".join(f"{device} {100 * share:.1f}%" for device, share in largest))
    return {"fm_l_1mhz_dbc_hz": fm, "isf_bias_l_1mhz_dbc_hz": isf, "fm_check_db": abs(fm - isf)}


def print_budget(params, budget, ring_jitter_s):
    """The ten largest ring devices by jitter through the loop, with their shares of the free-running noise, and
    the largest resistor below them."""
    shares = {offset: noise.device_shares(params.ring_noise, offset) for offset in (1e6, 10e6)}
    kinds = params.ring_noise.get("device_kind", {})
    order = sorted(budget, key=lambda device: -budget[device])
    shown = order[:BUDGET_DEVICES]
    resistors = [device for device in order if kinds.get(device) == "resistor"]
    if resistors and resistors[0] not in shown:
        shown.append(resistors[0])
    say(f"{params.corner}: ring noise by device, {len(shown)} of {len(order)}: share of the free-running L at 1 and "
        f"10 MHz, jitter alone through the loop at N = {figures.JITTER_N} from {noise.F_LOW / 1e3:.0f} kHz to "
        f"{noise.F_HIGH / 1e6:.0f} MHz")
    width = max(len(device) for device in shown)
    for device in shown:
        say(f"{params.corner}:   {device:<{width}}  {kinds.get(device, ''):<10} {100 * shares[1e6][device]:5.1f}%  "
            f"{100 * shares[10e6][device]:5.1f}%  {budget[device] * 1e12:7.3f} ps")
    say(f"{params.corner}:   {'ring':<{width}}  {'':<10} {100.0:5.1f}%  {100.0:5.1f}%  {ring_jitter_s * 1e12:7.3f} ps")


def sequence_runner():
    """run_sequences of the logic's cocotb bench, which runs the RTL's lock sequence around the plant."""
    try:
        from wadringclock.logicbench import run_sequences
    except ImportError as missing:
        raise BenchError(f"the RTL's lock sequence (wadringclock.logicbench) cannot be loaded: {missing}")
    return run_sequences


def lock_figures(parameters_path, workdir):
    """Longest enable-to-lock time of each mode over N, what the RTL's calibration chose at each N (band, taps
    and m with its code, or None where it failed) and the band and table code of fallback mode.

    Lock is the later of the logic's `locked` and the first of ten carries within the lock row's 100 ps. The FDC
    mode's worst path includes a band move: at each N whose nearest band is not the top one, the corner's ring
    is reshaped so that the tap search ends at that band's upper window end. Every sequence runs in one
    simulation, because starting the simulator took longer than most sequences."""
    run_sequences = sequence_runner()
    worst = {"fdc": 0.0, "fallback": 0.0}
    chosen, table = {}, {}
    sequences = [(n, mode) for n in calibration.N_VALUES for mode in worst]
    corner = CornerParameters.load(parameters_path)
    top = [n for n in calibration.N_VALUES if expected.nearest_band(corner, n) == BANDS - 1]
    if top:
        say(f"N = {top}: the nearest band is the top one, so no band-move path up is run there")
    sequences += [(n, "fdc", "band_move") for n in calibration.N_VALUES if n not in top]
    try:
        results = run_sequences(parameters_path, sequences, workdir / "sequence")
    except RuntimeError as failure:
        raise BenchError(f"lock sequences: {failure}") from failure
    band_move = 0.0
    for (n, mode, *rest), result in zip(sequences, results):
        if result["lock_us"] is None or not result["locked"]:
            raise BenchError(f"N = {n}, {mode} mode: the RTL did not lock within its run")
        if result["settled_us"] is None:
            raise BenchError(f"N = {n}, {mode} mode: ten carries within 100 ps never came")
        lock_us = max(result["lock_us"], result["settled_us"])
        worst[mode] = max(worst[mode], lock_us)
        path = "band move, " if rest else ""
        say(f"N = {n}, {mode}, {path}band {result['band']}, taps {result['taps']}, readings {result['readings']}, "
            f"code {result['code']}, cal_fail {result['cal_fail']}, locked {result['lock_us']:.2f} us, "
            f"within 100 ps {result['settled_us']:.2f} us")
        if rest:
            band_move = max(band_move, lock_us)
            continue
        if mode == "fdc":
            chosen[n] = None if result["cal_fail"] else ((result["band"], *result["taps"]), result["code"])
        else:
            table[n] = (result["band"], result["code"])
    say(f"worst band-move path {band_move:.2f} us; worst FDC path {worst['fdc']:.2f} us, "
        f"{15.0 - worst['fdc']:.2f} us under 15 us")
    return {"lock_fdc_us": worst["fdc"], "lock_fallback_us": worst["fallback"]}, chosen, table


def code_difference(params, chosen):
    """Largest difference between the RTL's code and the model's at the same taps without reading error."""
    differences = []
    for n, pick in chosen.items():
        if pick is not None:
            taps, code = pick
            differences.append(abs(calibration.calibrate(params, n, 0.0, 1, taps).code - code))
    return max(differences) if differences else None


def lock_gains(params, chosen=None):
    """Band, pump code and the ring's gain at the lock point (Hz/V) at each N, as the RTL's calibration chose them
    (chosen, N to ((band, taps and m), code) or None), or else as the model's own calibration without reading
    error. A failed N gives None."""
    gains = dict.fromkeys(calibration.N_VALUES)
    for n in calibration.N_VALUES:
        if chosen is None:
            own = calibration.calibrate(params, n, 0.0, 1)
            if own.failure:
                continue
            band, code = own.band, own.code
        elif chosen.get(n) is None:
            continue
        else:
            band, code = chosen[n][0][0], chosen[n][1]
        try:
            gains[n] = (band, code, calibration.loop_at(params, band, n, code).kvco)
        except (calibration.CalibrationError, LoopError):
            pass
    return gains


def print_lock_gains(corner, gains, source):
    """One line of pump code and Kvco at the lock point over N, with the range of Kvco."""
    done = {n: gain for n, gain in gains.items() if gain}
    if not done:
        say(f"{corner}: no lock point at any N from {source}")
        return
    kvco = [gain[2] for gain in done.values()]
    say(f"{corner}: pump code and ring Kvco at the lock point over N, from {source}: "
        + ", ".join(f"N = {n} band {gain[0]} code {gain[1]} {gain[2] / 1e6:.0f} MHz/V" if gain else f"N = {n} none"
                    for n, gain in gains.items())
        + f"; Kvco {min(kvco) / 1e6:.0f} to {max(kvco) / 1e6:.0f} MHz/V, codes {min(gain[1] for gain in done.values())}"
          f" to {max(gain[1] for gain in done.values())}")


# MODEL

def model_figures(params, taps_of_n=None):
    """Model rows of the corner with the specification's FDC error bound as the reading error, the extras, the N
    at which calibration failed and the rows that could not be made, each with its reason. taps_of_n holds the
    RTL's band, taps and m at each N (None where it failed); without it the model searches on its own."""
    say(f"{params.corner}: reading error taken as the specification's FDC bound, N * 0.0005 count, with the worse "
        f"sign on each reading (measured transistor errors are smaller, so this is conservative)")
    loop = figures.loop_figures(params, calibration.spec_error, taps_of_n)
    if loop.failed_n:
        say(f"{params.corner}: calibration failed at N = {loop.failed_n}")
    if loop.budget:
        print_budget(params, loop.budget, loop.rows["ring_jitter_ps"] * 1e-12)
    elif "ring_jitter_ps" in loop.rows:
        say(f"{params.corner}: no noise budget by device: {loop.budget_missing}")
    if "jitter_ps" in loop.rows:
        say(f"{params.corner}: jitter_ps is an estimate from device noise; the reference floor of "
            f"{params.reference_floor_dbc_hz:.0f} dBc/Hz and the divider floor are assumed, not measured")
    return {**loop.rows, **figures.fdc_figures()}, loop.extras, loop.failed_n, loop.missing


def model_part(corner, workdir):
    """Model rows, extras and the rows that could not be made, each with its reason."""
    params, parameters_path = block_parameters(corner, workdir)
    try:
        fm = fm_figures(corner, params, workdir)
    except BenchError as failure:
        fm, fm_missing = {}, {"fm_check_db": str(failure)}
    else:
        fm_missing = {}
    try:
        lock, chosen, table = lock_figures(parameters_path, workdir)
    except BenchError as failure:
        say(f"{corner['name']}: {failure}")
        say(f"{corner['name']}: no lock_fdc_us, lock_fallback_us or cal_failures; the model searches on its own")
        rows, extras, _, missing = model_figures(params)
        rows.pop("cal_failures")
        missing.update(dict.fromkeys(("lock_fdc_us", "lock_fallback_us", "cal_failures"), str(failure)))
        taps_of_n = None
        print_lock_gains(corner["name"], lock_gains(params), "the model's calibration without reading error")
    else:
        taps_of_n = {n: pick[0] if pick else None for n, pick in chosen.items()}
        print_lock_gains(corner["name"], lock_gains(params, chosen), "the RTL's calibration")
        rows, extras, _, missing = model_figures(params, taps_of_n)
        rows.update(lock)
        difference = code_difference(params, chosen)
        if difference is not None:
            extras["rtl_code_difference"] = difference
        extras.update(figures.fallback_figures(params, table))

    # NOISE TABLE FOR THE PLOTS
    taps = taps_of_n.get(figures.JITTER_N) if taps_of_n else None
    if taps_of_n and taps is None:
        say(f"{corner['name']}: no phase noise table, the RTL's calibration failed at N = {figures.JITTER_N}")
    else:
        try:
            write_noise_table(params, taps, workdir / "phase_noise.txt")
        except (BenchError, ParameterError, LoopError, calibration.CalibrationError) as failure:
            say(f"{corner['name']}: no phase noise table: {failure}")
    rows.update(fm)
    missing.update(fm_missing)
    return rows, extras, missing


def model_bench(corner, workdir):
    rows, extras, missing = model_part(corner, workdir)
    print_figures(extras, sys.stderr)
    print_figures({name: rows[name] for name in ROWS if name in rows})
    if missing:
        raise BenchError("; ".join(f"no {name}: {reason}" for name, reason in missing.items()))


def write_noise_table(params, taps, path):
    """Output phase noise of each source at 1 GHz in dBc/Hz, for the sign of the reading error that gives the
    jitter row, with the jitter of each source over the integration band in the header."""
    n = figures.JITTER_N
    cases = []
    for sign in (1, -1):
        pick = calibration.calibrate(params, n, calibration.spec_error(n), sign, taps)
        if pick.failure:
            raise BenchError(f"calibration failed at N = {n}: {pick.failure}")
        loop = calibration.loop_at(params, pick.band, n, pick.code)
        cases.append((noise.jitter(loop, params, pick.code), loop, pick.code))
    estimate, loop, code = max(cases, key=lambda case: case[0].total_s)

    # The sampled form repeats every f_ref, so the delayed form is taken above f_ref / 2.
    below_half = NOISE_OFFSETS_HZ <= loop.f_ref / 2
    _, low = noise.shares(loop, params, code, frequencies=NOISE_OFFSETS_HZ[below_half])
    _, high = noise.shares(loop, params, code, "delayed", NOISE_OFFSETS_HZ[~below_half])
    psds = {name: np.concatenate((low[name], high[name])) for name in SOURCES}

    levels = {name: 10 * np.log10(psds[name] / 2) for name in SOURCES}
    levels["total"] = 10 * np.log10(sum(psds.values()) / 2)
    jitter_ps = {"total": estimate.total_s * 1e12, **{name: estimate.shares_s[name] * 1e12 for name in SOURCES}}
    lines = [f"# closed-loop phase noise by source, model estimate, corner {params.corner}, N = {n}, pump code {code}",
             f"# band_hz {noise.F_LOW:.6g} {noise.F_HIGH:.6g}",
             "# jitter_ps " + " ".join(f"{name}={value:.4g}" for name, value in jitter_ps.items()),
             "offset_hz " + " ".join(levels)]
    lines += [f"{offset:.6e} " + " ".join(f"{levels[name][index]:.2f}" for name in levels)
              for index, offset in enumerate(NOISE_OFFSETS_HZ)]
    path.write_text("\n".join(lines) + "\n")


# TRANSISTOR LOOP

def transistor_module():
    """benches/loop.py, the settling and transistor runs of the loop."""
    path = ROOT / "benches" / "loop.py"
    if not path.is_file():
        raise BenchError(f"the transistor loop ({path.relative_to(ROOT)}) is not in this tree")
    spec = importlib.util.spec_from_file_location("transistor_loop", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_loop(corner, workdir):
    module = transistor_module()
    failures = (module.BenchError, module.ringsearch.RingSearchError, module.measure.MeasureError,
                module.lockmeasure.LockError, module.edges.EdgeError, module.WaveformError, module.loopgain.LoopGainError)
    try:
        return module.run(corner["header"], corner["netlist"], corner["vdd"], workdir, corner["name"])
    except failures as failure:
        raise BenchError(f"loop runs: {failure}") from failure


def model_step(parameters, response_time):
    """The model's phase error at the reference edges of the settling run's response, from the run's own Icp,
    Kvco, R, C1, C2, N and step. Every edge from the step on must be there, one reference period apart."""
    try:
        loop = Loop(icp=parameters["icp_a"], kvco=parameters["kvco_hz_per_v"], n=parameters["n"],
                    r=parameters["r_ohm"], c1=parameters["c1_f"], c2=parameters["c2_f"])
        step = float(parameters["step_s"])
    except KeyError as missing:
        raise LoopError(f"the transistor run gives no {missing.args[0]}") from missing
    response_time = np.asarray(response_time, dtype=float)
    if response_time.ndim != 1 or response_time.size < 2 or not np.all(np.isfinite(response_time)):
        raise LoopError(f"a transistor response of {response_time.size} edges cannot be compared")
    cycles = np.rint(response_time / loop.t_ref)
    if np.max(np.abs(response_time - cycles * loop.t_ref)) > EDGE_TOLERANCE * loop.t_ref:
        raise LoopError("the transistor response's edges are not one reference period apart")
    if not np.array_equal(cycles, np.arange(cycles.size)):
        raise LoopError(f"the transistor response skips reference edges (cycles {cycles.astype(int).tolist()})")
    return phase_step(loop, step, cycles.size)[1], step


def loop_agreement(parameters, response_time, response_error):
    """Largest difference of the model's and the settling run's phase-step responses, in % of the step."""
    if response_time is None or response_error is None:
        raise LoopError("the settling run gives no step response")
    model_error, step = model_step(parameters, response_time)
    return agreement(model_error, response_error, step)


def loop_bench(corner, workdir):
    """The loop's settling run (behavioural oscillator and divider) and transistor run, and the model's phase
    step against the settling run. The model's rows come from the model bench, so its block runs and the RTL's
    sequence are not repeated here."""
    missing = {}
    run = run_loop(corner, workdir / "loop")
    say(f"{corner['name']}: parameters of the settling run and the model: "
        + ", ".join(f"{name} {value:.5g}" for name, value in run.parameters.items()))
    print_figures({name: run.figures[name] for name in LOOP_FIGURES if name in run.figures})
    missing.update(run.failures)
    try:
        percent = loop_agreement(run.parameters, run.response_time, run.response_error)
    except LoopError as failure:
        missing["agreement_pct"] = str(failure)
    else:
        say(f"{corner['name']}: agreement_pct (model against the settling run with behavioural oscillator and "
            f"divider) = {percent:.4g}")
        print_figures({"agreement_pct": percent})
    if missing:
        raise BenchError("; ".join(f"no {name}: {reason}" for name, reason in missing.items()))


# BENCH

def main():
    modes = {"model": model_bench, "loop": loop_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        say(f"usage: python3 benches/model.py {'|'.join(modes)}")
        return 2
    try:
        corner = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                  "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                  "name": os.environ["SIGNOFF_CORNER"]}
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError as missing:
        say(f"{missing.args[0]} is not set")
        return 2

    started = time.monotonic()
    try:
        modes[sys.argv[1]](corner, workdir)
    except (BenchError, ParameterError, LoopError, calibration.CalibrationError) as failure:
        say(f"{corner['name']}: {failure}")
        return 1
    say(f"{corner['name']}: bench took {(time.monotonic() - started) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())

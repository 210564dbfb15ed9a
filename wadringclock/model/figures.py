from dataclasses import dataclass, field

from wadringclock.model import calibration, fdc, noise
from wadringclock.model.loop import response
from wadringclock.model.params import F_REF, LADDER, ParameterError, tap_volts

JITTER_N = 20        # 1 GHz


@dataclass
class Figures:
    rows: dict = field(default_factory=dict)      # figures of the specification's rows
    extras: dict = field(default_factory=dict)    # printed beside them
    failed_n: list = field(default_factory=list)
    missing: dict = field(default_factory=dict)   # figure and the reason it could not be made
    budget: dict = field(default_factory=dict)    # jitter of each ring device alone, s
    budget_missing: str = ""


def loop_figures(params, error_of_n, taps_of_n=None):
    """Worst bandwidth and phase margin over N and both signs of the reading error, jitter at 1 GHz."""
    figures = Figures()
    cases = calibration.sweep(params, error_of_n, taps_of_n)
    figures.failed_n = calibration.failures(cases)
    figures.rows["cal_failures"] = len(figures.failed_n)

    done = [case for case in cases if not case.calibration.failure]
    if not done:
        figures.missing.update(dict.fromkeys(("bw_mhz", "pm_deg"), "calibration failed at every N"))
    else:
        widest = calibration.worst_bandwidth(cases)
        lowest = calibration.worst_phase_margin(cases)
        figures.rows["bw_mhz"] = widest.bw_hz / 1e6
        figures.rows["pm_deg"] = lowest.pm_deg
        figures.extras.update({
            "bw_low_mhz": min(case.bw_hz for case in done) / 1e6,
            "bw_high_mhz": max(case.bw_hz for case in done) / 1e6,
            "bw_worst_n": widest.n,
            "pm_worst_n": lowest.n,
            "pm_delay_form_deg": min(response(case.loop, "delayed").phase_margin_deg for case in done),
            "closed_loop_3db_low_mhz": min(case.closed_3db_hz for case in done) / 1e6,
            "closed_loop_3db_high_mhz": max(case.closed_3db_hz for case in done) / 1e6,
            "peaking_db": max(case.peaking_db for case in done),
            "code_low": min(case.calibration.code for case in done),
            "code_high": max(case.calibration.code for case in done),
        })

    # secant gain that calibration reads against the local gain at lock
    estimates = [F_REF * abs(case.calibration.reading_b - case.calibration.reading_a) / calibration.FULL_SCALE
                 / (case.calibration.m * params.vdd / LADDER) / case.loop.kvco - 1 for case in done]
    if estimates:
        figures.extras["kvco_estimate_error_pct"] = 100 * max(estimates, key=abs)

    errors = [fdc.reading_error(case.n, float(params.ring.frequency(case.calibration.band, tap_volts(tap, params.vdd))))
              for case in done if case.sign == 1 for tap in (case.calibration.tap_a, case.calibration.tap_b)]
    if errors:
        figures.extras["fdc_model_reading_error_count"] = max(abs(error) for error in errors)

    at_1ghz = [case for case in done if case.n == JITTER_N]
    if not at_1ghz:
        figures.missing["jitter_ps"] = f"calibration failed at N = {JITTER_N}"
        return figures
    try:
        results = [noise.jitter(case.loop, params, case.calibration.code) for case in at_1ghz]
    except ParameterError as failure:
        figures.missing["jitter_ps"] = str(failure)
        return figures
    worst = max(results, key=lambda result: result.total_s)
    figures.rows["jitter_ps"] = worst.total_s * 1e12
    figures.extras.update({f"jitter_{name}_ps": value * 1e12 for name, value in worst.shares_s.items()})

    # RING ALONE AND BY DEVICE
    ring_case, ring_result = max(zip(at_1ghz, results), key=lambda pair: pair[1].shares_s["ring"])
    figures.rows["ring_jitter_ps"] = ring_result.shares_s["ring"] * 1e12
    figures.extras["ring_l_1mhz_dbc_hz"] = float(noise.ring_l(params.ring_noise, [1e6])[0])
    try:
        figures.budget = noise.device_jitter(ring_case.loop, params)
    except ParameterError as failure:
        figures.budget_missing = str(failure)
    return figures


def fallback_figures(params, picks):
    """Unity-gain range in fallback mode, from the band and table code at each N."""
    bandwidths = [response(calibration.loop_at(params, band, n, code)).unity_gain_hz
                  for n, (band, code) in picks.items()]
    return {"fallback_bw_low_mhz": min(bandwidths) / 1e6, "fallback_bw_high_mhz": max(bandwidths) / 1e6}


def fdc_figures():
    _, slope = fdc.galton_figure()
    return {"fdc_slope_db": slope, "fdc_gamma0_q_lsb": fdc.gamma_zero_excursion()}

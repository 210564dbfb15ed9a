import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wadringclock import edges, lockmeasure, loopgain, ringsearch  # noqa: E402
from wadringclock.model import measure  # noqa: E402
from wadringclock.model.params import tap_volts  # noqa: E402
from wadringclock.spicedata import WaveformError, read_wrdata  # noqa: E402

N = 20
F_REF = 50e6
BANDWIDTH = 2e6
R_FILTER = 10e3
C1 = 32e-12
C2 = 2e-12
UNIT_CURRENT = 1e-6
CODE_MIN, CODE_MAX = 12, 127
RELEASE = 5e-9
PFD_CLOSE = 1e-9

# STEP AND RUN LENGTH
# The 1.1 ns step keeps the start 10% above the specification's 1000 ps. The run lasts until the continuous-time
# loop with the corner's own Kvco, Icp, R, C1 and C2 leaves at most half the lock limit over the last 10 cycles.
# The filter zero's tail sets that length, slowest at ss_hot (12.0 kohm and 36.0 pF put the zero at 370 kHz,
# 46 cycles) against 42 cycles at tt and 39 at ff_cold. At ff_cold the transistor loop ends near its static phase
# error (about 22 ps) instead. The whole transistor run took 19.7, 19.3 and 22.2 minutes at tt, ss_hot and
# ff_cold in `signoff sim` alone, two corners at a time on the shared machine (not CI), and 27.5 to 30.0 minutes
# in the clean-clone CI run with every core loaded, where 30 minutes is the bound beyond which the two-run form
# would serve. Its time goes to about five Newton iterations a point at the 20 ps step, three quarters of it
# loading the devices.
STEP = 1.1e-9
SETTLED = 50e-12
TIME_STEP = 20e-12
EDGE = 80e-12
HELD_CYCLES = 2
HELD_RUNS = 4
HELD_TOLERANCE = 0.25e6
SEARCH_TOLERANCE = 0.1e6       # ring deck and held loop deck agree within about 0.1 MHz, so one held run is usual


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def pump_code(kvco, vdd):
    """Pump code for the target open-loop unity-gain frequency."""
    b = C1 / C2
    current = 2 * math.pi * N * BANDWIDTH * (b + 1) / (R_FILTER * kvco * b)
    unit = UNIT_CURRENT * vdd / 1.8
    code = round(current / unit)
    if not CODE_MIN <= code <= CODE_MAX:
        say(f"pump code {code} for {kvco / 1e6:.0f} MHz/V is outside {CODE_MIN} to {CODE_MAX}; clipped")
    return int(min(max(code, CODE_MIN), CODE_MAX))


def off_plates(band):
    """Band plates whose switch is off in this band."""
    return [node for nodes in ringsearch.plate_nodes("xpll.xring").values()
            for node, off in zip(nodes, bits(band, 3)) if off]


# DECK

def loop_deck(header, netlist, vdd, setting, code, first_ref, stop, wavefile, closed=True):
    sources = []

    def level(name, value):
        sources.append(f"v{name} {name} 0 dc {vdd * value}")

    for prefix, value, width in [("band", setting.band, 3), ("icp", code, 7), ("mod", N, 5), ("nhalf", N // 2, 4),
                                 ("fdc_ih", 0, 5), ("tap", setting.tap, 5), ("pre_tap", setting.tap, 5)]:
        for i, bit in enumerate(bits(value, width)):
            level(f"{prefix}{i}", bit)
    for name, value in [("en", 1), ("hold", 0), ("pre", 0), ("fdc_en", 0), ("fdc_rst", 1)]:
        level(name, value)
    sources.append(ringsearch.bypass_source(vdd))

    plates = off_plates(setting.band)
    presets = f"v(xpll.vctrl)={setting.vtune:.5f} v(xpll.c1)={setting.vtune:.5f} {ringsearch.start_state(vdd, 'xpll.xring')}"

    ports = ("ref clk_out div_out en lpf_bypass band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 icp6 mod0 mod1 mod2 mod3 mod4 "
             "nhalf0 nhalf1 nhalf2 nhalf3 fdc_ih0 fdc_ih1 fdc_ih2 fdc_ih3 fdc_ih4 div_rst pfd_en hold pre "
             "tap0 tap1 tap2 tap3 tap4 pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4 fdc_en fdc_rst fdc_y0 fdc_y1 phase_big")
    vectors = " ".join(["v(ref) v(div_out) v(clk_out) isupply v(xpll.vctrl) v(xpll.c1)", *[f"v({plate})" for plate in plates]])
    period = 1 / F_REF
    return "\n".join([
        "* closed loop at 1 GHz from a preset filter with a phase step" if closed else "* loop deck held open at a preset control voltage",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'analog' / 'pll_analog.spice'}",
        ".option method=trap",
        ".option klu",
        "",
        "* SUPPLY",
        f"vsupply vdd 0 dc {vdd}",
        "",
        "* REFERENCE",
        f"vrefsource ref_source 0 pulse(0 {vdd} {first_ref - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})",
        "rref ref_source ref 50",
        "",
        "* CODES AND CONTROLS",
        *sources,
        f"vdiv_rst div_rst 0 pwl(0 {vdd} {RELEASE - 50e-12:.6g} {vdd} {RELEASE + 50e-12:.6g} 0)",
        # the phase detector is closed after the operating point, as the sequencer does; closed from the start,
        # its flip-flops sit with UP and DN both high and the pump dumps charge into the preset filter
        f"vpfd_en pfd_en 0 pwl(0 0 {PFD_CLOSE - 50e-12:.6g} 0 {PFD_CLOSE + 50e-12:.6g} {vdd})" if closed else "vpfd_en pfd_en 0 dc 0",
        "",
        "* LOOP",
        f"xpll vdd 0 {ports} pll_analog",
        "cload clk_out 0 100f",
        *[f"c{name} {name} 0 5f ; logic input" for name in ("fdc_y0", "fdc_y1", "phase_big")],
        # outputs of the powered-down FDC may float, which leaves the operating point singular
        *[f"r{name} {name} 0 1g" for name in ("fdc_y0", "fdc_y1")],
        f".ic {presets}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(ref) v(div_out) v(clk_out) vsupply#branch v(xpll.vctrl) v(xpll.c1) {' '.join(f'v({plate})' for plate in plates)}",
        # No device bypass. From the start it gave a false operating point, and from a whole operating point
        # given with uic it moved the lock error at ff_cold from 18.1 to 44.7 ps.
        f"tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g}",
        "rusage traniter tranpoints trantime",
        "let isupply = -vsupply#branch",
        f"wrdata {wavefile} {vectors}",
        ".endc",
        ".end",
        "",
    ])


def run_loop(header, netlist, vdd, setting, code, first_ref, stop, workdir, name, closed=True):
    wavefile = Path(workdir).resolve() / f"{name}.txt"
    wavefile.unlink(missing_ok=True)
    deck = loop_deck(header, netlist, vdd, setting, code, first_ref, stop, wavefile, closed)
    ringsearch.run_ngspice(deck, workdir, name)
    return wavefile


# HELD RING

@dataclass
class Held:
    vtune: float
    frequency: float
    cycle_frequencies: list
    first_divider_edge: float
    lowest_plate: float


def held_run(header, netlist, vdd, setting, code, workdir, name):
    """Ring frequency over whole divider cycles in the loop's own deck, loop open, reference held low."""
    stop = RELEASE + (HELD_CYCLES + 0.3) * N / setting.f_at_vtune
    wavefile = run_loop(header, netlist, vdd, setting, code, 1.0, stop, workdir, name, closed=False)
    data = read_wrdata(wavefile, ["v(clk_out)", "v(div_out)"])
    divided = edges.crossings(data["time"], data["v(div_out)"], 0.5 * vdd)
    divided = divided[divided > RELEASE]
    if divided.size < HELD_CYCLES:
        raise BenchError(f"held run {name}: {divided.size} divider edges after release, {HELD_CYCLES} needed")
    cycles = [N / period for period in np.diff(divided)]
    plates = [key for key in data if key.startswith("v(xpll.xring.bank")]
    settled = data["time"] >= divided[0]
    lowest = min((float(np.min(data[plate][settled])) for plate in plates), default=0.0)
    return Held(setting.vtune, lockmeasure.held_frequency(divided, N), cycles, float(divided[0]), lowest)


def find_preset(header, netlist, vdd, setting, code, workdir):
    """Steps on the held ring until it runs at N f_ref: the search's gain first, then the secant."""
    target = N * F_REF
    trial = setting
    history = []
    gain = setting.kvco_hz_per_v
    for attempt in range(HELD_RUNS):
        held = held_run(header, netlist, vdd, trial, code, workdir, f"held{attempt}")
        history.append(held)
        say(f"held ring at {held.vtune:.5f} V: {held.frequency / 1e6:.3f} MHz (divider cycles "
            f"{', '.join(f'{f / 1e6:.3f}' for f in held.cycle_frequencies)}), lowest band plate {1e3 * held.lowest_plate:.0f} mV")
        if abs(held.frequency - target) <= HELD_TOLERANCE:
            return trial, history
        if len(history) >= 2 and abs(history[-1].vtune - history[-2].vtune) > 1e-3:
            gain = (history[-1].frequency - history[-2].frequency) / (history[-1].vtune - history[-2].vtune)
            if gain <= 0:
                raise BenchError(f"held ring gain {gain:.3g} Hz/V between the last two runs is not positive")
        trial = ringsearch.Setting(trial.band, trial.vtune + (target - held.frequency) / gain,
                                   trial.tap, trial.kvco_hz_per_v, held.frequency)
    raise BenchError(f"held ring at {history[-1].frequency / 1e6:.3f} MHz after {HELD_RUNS} runs, target {target / 1e6:.3f} MHz")


# PUMP AND FILTER

def pump_filter_deck(header, netlist, vdd, vtune, code):
    pulse = lambda start: f"pwl(0 0 {start:.4g} 0 {start + EDGE:.4g} {vdd} {start + 6e-9:.4g} {vdd} {start + 6e-9 + EDGE:.4g} 0)"
    return "\n".join([
        "* pump current and filter values at the preset",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"ven en 0 dc {vdd}",
        "xbias vdd 0 en 0 ib_ring ib_cp ib_fdc bias",
        "vibring ib_ring vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "",
        "* PUMP, UP ALONE THEN DOWN ALONE",
        *[f"vicp{i} icp{i} 0 dc {vdd * bit}" for i, bit in enumerate(bits(code, 7))],
        f"vupsource up_source 0 {pulse(2e-9)}",
        f"vdnsource dn_source 0 {pulse(12e-9)}",
        "rup up_source up_in 50",
        "rdn dn_source dn_in 50",
        "xupb vdd 0 up_in upb pfd_inv wn=1.5 wp=3",
        "xup vdd 0 upb up pfd_inv wn=1.5 wp=3",
        "xdnb vdd 0 dn_in dnb pfd_inv wn=1.5 wp=3",
        "xdn vdd 0 dnb dn pfd_inv wn=1.5 wp=3",
        "xcp vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump",
        f"vctrl vctrl 0 dc {vtune:.5f}",
        "",
        "* FILTER",
        # equal AC on both ends leaves no AC current in R, so each source sees its own capacitor
        "xlf filter_top filter_c1 0 loopfilter",
        f"vfiltertop filter_top 0 dc {vtune + 0.1:.5f} ac 1",
        f"vfilterc1 filter_c1 0 dc {vtune:.5f} ac 1",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let r_ohm = 0.1 / abs(i(vfiltertop))",
        'echo "r_ohm = $&r_ohm"',
        "ac lin 1 1meg 1meg",
        "let c1_f = abs(imag(i(vfilterc1))) / (2 * pi * 1e6)",
        "let c2_f = abs(imag(i(vfiltertop))) / (2 * pi * 1e6)",
        'echo "c1_f = $&c1_f"',
        'echo "c2_f = $&c2_f"',
        "tran 10p 18.5n",
        "linearize i(vctrl)",
        "let out = i(vctrl)",
        # last 2 ns of each 6 ns pulse, after the switching kick
        "let up_a = abs(mean(out[600,800]))",
        "let down_a = abs(mean(out[1600,1800]))",
        'echo "up_a = $&up_a"',
        'echo "down_a = $&down_a"',
        ".endc",
        ".end",
        "",
    ])


def pump_and_filter(header, netlist, vdd, vtune, code, workdir):
    log = ringsearch.run_ngspice(pump_filter_deck(header, netlist, vdd, vtune, code), workdir, "pumpfilter")
    values = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in ("r_ohm", "c1_f", "c2_f", "up_a", "down_a") if name not in values]
    if missing:
        raise BenchError(f"pump and filter run printed no {', '.join(missing)}; see {log}")
    return values


# RUN

@dataclass
class LoopRun:
    """One corner's run.

    response_time and response_error are the phase error after the step (s against s, None when the
    waveform gives none). parameters holds what a model needs to repeat the run: icp_a, kvco_hz_per_v,
    r_ohm, c1_f, c2_f, n and step_s.
    """
    figures: dict
    failures: dict
    wavefile: Path
    response_time: np.ndarray
    response_error: np.ndarray
    parameters: dict = field(default_factory=dict)


def first_divider_edge(wavefile, vdd):
    data = read_wrdata(wavefile, ["v(div_out)"])
    rising = edges.crossings(data["time"], data["v(div_out)"], 0.5 * vdd)
    rising = rising[rising > RELEASE]
    if rising.size == 0:
        raise lockmeasure.LockError(f"divider gives no edge within {data['time'][-1] * 1e9:.0f} ns of its release")
    return float(rising[0])


def step_response(wavefile, vdd):
    """Phase error of div_out against ref (s, positive when div_out lags) against time after the step (s)."""
    return lockmeasure.step_response(wavefile, vdd)


def table_start(header, netlist, vdd, workdir):
    """Band, control voltage and gain for N f_ref from the block runs' ring table deck: every band at both
    window ends, then the chosen band's other taps."""
    low, high = measure.RING_TAPS[0], measure.RING_TAPS[-1]
    ends = [(band, tap) for band in range(8) for tap in (low, high)]
    frequencies = measure.ring_frequencies(header, netlist, vdd, ends, workdir, "ends")
    band = ringsearch.choose_band({band: (frequencies[band, low], frequencies[band, high]) for band in range(8)},
                                  N * F_REF)
    inner = [(band, tap) for tap in measure.RING_TAPS[1:-1]]
    frequencies.update(measure.ring_frequencies(header, netlist, vdd, inner, workdir, "band"))
    curve = [frequencies[band, tap] for tap in measure.RING_TAPS]
    vtune, gain = ringsearch.curve_start(tap_volts(measure.RING_TAPS, vdd), curve, N * F_REF)
    return band, vtune, gain


def run(header, netlist, vdd, workdir, corner="?"):
    workdir = Path(workdir).resolve()
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())

    # band, tuning voltage and ring gain
    # The ring table's deck (ring and buffer alone) runs about five times faster than the search deck with its
    # divider, so it finds the band and a first control voltage, and the search deck only refines them.
    band, vtune, gain = table_start(header, netlist, vdd, workdir / "ringtable")
    say(f"{corner}: ring table gives band {band}, {vtune:.4f} V, {gain / 1e6:.1f} MHz/V")
    setting = ringsearch.refine(header, netlist, vdd, N * F_REF, band, vtune, workdir / "ringsearch",
                                SEARCH_TOLERANCE, gain)
    code = pump_code(setting.kvco_hz_per_v, vdd)
    say(f"{corner}: search gives band {setting.band}, vtune {setting.vtune:.4f} V (tap {setting.tap}), "
        f"{setting.f_at_vtune / 1e6:.3f} MHz, Kvco {setting.kvco_hz_per_v / 1e6:.1f} MHz/V, pump code {code}")

    # preset in the loop's own deck
    held_started = time.monotonic()
    preset, history = find_preset(header, netlist, vdd, setting, code, workdir)
    say(f"{corner}: at the search's {setting.vtune:.5f} V the held ring runs {history[0].frequency / 1e6:.3f} MHz, "
        f"the search read {setting.f_at_vtune / 1e6:.3f} MHz; preset {preset.vtune:.5f} V "
        f"({1e3 * (preset.vtune - setting.vtune):+.1f} mV), {(time.monotonic() - held_started) / 60:.1f} min")

    # expected unity-gain frequency
    parts = pump_and_filter(header, netlist, vdd, preset.vtune, code, workdir / "pumpfilter")
    icp = 0.5 * (parts["up_a"] + parts["down_a"])
    expected = loopgain.unity_gain_hz(icp, setting.kvco_hz_per_v, parts["r_ohm"], parts["c1_f"], parts["c2_f"], N)
    margin = loopgain.phase_margin_deg(icp, setting.kvco_hz_per_v, parts["r_ohm"], parts["c1_f"], parts["c2_f"], N)
    say(f"{corner}: Icp {1e6 * icp:.2f} uA (up {1e6 * parts['up_a']:.2f}, down {1e6 * parts['down_a']:.2f}), "
        f"R {parts['r_ohm'] / 1e3:.3f} kohm, C1 {1e12 * parts['c1_f']:.2f} pF, C2 {1e12 * parts['c2_f']:.3f} pF, "
        f"phase margin {margin:.1f} deg")

    # closed loop, the reference leading the first divider edge by the step
    cycles = loopgain.settling_cycles(STEP, icp, setting.kvco_hz_per_v, parts["r_ohm"], parts["c1_f"],
                                      parts["c2_f"], N, F_REF, SETTLED)
    first_ref = history[-1].first_divider_edge - STEP
    stop = first_ref + (cycles - 0.5) / F_REF
    loop_started = time.monotonic()
    wavefile = run_loop(header, netlist, vdd, preset, code, first_ref, stop, workdir, "loop")
    say(f"{corner}: transistor loop run of {cycles} reference cycles ({stop * 1e6:.2f} us) took "
        f"{(time.monotonic() - loop_started) / 60:.1f} min")

    figures, failures = lockmeasure.measure(wavefile, vdd, N)
    figures["expected_fc_mhz"] = expected / 1e6
    parameters = {"band": preset.band, "vtune_v": preset.vtune, "code": code, "icp_a": icp,
                  "kvco_hz_per_v": setting.kvco_hz_per_v, "r_ohm": parts["r_ohm"], "c1_f": parts["c1_f"],
                  "c2_f": parts["c2_f"], "n": N, "step_s": STEP}

    # step response against a continuous-time loop
    try:
        response_time, response_error = step_response(wavefile, vdd)
    except (lockmeasure.LockError, edges.EdgeError) as failure:
        failures["step_response"] = str(failure)
        return LoopRun(figures, failures, wavefile, None, None, parameters)
    model = loopgain.step_error(response_time, response_error[0], icp, setting.kvco_hz_per_v, parts["r_ohm"],
                                parts["c1_f"], parts["c2_f"], N)
    tail = response_time >= response_time[-1] - 9.5 / F_REF
    say(f"{corner}: a continuous-time loop with these parameters gives {1e12 * np.max(np.abs(model[tail])):.1f} ps over "
        f"the last 10 cycles; it differs from the transistor loop by at most "
        f"{100 * np.max(np.abs(model - response_error)) / abs(response_error[0]):.1f}% of the step")
    return LoopRun(figures, failures, wavefile, response_time, response_error, parameters)


# BENCH

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        say(f"{missing.args[0]} is not set")
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    started = time.monotonic()

    try:
        result = run(header, netlist, vdd, workdir, corner)
    except (ringsearch.RingSearchError, measure.MeasureError, lockmeasure.LockError, edges.EdgeError, WaveformError,
            BenchError, loopgain.LoopGainError) as failure:
        say(str(failure))
        return 1

    figures = result.figures
    for name in ("lock_error_ps", "count_error", "step_ps", "spur_dbc", "power_mw", "expected_fc_mhz"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    for name, reason in result.failures.items():
        say(f"{name}: {reason}")
    say(f"{corner}: bench took {(time.monotonic() - started) / 60:.1f} min")
    return 1 if result.failures else 0


if __name__ == "__main__":
    sys.exit(main())

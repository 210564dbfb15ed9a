import math
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wadringclock import edges, lockmeasure, ringsearch  # noqa: E402
from wadringclock.spicedata import WaveformError, read_wrdata  # noqa: E402

N = 20
F_REF = 50e6
BANDWIDTH = 2e6
R_FILTER = 10e3
C1 = 32e-12
C2 = 2e-12
UNIT_CURRENT = 1e-6
CODE_MIN, CODE_MAX = 12, 127
STEP = 2e-9
RELEASE = 5e-9
PFD_CLOSE = 1e-9
REF_CYCLES = 50
TIME_STEP = 25e-12
EDGE = 80e-12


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


# DECK

def loop_deck(header, netlist, vdd, setting, code, first_ref, stop, wavefile):
    sources = []

    def level(name, value):
        sources.append(f"v{name} {name} 0 dc {vdd * value}")

    for prefix, value, width in [("band", setting.band, 3), ("icp", code, 7), ("mod", N, 5), ("nhalf", N // 2, 4),
                                 ("fdc_ih", 0, 5), ("tap", setting.tap, 5), ("pre_tap", setting.tap, 5)]:
        for i, bit in enumerate(bits(value, width)):
            level(f"{prefix}{i}", bit)
    for name, value in [("en", 1), ("hold", 0), ("pre", 0), ("fdc_en", 0), ("fdc_rst", 1)]:
        level(name, value)

    ports = ("ref clk_out div_out en band0 band1 band2 icp0 icp1 icp2 icp3 icp4 icp5 icp6 mod0 mod1 mod2 mod3 mod4 "
             "nhalf0 nhalf1 nhalf2 nhalf3 fdc_ih0 fdc_ih1 fdc_ih2 fdc_ih3 fdc_ih4 div_rst pfd_en hold pre "
             "tap0 tap1 tap2 tap3 tap4 pre_tap0 pre_tap1 pre_tap2 pre_tap3 pre_tap4 fdc_en fdc_rst fdc_y0 fdc_y1 phase_big")
    period = 1 / F_REF
    return "\n".join([
        "* closed loop at 1 GHz from a preset filter with a phase step",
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
        f"vpfd_en pfd_en 0 pwl(0 0 {PFD_CLOSE - 50e-12:.6g} 0 {PFD_CLOSE + 50e-12:.6g} {vdd})",
        "",
        "* LOOP",
        f"xpll vdd 0 {ports} pll_analog",
        "cload clk_out 0 100f",
        *[f"c{name} {name} 0 5f ; logic input" for name in ("fdc_y0", "fdc_y1", "phase_big")],
        # outputs of the powered-down FDC may float, which leaves the operating point singular
        *[f"r{name} {name} 0 1g" for name in ("fdc_y0", "fdc_y1")],
        f".ic v(xpll.vctrl)={setting.vtune:.5f} v(xpll.c1)={setting.vtune:.5f}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(div_out) v(clk_out) vsupply#branch v(xpll.vctrl) v(xpll.c1)",
        f"tran {TIME_STEP:.3g} {stop:.6g} 0 {TIME_STEP:.3g}",
        "rusage traniter tranpoints trantime",
        "let isupply = -vsupply#branch",
        f"wrdata {wavefile} v(ref) v(div_out) v(clk_out) isupply v(xpll.vctrl) v(xpll.c1)",
        ".endc",
        ".end",
        "",
    ])


def run_loop(header, netlist, vdd, setting, code, first_ref, stop, workdir, name):
    wavefile = Path(workdir).resolve() / f"{name}.txt"
    wavefile.unlink(missing_ok=True)
    deck = loop_deck(header, netlist, vdd, setting, code, first_ref, stop, wavefile)
    ringsearch.run_ngspice(deck, workdir, name)
    return wavefile


def first_divider_edge(wavefile, vdd):
    data = read_wrdata(wavefile, ["v(div_out)"])
    rising = edges.crossings(data["time"], data["v(div_out)"], 0.5 * vdd)
    rising = rising[rising > RELEASE]
    if rising.size == 0:
        raise lockmeasure.LockError(f"divider gives no edge within {data['time'][-1] * 1e9:.0f} ns of its release")
    return float(rising[0])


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
        # band, tuning voltage and ring gain
        setting = ringsearch.find_setting(header, netlist, vdd, N * F_REF, workdir / "ringsearch")
        code = pump_code(setting.kvco_hz_per_v, vdd)
        say(f"{corner}: band {setting.band}, vtune {setting.vtune:.4f} V (tap {setting.tap}), "
            f"{setting.f_at_vtune / 1e6:.3f} MHz, Kvco {setting.kvco_hz_per_v / 1e6:.1f} MHz/V, pump code {code}")

        # divider release with the reference held low, for the step's timing
        release_window = RELEASE + 2.5 * N / setting.f_at_vtune
        release_run = run_loop(header, netlist, vdd, setting, code, 1.0, release_window, workdir, "release")
        first_ref = first_divider_edge(release_run, vdd) - STEP

        # closed loop
        stop = first_ref + (REF_CYCLES - 0.5) / F_REF
        loop_started = time.monotonic()
        wavefile = run_loop(header, netlist, vdd, setting, code, first_ref, stop, workdir, "loop")
        say(f"{corner}: transistor loop run of {stop * 1e6:.2f} us took {(time.monotonic() - loop_started) / 60:.1f} min")

        figures, failures = lockmeasure.measure(wavefile, vdd, N)
    except (ringsearch.RingSearchError, lockmeasure.LockError, edges.EdgeError, WaveformError) as failure:
        say(str(failure))
        return 1

    for name in ("lock_error_ps", "count_error", "step_ps", "spur_dbc", "power_mw"):
        if name in figures:
            value = figures[name]
            print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    for name, reason in failures.items():
        say(f"{name}: {reason}")
    say(f"{corner}: bench took {(time.monotonic() - started) / 60:.1f} min")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

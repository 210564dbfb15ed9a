"""Block measurements of one corner for the phase-domain model."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from wadringclock import edges
from wadringclock.model.params import (BANDS, LADDER, TAP_OFFSET, TAPS, CornerParameters, Filter, Pump, Ring,
                                       tap_volts)
from wadringclock.spicedata import WaveformError, read_wrdata

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# RING TABLE
RING_STEP = 10e-12        # 50 steps a period up to 2 GHz
RING_TAPS = [0, 4, 8, 12, 16, 20, 24, 28, 31]
RING_STOP = 20e-9
RING_SETTLE = 4e-9        # first edge used, after the start from the held state
RING_PERIODS = 6          # fewest whole periods a run must give

# PUMP
PUMP_CODES = [1, 2, 4, 8, 12, 16, 24, 32, 48, 64, 96, 127]
PUMP_TAP = 16
NOISE_CODE = 48           # near the 1 GHz code at N = 20
NOISE_OFFSET = 1e6

# FILTER
FILTER_FREQUENCIES = (1e4, 1e9)

# PHASE NOISE
TARGET_HZ = 1e9
KICKS = 32
KICK_PERIODS = 5          # whole periods between kicks
KICK_CHARGE = 2e-15
KICK_EDGE = 10e-12
KICK_SETTLE = 30e-9       # bias settled before the first kick
KICK_STEPS = 200          # steps a ring period
KICK_SKIP = 2             # periods after a kick before its edges are used
PHASE_POINTS = 24
NOISE_FREQUENCIES = (1e3, 1e7)
OFFSETS = [1e3, 3e3, 1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 3e7, 1e8]
FDC_ERROR_BOUND = 0.0005 * 20  # the specification's fdc_error bound at N = 20, in count


class MeasureError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def run_ngspice(deck_text, workdir, name):
    """Write NAME.sp in workdir, run it in batch mode there and check its log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    log = workdir / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "aborted" in line.lower() or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {deck}: {(failed or ['exit ' + str(result.returncode)])[0]}")
    return text


def read_table(path, names):
    try:
        return read_wrdata(path, names)
    except WaveformError as failure:
        raise MeasureError(str(failure)) from failure


def deck_head(title, header, netlist, klu=True):
    return [title, f".include {header}", f".include {netlist}", ".option method=trap",
            *([".option klu"] if klu else []), ""]


def ring_lines(vdd, tune_source, enable=None):
    """Bias, ring and buffer load; the band sources are vband0..2."""
    return [
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd}",
        f"vbiasen bias_en 0 dc {vdd}",
        "vfdcen fdc_en 0 dc 0",
        "xbias vdd 0 bias_en fdc_en ib_ring ib_cp ib_fdc bias",
        "vibcp ib_cp vdd dc 0",
        "vibfdc ib_fdc vdd dc 0",
        "",
        "* RING AND BUFFER",
        f"ven en 0 {enable or f'pwl(0 0 0.5n 0 0.6n {vdd})'}",
        f"vtune vtune 0 {tune_source}",
        "vband0 band0 0 dc 0",
        "vband1 band1 0 dc 0",
        "vband2 band2 0 dc 0",
        "xring vdd 0 en ib_ring vtune band0 band1 band2 osc ring",
        "xbuf vdd 0 en osc clk_out buffer",
        "cload clk_out 0 100f",
        "",
    ]


def band_alters(band, vdd):
    return [f"alter vband{i} dc={vdd * b}" for i, b in enumerate(bits(band, 3))]


# RING TABLE

def ring_table_deck(header, netlist, vdd, workdir, stop=RING_STOP):
    """One run for each band and tap of the table.

    Every run starts from its own operating point with n1 high and n2, n3 low,
    as the ring's disable state leaves them, so the bias is settled at t = 0.
    """
    lines = deck_head("* ring frequency against vtune at fixed taps", header, netlist)
    lines += ring_lines(vdd, "dc 0", enable=f"dc {vdd}")
    lines += [f".ic v(xring.n1)={vdd} v(xring.n2)=0 v(xring.n3)=0", ""]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for band in range(BANDS):
        lines += band_alters(band, vdd)
        for tap in RING_TAPS:
            lines += [f"alter vtune dc={float(tap_volts(tap, vdd)):.6f}",
                      f"tran {RING_STEP:.3g} {stop:.6g} 0 {RING_STEP:.3g}",
                      f"wrdata {Path(workdir) / f'ring_{band}_{tap}.txt'} v(osc)",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settled_frequency(time, osc, vdd, settle=RING_SETTLE):
    """Mean frequency over the whole periods after settle."""
    rising = edges.crossings(time, osc, 0.5 * vdd)
    rising = rising[rising >= settle]
    if rising.size < RING_PERIODS + 1:
        raise MeasureError(f"ring does not oscillate: {rising.size} edges after {settle * 1e9:.0f} ns")
    return edges.frequency(rising)


def measure_ring(header, netlist, vdd, workdir):
    workdir = Path(workdir)
    names = [f"ring_{band}_{tap}.txt" for band in range(BANDS) for tap in RING_TAPS]
    for name in names:
        (workdir / name).unlink(missing_ok=True)
    run_ngspice(ring_table_deck(header, netlist, vdd, workdir), workdir, "ringtable")
    table = []
    for band in range(BANDS):
        row = []
        for tap in RING_TAPS:
            data = read_table(workdir / f"ring_{band}_{tap}.txt", ["v(osc)"])
            row.append(settled_frequency(data["time"], data["v(osc)"], vdd))
        table.append(row)
    return Ring(vtune_v=[float(v) for v in tap_volts(RING_TAPS, vdd)], f_hz=table)


# PUMP

def pump_deck(header, netlist, vdd, workdir, noise):
    """Pulsed currents by code, or the output noise with both switches held on.

    The pulses follow the pump bench: both switches on from 2 to 8 ns, where
    the output carries only the up/down difference, then up alone from 12 to
    18 ns, with 100 ps edges through 50 ohm and two kit inverters.
    """
    vctrl = float(tap_volts(PUMP_TAP, vdd))
    if noise:
        title = "* charge pump output noise with both switches on"
        up = down = f"dc {vdd}"
    else:
        title = "* charge pump pulsed current against code"
        up = f"pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 12n 0 12.1n {vdd} 18n {vdd} 18.1n 0)"
        down = f"pwl(0 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0)"
    lines = deck_head(title, header, netlist, klu=False)
    lines += [
        ".subckt bench_inverter vdd vss a y",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58",
        ".ends bench_inverter",
        "",
        "* SUPPLY AND BIAS",
        f"vsupply vdd 0 dc {vdd} ac 1",
        f"ven en_source 0 dc {vdd}",
        "ren en_source en 50",
        "xbias vdd 0 en 0 vdd ib_cp vdd bias",
        "",
        "* CODE AND SWITCHES",
        *[f"vcode{i} icp{i} 0 dc {vdd * b}" for i, b in enumerate(bits(NOISE_CODE, 7))],
        f"vup up_source 0 {up}",
        f"vdn dn_source 0 {down}",
        "rup up_source up_in 50",
        "rdn dn_source dn_in 50",
        "xup_b vdd 0 up_in upb bench_inverter",
        "xup vdd 0 upb up bench_inverter",
        "xdn_b vdd 0 dn_in dnb bench_inverter",
        "xdn vdd 0 dnb dn bench_inverter",
        "",
        "* DEVICE UNDER TEST",
        "xpump vdd 0 en ib_cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 icp6 vctrl chargepump",
        f"vctrl vctrl 0 dc {vctrl:.6f}",
        "hsense sense 0 vctrl 1 ; noiseless sense of the current into vctrl",
        "",
        ".control",
        "set num_threads=1",
        "set sqrnoise",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if noise:
        lines += ["noise v(sense) vsupply dec 10 1e3 1e9",
                  "setplot noise1",
                  f"wrdata {Path(workdir) / 'pumpnoise.txt'} onoise_spectrum"]
    else:
        for code in PUMP_CODES:
            lines += [f"alter vcode{i} dc={vdd * b}" for i, b in enumerate(bits(code, 7))]
            lines += ["tran 10p 18.5n 0 10p",
                      f"wrdata {Path(workdir) / f'pump{code}.txt'} i(vctrl)",
                      "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pulse_currents(time, current):
    """Up and down currents from the pulsed run, over the last 2.5 ns of each pulse."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time[-1] < 18e-9:
        raise MeasureError("pump run ends before its second pulse")
    grid = np.linspace(0, 2.5e-9, 251)
    net = np.mean(np.interp(5.5e-9 + grid, time, current))
    up = np.mean(np.interp(15.5e-9 + grid, time, current))
    down = up - net
    if up <= 0 or down <= 0:
        raise MeasureError(f"pump current has the wrong sign: up {up:.3g} A, down {down:.3g} A")
    return up, down


def measure_pump(header, netlist, vdd, workdir):
    workdir = Path(workdir)
    for code in PUMP_CODES:
        (workdir / f"pump{code}.txt").unlink(missing_ok=True)
    (workdir / "pumpnoise.txt").unlink(missing_ok=True)
    run_ngspice(pump_deck(header, netlist, vdd, workdir, noise=False), workdir, "pump")
    run_ngspice(pump_deck(header, netlist, vdd, workdir, noise=True), workdir, "pumpnoise")

    up, down = [], []
    for code in PUMP_CODES:
        data = read_table(workdir / f"pump{code}.txt", ["i(vctrl)"])
        source, sink = pulse_currents(data["time"], data["i(vctrl)"])
        up.append(source)
        down.append(sink)
    up, down = np.array(up), np.array(down)

    noise = read_table(workdir / "pumpnoise.txt", ["onoise_spectrum"])
    frequency, psd = noise["frequency"], noise["onoise_spectrum"]
    if np.any(psd <= 0):
        raise MeasureError("pump noise spectrum is not positive")
    pump = Pump(codes=list(PUMP_CODES), current_a=[float(i) for i in 0.5 * (up + down)],
                noise_a2_per_hz=float(np.exp(np.interp(np.log(NOISE_OFFSET), np.log(frequency), np.log(psd)))),
                noise_code=NOISE_CODE, noise_f_hz=[float(f) for f in frequency],
                noise_psd_a2_per_hz=[float(s) for s in psd])
    mismatch = float(np.max(np.abs(up - down) / (0.5 * (up + down))))
    return pump, mismatch


# FILTER

def filter_deck(header, netlist, workdir):
    low, high = FILTER_FREQUENCIES
    lines = deck_head("* loop filter admittance", header, netlist, klu=False)
    lines += [
        "vdrive vctrl 0 dc 0 ac 1",
        "xfilter vctrl c1 0 loopfilter",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec 10 {low:.3g} {high:.3g}",
        "let yr = -real(i(vdrive))",
        "let yi = -imag(i(vdrive))",
        f"wrdata {Path(workdir) / 'filter.txt'} yr yi",
        ".endc", ".end", ""]
    return "\n".join(lines)


def filter_admittance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, admittance):
    """R, C1 and C2 of Y(s) = s*C2 + s*C1/(1 + s*R*C1), by relative least squares."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 6 or frequency.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise MeasureError("filter fit needs six or more finite admittance points")
    omega = 2 * np.pi * frequency
    total = admittance.imag[0] / omega[0]
    c2 = admittance.imag[-1] / omega[-1]
    r = 1 / admittance.real[-1] if admittance.real[-1] > 0 else 0.0
    if not total > c2 > 0 or r <= 0:
        raise MeasureError("filter admittance does not look like R in series with C1, C2 across")

    def residual(logs):
        model = filter_admittance(frequency, *np.exp(logs))
        error = (model - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([r, total - c2, c2]), method="lm", xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > 0.02:
        raise MeasureError(f"filter fit misses the admittance by {100 * worst:.1f}%")
    return tuple(float(v) for v in np.exp(fit.x))


def measure_filter(header, netlist, workdir):
    workdir = Path(workdir)
    (workdir / "filter.txt").unlink(missing_ok=True)
    run_ngspice(filter_deck(header, netlist, workdir), workdir, "filter")
    data = read_table(workdir / "filter.txt", ["yr", "yi"])
    r, c1, c2 = fit_filter(data["frequency"], data["yr"] + 1j * data["yi"])
    return Filter(r_ohm=r, c1_f=c1, c2_f=c2)
# CORNER

def measure_corner(header, netlist, vdd, temp_c, corner, workdir):
    """Block parameters of one corner from runs of the blocks through the given netlists."""
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"no such file: {path}")

    ring = measure_ring(header, netlist, vdd, workdir)
    pump, mismatch = measure_pump(header, netlist, vdd, workdir)
    loop_filter = measure_filter(header, netlist, workdir)
    sources = {
        "generated": "python3 -m wadringclock.model.measure, through the netlists of signoff's corner",
        "ring": f"loaded ring (bias, ring, buffer into 100 fF) at taps {RING_TAPS}, each run from its operating "
                f"point with the ring's disable state, mean frequency from {RING_SETTLE * 1e9:.0f} to "
                f"{RING_STOP * 1e9:.0f} ns, schematic",
        "pump": f"pulsed pump runs at tap {PUMP_TAP}, mean of up and down over the last 2.5 ns of 6 ns pulses "
                f"(largest up/down difference {100 * mismatch:.2f}%); noise from .noise with both switches on at "
                f"code {NOISE_CODE}, schematic",
        "filter": "R, C1 and C2 fitted to the admittance of an AC run of the loopfilter subcircuit, schematic",
        "fdc_error_count": "the specification's fdc_error bound at N = 20 (0.05% of the reading), not measured here",
    }
    return CornerParameters(corner=corner, vdd=float(vdd), temp_c=float(temp_c), ring=ring, pump=pump,
                            filter=loop_filter, fdc_error_count=FDC_ERROR_BOUND, sources=sources)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wadringclock.model.measure")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/measure"))
    parser.add_argument("--write", help="parameter file to write")
    args = parser.parse_args(argv)
    missing = [name for name in ("header", "netlist", "vdd", "temp", "corner") if getattr(args, name) is None]
    if missing:
        parser.error(f"--{', --'.join(missing)} (or the SIGNOFF_ variables) are needed")

    start = time.monotonic()
    try:
        parameters = measure_corner(args.header, args.netlist, float(args.vdd), float(args.temp), args.corner,
                                    args.workdir)
    except MeasureError as failure:
        print(f"measure: {failure}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start
    if args.write:
        Path(args.write).parent.mkdir(parents=True, exist_ok=True)
        parameters.save(args.write)

    ring = parameters.ring
    low = ring.frequency(0, ring.vtune_v[0]) / 1e6
    high = ring.frequency(BANDS - 1, ring.vtune_v[-1]) / 1e6
    print(f"ring_low_mhz = {low:.2f}")
    print(f"ring_high_mhz = {high:.2f}")
    for band in range(BANDS):
        middle = float(tap_volts(TAPS // 2, parameters.vdd))
        print(f"kvco_b{band}_mhz_per_v = {ring.gain(band, middle) / 1e6:.1f}")
    for code in (12, 127):
        print(f"icp{code}_ua = {parameters.pump.current(code) * 1e6:.3f}")
    print(f"pump_noise_a2_per_hz = {parameters.pump.noise_a2_per_hz:.4g}")
    print(f"filter_r_kohm = {parameters.filter.r_ohm / 1e3:.3f}")
    print(f"filter_c1_pf = {parameters.filter.c1_f * 1e12:.3f}")
    print(f"filter_c2_pf = {parameters.filter.c2_f * 1e12:.4f}")
    print(f"measure_s = {elapsed:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

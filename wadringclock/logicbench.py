"""pll_ctrl on Verilator with its loops closed around the plant, through cocotb."""

import json
import os
import sys
import traceback
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

from wadringclock import expected
from wadringclock.model.params import BANDS, F_REF, CornerParameters, ParameterError
from wadringclock.plant import Plant, PlantError

ROOT = Path(__file__).resolve().parent.parent
REF_PERIOD = 1 / F_REF
LOCK_LIMIT_US = 15.0
LOCK_ERROR_PS = 100.0             # the lock row's largest phase error over the last 10 cycles
DETECTOR_WINDOW_PS = 1000.0       # pulse width that sets phase_big
LOCK_CYCLES = 20                  # cycles after locked for a ring outside the corners
MAX_CYCLES = 1500                 # 30 us, twice the lock limit
FAIL_CYCLES = 2500                # two lock waits of 128 cycles and two calibrations
CODE_TOLERANCE = 0.03             # rounding, two 128-sample readings and the sequential divider
READING_TOLERANCE = 8             # 1/4096 count, twice the sinc2 quantisation
READING_LIMIT = 3072              # 0.75 count, past which calibration fails
FREQUENCY_TOLERANCE = 1e-3
CONVEX_RING = ROOT / "tests" / "cases" / "convex_ring.json"
FIRST_CARRY = ROOT / "wadringclock" / "model" / "data" / "first_carry.json"

CONTROL_PORTS = ("en", "band", "icp", "mod", "nhalf", "fdc_ih", "div_rst", "pfd_en", "hold", "pre", "tap",
                 "pre_tap", "fdc_en", "fdc_rst")
STATUS_PORTS = ("locked", "cal_done", "cal_fail", "lock_fail")
WATCHED_PORTS = STATUS_PORTS + ("lpf_bypass",)   # the plant has no fixed-current low-pass

# REGISTERS
CTRL, N_REG, STATUS, KCAL, ICP_TABLE, CAL_TAPS, CAL_READ_A, CAL_READ_B, OVERRIDE = (
    0x00, 0x04, 0x08, 0x0C, 0x10, 0x30, 0x34, 0x38, 0x3C)
ENABLE, FALLBACK, RESTART, BAND_OVERRIDE, ICP_OVERRIDE = 1, 2, 4, 8, 16
STARTUP, BAND_SEARCH, READING_A, READING_B, SETTLE = 1, 2, 4, 5, 8


class BenchError(RuntimeError):
    pass


def first_carries(path):
    """Ring periods from the divider's release to its first carry, by corner, from the divider bench's runs."""
    try:
        periods = json.loads(Path(path).read_text())["first_carry_periods"]
        periods = {corner: float(value) for corner, value in periods.items()}
    except (OSError, KeyError, TypeError, ValueError, AttributeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if not periods or any(not value > 0 for value in periods.values()):
        raise ParameterError(f"{path}: no positive first-carry delays in {periods}")
    return periods


def signed14(word):
    word &= 0x3FFF
    return word - 0x4000 if word & 0x2000 else word


def now():
    return get_sim_time("ps") * 1e-12


class Bench:
    """Drives the plant's pins into pll_ctrl and hands its outputs back to the plant after every edge."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.task = None
        self.rst_n = 0
        self.error = None
        self.history = []
        self.status = dict.fromkeys(WATCHED_PORTS, 0)
        self.pending = {}
        self.trace = []
        self.controls = {}

    def level(self, name):
        value = getattr(self.dut, name).value
        return int(value) if isinstance(value, Logic) else value.to_unsigned()

    async def start(self, parameters, f_ref=F_REF):
        if self.task is not None:
            self.task.cancel()
        self.plant = Plant(parameters, f_ref=f_ref, start=now())
        self.error = None
        self.history = []
        self.pending = {}
        self.trace = []
        self.controls = {}
        for pin, level in self.plant.pins().items():
            getattr(self.dut, pin).value = level
        for pin in ("psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(self.dut, pin).value = 0
        self.rst_n = 0
        self.dut.rst_n.value = 0
        self.task = cocotb.start_soon(self._run())
        await self.cycles(4)
        self.rst_n = 1
        self.dut.rst_n.value = 1
        await self.cycles(4)

    async def _run(self):
        while True:
            try:
                edge = self.plant.step()
            except PlantError as error:
                self._fail(error)
                return await self._clock_only()
            pins = dict(self.pending, **edge.pins)
            self.pending = {}
            if not pins:
                continue
            steps = round(edge.time * 1e12) - get_sim_time("ps")
            await Timer(max(steps, 1), "ps")
            for pin, level in pins.items():
                getattr(self.dut, pin).value = level
            await ReadOnly()
            try:
                self._observe()
            except PlantError as error:
                self._fail(error)
                return await self._clock_only()

    def _fail(self, error):
        if self.error is None:
            self.error = f"plant: {error} at {now() * 1e6:.3f} us"

    async def _clock_only(self):
        level = int(self.dut.clk_ref.value)
        while True:
            await Timer(round(REF_PERIOD * 0.5e12), "ps")
            level ^= 1
            self.dut.clk_ref.value = level

    def _observe(self):
        controls = {name: self.level(name) for name in CONTROL_PORTS}
        self.pending.update(self.plant.set_controls(rst_n=self.rst_n, **controls))
        changed = {name: level for name, level in controls.items() if self.controls.get(name) != level}
        if changed:
            self.trace.append(f"{now() * 1e6:10.5f} us  " + " ".join(f"{k}={v}" for k, v in changed.items()))
            self.controls = controls
        bypass_before = self.status["lpf_bypass"]
        for name in WATCHED_PORTS:
            level = self.level(name)
            if level != self.status[name]:
                self.status[name] = level
                self.history.append((now(), name, level))

        # The bypass must be open already before an FDC release or the loop's closing. An FDC step that a
        # restart cuts short may run for half a cycle after the bypass closes again, which is harmless.
        starts = changed.get("fdc_rst") == 0 or changed.get("pfd_en") == 1
        if self.error is None and (bypass_before and starts or self.status["lpf_bypass"] and controls["pfd_en"]):
            self.error = f"lpf_bypass high at an FDC release or with the loop closed at {now() * 1e6:.3f} us"

    def rises(self, name, after=0.0):
        return [time for time, signal, level in self.history if signal == name and level and time >= after]

    def falls(self, name, after=0.0):
        return [time for time, signal, level in self.history if signal == name and not level and time >= after]

    # CLOCKS
    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref)

    async def until(self, predicate, limit):
        """Reference cycles until predicate() holds, or None after limit cycles."""
        for cycle in range(limit):
            if predicate():
                return cycle
            await RisingEdge(self.dut.clk_ref)
        return None

    # APB
    async def _transfer(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(data is not None)
        dut.paddr.value = address
        dut.pwdata.value = data or 0
        await FallingEdge(dut.clk_ref)
        dut.penable.value = 1
        await ReadOnly()
        ready = self.level("pready")
        word = self.level("prdata")
        await RisingEdge(dut.clk_ref)
        when = now()
        await FallingEdge(dut.clk_ref)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        if not ready:
            raise BenchError(f"pready low at address {address:#04x}")
        return word, when

    async def write(self, address, data):
        return (await self._transfer(address, data))[1]

    async def read(self, address):
        return (await self._transfer(address))[0]

    async def snapshot(self):
        status = await self.read(STATUS)
        taps = await self.read(CAL_TAPS)
        return {
            "locked": status & 1, "cal_done": status >> 1 & 1, "cal_fail": status >> 2 & 1,
            "lock_fail": status >> 13 & 1, "band": status >> 3 & 7, "icp": status >> 6 & 0x7F, "state": status >> 16 & 0xF,
            "tap_a": taps & 0x1F, "tap_b": taps >> 8 & 0x1F, "m": taps >> 16 & 7,
            "read_a": signed14(await self.read(CAL_READ_A)), "read_b": signed14(await self.read(CAL_READ_B)),
            "kcal": await self.read(KCAL) & 0xFFFF,
            "band_port": self.level("band"), "icp_port": self.level("icp"),
            "f_ring": self.plant.frequency(),
            "phase_errors_ps": [error * 1e12 for _, error in self.plant.carries[-10:]],
        }


# SEQUENCES
async def enable(bench, n, control):
    await bench.write(N_REG, n)
    return await bench.write(CTRL, ENABLE | control)


async def run_to_lock(bench, n, control, limit=MAX_CYCLES, settle_limit=MAX_CYCLES):
    start = await enable(bench, n, control)
    await bench.until(lambda: bench.status["locked"], limit)
    await bench.until(lambda: settled_since(bench.plant) is not None, settle_limit)
    record = await bench.snapshot()
    settled = settled_since(bench.plant)
    record.update(n=n, lock_us=lock_time(bench, start), bypass_closed=bool(bench.rises("lpf_bypass", start)),
                  settled_us=(settled - start) * 1e6 if settled is not None else None)
    return record


def settled_since(plant):
    """Time of the first of the last ten carries when all ten are within the lock row's phase error."""
    last = plant.carries[-10:]
    if len(last) < 10 or any(abs(error) * 1e12 > LOCK_ERROR_PS for _, error in last):
        return None
    return last[0][0]


def lock_time(bench, start):
    rises = bench.rises("locked", start)
    return (rises[0] - start) * 1e6 if rises else None


def table_code(entry, n):
    return min(127, (entry * n + 8) // 16)


# CHECKS
class Checks:
    def __init__(self):
        self.misses = []

    def expect(self, condition, text):
        if not condition:
            self.misses.append(text)
        return bool(condition)


def check_lock(checks, record, n, f_ref, limit_us=LOCK_LIMIT_US, error_ps=LOCK_ERROR_PS):
    lock_us = record["lock_us"]
    checks.expect(record["locked"], "not locked at the end")
    checks.expect(lock_us is not None and lock_us <= limit_us, f"lock time {lock_us} us against {limit_us} us")
    if "settled_us" in record and error_ps == LOCK_ERROR_PS:
        settled_us = record["settled_us"]
        checks.expect(settled_us is not None and settled_us <= limit_us,
                      f"within {LOCK_ERROR_PS:.0f} ps for ten carries from {settled_us} us, against {limit_us} us")
    error = abs(record["f_ring"] / (n * f_ref) - 1)
    checks.expect(error <= FREQUENCY_TOLERANCE, f"ring {record['f_ring'] / 1e6:.3f} MHz, {error:.2e} off N*f_ref")
    phase = record["phase_errors_ps"]
    checks.expect(phase and max(abs(p) for p in phase) <= error_ps,
                  f"phase errors {phase} ps over the last carries, against {error_ps:.0f} ps")
    checks.expect(not record["lock_fail"], "lock_fail set")
    checks.expect(record["band_port"] == record["band"], "band port differs from STATUS")
    checks.expect(record["icp_port"] == record["icp"], "icp port differs from STATUS")
    checks.expect(record.get("bypass_closed"), "lpf_bypass never high from enable to lock")


def check_calibration(checks, parameters, record, n, f_ref):
    band, tap_a, tap_b, m = record["band"], record["tap_a"], record["tap_b"], record["m"]
    checks.expect(record["cal_done"] and not record["cal_fail"], f"cal_done {record['cal_done']}, "
                  f"cal_fail {record['cal_fail']}")
    checks.expect(expected.CODE_RANGE[0] <= record["icp"] <= expected.CODE_RANGE[1], f"code {record['icp']}")
    if not checks.expect(1 <= m <= 4 and abs(tap_b - tap_a) == m, f"taps {tap_a} and {tap_b} with m = {m}"):
        return
    position = expected.tap_position(parameters, band, n, f_ref)
    k = tap_a if tap_b > tap_a else tap_a - 1
    checks.expect(position is not None and k - 0.5 <= position <= k + 1.5,
                  f"tap search ended at {k}, the target is at tap {position}")
    if tap_b < tap_a:
        checks.expect(k + m > 31, f"readings below tap {tap_a} with k + m = {k + m}")
    for name, tap in (("read_a", tap_a), ("read_b", tap_b)):
        checks.expect(abs(record[name]) <= READING_LIMIT, f"{name} {record[name]} beyond 0.75 count")
        exact = expected.reading(parameters, band, tap, n, f_ref)
        checks.expect(abs(record[name] - exact) <= READING_TOLERANCE,
                      f"{name} {record[name]} at tap {tap}, plant {exact:.1f}")
    code = expected.expected_code(parameters, band, tap_a, tap_b, n, m, record["kcal"], f_ref)
    record["expected_code"] = code
    checks.expect(abs(record["icp"] - code) <= max(1.0, CODE_TOLERANCE * code),
                  f"code {record['icp']}, plant's Kvco gives {code:.2f}")


async def check_table(checks, bench, record, n):
    entry = await bench.read(ICP_TABLE + 4 * record["band"]) & 0x7F
    want = table_code(entry, n)
    checks.expect(record["icp"] == want, f"code {record['icp']}, table gives {want}")


# CASES
def fdc_case(n):
    async def case(bench, parameters, checks):
        await bench.start(parameters)
        record = await run_to_lock(bench, n, 0)
        check_lock(checks, record, n, F_REF)
        check_calibration(checks, parameters, record, n, F_REF)
        return record
    return case


async def fallback(bench, parameters, checks):
    n = 16
    await bench.start(parameters)
    record = await run_to_lock(bench, n, FALLBACK)
    check_lock(checks, record, n, F_REF)
    checks.expect(not record["cal_fail"], "cal_fail set in fallback mode")
    checks.expect(expected.tap_position(parameters, record["band"], n) is not None,
                  f"band {record['band']} does not reach N*f_ref")
    await check_table(checks, bench, record, n)
    return record


async def gain_out_of_range(bench, parameters, checks):
    n = 16
    band = expected.nearest_band(parameters, n)
    probe = expected.place(parameters, band, 18.5, n)
    gain = expected.expected_code(probe, band, 18, 19, n, 1) / 190
    shaped = expected.place(parameters, band, 18.5, n, gain=gain)
    code = expected.expected_code(shaped, band, 18, 19, n, 1)
    if expected.nearest_band(shaped, n) != band or code < 1.2 * expected.CODE_RANGE[1]:
        raise BenchError(f"shaped ring: nearest band {expected.nearest_band(shaped, n)}, code {code:.1f}")
    await bench.start(shaped)
    record = await run_to_lock(bench, n, 0, settle_limit=LOCK_CYCLES)
    record["expected_code"] = code
    checks.expect(record["cal_fail"], f"cal_fail clear with a code of {code:.0f}")
    await check_table(checks, bench, record, n)
    # This ring's gain is a fifth of the corner's, outside every corner, so the table's code leaves the loop
    # far below its bandwidth and ringing; it is judged by the lock detector's 1 ns window, not the lock row.
    check_lock(checks, record, n, F_REF, error_ps=DETECTOR_WINDOW_PS)
    return record


async def taps_29_30(bench, parameters, checks):
    n, band = 12, 0
    per_tap = 0.13 * expected.COUNT
    gain = 1.0
    for _ in range(3):
        shaped = expected.place(parameters, band, 29.5, n, gain=gain)
        slope = expected.reading(shaped, band, 30, n) - expected.reading(shaped, band, 29, n)
        gain *= per_tap / slope
    shaped = expected.place(parameters, band, 29.5, n, gain=gain)
    target = n * F_REF
    above = 2 * target - expected.frequency(shaped, band, 16) + 0.05 * target
    lift = max(1.0, above / expected.frequency(shaped, band + 1, 16))
    shaped = expected.place(parameters, band, 29.5, n, gain=gain, lift=lift, lift_above=band)
    if expected.nearest_band(shaped, n) != band:
        raise BenchError(f"shaped ring: nearest band {expected.nearest_band(shaped, n)}")
    await bench.start(shaped)
    record = await run_to_lock(bench, n, 0)
    check_lock(checks, record, n, F_REF)
    check_calibration(checks, shaped, record, n, F_REF)
    checks.expect(record["tap_a"] == 30 and record["tap_b"] == 30 - record["m"] and record["m"] >= 3,
                  f"readings at taps {record['tap_a']} and {record['tap_b']}, m = {record['m']}, expected 30 "
                  f"and 30 - m with m of 3 or 4")
    return record


def window_end_ring(parameters, n, band):
    """Ring that flattens above V_mid, so that N*f_ref lies past tap 31 of the band nearest at V_mid and
    inside the next band's window."""
    flat = expected.reshape(parameters, gain_above=0.4)
    f_mid = expected.frequency(flat, band, 16)
    offset = 1.3 * (expected.frequency(flat, band, 31) - f_mid)
    lift = max(1.0, (f_mid + 2.4 * offset) / expected.frequency(flat, band + 1, 16))
    shaped = expected.reshape(flat, lift=lift, lift_above=band)
    shaped = expected.reshape(shaped, scale=n * F_REF / (f_mid + offset))
    position = expected.tap_position(shaped, band + 1, n)
    if (expected.nearest_band(shaped, n) != band or expected.tap_position(shaped, band, n) is not None
            or position is None):
        raise BenchError(f"shaped ring: nearest band {expected.nearest_band(shaped, n)}, target at tap "
                         f"{expected.tap_position(shaped, band, n)} of band {band}, {position} of band {band + 1}")
    return shaped


def band_move_ring(parameters, n):
    """The band nearest N*f_ref at V_mid and the corner's ring reshaped so that the tap search ends at that
    band's upper window end and moves up one band."""
    band = expected.nearest_band(parameters, n)
    if band >= BANDS - 1:
        raise BenchError(f"the band nearest N = {n} is the top band, so no band move up can be made")
    return band, window_end_ring(parameters, n, band)


async def window_end(bench, parameters, checks):
    n, band = 16, 3
    shaped = window_end_ring(parameters, n, band)
    await bench.start(shaped)
    record = await run_to_lock(bench, n, 0)
    check_lock(checks, record, n, F_REF)
    check_calibration(checks, shaped, record, n, F_REF)
    checks.expect(record["band"] == band + 1, f"band {record['band']}, expected the move to {band + 1}")
    return record


async def slow_first_step(bench, parameters, checks):
    n, band = 12, 0
    target = n * F_REF
    scale = (n - 3) * F_REF / expected.frequency(parameters, band, 16)
    rise = expected.frequency(parameters, band, 24) - expected.frequency(parameters, band, 16)
    gain = 3 * F_REF / (scale * rise)
    lift = max(1.0, (target + 3.5 * F_REF) / (scale * expected.frequency(parameters, band + 1, 16)))
    shaped = expected.reshape(parameters, gain=gain, lift=lift, lift_above=band, scale=scale)
    slow = n - expected.frequency(shaped, band, 16) / F_REF
    if expected.nearest_band(shaped, n) != band or abs(slow - 3) > 0.01:
        raise BenchError(f"shaped ring: nearest band {expected.nearest_band(shaped, n)}, {slow:.3f} counts slow")
    await bench.start(shaped)
    record = await run_to_lock(bench, n, 0)
    check_lock(checks, record, n, F_REF)
    check_calibration(checks, shaped, record, n, F_REF)
    return record


async def convex_ring(bench, parameters, checks):
    """A fixed ring from tests/cases whose gain rises by about 9% a tap near the target."""
    n = 16
    shaped = replace(CornerParameters.load(CONVEX_RING), first_carry_periods=parameters.first_carry_periods)
    await bench.start(shaped)
    record = await run_to_lock(bench, n, 0)
    check_lock(checks, record, n, F_REF)
    check_calibration(checks, shaped, record, n, F_REF)
    return record


async def reference_step(bench, parameters, checks):
    n, f_step = 16, 1.05 * F_REF
    await bench.start(parameters)
    first = await run_to_lock(bench, n, 0)
    check_lock(checks, first, n, F_REF)
    step = now()
    bench.plant.set_reference(f_step)
    lost = await bench.until(lambda: not bench.status["locked"], 100)
    checks.expect(lost is not None, "still locked 100 cycles after a 5% reference step")
    if lost is None:
        return first
    loss = bench.falls("locked", step)[0]
    await bench.until(lambda: bench.status["locked"], MAX_CYCLES)
    await bench.cycles(20)
    record = await bench.snapshot()
    rises = bench.rises("locked", loss)
    record.update(n=n, lock_us=(rises[0] - loss) * 1e6 if rises else None, loss_us=(loss - step) * 1e6,
                  bypass_closed=bool(bench.rises("lpf_bypass", loss)))
    check_lock(checks, record, n, f_step)
    check_calibration(checks, parameters, record, n, f_step)
    return record


async def restart_in_reading(bench, parameters, checks):
    n = 16
    await bench.start(parameters)
    await enable(bench, n, 0)
    state = 0
    for _ in range(200):
        state = (await bench.read(STATUS)) >> 16 & 0xF
        if state in (READING_A, READING_B):
            break
    if not checks.expect(state in (READING_A, READING_B), f"no reading seen, state {state}"):
        return {"state": state}
    await bench.cycles(40)
    restart = await bench.write(CTRL, ENABLE | RESTART)
    again = (await bench.read(STATUS)) >> 16 & 0xF
    await bench.until(lambda: bench.status["locked"], MAX_CYCLES)
    await bench.cycles(20)
    record = await bench.snapshot()
    record.update(n=n, lock_us=lock_time(bench, restart), restarted_in=state,
                  bypass_closed=bool(bench.rises("lpf_bypass", restart)))
    checks.expect(again in (STARTUP, BAND_SEARCH), f"state {again} just after the restart")
    checks.expect(bench.rises("cal_done", restart), "no calibration finished after the restart")
    check_lock(checks, record, n, F_REF)
    check_calibration(checks, parameters, record, n, F_REF)
    return record


async def registers_and_overrides(bench, parameters, checks):
    await bench.start(parameters)

    async def expect_read(address, want, what):
        word = await bench.read(address)
        checks.expect(word == want, f"{what}: read {word:#x}, expected {want:#x}")

    # RESET VALUES
    await expect_read(CTRL, 0, "CTRL reset")
    await expect_read(N_REG, 20, "N reset")
    await expect_read(KCAL, expected.KCAL_RESET, "KCAL reset")
    await expect_read(OVERRIDE, 0, "OVERRIDE reset")
    status = await bench.read(STATUS)
    checks.expect(status & 7 == 0 and status >> 16 & 0xF == 0, f"STATUS reset {status:#x}")

    # READ AND WRITE
    for written, want in ((5, 12), (31, 20), (16, 16), (0x2D, 13)):
        await bench.write(N_REG, written)
        await expect_read(N_REG, want, f"N after writing {written}")
    await bench.write(KCAL, 0x5A5A5)
    await expect_read(KCAL, 0xA5A5, "KCAL")
    await bench.write(KCAL, expected.KCAL_RESET)
    table = [await bench.read(ICP_TABLE + 4 * band) for band in range(8)]
    for band in range(8):
        await bench.write(ICP_TABLE + 4 * band, 0xFFFFFF80 | (15 * band + 9))
    for band in range(8):
        await expect_read(ICP_TABLE + 4 * band, 15 * band + 9, f"ICP_TABLE{band}")
    for band in range(8):
        await bench.write(ICP_TABLE + 4 * band, table[band])
    await bench.write(OVERRIDE, 0xFFFFFFFF)
    await expect_read(OVERRIDE, 0x7F07, "OVERRIDE all ones")
    await bench.write(CTRL, FALLBACK | RESTART | BAND_OVERRIDE | ICP_OVERRIDE)
    await expect_read(CTRL, FALLBACK | BAND_OVERRIDE | ICP_OVERRIDE, "CTRL, restart reads 0")
    await bench.write(CTRL, 0)
    for address in (STATUS, CAL_TAPS, CAL_READ_A, CAL_READ_B):
        before = await bench.read(address)
        await bench.write(address, 0xFFFFFFFF)
        await expect_read(address, before, f"read-only {address:#04x} after a write")

    # BOTH OVERRIDES
    n, code = 16, 40
    band = expected.nearest_band(parameters, n)
    await bench.write(OVERRIDE, code << 8 | band)
    record = await run_to_lock(bench, n, BAND_OVERRIDE | ICP_OVERRIDE)
    check_lock(checks, record, n, F_REF)
    checks.expect(record["band_port"] == band and record["icp_port"] == code,
                  f"band {record['band_port']} and icp {record['icp_port']}, overrides {band} and {code}")
    return record


# LOCK DETECTOR
# The plant's phase_big is replaced by a pattern, one level a reference cycle, set at each reference fall and
# seen by the logic at the next rising edge. Four flags in the last eight cycles lose lock; sixteen clean
# cycles in a row find it.
async def flags_after_lock(bench, parameters, checks, pattern, fourth_flag):
    n = 16
    await bench.start(parameters)
    record = await run_to_lock(bench, n, 0)
    check_lock(checks, record, n, F_REF)
    started = now()
    bench.plant.force_flags(pattern)
    await bench.cycles(64)
    falls = bench.falls("locked", started)
    record["pattern"] = "".join(map(str, pattern))
    if fourth_flag is None:
        checks.expect(not falls, f"lock lost {(falls[0] - started) * 1e9 if falls else 0:.0f} ns into pattern "
                      f"{record['pattern']}, which never has 4 flags in 8 cycles")
    elif checks.expect(falls, f"still locked 64 cycles into pattern {record['pattern']}"):
        due = bench.plant.flag_times[fourth_flag] + 0.5 * REF_PERIOD
        record["loss_cycles"] = (falls[0] - bench.plant.flag_times[0]) / REF_PERIOD
        checks.expect(abs(falls[0] - due) < 0.25 * REF_PERIOD,
                      f"lock lost {record['loss_cycles']:.2f} cycles into pattern {record['pattern']}, expected at "
                      f"the rising edge after flag {fourth_flag}")
    bench.plant.force_flags(None)
    return record


async def flags_alternate(bench, parameters, checks):
    return await flags_after_lock(bench, parameters, checks, [1, 0], fourth_flag=6)


async def flags_four_in_eight(bench, parameters, checks):
    return await flags_after_lock(bench, parameters, checks, [1, 1, 1, 1, 0, 0, 0, 0], fourth_flag=3)


async def flags_three_in_eight(bench, parameters, checks):
    return await flags_after_lock(bench, parameters, checks, [1, 1, 1, 0, 0, 0, 0, 0], fourth_flag=None)


async def never_locks(bench, n, control, want_cal_fail):
    """Enable and follow the sequence until lock_fail or FAIL_CYCLES; lock must never be found."""
    start = await enable(bench, n, control)
    await bench.until(lambda: bench.status["lock_fail"], FAIL_CYCLES)
    await bench.cycles(4)
    record = await bench.snapshot()
    record.update(n=n, lock_us=lock_time(bench, start), want_cal_fail=want_cal_fail,
                  lock_fail_us=(bench.rises("lock_fail", start) or [None])[0])
    if record["lock_fail_us"] is not None:
        record["lock_fail_us"] = (record["lock_fail_us"] - start) * 1e6
    return record


def check_never_locked(checks, record, want_cal_fail):
    checks.expect(record["lock_us"] is None and not record["locked"], f"locked at {record['lock_us']} us")
    checks.expect(record["lock_fail"], f"lock_fail clear {FAIL_CYCLES} cycles after enable")
    checks.expect(record["state"] == SETTLE, f"state {record['state']} after lock_fail, expected the lock wait")
    checks.expect(record["cal_done"], "cal_done clear")
    checks.expect(bool(record["cal_fail"]) == want_cal_fail, f"cal_fail {record['cal_fail']}, expected {int(want_cal_fail)}")


async def settle_flag_every_16(bench, parameters, checks):
    """One flag after every 15 clean cycles: sixteen in a row never come, so the lock wait times out twice."""
    n = 16
    await bench.start(parameters)
    bench.plant.force_flags([0] * 15 + [1])
    record = await never_locks(bench, n, 0, want_cal_fail=False)
    check_never_locked(checks, record, want_cal_fail=False)
    return record


async def fallback_override_flag_every_12(bench, parameters, checks):
    """Fallback mode with the right band forced and one flag in 12 cycles."""
    n = 16
    band = expected.nearest_band(parameters, n)
    await bench.start(parameters)
    await bench.write(OVERRIDE, band)
    bench.plant.force_flags([1] + [0] * 11)
    record = await never_locks(bench, n, FALLBACK | BAND_OVERRIDE, want_cal_fail=False)
    check_never_locked(checks, record, want_cal_fail=False)
    checks.expect(record["band_port"] == band, f"band {record['band_port']}, override {band}")
    return record


async def wrong_override_band(bench, parameters, checks):
    """FDC mode with a band forced whose window cannot reach N*f_ref: the tap search fails at a window end,
    the table's code is taken, and the loop never locks."""
    # The drawn ring's bands overlap so widely that every band reaches 800 MHz, so the case takes the ends of
    # the range, where the far band cannot reach.
    pairs = [(n, band) for n in (12, 20) for band in (7, 0) if expected.tap_position(parameters, band, n) is None]
    if not pairs:
        raise BenchError("every band reaches N*f_ref at N = 12 and at N = 20")
    n, band = pairs[0]
    await bench.start(parameters)
    await bench.write(OVERRIDE, band)
    record = await never_locks(bench, n, BAND_OVERRIDE, want_cal_fail=True)
    check_never_locked(checks, record, want_cal_fail=True)
    checks.expect(record["band_port"] == band, f"band {record['band_port']}, override {band}")
    return record


CASES = {
    "fdc_n12": fdc_case(12),
    "fdc_n16": fdc_case(16),
    "fdc_n20": fdc_case(20),
    "fallback": fallback,
    "gain_out_of_range": gain_out_of_range,
    "taps_29_30": taps_29_30,
    "window_end_band_move": window_end,
    "n12_slow_first_step": slow_first_step,
    "convex_ring_band_move": convex_ring,
    "reference_step_relock": reference_step,
    "restart_in_reading": restart_in_reading,
    "registers_overrides": registers_and_overrides,
    "flags_alternate": flags_alternate,
    "flags_four_in_eight": flags_four_in_eight,
    "flags_three_in_eight": flags_three_in_eight,
    "settle_flag_every_16": settle_flag_every_16,
    "fallback_override_flag_every_12": fallback_override_flag_every_12,
    "wrong_override_band": wrong_override_band,
}


async def run_case(bench, name, case, parameters):
    checks = Checks()
    result = {"case": name}
    try:
        result["record"] = await case(bench, parameters, checks)
    except (BenchError, PlantError, ValueError) as error:
        checks.misses.append(f"{type(error).__name__}: {error}")
    except Exception:
        checks.misses.append(traceback.format_exc(limit=3).strip().replace("\n", " | "))
    if bench.error:
        checks.misses.append(bench.error)
    samples = [f"{time * 1e6:10.5f} us  y={y}" for time, y in bench.plant.samples] if bench.plant else []
    result["trace"] = sorted(bench.trace + samples, key=lambda line: float(line.split()[0]))
    result["misses"] = checks.misses
    result["passed"] = not checks.misses
    return result


@cocotb.test()
async def logic_cases(dut):
    request = json.loads(Path(os.environ["LOGICBENCH_REQUEST"]).read_text())
    parameters = CornerParameters.load(request["parameters"])
    if "first_carry_periods" in request:
        parameters = replace(parameters, first_carry_periods=float(request["first_carry_periods"]))
    bench = Bench(dut)
    results = []
    output = Path(os.environ["LOGICBENCH_RESULT"])
    if "sequences" in request:
        for sequence in request["sequences"]:
            control = FALLBACK if sequence["mode"] == "fallback" else 0
            n = int(sequence["n"])
            misses = []
            plant_parameters = parameters
            if sequence.get("band_move"):
                try:
                    band, plant_parameters = band_move_ring(parameters, n)
                except BenchError as error:
                    results.append({"case": "sequence", "record": {}, "misses": [str(error)]})
                    continue
            await bench.start(plant_parameters)
            record = await run_to_lock(bench, n, control)
            if sequence.get("band_move") and record["band"] != band + 1:
                misses.append(f"band {record['band']} at lock, expected the move from {band} to {band + 1}")
            misses += [bench.error] if bench.error else []
            results.append({"case": "sequence", "record": record, "misses": misses})
    else:
        for name in request["cases"]:
            results.append(await run_case(bench, name, CASES[name], parameters))
            output.write_text(json.dumps(results, indent=1, default=float) + "\n")
    if bench.task is not None:
        bench.task.cancel()
    output.write_text(json.dumps(results, indent=1, default=float) + "\n")


# BUILD AND RUN
def sources():
    files = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "fdc_cosim.sv")
    if not any(path.name == "pll_ctrl.sv" for path in files):
        raise BenchError(f"no pll_ctrl.sv in {ROOT / 'rtl'}")
    return files


def build(build_dir):
    from cocotb_tools.runner import get_runner

    runner = get_runner("verilator")
    runner.build(sources=sources(), includes=[ROOT / "rtl"], hdl_toplevel="pll_ctrl", build_dir=build_dir,
                 build_args=["-Wno-fatal"], timescale=("1ps", "1ps"), log_file=Path(build_dir) / "build.log")
    return runner


def simulate(runner, build_dir, request, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    request_path = workdir / "request.json"
    result_path = workdir / "result.json"
    request_path.write_text(json.dumps(request, indent=1) + "\n")
    result_path.unlink(missing_ok=True)

    # The runner hands this process's sys.path to the simulator as PYTHONPATH and drops ours.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner.test(test_module="wadringclock.logicbench", hdl_toplevel="pll_ctrl", build_dir=build_dir,
                test_dir=workdir, results_xml=str(workdir / "results.xml"), log_file=workdir / "sim.log",
                extra_env={"LOGICBENCH_REQUEST": str(request_path), "LOGICBENCH_RESULT": str(result_path)})
    if not result_path.exists():
        raise BenchError(f"the simulation wrote no results; see {workdir / 'sim.log'}")
    return json.loads(result_path.read_text())


_runners = {}


def run_sequences(parameters_json_path, sequences, workdir):
    """Enable pll_ctrl against the plant of one corner once for each (n, mode) or (n, mode, "band_move") of
    sequences, all in one simulation, and return what each found, in order.

    n is the divider ratio (12 to 20), mode "fdc" or "fallback", and workdir a folder of the caller's. A band-move
    sequence runs the corner's ring reshaped so that the tap search ends at the upper window end of the band
    nearest N*f_ref and moves up one band. Each sequence starts from its own reset and a new plant. The
    Verilator build goes to workdir/../logic_build and is made once and reused by later calls. A sequence stops
    once the last ten carries are within the lock row's 100 ps, or after 1500 reference cycles (30 us) of
    waiting for lock and as many for that.

    Each result is a dict with code, band, taps (tap_a, tap_b, m), readings (read_a, read_b, 1/4096 count),
    cal_fail, lock_us (from the CTRL write that enables, None without lock), settled_us (the first of those ten
    carries, None without them) and locked.
    """
    sequences = [(int(n), mode, *rest) for n, mode, *rest in sequences]
    for _, mode, *rest in sequences:
        if mode not in ("fdc", "fallback"):
            raise ValueError(f"mode {mode!r} is neither 'fdc' nor 'fallback'")
        if rest not in ([], ["band_move"]):
            raise ValueError(f"sequence option {rest!r} is not 'band_move'")
    workdir = Path(workdir).resolve()
    build_dir = workdir.parent / "logic_build"
    if build_dir not in _runners:
        _runners[build_dir] = build(build_dir)
    request = {"parameters": str(Path(parameters_json_path).resolve()),
               "sequences": [{"n": n, "mode": mode, "band_move": bool(rest)} for n, mode, *rest in sequences]}
    results = simulate(_runners[build_dir], build_dir, request, workdir)
    if len(results) != len(sequences):
        raise BenchError(f"the simulation returned {len(results)} of {len(sequences)} sequences; "
                         f"see {workdir / 'sim.log'}")
    found = []
    for (n, mode, *rest), result in zip(sequences, results):
        if result["misses"]:
            raise BenchError(f"N = {n}, {mode} mode{', band move' if rest else ''}: " + "; ".join(result["misses"]))
        record = result["record"]
        found.append({"code": record["icp"], "band": record["band"],
                      "taps": (record["tap_a"], record["tap_b"], record["m"]),
                      "readings": (record["read_a"], record["read_b"]), "cal_fail": bool(record["cal_fail"]),
                      "lock_us": record["lock_us"], "settled_us": record["settled_us"],
                      "locked": bool(record["locked"])})
    return found


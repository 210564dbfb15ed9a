"""Block parameters of one corner, as measured by the block benches."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 8
TAPS = 32
TAP_OFFSET = 16
LADDER = 64
F_REF = 50e6


class ParameterError(ValueError):
    pass


def tap_volts(tap, vdd):
    return vdd * (TAP_OFFSET + np.asarray(tap)) / LADDER


@dataclass
class Ring:
    """Loaded ring frequency against the control voltage, one row a band."""
    vtune_v: list          # control voltages of the table, rising
    f_hz: list             # BANDS rows, one frequency a control voltage

    def __post_init__(self):
        vtune = np.asarray(self.vtune_v, dtype=float)
        table = np.asarray(self.f_hz, dtype=float)
        if vtune.ndim != 1 or vtune.size < 3 or np.any(np.diff(vtune) <= 0):
            raise ParameterError("ring: control voltages must rise, at least three of them")
        if table.shape != (BANDS, vtune.size) or not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ParameterError(f"ring: table must be {BANDS} rows of {vtune.size} positive frequencies")
        self._curves = [PchipInterpolator(vtune, row, extrapolate=True) for row in table]

    def frequency(self, band, vtune):
        return self._curves[band](vtune)

    def gain(self, band, vtune):
        """Kvco in Hz/V."""
        return self._curves[band].derivative()(vtune)


@dataclass
class Pump:
    """Pump output current (mean of up and down) against the code."""
    codes: list
    current_a: list
    noise_a2_per_hz: float = 0.0   # one-sided output current noise while both switches conduct, at noise_code
    noise_code: int = 0
    noise_f_hz: list = field(default_factory=list)            # spectrum of the same noise
    noise_psd_a2_per_hz: list = field(default_factory=list)

    def __post_init__(self):
        codes = np.asarray(self.codes, dtype=float)
        current = np.asarray(self.current_a, dtype=float)
        if codes.size < 2 or codes.shape != current.shape or np.any(np.diff(codes) <= 0) or np.any(current <= 0):
            raise ParameterError("pump: codes must rise, with one positive current each")

    def current(self, code):
        """Current of a code: the trend of the measured codes plus the code's own bit pattern.

        Where every single-bit code was measured, a bit drawn at the wrong weight shows between the sampled codes
        too, because the sum of the code's bit currents is compared with the trend of that sum.
        """
        trend = np.interp(code, self.codes, self.current_a)
        bits = [1 << i for i in range(7)]
        if not all(bit in self.codes for bit in bits):
            return trend
        bit_current = {bit: self.current_a[self.codes.index(bit)] for bit in bits}

        def bit_sum(value):
            value = np.rint(np.asarray(value)).astype(int)
            return sum(np.where(value & bit, bit_current[bit], 0.0) for bit in bits)

        return trend + bit_sum(code) - np.interp(code, self.codes, bit_sum(self.codes))


@dataclass
class Filter:
    r_ohm: float
    c1_f: float
    c2_f: float

    def __post_init__(self):
        if min(self.r_ohm, self.c1_f, self.c2_f) <= 0:
            raise ParameterError("filter: R, C1 and C2 must be positive")


def first_carry(raw):
    value = raw.get("first_carry_periods")
    return None if value is None else float(value)


@dataclass
class CornerParameters:
    corner: str
    vdd: float
    temp_c: float
    ring: Ring
    pump: Pump
    filter: Filter
    fdc_error_count: float                      # reading error magnitude, added with the worse sign
    ring_noise: dict = field(default_factory=dict)   # offset_hz and l_dbc_hz lists at 1 GHz, from ISF and .noise
    reference_floor_dbc_hz: float = -150.0      # assumed, not measured
    sources: dict = field(default_factory=dict)      # run that made each part
    first_carry_periods: float = None           # ring periods at 1 GHz from div_rst's fall to the first carry

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            raw = json.loads(Path(path).read_text())
            return cls(corner=raw["corner"], vdd=float(raw["vdd"]), temp_c=float(raw["temp_c"]),
                       ring=Ring(**raw["ring"]), pump=Pump(**raw["pump"]), filter=Filter(**raw["filter"]),
                       fdc_error_count=float(raw["fdc_error_count"]), ring_noise=raw.get("ring_noise", {}),
                       reference_floor_dbc_hz=float(raw.get("reference_floor_dbc_hz", -150.0)),
                       sources=raw.get("sources", {}), first_carry_periods=first_carry(raw))
        except (OSError, KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from error

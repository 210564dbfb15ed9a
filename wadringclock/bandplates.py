"""Charge on the ring's floating band plates."""

from dataclasses import dataclass

import numpy as np


class PlateError(ValueError):
    pass


@dataclass
class Plate:
    offset: float
    coupling: float
    lowest: float
    residual: float

    def level(self, stage_volts):
        """Plate voltage with its stage node at stage_volts."""
        return self.offset + self.coupling * stage_volts


def fit(time, stage, plate, start, least_swing=0.5):
    """Plate against its stage node from start on, as plate = offset + coupling * stage.

    A plate whose switch is off is a floating node between the stage's capacitor and the switch's junction,
    so its charge is the offset at a stage level of 0 V.
    """
    time = np.asarray(time, dtype=float)
    stage = np.asarray(stage, dtype=float)
    plate = np.asarray(plate, dtype=float)
    if time.ndim != 1 or stage.shape != time.shape or plate.shape != time.shape:
        raise PlateError("time, stage and plate must be equal-length waveforms")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(stage)) and np.all(np.isfinite(plate))):
        raise PlateError("non-finite sample")
    keep = time >= start
    if np.count_nonzero(keep) < 3:
        raise PlateError(f"{np.count_nonzero(keep)} samples after {start:.4g} s, three or more needed")
    stage, plate = stage[keep], plate[keep]
    if np.ptp(stage) < least_swing:
        raise PlateError(f"the stage swings {np.ptp(stage):.3f} V, under {least_swing} V")
    coupling, offset = np.polyfit(stage, plate, 1)
    residual = float(np.sqrt(np.mean((plate - offset - coupling * stage) ** 2)))
    return Plate(float(offset), float(coupling), float(plate.min()), residual)

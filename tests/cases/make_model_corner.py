"""Writes model_corner.json, a made-up corner for the model's tests (not a measured one), and
model_corner_garbled.json, its first half."""

from pathlib import Path

import numpy as np

from wadringclock.model.params import BANDS, CornerParameters, Filter, Pump, Ring

VDD = 1.8
BAND_STEP = 1.12           # ratio of adjacent bands
BAND_ZERO_HZ = 430e6       # band 0 at VDD/4
TUNING = 0.55              # fractional rise of frequency per volt above VDD/4


def corner():
    vtune = np.round(np.linspace(0.3, 1.5, 25), 4)
    table = [BAND_ZERO_HZ * BAND_STEP**band * (1 + TUNING * (vtune - VDD / 4) - 0.05 * (vtune - VDD / 4) ** 2)
             for band in range(BANDS)]
    return CornerParameters(
        corner="tt", vdd=VDD, temp_c=27.0,
        ring=Ring(vtune_v=vtune.tolist(), f_hz=np.round(table).tolist()),
        pump=Pump(codes=[12, 127], current_a=[12.2e-6, 127.2e-6], noise_a2_per_hz=4e-23, noise_code=64),
        filter=Filter(r_ohm=10e3, c1_f=32e-12, c2_f=2e-12),
        fdc_error_count=0.004,
        ring_noise={"offset_hz": [1e4, 1e5, 1e6, 1e7], "l_dbc_hz": [-38.0, -68.0, -94.0, -114.0]},
        sources={"all": "made up by tests/cases/make_model_corner.py for the model's tests"},
    )


if __name__ == "__main__":
    whole = Path(__file__).with_name("model_corner.json")
    corner().save(whole)
    text = whole.read_text()
    Path(__file__).with_name("model_corner_garbled.json").write_text(text[:len(text) // 2])

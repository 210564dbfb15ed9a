"""Writes tests/cases/convex_ring.json for the logic bench's convex_ring_band_move case.

The rows are the ring's tuning curves at ss_hot (ss, 1.71 V, 125 C), read from the ringtune bench's plot
(schematic) at taps 0, 8, 16, 24 and 31, and shaped as in the window_end_band_move case at N = 16.
Run from the project's root with PYTHONPATH=. set.
"""

from pathlib import Path

from wadringclock.logicbench import window_end_ring
from wadringclock.model.params import CornerParameters, Filter, Pump, Ring, tap_volts

VDD = 1.71
TAPS = [0, 8, 16, 24, 31]
ROWS_MHZ = [
    [420, 455, 515, 575, 630],
    [460, 495, 560, 625, 685],
    [505, 545, 615, 685, 745],
    [565, 610, 690, 765, 825],
    [620, 670, 750, 830, 895],
    [715, 770, 860, 940, 1015],
    [830, 890, 980, 1075, 1150],
    [995, 1060, 1165, 1265, 1350],
]

plotted = CornerParameters(
    corner="ss_hot", vdd=VDD, temp_c=125.0,
    ring=Ring(vtune_v=[float(v) for v in tap_volts(TAPS, VDD)], f_hz=[[f * 1e6 for f in row] for row in ROWS_MHZ]),
    pump=Pump(codes=[12, 127], current_a=[9.6e-6, 100.9e-6]), filter=Filter(r_ohm=11.5e3, c1_f=35.2e-12, c2_f=2.2e-12),
    fdc_error_count=0.0,
    sources={"ring": "written by tests/cases/make_convex_ring.py from the ringtune bench plot at ss_hot (schematic)",
             "pump": "pump bench at ss_hot, codes 12 and 127 (schematic)", "filter": "first cut, 10% high"})
window_end_ring(plotted, 16, 3).save(Path(__file__).with_name("convex_ring.json"))

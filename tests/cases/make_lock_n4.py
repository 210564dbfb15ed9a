"""Writes tests/cases/lock_n4.txt: a locked N = 4 loop with known phase errors, edges and supply current."""

import numpy as np

vdd, n, f_ref, edge = 1.8, 4, 50e6, 50e-12
t_ref = 1 / f_ref
cycles = 12
stop = cycles * t_ref + 0.5 * t_ref

def wave(rises, width):
    corners = []
    for r in rises:
        corners += [(r - edge / 2, 0.0), (r + edge / 2, vdd), (r + width - edge / 2, vdd), (r + width + edge / 2, 0.0)]
    return corners

ref_rises = 5e-9 + t_ref * np.arange(cycles)
errors = np.array([1.5e-9, 0.5e-9, 20e-12, -40e-12, 25e-12, -10e-12, 30e-12, 15e-12, -20e-12, 5e-12, 10e-12, -5e-12])
div_rises = ref_rises + errors
out_period = t_ref / n
count = cycles * n + 2
out_rises = ref_rises[0] - out_period / 4 + out_period * np.arange(count) 
out_rises = out_rises + 5e-12 * np.sin(2 * np.pi * f_ref * out_rises)

signals = [wave(ref_rises, t_ref / 2), wave(div_rises, t_ref / 2), wave(out_rises, out_period / 2)]
times = sorted({0.0, stop} | {t for s in signals for t, _ in s if 0 <= t <= stop})
times = np.array(times)
columns = [times]
for s in signals:
    ts = np.array([0.0] + [t for t, _ in s])
    vs = np.array([0.0] + [v for _, v in s])
    columns.append(np.interp(times, ts, vs))
columns.append(np.full(times.size, 2e-3))
with open("tests/cases/lock_n4.txt", "w") as f:
    f.write(" time v(ref) v(div_out) v(clk_out) isupply\n")
    for row in zip(*columns):
        f.write(" " + " ".join(f"{x: .9e}" for x in row) + "\n")

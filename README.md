# wadringclock

wadringclock is an integer-N charge-pump PLL for SKY130 1.8 V systems on chip. It makes a 600 to 1000 MHz
clock from a 50 MHz reference with N from 12 to 20, at 1.71 to 1.89 V and -40 to 125 C. The oscillator is a
three-stage current-starved ring with eight bands. The loop bandwidth is held at 2 MHz by setting the pump
current from the ring's gain, which a second-order delta-sigma frequency-to-digital converter (FDC) measures
during calibration, reusing the loop's divider as its counter. Every circuit is a hand-written SPICE
subcircuit on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, simulated in ngspice.

```
 ref ──┬──► PFD ──► pump ──► filter ──vctrl──► calhold ──vtune──► ring (band[2:0]) ──osc──► buffer ──► clk_out
       │     ▲                  ▲                 ▲ tap, pre_tap            │
       │     └────── div_out ◄──┼──── divider ◄───┼─────────────────────────┘
       │                        │      ▲ mod[4:0]  │
       │                        │      │           └── ladders A and B (calibration only)
       └──► FDC: flip-flop (set by ref, cleared by the carry) ─► pump (+I_h, -I_gamma) ─► integrator ─► S/H ─► quantizer ─► y
                                       │                                                                         │
                                       └──── FDC logic (RTL): mod = N + 2y[n] - y[n-1], sinc2 decimator ◄─────────┘
```

## Results

All figures below are from transistor-level schematics simulated in ngspice (no layout is drawn yet), by
the sign-off run `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone, at the three corners of
the specification: tt (1.8 V, 27 C),
ss_hot (ss, 1.71 V, 125 C, resistors and capacitors high) and ff_cold (ff, 1.89 V, -40 C, low). The model
figures do not exist yet, because the phase-domain model is not built; those rows stand in `signoff/pending`.
The five `loop` rows are from the revised loop bench, run by `signoff sim signoff/pll.toml loop --corner C`
once at each corner.

| Row | Specification's limit | tt | ss_hot | ff_cold | Bench (schematic) | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at tap 0 | at most 600 MHz | 428.1 | 421.4 | 460.8 | ring | met |
| Highest frequency, band 7 at tap 31 | at least 1000 MHz | 1513.3 | 1352.0 | 1768.6 | ring | met |
| Overlap of adjacent bands, worst pair | at least 15% | 68.8 | 48.3 | 79.1 | ring | met |
| Static phase error, worst of 16 mismatch samples | at most 120 ps | 33.5 | 39.4 | 22.4 | pfdcp | met |
| FDC error, one 128-cycle reading at N = 20 | at most 0.05% | 0.0193 | 0.0205 | 0.0058 | fdc | met |
| Lock error over the last 10 reference cycles | at most 100 ps | 20.8 | 65.3 | 18.2 | loop | met |
| Output cycles over the last 10 reference cycles, less 10 N | 0 | 0 | 0 | 0 | loop | met |
| Phase step at the start of the run | at least 1000 ps | 2000 | 2000 | 1999 | loop | met |
| Reference spur at 1 GHz | at most -32 dBc (stretch -35) | -60.6 | -57.9 | -67.3 | loop | met, stretch met |
| Power at 1 GHz, FDC off | at most 14 mW at tt | 3.24 | 2.92 | 3.58 | loop | met |
| Bandwidth, phase margin, jitter, lock time, calibration, FDC model figures, model agreement | see the specification | | | | model | not built yet |
| Logic bench, reset test, flow violations and slack | see the specification | | | | logic, flow | not built yet |

Rows of our own configuration, which hold the fixes of the design review:

| Row | Limit | tt | ss_hot | ff_cold | Bench (schematic) |
|---|---|---|---|---|---|
| Pump up/down mismatch, codes 12 and 127, taps 0, 16 and 31 | at most 3% | 0.22 | 2.01 | 0.30 | pump |
| Held lock-window flag wrong at a reference edge (+5 ns, -5 ns, 0.3 ns) | 0 | 0 | 0 | 0 | phasebig |
| Divider count errors, moduli 9 to 23 and a 15 to 16 step | 0 | 0 | 0 | 0 | divider |
| clk_out rise and fall, 20 to 80%, 100 fF at 1 GHz | at most 120 ps | 45.0 / 37.1 | 54.8 / 46.9 | 37.6 / 29.1 | buffer |
| vtune settling to 1 mV after a tap step, filter precharged from another tap | at most 20 ns | 13.0 | 17.5 | 8.8 | calhold |

The pump gives 12.2 uA at code 12 and 127.2 uA at code 127 at tt (9.6 and 100.9 uA at ss_hot, 15.5 and
159.6 uA at ff_cold; pump bench), since its current follows VDD/R, as does the filter resistor. Run with its
test frequency forced in plain ngspice, the divider bench counts every modulus correctly up to 1.9 GHz at tt,
1.45 GHz at ss_hot and 2.4 GHz at ff_cold, and fails at 2.05, 1.6 and 2.8 GHz.

The closed loop is the whole `pll_analog` on transistors (about 1,500 MOSFETs, every block, the FDC powered
down), at N = 20 and 1 GHz. The `loop` bench first finds the band, the control voltage for 1 GHz and the ring
gain from short runs of the loaded ring at the corner, and sets the pump code for 2 MHz from that gain. It
then measures the preset in the loop's own deck, with the loop open and the reference held low, and steps the
filter's preset until the held ring runs within 0.25 MHz of 1 GHz. Both decks start the ring with its
floating band plates preset near their settled level, because from 0 V those plates take microseconds to
settle and the ring speeds up by 1 to 2% meanwhile (see `doc/design_notes.md`). The bench measures the pump
current, R, C1 and C2 at the corner and prints the unity-gain frequency that they give with the ring gain
(`expected_fc_mhz`). It closes the loop with a 2 ns phase step. Lock error is the largest phase error of
div_out against ref over the last 10 of 50 reference cycles.

| Corner | Band | Preset | Search, at the preset | Held ring in the loop deck | Ring gain | Pump code, current | Expected unity gain, phase margin |
|---|---|---|---|---|---|---|---|
| tt | 5 | 1.02982 V | 999.971 MHz | 1000.023 MHz | 609.7 MHz/V | 44, 44.42 uA | 2.03 MHz, 62.7 deg |
| ss_hot | 6 | 0.88153 V | 1000.111 MHz | 1000.175 MHz | 461.3 MHz/V | 61, 48.32 uA | 1.94 MHz, 62.0 deg |
| ff_cold | 4 | 1.03951 V | 1000.016 MHz | 1000.006 MHz | 778.0 MHz/V | 33, 42.09 uA | 2.12 MHz, 61.9 deg |

The figures are from the `loop` runs above (schematic); the phase margin is continuous-time, without the
reference sampling. `loop.run` in `benches/loop.py` returns the run's phase error against time after the step,
with the parameters above, for the comparison with the model.

![Lock transient at tt](doc/img/lock_transient.png)

Phase error and control voltages of the tt run of the `loop` bench (schematic), drawn by
`scripts/plot_lock.py` from the run's waveform file.

![Tuning curves](doc/img/tuning_curves.png)

Ring frequency of every band at taps 0, 8, 16, 24 and 31, loaded by the divider and the buffer, from
`signoff sim signoff/pll.toml ringtune --corner tt,ss_hot,ff_cold` (schematic), drawn by `scripts/plot_tuning.py`.

Wall times on this machine, which the aims of 20 minutes a loop corner and 30 minutes for CI do not yet meet.
The `loop` rows are from the runs above, made two corners at a time while the machine's 8 cores were fully
loaded (load average about 10). The other rows are from the CI run (8 cores, the benches of all corners at once).

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| `loop` bench (ring search, held preset, pump and filter, loop) | 46.5 min | 43.2 min | 48.7 min |
| its transistor loop run of 1 us, 20 ps steps | 32.1 min | 32.5 min | 35.5 min |
| `fdc` bench | 42.8 min | 38.4 min | 57.9 min |
| whole of `.ci/run` | 61.8 min | | |

## Verification

`make check` runs the unit tests of the measurement code (`tests/`), the RTL testbench of the FDC logic
(`rtl/tb/`, Icarus) and `signoff run signoff/pll.toml`. Two planted faults, each a patch that signoff applies
to a copy of the project, were caught in the CI run: the held lock-window flag taken from the wrong node of its
flip-flop (caught by the `phasebig` row at every corner) and the FDC modulus one sample late (caught by the
RTL testbench). The design review of the plan and the run that covers each finding are in
`doc/design_review.rst`, and each design failure met on the way is in `doc/design_notes.md`.

## What is not done yet

- The phase-domain model, and with it bandwidth, phase margin, jitter, lock time, calibration and the model's
  agreement with the transistor loop. The rest of the logic (sequencer, searches, gain calibration, lock
  detection, registers) and its OpenROAD flow. The ring's layout. Each is listed in `signoff/pending`.
- The transistor loop run takes 32.1, 32.5 and 35.5 minutes at tt, ss_hot and ff_cold on the loaded machine,
  over the specification's 30 minutes. It cannot be trimmed: the step's tail needs the whole 1 us (the continuous-time
  response, `loopgain.step_error` with the ss_hot run's parameters, gives 94 ps over the last 10 cycles of a
  0.9 us run), and 20 ps is the coarsest step that keeps 50 steps a ring period. If a CI run confirms the
  time, the specification's two-run form is needed.
- The ring's band plates float when their switch is off and take microseconds to settle from 0 V, so the
  ring's frequency drifts by up to 2% after every band change. The benches preset the plates; the ring, the
  band search and the ring's own benches do not handle it yet.
- Run times: the loop bench takes 43 to 49 minutes a corner against an aim of 20 (loaded machine), and the
  FDC bench 38 to 61 minutes in CI (ff_cold, second CI run). The FDC bench limits its time step to 40 ps
  (25 steps a ring period), where the loop bench uses 20 ps.
- The crossed corners (slow and cold, fast and hot at low supply) have been run for the ring only, in plain
  ngspice outside signoff.
- The ring's frequency at fixed control voltage rises by about 20% from -40 C to 125 C, which the band
  spacing does not budget yet (see `doc/design_notes.md`).

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the FDC logic for co-simulation, runs the closed transistor loop at the typical corner and draws the plots |
| `make check` | the unit tests, the RTL testbench and `signoff run signoff/pll.toml` at every corner |

The project needs these tools on the machine: ngspice 45 with d_cosim, Verilator (through ngspice's
vlnggen), Icarus Verilog, Tcl, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off
command installed on this machine. `signoff run` prints a verdict as its last line. Only SIGNOFF PASS is
signed off; SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which CI prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one block a file; `pll_analog.spice` connects them |
| `benches/` | ngspice decks and the command benches of `signoff/pll.toml` |
| `rtl/` | the FDC logic (SystemVerilog), its testbench and co-simulation build |
| `wadringclock/` | measurement code: edges, lock figures, FDC readings, ring search |
| `tests/` | unit tests of the measurement code; `tests/cases/` holds their inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table, plots |

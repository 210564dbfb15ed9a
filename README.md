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

| Row | Specification's limit | tt | ss_hot | ff_cold | Bench (schematic) | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at tap 0 | at most 600 MHz | 428.1 | 421.4 | 460.8 | ring | met |
| Highest frequency, band 7 at tap 31 | at least 1000 MHz | 1513.3 | 1352.0 | 1768.6 | ring | met |
| Overlap of adjacent bands, worst pair | at least 15% | 68.8 | 48.3 | 79.1 | ring | met |
| Static phase error, worst of 16 mismatch samples | at most 120 ps | 33.5 | 39.4 | 22.4 | pfdcp | met |
| FDC error, one 128-cycle reading at N = 20 | at most 0.05% | 0.0193 | 0.0205 | 0.0058 | fdc | met |
| Lock error over the last 10 reference cycles | at most 100 ps | 56.0 | 240.1 | 9.2 | loop | met at tt and ff_cold, pending at ss_hot |
| Output cycles over the last 10 reference cycles, less 10 N | 0 | 0 | 0 | 0 | loop | met |
| Phase step at the start of the run | at least 1000 ps | 1999 | 2000 | 1999 | loop | met |
| Reference spur at 1 GHz | at most -32 dBc (stretch -35) | -53.1 | -45.9 | -58.3 | loop | met, stretch met |
| Power at 1 GHz, FDC off | at most 14 mW at tt | 3.26 | 2.95 | 3.58 | loop | met |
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
down), at N = 20 and 1 GHz. The `loop` bench first finds the band and the control voltage for 1 GHz from short
runs of the loaded ring at the corner, sets the pump code for 2 MHz from the measured ring gain, presets the
filter to that voltage, and closes the loop with a 2 ns phase step. Lock error is the largest phase error of
div_out against ref over the last 10 of 50 reference cycles.

![Lock transient at tt](doc/img/lock_transient.png)

Phase error and control voltages of the tt run of the `loop` bench (schematic), drawn by
`scripts/plot_lock.py` from the run's waveform file.

![Tuning curves](doc/img/tuning_curves.png)

Ring frequency of every band at taps 0, 8, 16, 24 and 31, loaded by the divider and the buffer, from
`signoff sim signoff/pll.toml ringtune --corner tt,ss_hot,ff_cold` (schematic), drawn by `scripts/plot_tuning.py`.

The FDC bench was run again, alone, after its reading deck was trimmed (`signoff sim signoff/pll.toml fdc
--corner C`, schematic, with other work sharing the machine). The N = 12 run was made by hand with
`WADRINGCLOCK_FDC_N=12` set, which signoff/pll.toml does not use. Against the sinc2-weighted ring frequency, the
readings err by much less than against the run's plain mean, because the held ring's frequency still rises
during the run (see `doc/design_notes.md`).

| Run | error_pct | error in counts | against the sinc2-weighted ring | ring drift in counts | integrator excursion | wall time |
|---|---|---|---|---|---|---|
| tt, N = 20 | 0.0202 | 0.0041 | 0.0013 | 0.0054 | 0.601 V | 59.8 min |
| ss_hot, N = 20 | 0.0277 | 0.0056 | 0.0025 | 0.0080 | 0.528 V | 56.7 min |
| ff_cold, N = 20 | 0.0069 | 0.0014 | 0.0005 | 0.0019 | 0.751 V | 75.4 min |
| tt, N = 12 | 0.0030 | 0.0004 | 0.0007 | 0.0004 | 0.424 V | 41.0 min |

Wall times of the CI run on this machine (8 cores, the benches of all corners at once), which the aims of
20 minutes a loop corner and 30 minutes for CI do not yet meet:

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| `loop` bench (ring search and loop) | 26.1 min | 24.2 min | 29.3 min |
| its transistor loop run of 1 us | 19.8 min | 17.9 min | 22.6 min |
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
- Lock at ss_hot: after the 2 ns step the phase error is still 240 ps at the end of the 1 us run, because the
  tail set by the filter zero is slowest at that corner.
- Run times: in CI the loop bench takes 24 to 29 minutes a corner against an aim of 20. The FDC bench took 38 to
  61 minutes a corner in CI, and alone after its deck was trimmed 41 to 75 minutes on this machine, still against an
  aim of 20. The divider's transistors set most of it. The FDC bench limits its time step to 40 ps, where the
  other benches use 20 to 25 ps.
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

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
the sign-off run `signoff run signoff/pll.toml` at the three corners of the specification: tt (1.8 V, 27 C),
ss_hot (ss, 1.71 V, 125 C, resistors and capacitors high) and ff_cold (ff, 1.89 V, -40 C, low). The model
figures do not exist yet, because the phase-domain model is not built; those rows stand in `signoff/pending`.

| Row | Specification's limit | tt | ss_hot | ff_cold | Bench (schematic) | Status |
|---|---|---|---|---|---|---|
RESULT_ROWS

The closed loop is the whole `pll_analog` on transistors (about 1,500 MOSFETs, every block, the FDC powered
down), at N = 20 and 1 GHz. The `loop` bench first finds the band and the control voltage for 1 GHz from short
runs of the loaded ring at the corner, sets the pump code for 2 MHz from the measured ring gain, presets the
filter to that voltage, and closes the loop with a 2 ns phase step. Lock error is the largest phase error of
div_out against ref over the last 10 of 50 reference cycles.

![Lock transient at tt](doc/img/lock_transient.png)

![Tuning curves](doc/img/tuning_curves.png)

Wall times on this machine (8 cores, several runs at once): WALL_TIMES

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

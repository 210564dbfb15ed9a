# wadringclock

wadringclock is an integer-N charge-pump PLL for SKY130 1.8 V systems on chip. It makes a 600 to 1000 MHz
clock from a 50 MHz reference with N from 12 to 20, at 1.71 to 1.89 V and -40 to 125 C. The oscillator is a
three-stage current-starved ring with eight bands and a temperature-compensated V-to-I, whose fixed starving
current reaches the stages through a 160 kHz low-pass and its tuning current through large copies of ratio one to
three. The loop bandwidth is
held at 2 MHz by setting the pump current from the ring's gain, which a second-order delta-sigma
frequency-to-digital converter (FDC) measures during calibration, reusing the loop's divider as its counter.
Every circuit is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, res_high_po and
cap_mim_m3_1, simulated in ngspice. The control logic `pll_ctrl` is synthesisable SystemVerilog.

```
 ref ──┬──► PFD ──► pump ──► filter ──vctrl──► calhold ──vtune──► ring (band[2:0], lpf_bypass) ──osc──► buffer ──► clk_out
       │     ▲        ▲ icp[6:0]       ▲ tap, pre_tap            │
       │     └──── div_out ◄──── divider ◄──── mod[4:0] ◄────────┼──────────────┐
       │              │                                          │              │
       └──► FDC: flip-flop ─► pump (+I_h, -I_gamma) ─► integrator ─► S/H ─► quantizer ─► fdc_y
                      │                                                                   │
                      ▼                                                                   ▼
        pll_ctrl (clk_ref, and clk_div two ring periods after each carry): sequencer, searches, sinc2 readings, gain calibration, lock detect, registers
```

## Results

The figures below are from one run of `.ci/run` on a clean clone of commit efc95c9 (`signoff run
signoff/pll.toml`, 23 December 2026, with nothing else running on the machine), at the specification's three
corners: tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, resistors and capacitors high) and ff_cold (ff, 1.89 V,
-40 C, low). That run ended in SIGNOFF OPEN for signoff/pll.toml (35 of 42 items; the open ones are the FDC row
and the six flow rows, all listed) and SIGNOFF PASS for signoff/ring.toml, and its four faults were caught. The
ring is the drawn layout, extracted with its wiring capacitance by signoff, in every bench ("extracted"); the
other blocks are transistor-level schematics with estimated wire loads; model figures come from the
phase-domain model with block parameters measured on the same netlists in the same run. The FDC row runs
outside CI (`make fdc`).

| Row | Specification's limit | tt | ss_hot | ff_cold | Bench | Kind | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at tap 0 | at most 600 MHz | 353.2 | 265.3 | 477.3 | ring | extracted ring | met |
| Highest frequency, band 7 at tap 31 | at least 1000 MHz | 1419.2 | 1133.8 | 1846.2 | ring | extracted ring | met |
| Overlap of adjacent bands, worst pair | at least 15% | 86.1 | 81.7 | 89.1 | ring | extracted ring | met |
| Static phase error, worst of 16 mismatch samples at code 50 and at code 12 at taps 0, 16 and 31 | at most 120 ps | 87.7 | 94.0 | 86.5 | pfdcp | schematic | met |
| FDC error, one 128-cycle reading at N = 20, slow-corner cell delays on the modulus | at most 0.05% | 0.0036 | 0.0044 | not finished | fdc (`make fdc`, outside CI) | extracted ring | met outside CI at tt and ss_hot |
| Bandwidth (unity gain), worst over N = 12 to 20 | 1.6 to 2.4 MHz | 2.165 | 1.873 | 2.240 | model | model, extracted ring | met |
| Phase margin, worst over N | at least 50 deg | 61.46 | 60.50 | 59.90 | model | model, extracted ring | met |
| Calibration failures over N | 0 | 0 | 0 | 0 | model | model, extracted ring | met |
| Integrated jitter at 1 GHz, 10 kHz to 25 MHz (estimate) | at most 12 ps (stretch 9) | 6.06 | 5.05 | 5.28 | model | model, extracted ring | met, stretch met |
| Lock time from enable, FDC mode, worst over N and the band-move path | at most 15 us | 14.28 | 14.38 | 14.08 | model | model, extracted ring | met |
| Lock time from enable, fallback mode, worst over N | at most 15 us | 3.90 | 4.32 | 3.92 | model | model, extracted ring | met |
| FDC quantization error slope at M = 8 | 13.5 to 16.5 dB/octave | 15.78 | 15.78 | 15.78 | model | model | met |
| FDC integrator excursion with gamma = 0 | at least 100 LSB | 26040 | 26040 | 26040 | model | model | met |
| Lock error over ten reference cycles started near lock | at most 100 ps | 35.9 | 51.1 | 35.2 | loop, transistor run | extracted ring | met |
| Output cycles over those ten cycles, less 10 N | 0 | 0 | 0 | 0 | loop, transistor run | extracted ring | met |
| Phase step at the start of the settling run | at least 1000 ps | 1101 | 1103 | 1099 | loop, settling run | extracted ring with behavioural oscillator and divider | met |
| Reference spur at 1 GHz | at most -32 dBc (stretch -35) | -70.1 | -65.0 | -65.2 | loop, transistor run | extracted ring | met, stretch met |
| Power at 1 GHz, FDC off | at most 14 mW at tt | 7.59 | 7.03 | 9.49 | loop, transistor run | extracted ring | met |
| Model against transistors, phase-step response | at most 20% | 7.39 | 10.71 | 5.05 | loop, settling run | model and extracted ring with behavioural oscillator and divider | met |
| Logic bench failures and cases, 18 cases at each corner's first carry | 0 failures, at least 6 cases | 0 of 54 | | | logic | RTL with the model | met |
| Unknown outputs after reset | 0 | 0 | | | reset | RTL | met |
| Flow violations and slack | see the specification | | | | flow | | not built yet |

The loop settles to its lock point, the static phase error of the pump at its code, which the settling run
gives after the continuous-time loop's remaining tail is taken off: -1.7, -20.1 and +6.5 ps at tt, ss_hot and
ff_cold. The ten transistor cycles start 50 ps from that point toward zero phase, so the lock error includes the
decay of that offset. They went from +49.6 to -23.8 ps (tt), +50.9 to -28.8 ps (ss_hot) and -50.3 to -4.6 ps
(ff_cold) measured from the lock point, where the held ring alone would have drifted -4.5, -9.5 and +1.0 ps.
At ff_cold the loop settles in band 3 at code 21, where the ring takes more current, hence the 9.5 mW.

Bandwidth and phase margin are judged with the specification's FDC error bound added to each reading with the
worse sign. Calibration absorbs the drawn ring's higher gain (its tuning starvers carry twice their mirrors'
current): the pump codes fall and the bandwidth stays where it was on the schematic ring.

| Figure (model) | tt | ss_hot | ff_cold |
|---|---|---|---|
| unity-gain frequency over N, FDC mode, drawn ring, CI run of efc95c9 (MHz) | 1.934 to 2.165 | 1.873 to 2.129 | 1.942 to 2.240 |
| the same on the schematic ring, CI run of 11e6b2b (MHz) | 1.938 to 2.146 | 1.891 to 2.117 | 2.054 to 2.238 |
| unity-gain frequency over N, fallback mode, drawn ring (MHz) | 1.790 to 2.278 | 1.184 to 1.638 | 2.922 to 3.564 |
| the same on the schematic ring (MHz) | 1.787 to 2.112 | 1.035 to 1.555 | 2.849 to 3.114 |
| pump codes chosen over N, drawn ring | 20 to 33 | 27 to 50 | 14 to 25 |
| ring Kvco at the lock point over N, from the RTL's calibration, drawn ring, CI run of 570c77b (MHz/V) | 679 to 1054 | 547 to 863 | 965 to 1199 |
| jitter by source, ring / resistor / pump / reference and divider (assumed floors), drawn ring, CI run of efc95c9 (ps) | 5.61 / 1.88 / 1.24 / 0.30 | 4.69 / 1.40 / 1.19 / 0.29 | 4.82 / 1.54 / 1.44 / 0.31 |
| ring L(1 MHz) at 1 GHz, free-running, drawn ring (dBc/Hz) | -91.2 | -93.5 | -91.8 |
| bias chain at 1 MHz, FM check / ISF estimate, drawn ring (dBc/Hz) | -94.0 / -92.0 | -97.8 / -95.2 | -94.0 / -92.5 |
| bias chain at 1 MHz, FM check against the ISF estimate, drawn ring (dB) | 2.06 | 2.52 | 1.48 |

The fallback table's reset values come from the tt block runs on the drawn ring (`make params`), so the fallback
mode holds 1.8 to 2.3 MHz at tt and spreads to 1.18 MHz at ss_hot and 3.56 MHz at ff_cold, while the FDC mode
stays within 1.87 to 2.24 MHz over every N and corner. At tt the band search now takes band 4 for N = 18, where
it took band 5, and that moves the fallback mode's lowest bandwidth there from 1.879 to 1.794 MHz (the RTL's
fallback sequences on the tt parameters of the CI run of 570c77b, before and after the divider's short first count, model).
The short first count adds about one divider edge to the first trial's 32-cycle window.

The ring's noise budget by device (model bench, tt, CI run of eb906b5, extracted ring, the same jitter figures in the CI run of 570c77b, whose devices the
extraction numbers) is led by the tuning chain's nfet mirror: the four fingers of xntunediode take 6.0% each
and the two of xntunecopy 8.2% each of the free-running L(1 MHz), then the bias block's xn1 3.6% and the two fingers of xstand 2.8% each
(devices named by reading each one's nets in the extracted netlist); the whole ring gives 5.60 ps through the loop at N = 20.
The FM check from the gate lines' frequency sensitivity is the second method beside the ISF estimate for the
bias chain (row above).

The pump's noise by device comes from the model bench's pump noise deck of the CI run of efc95c9 at tt (code 48,
both switches held on, schematic), rerun in plain ngspice with a summary count. Its output current noise is 10.4
pA/rtHz at 1 MHz, of which the DAC's sink units take 32% (xsink5 21.3%, xsink4 10.7%), the DAC bits' minimum-size
pass gates 28% (xbit5.xtg_pn 19.1%), the sink diode xndiode 18.9%, the source units 8.7%, xp_refn 5.5% and the
bias block 3.0%; the trim amplifier's devices and tails take 0.65% together. No second method was run for the
pump's share of the jitter (1.24 ps at tt in the table above).

Rows of our own configuration, which hold the fixes of the design review, from the same CI run.

| Row | Limit | tt | ss_hot | ff_cold | Bench (schematic) |
|---|---|---|---|---|---|
| Static phase error, worst of 32 mismatch samples, as in the specification's row | at most 120 ps | 87.7 | 101.2 | 86.5 | pfdcp |
| Pump up/down mismatch, codes 12 and 127, taps 0, 16 and 31 | at most 3% | 0.06 | 1.06 | 0.13 | pump |
| Held lock-window flag wrong at a reference edge (+5 ns, -5 ns, 0.3 ns) | 0 | 0 | 0 | 0 | phasebig |
| Divider count errors, moduli 9 to 23 and a 15 to 16 step | 0 | 0 | 0 | 0 | divider |
| clk_out rise and fall, 20 to 80%, 100 fF at 1 GHz | at most 120 ps | 45.0 / 37.1 | 54.8 / 46.9 | 37.6 / 29.1 | buffer |
| vtune settling to 1 mV after a tap step, filter precharged from another tap | at most 20 ns | 13.0 | 17.4 | 8.8 | calhold |
| Drift margin to the pump's window after a move across -40 to 125 C | at least 0 mV | 431.4 | 408.2 | 403.8 | drift |
| Bias chain at 1 MHz, ISF estimate against the FM check | at most 3 dB | 2.06 | 2.52 | 1.48 | model (model) |
| Logic clock edges not two ring periods after the carry's | 0 | 0 | 0 | 0 | divider |

The FDC bench starts its reading from the circuit's own operating point, found in a run without device bypass,
and since the split ring its reading deck runs without device bypass too: with it, the bypassed devices' stale
gate charges pumped the ring's fixed line (800 kohm then) and the held ring climbed by 12% over a reading.

The drift margin fell from 536.4, 515.7 and 503.4 mV (CI run of f6de093) when the pump's steering switches
were made smaller, which narrows the pump's working window at both ends.

In this CI run the `loop` bench took 44.2, 45.2 and 52.8 minutes at tt, ss_hot and ff_cold, of which the ring
table took 14.0 to 15.1, the settling run 5.0 to 7.6 and the ten transistor cycles 8.5 to 9.2. The expected
unity-gain frequencies from the measured Kvco and Icp were 1.99, 1.90 and 2.06 MHz. The bench runs added up to
480.4 minutes and CI's wall time was 105 minutes on 8 cores, with nothing else running, against aims of 200 and
35 (listed under run times).

## Operation

After `CTRL.enable` the sequencer holds the ring at V_mid (tap 16), searches the band by counting divider
edges over 32 reference cycles, and in FDC mode searches the pair of ladder taps that brackets N f_ref from
the sign of the FDC's samples. It then takes two 128-sample sinc2 readings, A at tap k and B at tap k + m, and
sets the pump code to KCAL N m / (r_B - r_A). The FDC's samples are registered on `clk_div`, which the divider
raises two ring periods after each carry, once the quantizer has decided, and the next modulus N + 2y[n] - y[n-1]
is registered on the same edge, nhalf + 1 ring periods before the divider latches it. Each FDC step releases the
divider on a falling edge of `clk_ref`, two cycles after a tap step's tap changes (50 ns) and five cycles into a
reading. The divider leaves reset with its first carry about two ring periods after the release (1.90, 2.02 and
1.81 periods at 1 GHz at tt, ss_hot and ff_cold, divider bench of `make first-carry` on e3827f9, schematic), so the count that this carry starts
is two periods short and the second carry comes where the running FDC holds it, and the phase detector is
enabled only after the first `clk_div` edge when the loop closes. The filter is precharged to the closing tap during the
readings, so the loop closes with a small phase step and settles in about 50 reference cycles. Fallback mode
skips the tap search and the readings and takes the code from the per-band table, scaled by N/16.
When the tap search ends at a window end, the band moves one step toward N f_ref and the search runs again once,
starting at its second step on the half of the new band next to the old one, since the band search read that
band's V_mid beyond the target. Calibration falls back to the table and sets `cal_fail` when the tap search ends
at a window end twice, a reading exceeds 0.75 count, or the code falls outside 12 to 127. `locked` is set after 16 reference cycles in
a row without the held `phase_big` flag, and 4 cycles with it in 8 restart the sequence at the band search.
A lock wait that has not found lock after 128 cycles also restarts at the band search (or at the step after it
when the band is overridden). The second such time-out sets `lock_fail` and leaves the loop closed in the lock
wait, where a late lock still sets `locked`. `lock_fail` clears at the next start-up.
The output `lpf_bypass` closes the bypass of the ring's fixed-current low-pass from enable until the band search
ends, so the bypass is open before the first tap step and, in fallback mode, before the loop closes. Every
start-up and band search closes it again, after a restart or a loss of lock too.

| Step | Reference cycles |
|---|---|
| start-up, ring at V_mid | 16 |
| band search, three trials of 34 | 102 |
| tap search, four steps of 21 and a last step of 37 for each tap of the pair | 158 (100 more with a band move) |
| readings A and B | 2 x 136 |
| gain calibration | 11 |
| close, settle and lock detection | about 66 |

The worst FDC sequence takes 727 cycles (14.54 us) against the specification's 15 us.

![Lock sequence](doc/img/lock_sequence.png)

Enable to lock in FDC and fallback modes at N = 20, drawn by `scripts/plot_sequence.py` from the RTL on
Verilator against the behavioural plant with the typical parameters (model), by `scripts/plot_sequence.py
wadringclock/model/data/tt.json --n 20`, with the RTL and plant of 570c77b. The parameters come from the tt block runs of the ring of
this release (`make params`), and the plant's divider gives its first carry 1.90 ring periods after each
release, as the tt divider bench does (`make first-carry`).

### Registers

Registers are on an APB-style port (psel, penable, pwrite, paddr, pwdata, prdata, pready) clocked by
`clk_ref`, with byte addresses.

| Address | Name | Access | Fields (reset) |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] enable (0), [1] mode, 0 FDC and 1 fallback (0), [2] restart (pulse, reads 0), [3] band_override (0), [4] icp_override (0) |
| 0x04 | N | RW | [4:0] n (20), clipped to 12 to 20 and taken at the next start-up |
| 0x08 | STATUS | RO | [0] locked, [1] cal_done, [2] cal_fail, [5:3] band, [12:6] icp, [13] lock_fail, [19:16] sequencer state |
| 0x0C | KCAL | RW | [15:0] (3076) |
| 0x10 + 4b | ICP_TABLE0 to 7 | RW | [6:0] pump code of band b for N = 16 (from `rtl/icp_table.svh`) |
| 0x30 | CAL_TAPS | RO | [4:0] tap of reading A, [12:8] tap of reading B, [18:16] m |
| 0x34, 0x38 | CAL_READ_A, CAL_READ_B | RO | [13:0] signed, 1/4096 count |
| 0x3C | OVERRIDE | RW | [2:0] band, [14:8] icp, used while the override bits of CTRL are set |

Sequencer states are 0 idle, 1 start-up, 2 band search, 3 tap search, 4 reading A, 5 reading B, 6 gain
calibration, 7 close, 8 lock wait and 9 locked. KCAL = 3076 gives 2 MHz with R = 10 kohm, C1/C2 = 16 and a
pump step of 1 uA at 1.8 V, with the readings in 1/4096 count and a tap step of VDD/64. VDD and the absolute
resistance cancel, because the taps and the pump's reference both follow them. The table's reset values are
generated by `scripts/icp_table.py` from the typical parameters.

## Model

The phase-domain model in `wadringclock/model/` takes every parameter from block runs at the same corner: the
ring's frequency at nine taps of every band, the pump's current at every single-bit code and at composite
codes with its output noise, R, C1 and C2 fitted from an AC run of the filter, and the ring's phase noise from
its impulse sensitivity function (32 kicks of +2 fC and of −2 fC) and each device's `.noise` at 24 points of its
cycle, checked for the bias chain against the starving gate lines' frequency sensitivity. The loop
gain uses the exact sampled form of the phase detector. The calibration repeats the RTL's choice of band and
taps, and the bandwidth is judged with the specification's FDC error bound added to each reading with the worse
sign. Lock times come from the RTL itself, run through cocotb against the behavioural plant at the corner's
parameters. The equations and their checks are in `doc/model.md`.

Each device's `.noise` is read at each offset from its own spectrum and taken on its own: its slow part with the
square of the cycle mean of its ISF-weighted amplitude, its white part (what is left at 1 GHz) with the cycle
mean of its weighted density, and the devices are added in power. The model bench prints the ten largest devices
with their shares at 1 and 10 MHz and their jitter through the loop, the ring's own jitter (`ring_jitter_ps`) and
L(1 MHz). Beside the estimate it prints an FM check of the bias chain: each starving gate line's frequency
sensitivity from short transients of about 3 mV, times the lines' `.noise` at the bias chain's operating point.

![Phase noise by source](doc/img/phase_noise.png)

Closed-loop phase noise of each source at 1 GHz at tt, drawn by `scripts/plot_noise.py` from the `model` bench
of the clean-clone CI run of 11e6b2b (model, an estimate from device noise; the reference floor of -150 dBc/Hz is
assumed). The ring gives 5.23 ps of the 5.62 ps, led by the tuning chain's diodes and copies (xntunediode 1.8 ps,
xntunecopy 1.5 ps, xtunediode 1.3 ps) and the bias core's xn1 (1.6 ps) and xfixdiode (1.0 ps), whose flicker
passes the fixed lines' 160 kHz low-pass and is taken out by the loop above it.

## Transistor loop

The whole `pll_analog` on transistors (about 1,300 MOSFETs, every block, the FDC powered down) took 36 to 38
minutes a corner for its 43 to 46 reference cycles on the split ring, past the specification's 30, so the `loop`
bench runs the specification's two-run form at N = 20 and 1 GHz. It first finds the band, the control voltage
and the ring's gain from short runs of the ring, sets the pump code for 2 MHz, and measures the preset in the
loop's own deck with the loop open (the held run, which also gives the divider's delay and edge).

- The settling run keeps the bias, phase detector, pump, filter, control hold and the reference's 50 ohm on
  transistors, with a behavioural oscillator and divider fitted at the corner: the band's table curve, scaled to
  the search's Kvco and moved to the held run's frequency at the preset, into a phase integrator, and a divider
  edge with the held run's delay and rise time. It starts with a 1.1 ns phase step and runs until the
  continuous-time loop with the corner's own Icp, Kvco, R, C1 and C2 leaves at most half the lock limit over the
  last 10 cycles. It gives the step and the step response against which the model is compared.
- The loop settles to its lock point, the pump's static phase error at its code. The bench takes it as the
  settling run's mean error over its last five reference edges, less the continuous-time loop's tail there,
  and prints it (`lock_point_ps`).
- The transistor run is the whole deck for ten reference cycles from the held preset, with the divider's first
  edge 50 ps from the lock point toward zero phase. Nothing that follows `lpf_bypass` in the ring is preset from
  the ring's start run, whose bypass is closed. It gives the lock error (the largest phase error over the ten
  cycles), the count, the spur and the power, and the bench fails unless the error, measured from the lock
  point and net of the held ring's computed drift, starts near the placed offset and ends smaller.

![Lock transient at tt](doc/img/lock_transient.png)

Phase error and control voltages of the ten transistor cycles of the `loop` bench at tt, started 50 ps from the
lock point (+0.4 ps), from the CI run of dad86d2 on a clean clone (extracted ring, the other blocks schematic),
drawn by `scripts/plot_lock.py`. The error rises from -49 ps and settles near -4.6 ps, about 5 ps from the lock
point, by the eighth cycle. The kicks on vctrl are the pump's pulses at each reference edge.

## Ring and drift

![Tuning curves](doc/img/tuning_curves.png)

Ring frequency of every band at five taps, loaded by the buffer and the divider's clock gate and driver, from
the `ringtune` sweep of `sweeps/plots.toml` at each corner on the drawn ring (extracted), with the same sweep on
the schematic drawn faint behind it (`signoff sim` on eb906b5, drawn by `scripts/plot_tuning.py`; `make plots`
makes both). The schematic has no wire loads now, so the faint curves show what the wiring of the layout costs.

Each stage is starved by two pairs of devices. The fixed pair carries the floor current less the V-to-I's
replica current at V_mid, copied onto the gate lines `nfix` and `pfix` through 200 kohm and 5 pF (a 160 kHz
corner, a twelfth of the loop's 2 MHz), so the loop takes out most of the bias chain's flicker that passes the
lines. A switch across each resistor, closed while `lpf_bypass` is high (from enable until the band search
ends), settles the lines within the start-up; the nfix line sits near 1.1 V, so its switch is a pfet and an
nfet side by side. The tuning pair carries the degenerated V-to-I's current on `ntune` and `ptune` through large
copies of ratio one to three, together with a standing copy of the fixed current (`xstand`), which keeps the
tuning chain fast where the V-to-I is off at the low taps. The fixed starvers are narrow (6/0.9 um nfet and
14.4/0.3 um pfet, 0.3 of their first width), because wide ones stored enough channel charge on the stages' supply nodes that the
fast bands slowed as their current rose. Each band plate is held at VDD/2 through 51 kohm while its switch is
off, from a level of 25 kohm and 0.1 pF that follows its bit within a few ns, so the ring settles within the tap
search's first delay after a band change. At 1 GHz at tt the bias, ring and
buffer took 5.35 mW in band 7, 7.12 mW in band 6 and 9.14 mW in band 5, against 1.6 mW for the first ring (plain
ngspice staircase on the split ring before its lines and plate levels changed, schematic); the plate levels now
draw 36 uA for each bit that is off, up to 0.19 mW in band 7. The whole loop at 1 GHz takes 6.41 mW at tt (loop
bench, CI run of 11e6b2b).

The ring's floor current falls with temperature and a replica of the V-to-I device returns its current at
V_mid, so a lock closed at one end of the temperature range holds at the other. The `drift` bench sets the
band at V_mid as the band search does and the control voltage for the target at one temperature end, moves to
the other end, and measures the margin to the edge of the pump's working window (the span of vctrl where the
pump's up and down currents at code 127 stay within 10% of their values at V_mid). It covers 1.71 and 1.89 V,
both directions, 600, 800 and 1000 MHz and a target half-way between two bands.

The `ringhold` bench (`make ringhold`, outside CI) runs the bias, the ring and the buffer into 100 fF from enable
through the sequence's timing as the RTL counts it: the band bits step through the band search's trials at V_mid
to the band nearest 1 GHz, `lpf_bypass` opens as the band search ends (2.36 us), and vtune then holds the tap
nearest 1 GHz through both readings. The mean frequencies over reading A's samples (5.63 to 8.17 us) and reading
B's (8.35 to 10.89 us) are taken from the ring's edges, and their difference in counts of 50 MHz must stay within
0.002. The same bench changes the band from 3 to 4 and from 4 to 3 at V_mid (every plate switches) as the bypass
opens, and reads the ring over the tap search's first sample, 50 to 70 ns after the change, against its settled
frequency, which must be within 0.05%.

| Row (ringhold bench, schematic) | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Held ring's drift between readings A and B | at most 0.002 count | 0.000040 | 0.000080 | 0.000014 |
| Ring at the first tap-search sample after a band change, against settled | at most 0.05% | 0.0212 | 0.0300 | 0.0174 |

These are from `signoff sim sweeps/ringhold.toml ringhold` at each corner on the ring of 11e6b2b (26 to 37
minutes a corner), when the sequence released the divider one cycle earlier, so the readings began 20 ns earlier
and the first sample was read 30 to 50 ns after the band change; the bench has not been run on the later timing. The ring before its low-pass drifted 0.0067 count at tt from its floating band plates, the
first split ring 0.0304 count at ss_hot, and the ring with 800 kohm lines 0.00307 count at tt, from the lines'
relaxation through their 4 us time constant after the bypass opens; the lines are now 200 kohm.

## Ring layout

![Ring layout](doc/img/ring_layout.png)

The ring is drawn in Magic by `layout/ring.tcl` (`make layout` writes `build/ring.gds`), which places the kit's
device generators at fixed coordinates and draws every wire itself, with the helpers of `layout/devs.tcl`. The
bias half (`layout/ring_bias.tcl`: enable decode, V-to-I with its replica and V_mid, floor current, fixed and
tuning mirrors, and the two 5 pF low-pass lines) lies left of a vdd and a vss spine; the three stages, the band
bank, the plate levels, the band decode and the output driver (`layout/ring_core.tcl`) lie right of them. Each
stage is a column of 15.5 um with its seven bank units and three plate holds beneath it, so the 21 units, each
with its switch beside it, form one array. The three ring nodes run on met3 tracks of the same length across
all three columns, so the return from stage 3 is wired like the other two nodes.

| Figure | Value | Run |
|---|---|---|
| Area (`ring.area_um2`) | 39347 um2 (286.9 x 137.2 um) | signoff run of signoff/ring.toml on cda6eea and in the CI run of eb906b5 |
| Wiring capacitance (`ring.wiring_fF`) | 2581 fF | same run, extracted (C only) |
| Wiring of each ring node, n1 / n2 / n3 | 35.3 / 35.8 / 35.9 fF | `signoff extract` of the same layout |
| DRC (kit's KLayout deck and Magic's full rules) | zero errors | same run |
| LVS (netgen) | match | same run |
| Band 7 at tap 31, tt / ss_hot / ff_cold | 1419.2 / 1133.8 / 1846.2 MHz (at least 1000) | same run, extracted |
| Band 0 at tap 0, tt / ss_hot / ff_cold | 353.2 / 265.3 / 477.3 MHz | same run, extracted |
| Layout fault (one band switch's drain left off its capacitor) | caught by LVS | same run |

`signoff run signoff/ring.toml` ended in SIGNOFF PASS in both runs. Drawn, each ring node carries about 35 fF of wiring
against the 4 fF that the schematic estimated, and on the currents set for the schematic the top band ran 31%
slow at tt. The tuning starvers now carry twice their mirrors' current (the fixed ones are unchanged, which
keeps band 0 under 600 MHz at ff_cold), and `analog/ring.spice` has lost its estimated wire loads; every bench
of `signoff/pll.toml` and of the sweeps simulates the extracted ring.

## Verification

`make check` runs the unit tests (`tests/`), the RTL testbenches (`rtl/tb/`, Icarus), `make layout` and
`signoff run` whole on both configurations, `signoff/pll.toml` and `signoff/ring.toml`. The `logic` bench runs
18 cases of `pll_ctrl` on Verilator through cocotb around the behavioural plant, each once with the divider's
first carry after release of tt, ss_hot and ff_cold (`wadringclock/model/data/first_carry.json`, written by `make
first-carry` from the divider bench), so 54 in all. Among them are FDC mode at N = 12, 16 and 20, fallback, a gain that calibration
cannot reach, a target between taps 29 and 30, a band move at a window end, a ring 3 counts slow at N = 12, loss
and regain of lock, a restart in a reading and the register overrides. Lock is judged as ten carries within the
lock row's 100 ps, reached within 15 us of enable (the gain that calibration cannot reach leaves a ring outside
every corner on the table's code, and is judged by the detector's 1 ns window). Six cases replace the plant's
`phase_big` with a pattern and expect an exact outcome:

| Case | phase_big | Expected |
|---|---|---|
| flags_alternate | every other cycle, after lock | lock lost at the rising edge after the fourth flag |
| flags_four_in_eight | 4 of every 8, after lock | lock lost at the rising edge after the fourth flag |
| flags_three_in_eight | 3 of every 8, after lock | lock held for 64 cycles |
| settle_flag_every_16 | one flag after every 15 clean cycles, from enable | never locked, `lock_fail` after two lock waits |
| fallback_override_flag_every_12 | one in 12, fallback with the band forced | never locked, `lock_fail`, `cal_fail` clear |
| wrong_override_band | from the plant, a band forced that cannot reach N f_ref | never locked, `lock_fail` and `cal_fail` |

Two mutants of the lock detector were run against these cases on scratch copies (not in CI): losing lock
after four flags in a row failed flags_alternate, and a clean count that a flag does not clear failed
settle_flag_every_16 and fallback_override_flag_every_12. The `reset` bench checks in Icarus that every
output of `pll_ctrl` is known after reset.

The `[[fault]]` entries, each a patch that signoff applies to a copy of the project, were all caught in the
clean-clone CI runs of 36381f2, 3a09dff and 11e6b2b (3 slips, one of them checked by two tests), and the ring's
layout fault in the runs of signoff/ring.toml. In the CI run of eb906b5 the logic bench's own failure (since
mended) left the modulus fault's logic-bench entry nothing to catch, so signoff failed it. In the CI run of
dad86d2 and in that of 570c77b every fault was caught:

| Fault | Caught by |
|---|---|
| held lock-window flag taken from the wrong node of its flip-flop | `phasebig` row at every corner |
| bit 5 of the pump DAC drawn at the weight of bit 4 | `model` bandwidth row at every corner |
| FDC modulus one sample late | RTL testbench, and the `logic` bench's failures row |
| one band switch's drain left off its capacitor in the ring's layout | LVS of signoff/ring.toml (its runs on cda6eea and eb906b5) |

The design review of the plan and the run that covers each finding are in `doc/design_review.rst`, and each
design failure met on the way is in `doc/design_notes.md`. The crossed corners (ss at 1.71 V and -40 C, ff at
1.71 V and 125 C, and the passives against the transistors) were run once on the schematics by `make
crossings`. Every row holds there except the control hold's settling at ss, 1.71 V, -40 C (28.5 ns for the
bench's step from tap 6 to tap 16, against the project's 20 ns), and the figures are in `doc/crossings.md`. Those runs were made on the first ring; the split
ring has not been run at the crossings yet.

## What is not done yet

Each item is in `signoff/pending` with its figures.

- The transistor FDC bench does not run in CI. On the drawn ring a reading took 173.8 and 154.3 minutes at tt
  and ss_hot beside other runs and reads 0.00359% and 0.00438% against 0.05% (`signoff sim` of sweeps/fdc.toml
  on eb906b5, extracted ring); the ff_cold reading was not finished. A leaner divider and the tap decode in the
  logic are the levers.
- The `ringhold` bench has not been rerun on the drawn ring, nor on the sequence that releases the divider a
  cycle later.
- The logic's OpenROAD flow (with the modulus path's maximum-delay constraint) and the datasheet.
- Run times: CI's wall time in the CI run of efc95c9, with nothing else running, was 105 minutes on 8 cores
  against an aim of 35, and its bench runs added up to 480.4 minutes against an aim of 200 (42.0 and 181.0 in
  the CI run of d919bd8, made on another day). Every bench slowed, the ring-only ring table in the loop bench
  too (14.0 to 15.1 minutes, where the whole loop bench took 17.3 to 22.9 before). On this machine one pfdcp
  sample took 31.3 s with the earlier pump and 34.7 s with the present one, run alone. A 2-core machine has
  not been tried.
- The pump's nominal fixed charge at tap 0 is 0.69 fC at tt, past the 0.39 fC that the error budget allows
  it; the static phase error holds over 32 mismatch samples with 19 ps of margin (ss_hot).
- At the ss, 1.71 V, -40 C crossing the static phase error is 93.1 ps with nominal devices (code 12, tap 31);
  no mismatch samples were run there (Crossed corners, Rows).
- The FDC's first samples start 1.5 to 1.9 steps from where the running FDC holds its integrator, and the
  integrator swings 0.639 V at tt on the drawn ring against the 0.625 V planned.
- Below tap 5 the ring's gain grows faster than the tap search's m rule allows for, so a few targets there
  fall back to the table (model sweep of the rule over the typical parameters before their regeneration).
- At the crossed corners the control hold settles in 28.5 ns for the bench's step from tap 6 to tap 16 at ss,
  1.71 V, -40 C, and the transistor FDC bench was not run there. Neither the split ring nor the drawn ring has been run at the crossings.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the project's Python environment (`.venv`, from `requirements.txt`) and the FDC logic for co-simulation, runs the closed transistor loop at the typical corner and draws the plots |
| `make check` | the unit tests, the RTL testbenches and `signoff run signoff/pll.toml` at every corner, in the same environment |

Every recipe runs with `.venv/bin` first on its path and with pipefail, so a bench that fails stops `make`
even where its output is piped into `tee`.

Other targets are `make params` (the typical parameters and the fallback table from tt block runs), `make
first-carry` (the divider's first carry after release at the three corners, which the logic bench uses),
`make ringhold` (the held ring from enable through the calibration sequence at the three corners, outside CI),
`make fdc` (the transistor FDC reading at the three corners, outside CI, over an hour a corner) and `make
crossings` (block benches at the crossed corners, outside CI).

The project needs these tools on the machine: ngspice 45 with d_cosim, Verilator (through ngspice's vlnggen
and cocotb), Icarus Verilog, Tcl, Python 3.11 with its venv module (`make` installs the packages of
`requirements.txt` into `.venv` from PyPI), and `signoff`, the
sign-off command installed on this machine. `signoff run` prints a verdict as its last line. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the list in `signoff/pending`, which CI prints
together with the sum of the bench runs and its own wall time.

## Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one block a file; `pll_analog.spice` connects them |
| `benches/` | ngspice decks and the command benches of `signoff/pll.toml` |
| `rtl/` | `pll_ctrl` and its modules (SystemVerilog), testbenches and the co-simulation build |
| `wadringclock/` | measurement code, the behavioural plant and the logic's cocotb testbench |
| `wadringclock/model/` | the phase-domain model, the block measurements and the typical parameters |
| `tests/` | unit tests; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `sweeps/` | configurations outside sign-off: plots, typical parameters, crossed corners |
| `doc/` | design notes, the design review table, the model's notes, plots |

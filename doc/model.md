# Phase-domain model

The model lives in `wadringclock/model/` and takes every block figure from a `CornerParameters` set, which the
block benches measure at the corner. It gives the bandwidth, phase margin, calibration, jitter and FDC rows of the
specification, and the phase-step response that the transistor loop is compared with.

## Loop

The open-loop gain of the charge-pump loop with R in series with C1, and C2 across both, is

L(s) = A (1 + s τz) / (s² (1 + s τp)), with A = Icp Kvco / (N (C1 + C2)), τz = R C1 and τp = R C1 C2 / (C1 + C2).

The phase detector samples once a reference period, so we use the exact sampled form. A phase error e[n] puts a
charge Icp T e[n] / 2π on the filter, and L(z) is T times the z-transform of the impulse response of L(s) taken at
kT for k ≥ 1:

L(z) = T A [T w / (1 − w)² + (τz − τp)(w / (1 − w) − p w / (1 − p w))], with w = 1/z and p = exp(−T / τp).

Bandwidth is the unity-gain frequency of L on the unit circle, and the phase margin is read there. The closed-loop
−3 dB frequency and the peaking of L / (1 + L) are printed beside them, as is the phase margin of the older form
L(s) exp(−s T/2).

Note that the two forms differ by about 6° at 2 MHz. The delay form charges half a reference period on top of the
C2 pole, while in the sampled loop most of the pole's lag falls inside the period that the sampling already costs.
The sampled form was checked against a loop stepped in time with a tri-state PFD, real pump pulse widths and the
filter's own equations. Over 39 reference cycles after a phase step of 40 ps or 2 ns the two differ by at most
0.9% and 1.3% of the step (`tests/test_model_loop.py`, model), so we take the delay form as pessimistic.

The phase-step response is E(z) = 1 / (1 + L(z)) applied to the step, read at each reference edge.

## Calibration

The model repeats the sequencer's choices from the ring table. The band is the one whose frequency at VDD/2 is
nearest N f_ref, the tap pair k, k + 1 brackets N f_ref (one band move is allowed when it does not), and m is the
largest of 1 to 4 that keeps tap B within 0.6 count of N. When k + m exceeds 31 the readings are taken at k + 1 and
k + 1 − m. Each reading is the ring's count above N, moved by the reading error and rounded to 1/4096 count. The
code is round(KCAL N m / (r_B − r_A)) with KCAL = 3076, and the difference takes its sign from the order of the taps.
Calibration fails when a reading exceeds 0.75 count, or when the code falls outside 12 to 127.

After a band move the logic searches only the half of the new band next to the old one and fails when the
target lies outside it. The band nearest at VDD/2 always leaves the target in that half, so the model's
search does not repeat this rule.

The reading error is added to both readings with each sign, once widening and once narrowing r_B − r_A. We judge
the bandwidth on the case farthest from 2 MHz over N = 12 to 20 and both signs, and the phase margin on the lowest.
The loop then runs at the lock voltage of the chosen band with the ring's local gain there, so the difference
between the secant that calibration measures and the local gain is part of the figure.

We also print the error of the calibrated gain, the secant that the two readings give against the ring's local
gain at lock, because it carries both the reading error and the curvature of the tuning curve.

The `model` bench carries the specification's FDC error bound, 0.05% of the reading (N × 0.0005 count), as the
reading error. The transistor FDC bench takes too long to run inside this bench, and its measured errors are
smaller, so the bound is conservative.

## Bench

`python3 benches/model.py model` measures the blocks of the corner through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST`, runs the RTL's lock sequence through cocotb around the logic bench's plant at every N in both
modes, and again in FDC mode on the corner's ring reshaped so that the tap search ends at the upper window end
of the band nearest N f_ref and moves up a band (at every N whose nearest band is not the top one), and then
runs the model. It prints these figures, and the extras above on stderr.

| Figure | Meaning |
|---|---|
| bw_mhz | unity-gain frequency farthest from 2 MHz, N = 12 to 20, both signs of the reading error |
| pm_deg | lowest phase margin over the same cases |
| cal_failures | values of N at which calibration failed, in the RTL run or in the model's own search |
| jitter_ps | integrated jitter at 1 GHz, an estimate from device noise |
| ring_jitter_ps | the ring's own part of it, through the same loop |
| fm_l_1mhz_dbc_hz, isf_bias_l_1mhz_dbc_hz | the bias chain's L(1 MHz) at 1 GHz by the FM check and by the ring estimate |
| fm_check_db | magnitude of their difference (project row, at most 3 dB) |
| lock_fdc_us, lock_fallback_us | longest time from enable to lock in the RTL run, over N and, in FDC mode, the band-move path; lock is the later of `locked` and the first of ten carries within 100 ps |
| fdc_slope_db, fdc_gamma0_q_lsb | Galton's test case and its run with γ = 0 |

`python3 benches/model.py loop` is the `loop` bench. It makes its own short runs of the ring, the ring with its
divider, and the pump and filter at the corner (it shares no results with the model bench), then runs the loop
in the specification's two-run form (`benches/loop.py`): a settling run with a behavioural oscillator and
divider fitted at the corner and every other block on transistors, and ten reference cycles of the whole
transistor deck started in lock. It prints their figures with `agreement_pct`, the largest difference between
the model's phase-step response, built from the run's own Icp, Kvco, R, C1 and C2, and the settling run's
response, as a share of the step.

## Results

Model figures from the model bench in the run of `.ci/run` on a clean clone of commit 36381f2, one run a corner, with
the block parameters measured on the schematics (temperature-compensated ring) in the same run. Bandwidth and
phase margin are the worst over N = 12 to 20 and both signs of the reading error, at the taps that the RTL chose.

| Figure | Specification's limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| bw_mhz | 1.6 to 2.4 | 2.153 | 1.865 | 2.245 |
| unity-gain range over N, FDC mode (MHz) | | 1.952 to 2.153 | 1.865 to 2.076 | 1.992 to 2.245 |
| unity-gain range over N, fallback mode (MHz) | | 2.002 to 2.038 | 1.490 to 1.595 | 1.893 to 2.802 |
| pm_deg | at least 50 | 61.48 | 60.71 | 60.06 |
| phase margin of the delay form (deg) | | 55.01 | 54.23 | 54.16 |
| closed-loop −3 dB range (MHz) | | 3.05 to 3.41 | 2.97 to 3.37 | 3.07 to 3.51 |
| peaking (dB) | | 1.60 | 1.34 | 1.97 |
| cal_failures | 0 | 0 | 0 | 0 |
| calibrated gain against local gain (%) | | −5.8 | +5.7 | +6.9 |
| RTL code less the model's at the same taps | | 0 | 0 | 0 |
| jitter_ps, estimate from device noise | at most 12 (stretch 9) | 51.95 | 61.88 | 47.65 |
| ring's share of it (ps) | | 51.91 | 61.83 | 47.61 |
| lock_fdc_us | at most 15 | 11.54 | 11.54 | 11.54 |
| lock_fallback_us | at most 15 | 3.48 | 3.84 | 3.88 |
| fdc_slope_db | 13.5 to 16.5 | 15.78 | 15.78 | 15.78 |
| fdc_gamma0_q_lsb | at least 100 | 26,040 | 26,040 | 26,040 |
| bench run time (min) | | 3.8 | 3.9 | 3.6 |

The jitter misses the specification's row at every corner, and the ring's noise sets it. Its flicker reaches the
stages through the starving bias chain (the ring's notes in `doc/design_notes.md` give the split by device and
three attempts). The resistor gives 1.1 to 1.5 ps, the pump 1.4 to 1.7 ps, and the reference and divider floors,
which are assumed, 0.3 ps each.

## Noise

Each source is integrated from 10 kHz to 25 MHz through its own transfer to the ring's output phase. The jitter
figure is an estimate from device noise.

| Source | Input | Transfer to the output phase |
|---|---|---|
| ring | free-running L(f) at 1 GHz from the ISF and .noise, S_φ = 2 × 10^(L/10) | 1 / (1 + L) |
| filter resistor | 4kTR at the corner's temperature | 2π Kvco / s × C1 / (C1 + C2) / (1 + s τp) × 1 / (1 + L) |
| pump | output noise while both switches conduct, scaled by the code, times 200 ps × f_ref | 2π Kvco Z(s) / s × 1 / (1 + L) |
| reference | −150 dBc/Hz, assumed | N² L / (1 + L) |
| divider | −150 dBc/Hz at its output, assumed | N² L / (1 + L) |

The pump's duty is the PFD's upper reset delay of 200 ps, because no bench measures the overlap in lock yet.

### Ring estimate

The ring's free-running L(f) comes from its impulse sensitivity function and `.noise` of its devices
(`measure_ring_noise` in `wadringclock/model/measure.py`). We first run the loaded ring at the noise setting (the
band and tap nearest 1 GHz) without kicks for 100 ns and twelve periods, and measure its period over those twelve.
Its fixed lines settle through the closed bypass with a time constant of 7 (ff_cold) to 20 ns (ss_hot), and the
ring's period with them, so the kicks start at the first edge after which every period of that run lies within 100
ppm of the settled one: 53 ns at tt, 80 ns at ss_hot and 29 ns at ff_cold (model bench, schematic). The run fails
if its last two sets of twelve periods still differ by more than 50 ppm. We space 32 charge kicks into n1 by 3 +
1/32 periods and use the edges from 1.5 periods after each kick, and the estimate fails unless their phases cover
the cycle with no gap wider than two spacings (1/16 of a cycle). The runs take 100 steps a period, which moved L(1
MHz) by 0.002 dB against 200 at tt. The deck runs once with kicks of +2 fC and once with −2 fC, and half the
difference of their later edges, over the charge, gives the ISF h(x) of n1. n2 and n3 take it with their own lag. A
single sign measured against a plain run is not enough: the even part of a kick's response does not cancel over the
cycle, and at tt +2 fC kicks read the ISF's mean (c0, which converts slow noise) about 40% high. The difference of
the two signs matches the frequency shift of a DC current of ±1 µA into n1.

`.noise` then runs with n1..n3 held at 24 points x of the cycle, on the output v(sum) = Σ_k h_k(x) i_k, the
ISF-weighted sum of the currents into the three nodes. With a summary count ngspice keeps each device's part of
that output, so each device d has its own weighted density S_d(x, f) (a kit device's sub-sources, and the two
bodies of a `res_high_po`, are added into one entry). S_d is read at each offset straight in log S against log f
between the sweep's points, five a decade from 1 kHz to 1 GHz. For each device,

- w_d(x) = S_d(x, 1 GHz), its white part, never more than S_d(x, f),
- s_d(x, f) = S_d(x, f) − w_d(x), its slow part,
- S_rate,d(f) = (mean_x √s_d(x, f))² + mean_x w_d(x).

The slow part converts through the cycle mean of the weighted amplitude, so a device that reaches every stage at
once (a starving gate line) adds coherently over the cycle. White noise folds in from every harmonic and goes by the
cycle mean of the weighted density. The devices are independent and add in power:

S_rate(f) = Σ_d S_rate,d(f), L(f) = 10 log10(½ (2π f0)² S_rate(f) / (2π f)²) + 20 log10(1 GHz / f0).

The amplitude's sign is lost in `.noise`, so a device whose effect changes sign over the cycle is counted with its
magnitude. The slow part is therefore an upper bound. The parameters keep each device's L_d(f) at the offsets
beside the total, so the bench integrates every device through the loop on its own.

### FM check

The bias chain is checked a second way. Each starving gate line (`GATE_LINES` in `measure.py`) is pushed up and
down by about 3 mV with a DC current into its node, sized from the line's resistance, in 20 ns runs of
the loaded ring at 50 steps a period. A pushed line can move another (nbias drives pbias through its mirror), so
each run records every line, and the sensitivities K_i in Hz/V, each with the other lines still, solve
ΔF_j = Σ_i K_i ΔV_ij over the runs j. `.noise` of the bias chain at its DC point, with n1..n3 held, on the noiseless sum Σ_i K_i v(line_i) gives S_f, so
that correlated lines add with their signs, and L_FM(f) = S_f / (2 f²), scaled to 1 GHz. The bench prints L_FM(1 MHz)
beside the ring estimate's part from the same devices, which is every device that is not one of a stage's own
(`STAGE_DEVICE`, the ring's x(spf|spt|snf|snt|sp|sn|ip|in|stop|cb|sw|ph)1..3 instances). The project's row
`fm_check` asks for them to agree within 3 dB. On the first ring the estimate reads 2.2 dB above the FM check at tt
and 3.4 dB above it at ss_hot. With n1..n3 held, a current into nbias reaches the nodes 1.2 (tt) to 1.4 (ss_hot)
times as strongly as the running ring's frequency shift shows, while the ISF's mean itself matches a DC current
into n1 within 5%. The devices on pbias also change sign over the cycle, which `.noise` cannot show.

### Budget by device

At every corner the bench's log lists the ten devices with the most jitter through the closed loop at N = 20 (and
the largest resistor if none of them is one), each with its share of the free-running noise at 1 and 10 MHz and
its jitter over 10 kHz to 25 MHz, with the ring's total below them. The ring's total is also printed as
`ring_jitter_ps`, and its L(1 MHz) at 1 GHz as `ring_l_1mhz_dbc_hz` on the log.

### Budget before and after the quiet ring

The first ring's budget comes from the model bench with this estimate on its single starving chain (`signoff
sim` at one corner), the split ring's from the model bench in the clean-clone CI run of 11e6b2b (blocks on the
schematic, model).
Shares are of the free-running L at 1 MHz and 10 MHz; ps is each device's jitter alone through the loop.

| tt, first ring | share 1 / 10 MHz | ps | | tt, split ring | share 1 / 10 MHz | ps |
|---|---|---|---|---|---|---|
| xndiode | 61.0 / 33.2% | 35.3 | | xntunediode | 15.3 / 11.0% | 1.82 |
| xnmirror | 10.4 / 5.7% | 14.6 | | xbias.xn1 | 7.1 / 0.1% | 1.58 |
| xpdiode | 6.9 / 18.6% | 14.4 | | xntunecopy | 9.6 / 8.2% | 1.46 |
| xbias.xn1 | 5.8 / 6.7% | 11.6 | | xtunediode | 5.9 / 16.0% | 1.34 |
| xrfloor | | 4.07 | | xfixdiode | 4.1 / 0.1% | 1.01 |
| | | | | xin1, xin2, xin3 | 3.5 / 3.0% each | 0.88 each |
| | | | | xrnfix | 2.2 / 0.1% | 0.69 |
| ring | L(1 MHz) -72.23 dBc/Hz | 47.58 | | ring | L(1 MHz) -92.02 dBc/Hz | 5.23 |

| ss_hot, first ring | ps | | ss_hot, split ring | share 1 / 10 MHz | ps |
|---|---|---|---|---|---|
| xndiode | 39.5 | | xntunediode | 10.8 / 6.1% | 1.38 |
| xpdiode | 19.0 | | xbias.xn1 | 4.1 / 0.0% | 1.25 |
| xbias.xn1 | 17.7 | | xntunecopy | 8.4 / 5.9% | 1.24 |
| xnmirror | 17.5 | | xin1, xin2, xin3 | 7.7 / 5.4% each | 1.19 each |
| xrfloor | 6.4 | | xtunediode | 5.6 / 11.4% | 1.16 |
| | | | xsnt1, xsnt2, xsnt3 | 3.0 / 5.1% each | 0.82 each |
| | | | xrpfix | 1.3 / 0.0% | 0.52 |
| ring, L(1 MHz) -70.97 dBc/Hz | 60.07 | | ring, L(1 MHz) -93.41 dBc/Hz | | 4.82 |

The model's total jitter is 5.62, 5.15 and 5.92 ps at tt, ss_hot and ff_cold on the split ring (47.62 and 60.11 ps
at tt and ss_hot on the first ring). The fixed lines' low-pass is at 160 kHz (200 kohm and 5 pF), so that the
lines settle before the gain readings, and the bias core's xn1 and the fixed diode xfixdiode pass below it; at
40 kHz (800 kohm) the same ring gave 4.73, 4.53 and 4.80 ps. The FM check reads the split ring's bias chain at
-95.06, -98.27 and -92.75 dBc/Hz at 1 MHz, against the estimate's -93.40, -96.18 and -91.60 for the same devices,
so the `fm_check` row is met at every corner (1.66, 2.09 and 1.15 dB). These figures are from the model bench in
the clean-clone CI run of 11e6b2b.

## FDC

Galton's mechanisation is run as event equations (A Practical Second-Order Delta-Sigma Frequency-to-Digital
Converter, sections "The Proposed Mechanization" and "Simulation Results"). The flip-flop is set by the input's
first rising edge after a carry and cleared by the next carry. The count started by carry n lasts M − v[n] master
periods, with v[n] = 2 y[n] − y[n − 1], and the integrator gains V_h (τn − tn) − γ A_p T_p in each interval, with
γ chosen as in the paper for β = 0.4 K_v T_s Δ. With one more sample of delay in the count the loop polynomial
becomes 1 − 2z⁻¹ + 3z⁻² − z⁻³, which diverges, and a test keeps it so.

The PLL's own FDC is the same loop with the roles swapped: the ring clocks the divider, the reference sets the
flip-flop, y = +1 means the ring is fast, and the modulus is N + 2y[n] − y[n − 1]. It starts with the first carry
half a reference period after a reference edge, and a reading is the sinc² sum of ratio 64 over 127 samples, which
is in 1/4096 count. Its error from quantisation and start-up is printed beside the bandwidth.

| Figure | Model result | Specification's limit |
|---|---|---|
| fall of the in-band quantisation error, oversampling ratios 4 to 64 | 15.78 dB/octave | 13.5 to 16.5 |
| integrator excursion with γ = 0, 8192 samples | 26,043 LSB | at least 100 |
| largest 128-sample reading error of the PLL's FDC, N = 12 to 20, −0.75 to +0.75 count | 2.9e-4 count | |

These figures are from the model alone (`wadringclock.model.figures.fdc_figures()` and
`wadringclock.model.fdc.reading_error`) and do not depend on the corner.

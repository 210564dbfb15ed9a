Design review of the plan
=========================

Before design work the plan was checked against the requirements alone, independently of its writing.
Concrete cases were worked through it by hand and with small difference-equation models, and only faults with a
failing case were kept. The plan was fixed before any circuit was drawn. A second reading of the plan later
added the cases of the second table. Each row names the run or test that covers the fix, or says that it is
still open.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The modulus used a sample one carry late (y registered on the carry, used for the next count). The
       loop polynomial has roots outside the unit circle, so at N = 20 and a mean output of 0.3 the carry
       left the reference period after about 160 samples.
     - high
     - The count started by carry n uses y[n]: the quantizer decides within a ring period, y is registered
       two ring periods after the carry's rise, nhalf + 1 ring periods before the divider latches the modulus.
     - ``fdc`` bench (``make fdc``, outside CI); RTL testbench of the modulus timing; model test
       ``test_galton_timing_tracks_and_one_more_sample_diverges``; the planted one-sample-late bug.
   * - 2
     - Modulus race: a modulus change from 01111 to 10000 at the reload could be loaded as 11111.
     - high
     - The modulus is only sampled at the terminal count and must be stable from 1 ns before it.
     - ``divider`` bench (a 15 to 16 step at the latch and one ring period before it, ``divider.count_errors``);
       ``fdc`` bench crosses multi-bit modulus steps.
   * - 3
     - A 40 to 60% wide carry with a level-sensitive clear masked the next reference edge, and an edge clear
       with a dithered carry width made the gamma charge depend on y.
     - high
     - The flip-flop is cleared by a short pulse from the carry's rising edge; the carry is high for
       floor(N/2) ring periods, set by N alone, and I_gamma = I_h.
     - ``divider`` bench (high time of nhalf periods at every modulus); ``fdcfront`` bench (pump charge
       at N = 12 and 20, run at every corner during design, not in CI); ``fdc`` bench at N = 20. The model test that the gamma charge does not depend
       on y is not built yet.
   * - 4
     - Ring gain from two adjacent taps: one tap is only 0.13 count at 250 MHz/V, so the reading error gives
       up to 15% error in the gain.
     - high
     - Reading B is taken m taps above reading A (m from 1 to 4) so that the two readings differ by at least
       0.25 count; each reading must be within 0.002 count.
     - ``logic`` bench (the tap search picks m from its 32-sample sums with a margin for their rounding and for
       a gain that grows along the taps; every case keeps reading B within 0.6 count); ``model`` bench
       (``model.bw_mhz`` at every N and corner, with the FDC reading error added to each reading with the worse
       sign). The ``fdc`` bench prints its error in counts.
   * - 5
     - A 6-bit pump DAC is too small at N = 20 and 250 MHz/V, and too coarse at N = 12 and 1000 MHz/V.
     - high
     - 7-bit DAC of 1.0 uA steps, calibration window of codes 12 to 127.
     - ``pump`` bench at codes 12 and 127 at every corner (``pump.icp12_ua``, ``pump.icp127_ua``);
       ``model.cal_failures`` at every N and corner.
   * - 6
     - Tap window too narrow for the ring's spread, so a 1000 MHz target fell in no band's window at ss_hot.
     - high
     - 32 taps from VDD*16/64 to VDD*47/64; ring rows measured at taps 0 and 31; band search keeps the
       nearer of its last two bands with one retry.
     - ``ring`` bench at every corner (``range_low``, ``range_high``, ``band_overlap``); ``logic`` bench cases
       for a band move at a window end and a target between taps 29 and 30.
   * - 7
     - The integrator's swing left out the ramp inside each period, which overloaded it at N = 12, and fixed
       thresholds gave the quantizer too much gain.
     - medium
     - I_h = N * I_unit keeps the quantizer step near 50 mV at every N; the integrator is linear over
       (N/2 + 2.5) steps; the comparators are centred on the sampled end of the ramp.
     - ``fdcint`` bench (linear range, run at every corner during design, not in CI); ``fdc`` bench prints the integrator's excursion against its range at
       N = 20: 0.59, 0.53 and 0.76 V at tt, ss_hot and ff_cold against 0.625 V, so the range is still open
       and listed. The N = 12 run is not built yet.
   * - 8
     - The jitter budget left out the loop's shaping, and a -3 dB reading of bandwidth is 1.6 to 2 times the
       unity-gain frequency.
     - medium
     - Each noise source is integrated through the closed loop; bandwidth is the open-loop unity-gain
       frequency, with the -3 dB figure printed beside it.
     - ``model`` bench: ``model.jitter_ps`` integrates each source through its own closed-loop transfer
       function and prints each source's share; ``model.bw_mhz`` is the unity-gain frequency, with the -3 dB
       frequency and the peaking printed beside it; model tests against a closed-form loop.
   * - 9
     - After a reset with the carry at a random phase, the FDC took 20 to 100 samples to pull in, so short
       readings measured phase, not frequency.
     - high
     - At every FDC start the integrator is reset and the divider released so that its first carry falls
       half a reference period after a reference edge.
     - ``fdc`` bench, which starts from a released divider at mid-period.
   * - 10
     - Forcing the 34 pF filter from the ladder at each tap step gave a time constant of about 270 ns, so the
       tap search read the ring at the wrong voltage.
     - high
     - The hold switch feeds only the ring's control input from the tap; the filter is precharged during
       the readings.
     - ``calhold`` bench (``calhold.vtune_settle_ns``); the ``fdc`` bench holds the ring through ``calhold``;
       the ``loop`` bench starts from a precharged filter.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With one tap code, the filter's precharge current flowed through the ladder that feeds the ring's
       control input, so reading A was taken on a voltage still settling from a tap 280 mV away and the pump
       code came out about 27% high.
     - high
     - The filter has its own ladder and mux, selected by ``pre_tap[4:0]``.
     - ``calhold`` bench: ``vtune`` settles after a tap step while the filter is precharged from another tap.
   * - 2
     - ``phase_big`` was a bare pulse detector. With a 5 ns error the flag is low again long before the logic
       samples it on the next reference edge, so lock is reported on an unlocked loop and loss of lock is
       missed.
     - high
     - ``phase_big`` is held: a latch set by any UP or DN pulse wider than about 1 ns is moved to the output
       on the reference's falling edge, which also clears it.
     - ``phasebig`` bench with errors of +5 ns, -5 ns and 0.3 ns (``phasebig.phase_big_misses``).
   * - 3
     - A band chosen cold can run out of control range hot: at 125 C the control voltage must rise past the
       pump's headroom and lock is lost.
     - medium
     - The ring's drift over temperature and supply must be budgeted in the band spacing, so that the
       closing tap leaves that margin.
     - The ring's V-to-I is compensated for temperature. ``drift`` bench at every corner
       (``drift.drift_margin_mv``, at least 0), at 1.71 and 1.89 V, both directions, 600, 800 and 1000 MHz and a
       target between bands.
   * - 4
     - Reading B can need a tap above 31, where the 5-bit code wraps and calibration fails.
     - medium
     - When k + m exceeds 31, the readings are taken at k + 1 and k + 1 - m.
     - ``logic`` bench case ``taps_29_30`` (readings taken at k + 1 and k + 1 - m, the difference signed by the
       order of the taps).
   * - 5
     - The tap search's last step needs 72 cycles, not 36, and with a band move the lock time reaches
       15.6 us.
     - medium
     - The last step sums 32 samples at each tap of the pair, and a band move is made before the second tap is
       summed. With a settling cycle before each tap step's release and the pass after a band move starting at
       its second step, the worst case is 727 cycles (14.54 us).
     - RTL testbench (cycle counts of the normal, band-move and fallback sequences); ``logic`` bench case
       ``window_end_band_move``; ``model.lock_fdc_us`` at every N and corner.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The FDC and loop benches alone took 152 to 231 CPU-minutes, so CI's wall time could not fall under
       35 minutes and a 2-core machine would pass CI's 120 minutes.
     - high
     - The FDC bench reads on the ring side of calhold alone, the divider is leaner (387 transistors instead
       of 568), and the plot-only sweep left the sign-off configuration. The loop bench no longer repeats the
       model's block runs, starts its search from the ring table's deck and runs each corner only until its
       own continuous-time loop has settled to half the lock limit. The block benches use KLU and a step
       that follows each run's frequency, and the model bench runs the RTL's lock sequences in one
       simulation. The sum still exceeds 200 minutes (254.6 in the clean-clone CI run of 36381f2); the
       divider and the idle calhold_ring take about 86% of the FDC reading's time at ff_cold.
     - ``.ci/run`` prints the sum of the bench runs and its wall time; while over, listed as ``run_time`` in
       the pending list.
   * - 12
     - A lock closed at one temperature end needs a control voltage past the tap window at the other end
       (370 mV of drift at 1.71 V).
     - high
     - The ring's floor current falls with temperature and a replica of the V-to-I device at V_mid cancels
       its threshold drift.
     - ``drift`` bench at every corner (``drift.drift_margin_mv``).
   * - 13
     - 240 ps remained at ss_hot after the phase step, because the preset was about 2% off the lock
       frequency.
     - high
     - The cause was the ring's band plates, which float while their switch is off and charge over
       microseconds. The loop bench presets them and measures the filter's preset in the loop's own deck,
       and the FDC bench presets them at the charge that a run of the tap search's length gives them. The
       plates themselves are still open in the pending list.
     - ``loop`` bench at every corner (``loop.lock_error_ps``, ``loop.agreement_pct``).
   * - 14
     - The transistor readings err by about 0.004 count, twice the calibration's allowance, and the model's
       FDC had only quantisation error.
     - medium
     - The model adds a reading error to each reading with the worse sign before the bandwidth is computed.
       Benches share no results, so it carries the specification's bound of the FDC row (0.05% of the
       reading), which is larger than the measured error.
     - ``model`` bench at every corner (``model.bw_mhz``).

Findings of the review of the calibrated loop
---------------------------------------------

The calibrated loop was read again with its measured figures, with two checks of its own (the ring's
bias-chain noise by frequency modulation, and the loop's margin by separate arithmetic), mutants of the lock
detector and a clean clone tried as a new user.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The ring's bias chain set the jitter: its floor and tuning currents met in one 4/0.3 um diode that was
       mirrored 4.5 x 10.5 times into every starver, and its flicker reached all three stages at once
       (free-running -72.1 dBc/Hz at 1 MHz, 52 / 62 / 48 ps at tt / ss_hot / ff_cold).
     - high
     - The starving current comes in two parts on their own starvers. The fixed part (floor less the
       replica) reaches them on ``nfix`` and ``pfix``, each low-passed at 160 kHz behind 200 kohm and 5 pF. The
       tuning part from the degenerated V-to-I reaches them on ``ntune`` and ``ptune`` through copies of ratio
       one to three in large devices, with a standing copy of the fixed current (``xstand``) that keeps the
       tuning chain fast where the V-to-I is off. The nfet starvers are 0.9 um long, and the fixed ones are
       narrow so that their channel charge does not slow the fast bands as their current rises.
     - ``model`` bench at every corner: ``jitter`` and ``jitter_stretch`` rows (5.62 / 5.15 / 5.92 ps in the
       clean-clone CI run of 11e6b2b, model), ``ring_jitter_ps`` and the noise budget by device in the bench's
       log.
   * - 16
     - The estimate fitted white plus flicker to each phase point's ``.noise`` and carried the white level flat
       to 100 MHz, and it added every device coherently over the cycle.
     - medium
     - The estimate reads the ``.noise`` spectrum itself at each offset and takes each device on its own,
       added in power. The FM check stands beside it for the bias chain.
     - model tests with sources in disjoint halves of a cycle; ``fm_check`` row (the ISF estimate's
       bias-chain part against the FM check within 3 dB) at every corner, met at 1.66 / 2.09 / 1.15 dB in the
       clean-clone CI run of 11e6b2b.
   * - 17
     - The lock wait left only on ``lock_found``: in fallback mode with a band override and ``phase_big`` once in
       12 cycles the sequencer stayed in the lock wait for ever while STATUS looked calibrated.
     - high
     - The lock wait times out after 128 cycles and calibrates again from the band search (or the step after it
       when the band is overridden). The second time-out sets ``lock_fail`` (STATUS bit 13 and a port of
       ``pll_ctrl``) and leaves the loop closed in the lock wait; the next start-up clears it.
     - RTL testbench case ``lock_timeout`` (exact cycle of the restart and of ``lock_fail``); ``logic`` cases
       ``fallback_override_flag_every_12``, ``settle_flag_every_16`` and ``wrong_override_band``.
   * - 18
     - The lock detector's thresholds were untested: a detector that lost lock after 4 flags in a row, or whose
       clean count a flag did not clear, passed every case.
     - medium
     - ``logic`` cases that replace the plant's ``phase_big`` with a pattern: alternate cycles and 4 in 8 lose
       lock at the rising edge after the fourth flag, 3 in 8 holds it, one flag after every 15 clean cycles never
       finds it.
     - ``logic`` bench. Both mutants were run on scratch copies outside CI: the first failed
       ``flags_alternate``, the second ``settle_flag_every_16`` and ``fallback_override_flag_every_12``.
   * - 19
     - (lock path) The model's lock time never moved a band, and lock was judged by the 1 ns detector window;
       the band-move path ran at tt only, on the ideal plant.
     - high
     - The ``model`` bench runs the band-move path at every N whose nearest band is not the top one, at every
       corner, on the corner's ring reshaped so that the tap search ends at the upper window end, and judges
       lock as the later of ``locked`` and the first of ten carries within 100 ps. The pass after a band move
       starts at its second step on the half of the new band next to the old one, since the band search read
       that band's V_mid beyond the target. A target outside that half ends the pass at tap 16 and calibration
       takes the table.
     - ``lock_time_fdc`` row at every corner: 14.26 / 14.32 / 14.04 us at tt / ss_hot / ff_cold (model bench,
       ``signoff sim`` at each corner on the RTL of 930b987, model), at least 0.68 us under 15 us. RTL testbench
       cases ``fdc_band_move``, ``fdc_band_move_down``, ``fail_half_window_low``, ``fail_half_window_high`` and
       ``fail_end_twice`` (taps visited and cycle counts); ``logic`` cases ``window_end_band_move`` and
       ``convex_ring_band_move``.
   * - 19
     - (band plates) A band plate whose switch is off floated and charged over microseconds, so the ring sped
       up by up to 2.5% after a band change and the benches had to preset the plates.
     - high
     - Each plate is held at VDD/2 through 51 kohm while its switch is off, from a level that falls to zero
       with its bit. The ``loop`` and ``fdc`` benches no longer preset the plates.
     - ``ringhold`` bench (``make ringhold``, outside CI): after a band change from 3 to 4 and from 4 to 3 the
       ring is within 0.0212 / 0.0300 / 0.0174% of its settled frequency over the tap search's first sample at
       tt / ss_hot / ff_cold against 0.05% (``signoff sim`` at each corner on the ring of 11e6b2b, schematic), with
       plate levels of 25 kohm and 0.1 pF; ``loop`` and ``fdc`` benches from the circuit's own state at every
       corner.
   * - 20
     - The co-simulation has zero delay, so no bench saw the modulus path: y was registered on the carry's
       falling edge with an adder after it, about 0.54 ns before the divider's latch at 1.3 GHz.
     - high
     - The divider gives the logic its own clock, ``clk_div``, the carry delayed by two TSPC flip-flops on the
       ring's clock, so it rises two ring periods after each carry, once the quantizer has decided. The logic
       computes N + 2y[n] - y[n-1] from ``fdc_y`` ahead of its register and registers it with y on that edge,
       so the count started by carry n still uses y[n]. ``div_out`` stays the carry for the phase detector and
       the FDC.
     - RTL testbench: a behavioural divider at 1.3 GHz and the smallest nhalf, moduli 9 to 23, fails a modulus
       change later than 4 ns before a latch or a count that does not use y[n]; ``divider_logic_clock`` row at
       every corner (the late clock exactly two ring periods after each of 32 carries); the fdc bench with the
       slow corner's cell delays on the modulus (``make fdc``, outside CI): 0.00450 / 0.00607 / 0.00267% at tt /
       ss_hot / ff_cold against 0.05% (``signoff sim`` at each corner on the ring and divider of 11e6b2b,
       schematic).
   * - 21
     - A fresh machine could not run ``make``: only ``.ci/run`` installed the Python packages, and
       ``signoff sim ... | tee`` hid a bench's failure.
     - medium
     - ``make`` builds ``.venv`` from ``requirements.txt`` and runs every recipe, the benches that signoff
       starts included, with ``.venv/bin`` first on its path and with pipefail; ``make check`` and ``.ci/run``
       use the same environment.
     - ``.ci/run`` on a clean clone of 11e6b2b with an empty HOME (exit 0); ``make`` on a clean clone of 9d4f188
       with an empty HOME (exit 0, every plot drawn). A first ``make`` on 13685d8 stopped with exit 2 when the
       ``ringtune`` sweep timed out, and went no further.
   * - 22
     - The fixed part's low-pass is a noise source of its own: above its corner the line's noise is
       4kT f_p / (2 pi C f^2) times the line's sensitivity, two to four times Kvco.
     - high
     - The corner is 160 kHz with 200 kohm and 5 pF a line, a twelfth of the loop bandwidth, so that the line
       settles long before the gain readings (finding 23); each line's resistor has its own entry in the budget
       by device (``xrnfix``, ``xrpfix``).
     - ``model`` bench noise budget by device at every corner.
   * - 23
     - A bypass that opened right after start-up left the line settling through the gain readings, about
       1.8 e0 count between readings A and B at N = 20.
     - high
     - ``lpf_bypass`` from ``pll_ctrl`` is high from enable until the band search ends and low from the tap
       search's first step on; the switch carries a half-size dummy, and the line moves by 14 uV when it
       opens at ss_hot.
     - RTL testbench and ``logic`` bench (the bypass against the sequencer's state); ``ringhold`` from enable
       (``make ringhold``, outside CI): 0.000040 / 0.000080 / 0.000014 count between the readings at tt / ss_hot /
       ff_cold against 0.002 (``signoff sim`` at each corner on the ring of 11e6b2b, schematic), since the fixed
       lines are 200 kohm and settle within about a microsecond of the bypass opening (0.00307 count at tt with
       800 kohm).
   * - 24
     - -88 dBc/Hz at 1 MHz meets 9 ps only while the 1/f^3 part reaches 3 MHz; a quiet bias leaves a 1/f^2 ring,
       and the plan's figure of merit was wrong.
     - medium
     - The ring is judged by its own integrated jitter through the loop (target 8 ps) at every corner, with
       L(1 MHz) printed as a diagnostic.
     - ``model`` bench: ``ring_jitter_ps`` and ``ring_l_1mhz_dbc_hz`` at every corner.
   * - 25
     - A device's weighted amplitude averaged over the cycle converts slow noise only; white noise folds in
       from every harmonic and goes by the cycle mean of the squared weighted ISF.
     - high
     - Per device, the slow part goes with the square of the cycle mean of its weighted amplitude and the white
       part (what is left at the top of the sweep) with the cycle mean of its weighted density.
     - model tests: slow sources in disjoint halves give half the coherent power, white sources the same
       power either way.
   * - 26
     - Clock to Q alone is 0.54 to 0.73 ns for sky130_fd_sc_hd flip-flops at ss, so the modulus path needs
       room for the standard cells, not a fraction of a ring period.
     - high
     - The launching edge comes nhalf + 1 ring periods before the latch: 5.38 ns at 1.3 GHz at N = 12, 3.93 ns
       at ss_hot after the late clock's own 0.45 ns and the latch's 1 ns set-up (divider bench, schematic). The
       cells on the path (flip-flop, two idle multiplexers, a buffer) take an estimated 2.76 ns from the ss
       Liberty tables at 1.60 V and 100 C, and the fdc bench's co-simulation delays the modulus by that much
       until the flow gives its own figure.
     - divider bench's ``mod_room_ns`` (3.04 / 3.93 / 2.24 ns at the bench's test frequencies of 1.6, 1.3 and
       2.0 GHz at tt / ss_hot / ff_cold, ``signoff sim`` at each corner, schematic); the flow's maximum-delay
       constraint is not written yet.
   * - 27
     - The ISF's kicks were spaced by the ring table's period, so with a ring 1.2% slower the kicks missed the
       ISF's negative lobe.
     - medium
     - A plain run of the same deck sets the kicks' spacing, and the estimate fails unless the kicks' phases
       leave no gap wider than two spacings. The kicks start 120 ns into the run, after the fixed lines have
       settled through the closed bypass.
     - model test of the kicks' coverage (a pass and a gap that fails); the check runs in every ``model`` run.

Findings of the review of the drawn ring
----------------------------------------

The design was read again after the ring's layout landed: the ring's netlist and extraction, the loop bench's
decks and the whole transistor run's waveform at ff_cold, the pump and the pfdcp bench, with a clean-clone CI
run of f6de093 and the pfdcp bench at code 12 on a copy. A further reading of the fixes added findings 33 to
36. Findings 30 and 32 concern the FDC bench's time in CI and are still open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The static phase error was judged at code 50 only, while calibration on the drawn ring picks codes 14
       to 50 and the DAC reaches 12. At code 12 the pfdcp bench gave 144.3, 170.5 and 146.2 ps worst of 16
       samples at tt, ss_hot and ff_cold. The bench drove ref and div alike and could not see the loop's input
       asymmetry.
     - high
     - The row is judged at code 50 and at code 12 with the filter at taps 0, 16 and 31, with ref from the
       loop's reference source and div from the divider's own output stage. The steering switches were cut to
       a quarter and the down switches made transmission gates, which took the charge per cycle that does not
       scale with the code from 1.5 to 3.2 fC down to 0.30 to 0.85 fC at tt.
     - ``pfdcp`` row at every corner, 16 samples: 90.8, 103.9 and 119.0 ps worst (``signoff sim`` of
       046bb2e, schematic); the sweep over codes 12, 24, 50 and 127 in the design notes.
   * - 29
     - The transistor run started 50 ps from zero phase, not from the loop's lock point, so at ff_cold it
       started about 100 ps from where the loop settles and the correction check failed. The held and
       transistor runs also preset the ring's inverted bypass from a start run with the bypass closed.
     - high
     - The run starts 50 ps from the lock point toward zero phase and the correction is judged about that
       point. Nothing that follows ``lpf_bypass`` is preset from the start run.
     - ``loop`` bench at every corner, which prints the lock point: +0.4, -20.3 and +10.5 ps at tt, ss_hot
       and ff_cold, and the correction held at each (CI run of dad86d2, extracted ring).
   * - 31
     - The drawn ring's Kvco is 1227 MHz/V at ff_cold, past the plan's 250 to 1000 MHz/V, which drives the
       pump codes down toward 12.
     - medium
     - The pump's fixed charge was cured instead (finding 28), so the low codes hold the static phase error
       row. The ring is unchanged.
     - ``model`` bench prints Kvco at the lock point and the codes chosen at every corner; ``pfdcp`` at
       code 12.
   * - 33
     - Starting on the side of the held ring's drift could place the run 100 to 120 ps from a lock point of
       +50 to +70 ps, and the settling run's last error still holds the step's tail.
     - high
     - The lock point is the settling run's last error less the continuous-time tail, the start is 50 ps
       from it toward zero phase, and the correction is judged net of the held ring's computed drift.
     - ``loop`` bench at every corner (from the lock point -49.5 to -5.0, +50.9 to -27.5 and -50.5 to
       -6.1 ps, CI run of dad86d2); lockmeasure and loop bench tests.
   * - 34
     - The 0.5 fC allowance assumed 12 uA at code 12, but Icp(12) is 9.54 uA at ss_hot.
     - medium
     - The fixed charge, nominal plus twice its mismatch, is budgeted at 0.39 fC.
     - ``pfdcp`` at code 12 at ss_hot. The nominal fixed charge at tap 0 is 0.69 fC at tt, past this budget,
       and the 32-sample row holds with 19 ps of margin (finding 38).
   * - 35
     - Raising the codes in use cannot close a row judged at code 12 while calibration can still reach 12.
     - high
     - The codes were not raised. ``CODE_MIN`` stays 12 and the bench judges code 12.
     - ``pfdcp`` at code 12; ``model`` calibration failures.
   * - 36
     - The switches' channel charge moves across the window, so a fixed charge measured at VDD/2 says little
       about taps 0 and 31.
     - medium
     - The bench presets the filter at taps 0, 16 and 31 at code 12 and takes the worst.
     - ``pfdcp`` row; before the cure the fixed charge was 1.9, 1.5 and 3.2 fC at taps 0, 16 and 31 (tt).
   * - 37
     - The divider's first carry comes two ring periods after release, not a modulus, so FDC results read
       early.
     - high
     - Release a cycle later, first count two short, phase detector enabled after it.
     - ``logic`` bench at each corner's first carry.
   * - 38
     - Sixteen samples hid the tail: over 32 seeds static phase error reached 302 ps at code 12, from the
       trim amplifier's offset of the dummy node.
     - high
     - A two-stage trim amplifier with a bounded range.
     - ``static_phase_error_32`` row at every corner.
   * - 39
     - The trim amplifier's stage 2 used low-threshold devices for headroom at ss, 1.71 V, -40 C, against
       the specification's device rule.
     - medium
     - Resistor loads to ground and a standard pmos stage 2.
     - Device-type test over ``analog/``; ``static_phase_error_32`` row.

# Design notes

Each note is a design failure met on the way, with its cause and the fix. Figures name the run that made them
and whether they are schematic, extracted or model figures.

## Ring

- The ring sat at mid-rail after enable and never started. Every stage node was held low while disabled, so all
  three rose together. The disable state now holds n1 high and n2, n3 low.
- Oscillation stopped at ff_cold, band 7, tap 0 with L = 0.15 um inverters, because the starving devices sat in
  triode at the DC point and the stage gain fell below what a three-stage ring needs. The inverters use
  L = 0.2 um.
- Inverters of L = 0.3 um capped the unstarved ring near 1.06 GHz at ss_hot, so L = 0.3 um was kept only for the
  starving devices and mirrors.
- The control stopped tuning near tap 31. The first single-level mirror ran its pfet diode at high current
  density, which pushed the V-to-I device into triode. A two-level mirror with a low-density input diode
  fixed it.
- At 1.71 V in band 6 (tt), the vtune that gives 1 GHz moved by 370 mV between -40 C and 125 C, and the ring was
  faster when hot (ringdrift bench, schematic). A lock closed hot above about tap 21 ran out of pump headroom
  on cooling. Two causes added up. At a fixed starving current the ring itself runs about 25% faster at 125 C
  than at -40 C (703 against 881 MHz at 10 uA in band 6, tt, 1.71 V), because the next stage switches earlier
  as the threshold falls. The floor current from the constant-gm bias rose by about 47% over the same range
  (8.2 to 12.0 uA into the ring's diode at tap 0). The V-to-I stage itself drifted little, since the rise of
  its gate drive is mostly offset by the positive temperature coefficient of res_high_po in this kit
  (+514 ppm/K). The fix is a floor that falls with temperature: a copy of the bias current runs through two
  low-density nfet diodes, and a denser nfet with a 24 kohm degeneration takes their voltage less its own
  gate-source drop, which falls by about 35% from -40 C to 125 C. A replica of the V-to-I device, with its
  gate at VDD/2 from a resistor divider, returns the current that the V-to-I device draws at V_mid, so the
  current at V_mid is the floor alone and the threshold drift of the V-to-I device cancels there. At tt,
  1.71 V the ring's diode current at V_mid now falls from 15.4 to 12.2 uA between -40 C and 125 C, and the
  vtune for a fixed frequency near V_mid moves by tens of millivolts (drift bench, schematic).
- The compensation removes the old design's luck at the combined corners, where the slow process was hot and
  the fast one cold. The spread between ss_hot and ff_cold therefore grew: band 7 at tap 31 runs about
  1.25 GHz at ss_hot and about 1.9 GHz at ff_cold, and the slowest band at tap 0 runs near 330 MHz at ss_hot.
  The ring bench's tap-0 runs are 110 ns long, so that 12 periods still fit after the 40 ns start-up.
- A 1 pF capacitor on the replica's VDD/2 node would have filtered the divider's noise, but it settled for
  about 250 ns after enable, longer than the benches that measure the ring 10 to 40 ns after enable. It is
  left out.
- The floor's diode stack was first held low while disabled and had 40 um2 of gate area, so the bias current
  needed about 100 ns to charge it and the ring started late and slow at -40 C. The stack is no longer held
  low and its diodes are W = 10 um, L = 0.5 um.
- The ring starts oscillating about 20 ns after enable at -40 C (tt, 1.71 V, band 0), because the starving
  mirror's diode node is pulled to VDD while disabled and the floor current must discharge about 0.4 pF of
  mirror gates. The drift bench lets 30 ns pass before its first measurement.

- The model's jitter is 51.95 ps at tt and 61.3 ps at ss_hot against the specification's 12 ps (model bench,
  schematic, ss_hot with 30 ns ring table runs as below), and the ring sets all of it. We split the ISF-weighted `.noise` of the ring's phase-noise estimate by device at
  1 MHz (tt, band 5, tap 19). The nbias diode xndiode gives 61%, xnmirror 10%, xpdiode 7% and the bias core's
  xn1 6%. xndiode carries about 68 uA in 1.2 um2, and its noise reaches the nfet and the pfet starvers of
  all three stages.
- Three attempts lowered the noise, each estimated from the same ISF-weighted `.noise` at 1 MHz and 1 GHz
  (tt). In the first, the chain from ib_sum on ran at four times the current (about 60 uA at V_mid, with
  the floor, V-to-I and replica widened and their resistors shortened to match) and the nbias and pbias
  diodes carried about 340 uA at L = 0.3 um, which gave 3.8 dB less noise. The second also made those diodes
  L = 0.6 um at the starvers' W/L, and the bias core 1.5 um long with xr trimmed so that its outputs stayed
  within 1% at the three corners. That gave another 1.5 dB, but every band ran about 12% slower, because
  the mirror ratio depends on length. The third trimmed W for that (xndiode 35 um, xpdiode2 88 um) and gave
  6.2 dB in all. Its jitter was 27.79 ps at tt, 22.73 ps at ff_cold (model bench, schematic) and 34.61 ps
  at ss_hot (model bench with its ring table run for 30 ns, see below), and the ring and drift rows were
  met at tt (drift margin 382.9 mV at tt). The chain added about 0.65 mA of static
  current, and the vtune to nbias response kept its pole near 106 MHz (1.3 degrees at 2 MHz).
- The third attempt failed the drift bench at ss_hot and at ff_cold. At ss_hot, 1.71 V and -40 C it ran slower
  than the old sizing, so 800 MHz needed band 7 instead of band 6, and at 125 C the search met a tuning curve
  that did not rise between 0.409 and 0.948 V. At ff_cold the search for 1000 MHz at 1.71 V, closed at -40 C in
  band 6 and run at 125 C, met the same between 0.529 and 0.716 V. The old sizing passes the ss_hot case (drift
  margin 436.8 mV). Mirrors of two lengths, and the core's longer devices, change how the stage current moves
  with temperature and process, which the floor's compensation was set for. The ring and bias keep their old
  sizing until a version of the lower-noise chain with one length in each mirror passes the drift bench at every
  corner.
- The model bench stops at ss_hot with "ring does not oscillate: 5 edges after 4 ns". Its ring table runs
  20 ns and needs seven edges after 4 ns, but band 0 at tap 0 runs near 337 MHz at ss_hot since the
  temperature-compensated V-to-I. The ss_hot figures above come from the same bench with 30 ns runs.
- Larger devices help less than their area in this kit. A 1:1 nfet mirror at 10 uA gives -125.1 dB/Hz of
  relative current noise at 1 MHz at W/L = 4/1 and -129.4 dB/Hz at 16/4, so 16 times the area buys 4.3 dB
  (tt). A pfet mirror of 4/1 at 10 uA gives -135.2 dB/Hz, so an nfet is about 10 dB noisier than a pfet of
  the same size and current.
- After the third attempt the rest was spread out at tt. The nbias diode gave 25%, the bias block 38% (xn1
  alone 21%), xpdiode 9%, the floor's stack 6%, the replica's mirror 5% and the starvers 8%. The bias
  reaches the ring only through the floor, and a low-pass on that path would take most of its share. It
  was left out, because a pole below 1 MHz settles for microseconds after enable and the ring benches
  measure 40 ns after it. Such a filter needs a bypass during start-up. Reaching 12 ps needs 9.2 dB less
  ring noise than the third attempt at ss_hot, 7.3 dB at tt and 5.5 dB at ff_cold.

## Drift bench

- A DC sweep of vctrl through the pump needed dynamic gmin stepping at every point, about 0.4 s a point, so a
  pump window took minutes. The bench drives vctrl with a staircase in one transient instead (40 mV steps held
  60 ns, the last 5 ns of each step averaged), which agrees with the DC sweep within about 1% of the current
  near the window's edge.
- One ngspice run for each band and control voltage took about 22 s, so the first bench took about 28 minutes a
  corner. The ring is now stepped through its levels in one run (bands at V_mid for the band table, then
  control voltages around the expected answer), and a corner takes about 11 minutes.
- The band table's frequency at V_mid and a search level 6 mV away came out in the wrong order by 1.3 MHz,
  since the two runs differ in time step and settling, and the search stopped on a falling curve. The
  searches now use their own levels only.

## Bias

- A start-up pfet of w = 0.42 um, l = 20 um hits a model-bin error at ss (negative Pclm). It is now
  w = 0.5 um, l = 8 um.
- The bias bench showed a slow 1% drift that was only trap's alternating capacitor current; the bench sets
  `xmu=0.4`.

## Phase detector and pump

- Matched arrays drawn with `nf` came out of different model bins: an nfet of L = 2 um gave 0.77 uA per finger
  at W = 4, nf = 4 against 1.29 uA at W = 8, nf = 8, and a pfet of w = 4, nf = 2 has no bin at all. Every
  matched array is now a unit device repeated with `m` (and `mult`, so mismatch scales with area).
- The replica amplifier had a systematic offset because the unused drain of each input pair sat at another
  voltage than the used one. Both sides now have diode loads.
- Where the two complementary trim pairs hand over (mid taps) both ran starved, and the dummy node sat 30 to
  65 mV off vctrl at ss_hot. Each pair now adds its vctrl-side current and subtracts its dummy-side current,
  so the trim is zero at zero input, and the trim tails are scaled from the DAC reference.
- The dummy-node offset times about 0.5 pF of DAC drain capacitance gave 27 to 86 ps of static phase error.
  Both DACs and their reference diodes are cascoded.
- With cascodes and a doubled trim gain, one pump pulse left a limit cycle of 60 to 130 mV and about 100 ns.
  The trim tails were cut to two units and the dummy capacitor raised from 4 to 8 pF.
- The pfet switches turn on near 0.2 V of gate voltage, so symmetric drivers left an 80 ps gap each cycle, in
  which the source node charged and then dumped about 2 fC into vctrl (40 to 60 ps of phase error). The
  UP/UPB drivers now cross low and the DN/DNB drivers cross high.
- The first reset path gave a 400 ps reset pulse because the reset pull-up fought the clocked stack. The
  reset now disarms the stack before it pulls the flip-flop node up. The reset NOR and the pulse-detect NAND
  are split into halves with swapped inputs so that both flip-flops see the same load.
- `phase_big` was taken from the wrong slave node, and the phasebig bench showed 18 misses. At the operating
  point the lock-window latch also sat at 0.84 V and drew 29 uA with `pfd_en` low; a NAND3 now clears it.
- Icp came out 2.4% low from the reference amplifier's offset and the enable switch's drop. The bottom
  resistor of the reference divider is 3% longer, and code 127 gives 127.25 uA at tt (pump bench, schematic).

## Control hold and FDC

- The ring's control input settled in 23 ns after a tap change: a 16 kohm ladder and three transmission gates
  near mid-rail were too slow. `mult` on res_high_po only scales its mismatch, not its resistance, so ladder A
  is made of explicit parallel pairs (8 kohm), the hold switch is merged into the mux's second rank, and the
  gates are wider. It now settles in 13 ns at tt and 17.5 ns at ss_hot (calhold bench, schematic).
- Near VDD/2 at 1.71 V neither device of a transmission gate conducts well, since the pfet threshold is about
  1 V. This ruled out an integrator reference of VDD/3 with a pfet-input OTA and of 1.0 V with an nfet input,
  whose reset switch would not conduct. The reference is 0.4 V with pfet-input stages.
- The tap voltages were off by the drop of the ladder's enable switch. Switches at both ends split that error.
- Comparator kickback moved the hold capacitor by 60 mV. Each latch now has a preamplifier in front.
- The gamma charge came out 15 to 33% low. The idle pump current was steered to a node near 1 V and dumped
  charge into the summing node at every edge. It now goes to a clamped node just above the summing node, and
  the sink diode is 6% narrower for channel-length modulation.
- A 40 uA OTA output stage slewed on a 50 mV/ns ramp into the S/H and C_int. It is now 120 uA, with a 40 uA
  input stage and a 0.2 pF hold capacitor.
- About 4 pF of gate area on `ib_fdc` made the FDC bias settle in 0.5 us. The large sources now use L = 1 um
  without decoupling capacitors, and it settles in about 120 ns.
- Symmetric latches settled half-way at the operating point and drew 57 and 106 uA of false off-current. The
  front-end flip-flop is held cleared and the quantizer latches are forced while `fdc_en` is low.
- The quantizer's offset was 3 sigma = 30 to 45 mV over 16 mismatch samples at tt (fdcquant bench,
  schematic) against a 12 mV target. A resistor-loaded pair in moderate inversion has a gain of about
  (gm/I) times the load drop, so 10 kohm at 10 uA gave only 1.5 to 2, and the small latch devices passed their
  own offset. The preamplifier pair is now W = 32 um, L = 0.5 um with 14 kohm loads and about 0.5 V across
  each (gain near 6.5), and the latch devices are larger. The 3 sigma offset is 4.6 mV (low threshold) and
  7.6 mV (high threshold) over 16 samples at tt. The quantizer draws 182 uA instead of 64 uA during
  calibration.
- A latch of L = 0.3 um took 0.99 ns to decide at ss_hot, past the one ring period it has. The same area at
  minimum length with a wider cross-coupled pair decides in 0.73 ns.
- The faster latch then decided too early at ff_cold (0.35 ns), eating into the rule that y holds until
  0.4 ns after the next carry. The first clock delay inverter is L = 0.5 um, which puts it at 0.41 ns.

## Divider and buffer

- div_out stuck high at ss_hot and 1.3 GHz. The clear decode sat five gates behind flip-flop outputs that were
  too weak (0.84/0.42 um inverters into about 12 fF), and the path used 0.75 ns of a 0.77 ns period. The
  flip-flop output inverters are larger, and set and clear are decoded one count ahead into two extra
  flip-flops, which leaves two gate levels before the output register.
- A 15 to 16 modulus step 1 ns before the latch was loaded as 23 at ss_hot, because the mod input inverters
  (l = 0.6 um) delayed mod by about 1 ns. They are l = 0.3 um. With l = 0.15 um, a change 0.1 ns before the
  edge loaded 31 at ff_cold, so a little deliberate delay is kept and a change at the edge loads the old value
  whole.
- With en low and osc still running, the divider drew 11 uA because the first clock inverter was not gated.
  The first clock stage is a NAND with en.
- The output flip-flop's internal node dips by about 0.55 V each cycle while it holds a 1, a known weakness of
  the nine-transistor TSPC flip-flop. The output inverter's low trip point filters it. The benches count
  crossings at VDD/2 and do not print the dip.
- The divider holds 568 transistors, the largest block, and sets much of the closed loop's run time.

## Closed loop

- The operating point of the whole loop was singular with the FDC powered down, because `fdc_y0` and `fdc_y1`
  floated. The loop deck ties them to ground through 1 Gohm, as the logic's input would.
- A net fed only by an ideal current source in a stand-in bias block made ngspice exit with a segmentation
  fault and an empty log. The ring search now reports the exit code instead of failing silently.
- The whole transistor loop (about 1,500 MOSFETs) ran 55 ns in 63 s at tt with KLU and 20 ps steps, so a 2 us
  run takes about 38 minutes a corner. KLU cut the transient time by 31% against the default solver. The
  loop bench runs 1 us from a 2 ns step with 25 ps steps.
- At ss_hot the first loop run slipped cycles at once: vctrl fell from its 0.92 V preset to 0.51 V within
  90 ns. The phase detector was enabled from the operating point, where both of its flip-flops sit set, so
  the pump started with UP and DN high and the replica loop far from vctrl. The loop bench now raises
  `pfd_en` 1 ns after the operating point, as the sequencer closes the loop.
- A 2 ns phase step leaves a slow tail. After a phase step the integral of the phase error must return to
  zero, so the first excursion is paid back by a tail of the other sign that decays with the filter zero
  (R*C1 of about 320 ns). In a 36-cycle run the largest error over the last 10 cycles was 147.8 ps at tt, and
  at 0.68 us the error was still 82 ps at tt and 290 ps at ss_hot, where R and C1 are both high (loop bench,
  schematic). The bench now runs 50 cycles (1 us), which gives 56.0 ps at tt, 240.1 ps at ss_hot and 9.2 ps at
  ff_cold (CI run, schematic). An earlier tt run that settled without a tail had a preset 12 mV below the lock
  voltage, whose frequency error happened to supply the integral.

## FDC logic and co-simulation

- ngspice's vlnggen names its library after a source that ends in `.v`, so SystemVerilog sources gave a file
  called `.so`. The build script renames it.
- Two d_cosim instances in one ngspice run crashed ngspice. Each deck holds one co-simulated library.
- `>` in an ngspice control block is taken as output redirection; comparisons use `gt`.
- `$finish(n)` does not set Icarus's exit code, so a failing testbench passed. The testbench ends with `$fatal`.
- An asynchronous restart that starts high gives no edge at time 0 in Icarus, and the outputs stayed unknown.
  The testbench drives it from 0 to 1.
- A copy of the logic with the modulus one sample late (design-review finding 1) failed 187 checks of the RTL
  testbench, so the testbench catches that fault.
- The ring search inside the FDC bench first guessed the tap from a straight line between the end taps and
  missed by one or two taps, because f(vtune) is curved. The search now works on measured taps only (see the
  FDC bench).

## FDC bench

- The first transistor FDC runs did not finish: the bridges to the co-simulated logic make ngspice tighten
  `trtol` from 7 to 1, the 20 ps step limit met about 1,250 transistors at 4.5 Newton iterations a step, and
  the band and tap search took 21 runs. The bench sets `xtrtol=7` and device bypass, searches by bisection over
  the bands at tap 16 and then secant steps on the taps (4 to 6 runs), and limits the step to 40 ps, which is
  25 steps a ring period instead of the 50 we use elsewhere. The reading is compared with the held ring's
  frequency from its own edges in the same run, so a step-size error in the ring's frequency does not enter
  the error figure. With that, one corner takes 33 to 39 minutes.
- The integrator swings past the range planned for it. Its amplifier cannot hold the summing node when the
  pump current switches at the carry edges: the output keeps falling for about 1.7 ns after the sample is held
  (about 85 mV) and overshoots by up to 165 mV after the carry falls. The held sample is not the bottom of the
  ramp, as the range assumed, so the excursion is 13.4 steps at tt and 14.5 at ss_hot against 12.5 planned
  (fdc bench, schematic). The integrated charge is unaffected and the readings meet the row. Not fixed yet: a
  faster, better-damped amplifier is the next step.
- The first samples after the start read about two steps high, and the carry phase swings from 7.2 to 11.8
  ring periods over about 10 samples before it settles. The cause is not traced yet.
- The sink delivers about 6% less gamma charge than the source, so the carry phase settles near 9.35 ring
  periods instead of 10. That only shifts the FDC's phase offset.

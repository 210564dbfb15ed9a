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
  (8.2 to 12.0 uA into the ring's diode at tap 0). The V-to-I stage's own current rose by only about 13% at
  1.05 V (6.3 to 7.1 uA), partly because res_high_po has a positive temperature coefficient in this kit
  (+514 ppm/K). The fix is a floor that falls with temperature: a copy of the bias current runs through two
  low-density nfet diodes, and a denser nfet with a 24 kohm degeneration takes their voltage less its own
  gate-source drop, which falls with temperature. A replica of the V-to-I device, with its
  gate at VDD/2 from a resistor divider, returns the current that the V-to-I device draws at V_mid, so the
  current at V_mid is the floor alone and the threshold drift of the V-to-I device cancels there. At tt,
  1.71 V the ring's diode current now falls from 15.4 to 12.2 uA at V_mid and from 12.3 to 7.6 uA at tap 0
  between -40 C and 125 C (operating points, schematic). At tt the
  vtune for a fixed frequency moves by 13 to 59 mV at 1.71 V and by 100 to 134 mV at 1.89 V, where the ring
  runs faster cold than hot, so the floor overcompensates there. The largest move at any corner is 226 mV
  (ff_cold, 1.89 V, 600 MHz in band 0, 320 mV below V_mid), and the worst margin to the pump's working window
  is 436.8 mV at ss_hot (drift bench, schematic).
- The compensation removes the old design's luck at the combined corners, where the slow process was hot and
  the fast one cold. The spread between ss_hot and ff_cold therefore grew: band 7 at tap 31 runs 1289.9 MHz
  at ss_hot and 1967.5 MHz at ff_cold, and band 0 at tap 0 runs 326.8 MHz at ss_hot and 575.5 MHz at ff_cold,
  which leaves only 4% to the specification's 600 MHz (ring bench, schematic). Not fixed yet.
- The ring bench counted its tap-0 runs during start-up. Enabled from power-down, the ring took 42 ns to
  oscillate at tt and 52 ns at ss_hot, so the 12 periods counted after 40 ns held its overshoot. Band 7 at
  tap 0 read 1001.4 MHz at tt and 836.1 MHz at ss_hot, against 986 to 987 and 827 to 828 MHz once settled
  (plain ngspice, schematic). The bench now releases the ring from its disabled levels with `.ic` and counts
  from 10 ns, which gives 986.2 and 826.9 MHz (signoff sim, schematic). The worst overlap rose from 69.4 to
  71.0% at tt and from 62.2 to 63.8% at ss_hot.
- At ff_cold band 0 at tap 31 read 1022.7 MHz at a 15.92 ps step and 1024.6 to 1025.0 MHz at 11 to 15.9 ps
  (plain ngspice, schematic), so the ring bench aims at 60 steps a period and repeats a run that got fewer
  than 50.
- The ring bench's repeat of a run with a finer step or a longer stop had no bound, so a run that never gave
  12 periods would have repeated without end. A run now gets at most four tries, and a run without a
  frequency leaves no range figure, which fails the rows. The figures at tt are unchanged (signoff sim,
  schematic).
- `.option bypass=1` gave the ring bench a wrong start from its `.ic` levels (the ring started after 15 ns, and
  band 7 at tap 31 read 0.5% fast at ff_cold), so the block benches use KLU without bypass.
- A 1 pF capacitor on the replica's VDD/2 node would filter the divider's noise, but with 50 kohm it needs
  about 250 ns to settle after enable, longer than the benches that measure the ring 10 to 40 ns after
  enable. It is left out, and the divider's noise is not assessed yet.
- The floor's diode stack was first held low while disabled and had about 0.5 pF of gate load, which the
  bias current would need about 100 ns to charge. The stack is no longer held low, so it sits at its
  operating point whenever the bias runs, and its diodes are W = 10 um, L = 0.5 um.
- The ring gave its first edge 21 ns after enable at -40 C (tt, 1.71 V, band 0, bias running from the
  operating point), so the drift bench's first level found no edges. The likely cause is that the starving
  mirror's diode node is pulled to VDD while disabled and the floor current must discharge about 0.4 pF of
  mirror gates. The drift bench lets 30 ns pass before its first measurement. The ring search of the loop
  bench measures from 10 ns and has not been checked against this.

- The model's jitter is 51.95 ps at tt, 61.88 ps at ss_hot and 47.65 ps at ff_cold against the specification's
  12 ps (model bench in the clean-clone CI run of 36381f2, schematic), and the ring sets all of it. We split the ISF-weighted `.noise` of the ring's phase-noise estimate by device at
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

- The ring was redesigned for noise, as the design review's "Review of the calibrated loop" asks. The floor less the replica current and the V-to-I
  current now reach the stages through their own starvers and gate lines. The fixed part is copied into
  `nfix` and `pfix` through 800 kohm and 5 pF (a 40 kHz corner), with a bypass closed while `lpf_bypass`
  is high. The V-to-I runs at 46 times the replica (xvi 184/0.5 um, xrdeg 31.74 um wide), feeds a
  240/0.5 um pfet diode, and reaches the stages through copies of ratio one to three: the `ntune` diode
  is three times each tuning nfet starver, so its flicker reaches the stages at a third. The nfet
  starvers and their diodes are 0.9 um long at the first ring's widths. We estimated each attempt with the
  model's ISF and `.noise` decks on a scratch copy, taking each device's slow part with the square of its
  weighted amplitude's cycle mean and adding devices in power, and integrated the ring alone through the
  model's sampled loop with a 2 MHz unity-gain bandwidth (tt, schematic). On the first ring this gave
  -71.1 dBc/Hz at 1 MHz and 51.0 ps against the model's -72.1 dBc/Hz and 52 ps.

  | Attempt | Change | L(1 MHz), dBc/Hz | Ring jitter, ps | Kept |
  |---|---|---|---|---|
  | 1 | split currents, every copy one to one, starvers 0.3 um | -85.6 | 9.9 | no, the `ntune` diode gave 55% |
  | 2 | as 1 with nfet starvers and diodes 0.9 um and three times wider | -93.2 (at 1.38 GHz) | 4.4 | no, range lost |
  | 3 | as 1 with nfet starvers and diodes 0.9 um at the same widths, `ntune` diode three times its starvers | -91.7 | 5.4 | yes, until the drift bench failed |

  In attempt 2 the starvers' drain junctions tripled, so each stage drew its edge from the capacitance on
  `vn` rather than through its starvers: band 0 at tap 0 ran 717 MHz at ff_cold and band 7 tuned only
  from 1604 to 2050 MHz at tt (scratch runs of ring and buffer, schematic). Attempt 3 keeps the junctions
  and runs the starvers at three times the density, which lowers their gm/I as well.
- Attempt 3 with its start-up and plate fixes (commit 5fc6418) met the ring rows at every corner (ring bench,
  schematic): band 0 at tap 0 ran 411.9, 306.8 and 565.9 MHz, band 7 at tap 31 1645.2, 1338.1 and 2132.0 MHz,
  and the worst overlap was 54.9, 34.2 and 63.9% at tt, ss_hot and ff_cold. The ring with its bias took
  3.74 mW at 1 GHz (tt, band 5, tap 15, scratch run of bias, ring and buffer, schematic), against 1.63 mW before.
  The model bench with the estimate by device (after the merge of that estimate) gave at ff_cold
  -93.0 dBc/Hz at 1 MHz, 4.23 ps of ring jitter and 4.62 ps in all, with 2.25 MHz, 60.0 deg, no calibration
  failure and lock in 11.54 and 3.48 us (schematic). It stopped at the FM check, which still looks for the
  gate lines `nbias` and `pbias`, and at tt its kicks left a gap of 0.074 cycles, more than two spacings, so
  tt and ss_hot have no model figures. Before the merge, the white-plus-flicker fit gave -72.2 dBc/Hz and
  47.6 ps at tt for the same ring, since one flicker term cannot follow a spectrum that the low-pass bends
  below 40 kHz.
  It failed the drift bench at tt: closed at -40 C in band 6 at 1.71 V and run at 125 C, the search met a
  tuning curve that did not rise between 0.668 and 0.944 V. At ss_hot it failed the same way
  (1.71 V, 800 MHz closed at -40 C in band 6, between 0.529 and 1.044 V). Run from the operating point at each level, the
  same ring tunes smoothly (975 to 1195 MHz from 0.60 to 1.00 V, tt at 125 C and 1.71 V, band 6). In a
  staircase of 9 ns levels as the bench uses, a step down from 0.95 to 0.70 V left `ntune` 48 mV high
  and the ring 3.2% fast at the level's end. The tuning chain carries only the V-to-I current, which nearly
  stops below V_mid, and its input diode and three-times copy put about 4.5 pF on `tune_in`, so that node
  settles in several ns at low vtune where the first ring's diode, with the floor always in it, settled
  within 3 ns. The branch keeps the first ring until a version passes the drift bench. The likely fix is a
  standing current through the tuning chain's input diode taken from the fixed part, or a smaller copy
  ratio with the diode's area kept.
- Three hold resistors of 190 to 750 kohm per stage slowed band 7 at tap 31 from 1290 to 1075 MHz at ss_hot
  (scratch runs, schematic). The kit's res_high_po puts half of its poly-to-substrate capacitance (0.106 fF
  per um2) at each end, about 13 fF on a plate for 750 um. The holds are now 51 kohm, 50 um long.
- One VDD/2 node for every plate hold fell to 0.56 V, because the holds of connected plates drew current
  from it into ground. Each bit now has its own level, a divider from the released bit, which is zero
  while the plate is connected.
- The fixed nfet line sits at 0.8 to 0.95 V, so an nfet bypass switch of 4 um had 5 kohm at ss_hot and an
  nfet or pfet switch of any size has little overdrive. The switch is 12 um with a 6 um dummy.
- The fixed pfet line starts at VDD after a power-down, where its nfet bypass switch is off, so the line came
  down only through its 800 kohm and the ring ran 12% slow 280 ns after enable at ss_hot (scratch run from
  power-down, schematic). A pfet switch with its dummy is now in parallel.
- With 10 pF on each line and the pfet line's sink copied from the nfet line's diode, the lines charged one
  after the other and were still 105 mV off 300 ns after enable at ss_hot. The pfet line's sink now has its
  own diode and the lines have 5 pF each, so the ring is within 0.02% of its settled frequency 280 ns after
  enable at ss_hot. The charge left when the bypass opens moves the nfet line by 14 uV at ss_hot, 0.01% of
  its current at a gm/I of 6.
- With the bypass open the lines move by themselves in simulation: started from the operating point, the nfet
  line sat 1.5 mV above its diode 100 ns later and the two lines kept moving by about 30 and -130 uV a
  microsecond over 3 us, while the ring sped up by 0.0075% a microsecond (ss_hot, band 5, 10 pF lines,
  scratch run, schematic). The starvers' gate charge changes with their drain waveform, and the line's
  resistor returns it only with the line's time constant. This would show in the held ring's drift during
  the gain readings and is not assessed yet.

- The split ring's held drift between the gain readings, run from enable through the sequence's timing
  (ringhold bench at ss_hot, signoff sim, schematic), is 0.0304 count, against 0.0066 for the first ring and
  the 0.002 that calibration needs. The plates hold within 0.1 mV now; the ring rises from 999.43 to
  1002.05 MHz over 5 us, each 0.64 us quarter by about 0.88 of the one before, which is the fixed lines'
  800 kohm and 5 pF. At 2.36 us the bypass opens as vtune steps from V_mid to the tap, and the starvers' gate
  charge, which follows the ring's waveform, moves the lines, which then relax through the resistor alone. Not
  fixed yet: a bypass held until the loop closes, more capacitance, or the low-pass ahead of a
  source-degenerated stage whose gates do not load the filtered node.
- The drift bench with the split ring (after xstand) failed at ss_hot: closed at -40 C in band 7 at 1.71 V
  for 908.5 MHz and run at 125 C, the target lay below band 7's floor (916.1 MHz at 0.35 V, plain ngspice
  runs of bias, ring and buffer, schematic). The V-to-I's degeneration and its replica's are now 0.75 of
  before, so the replica takes more of the floor, band 7's floor falls to 873.1 MHz there, and Kvco rises by
  about a third. With 9 ns levels the split ring's tuning chain, whose xvi now loads vtune with about 0.27 pF
  behind the bench's 8 kohm, had not settled (a step from 0.95 to 0.70 V still read 2.8% fast after 9 ns), so
  the bench's levels are 20 ns, with the bypass closed so that the fixed lines follow each level.
- At ss, -40 C, 1.89 V band 7 runs 1004.9 MHz at 0.42 V and 1016.5 MHz at 0.60 V, below the V-to-I's
  threshold, so a search that strayed there read levels that did not rise and the bench stopped. The solver
  now takes the target on the rising part above such a flat part, and fails as before when the target lies
  within it.

- In the clean-clone CI run of 94f0a72 the drift bench stopped at ss_hot: closed at 125 C in band 7 at 1.89 V
  for 1072.5 MHz, the search read band 7 at 1269.4 MHz at 0.423 V and 1130.4 MHz at 0.685 V. Plain ngspice runs of
  bias, ring and buffer at ss, 125 C, 1.89 V confirm it (1271.4, 1235.9, 1181.5, 1141.3 and 1183.7 MHz at 0.42,
  0.50, 0.58, 0.68 and 0.84 V) while the tuning chain's diode current rises from 86 to 193 uA. The ring runs
  faster on less tuning current there. Not traced yet; the first ring passed the same case.

- The split ring's band 7 fell with vtune at 1.89 V and 125 C (tt 1553 to 1298 MHz from tap 0 to 8, ss 1271 to
  1141 MHz from 0.42 to 0.68 V; scratch runs of bias, ring and buffer, schematic), which broke the drift bench's
  search at ss_hot. The fixed part was not the cause: the replica's gate is V_mid, so nfix stayed at 0.818 V and
  its diode at 62.8 uA at every level. The wide fixed starvers (20/0.9 nfet, 48/0.3 pfet) put their triode
  channel charge on vn and vp, so where the fixed current is small the fast bands drew each edge from that charge,
  swung only part of the supply (n1 0.32 to 1.42 V at 1.89 V) and slowed as the current rose: with the tuning
  lines held, nfix from 0.82 to 0.86 V took the ring from 1259 to 1133 MHz.
- Four attempts on the starvers' widths, each a staircase over taps at the corner points (scratch, schematic).
  Every starver and diode at half width rose everywhere but left band 7 at 881 MHz at tap 31 at ss_hot, because
  the tuning chain ran out of headroom (ntune 1.56 V). The fixed ones alone at half width still fell at ff, 1.89 V,
  125 C (966 to 948 MHz from tap 0 to 2). At a third they rose at the hot points with 1081 MHz at the top at
  ss_hot, and narrowing one side alone still fell on the other. The ring now has its fixed starvers and their
  diodes at 0.3 of their width with the same currents. Their flicker at a given current and length is the same
  and their gm/I falls. The nfix line moved to 1.06 to 1.17 V, where the nfet bypass switch is off at ss_hot, so
  it has a pfet switch with a dummy beside it.
- On that ring every band rises with vtune at the three corners and every ss, tt, ff point at 1.71 and 1.89 V, -40
  and 125 C for bands 4 to 7 over all 32 taps (bands 0 to 3 at three hot points), within five steps of at most
  -0.34 MHz that were the staircase's start-up. The drift bench gives 514.2 / 403.8 / 453.2 mV, f_high is 1076.6
  MHz at ss_hot (1229.5 before) and the model's jitter at ss_hot is 4.51 ps with the FM check at 2.24 dB
  (`signoff sim` at each corner, schematic and model).
- With the fixed starvers narrowed, the held ring's drift between readings A and B from enable fell from 0.0304
  count at ss_hot to 0.00128, and reads 0.00307 at tt and 0.00195 at ff_cold (`make ringhold`'s bench, `signoff
  sim` at each corner, schematic). The narrower starvers' smaller gate charge on the 800 kohm lines is the likely
  cause, and it was not traced further. tt still misses the 0.002 and is listed.
- The held drift at tt was the fixed lines' relaxation after the bypass opens: over the readings the ring rose by
  0.88 of the step before each 0.64 us, the lines' 4 us time constant, and with 10 pF lines the nfix mean moved
  by 128 uV between the readings. Three lines were tried at tt (`signoff sim` of the ringhold bench on scratch copies of the ring,
  schematic): 10 pF with 800 kohm read 0.00259 count, 400 kohm with 5 pF 0.00064 and 200 kohm with 5 pF 0.00006.
  The lines are now 200 kohm and 5 pF (160 kHz, a twelfth of the loop bandwidth), so they settle within about a
  microsecond and long before reading A. The model's jitter rose from 4.73, 4.53 and 4.80 ps to 5.61, 5.13 and
  5.93 ps at tt, ss_hot and ff_cold (model bench, `signoff sim` at each corner, model), because the bias core's
  xn1 and xfixdiode now pass up to 160 kHz; the lines' resistors give 0.68 ps at tt.
- The ringhold bench now also changes the band from 3 to 4 and from 4 to 3 at V_mid as the band search ends, and
  reads the ring over the tap search's first sample (30 to 50 ns after the change) against its settled frequency.
  On the plate levels of 51 kohm and 0.3 pF the ring was 0.123% slow at tt and 0.230% at ss_hot there, and it
  settled with about 15 ns, the same with the bypass opening late or never, so the lines are not the cause. A
  plate level from 25 kohm and 0.1 pF gave about 0.02% at tt and 0.03% at ss_hot in the same decks (plain ngspice,
  schematic); plate holds of 25 kohm as well moved band 4 by 1.7% and were left.
- On the ring of 11e6b2b (200 kohm lines, plate levels of 25 kohm and 0.1 pF) the ringhold bench reads a held
  drift of 0.000040, 0.000080 and 0.000014 count and a band change within 0.0212, 0.0300 and 0.0174% at the first
  sample, at tt, ss_hot and ff_cold (`signoff sim` at each corner, schematic).

- `make` on a clean clone stopped at its plots: the `ringtune` sweep ran 40 separate 74 ns runs of bias, ring,
  whole divider and buffer, and timed out at 45 minutes with the machine loaded. Its 40 ns of start-up was also
  too short for the split ring, whose fixed lines charge over about 300 ns, so the bands read far slow (band 0 at
  tap 24 396.6 MHz against 603 in the ring table, tt, schematic). The sweep is now one run that steps every band
  through its taps at 40 ns a level after 300 ns of start-up, with the divider's clock gate and driver as load,
  and takes 5.5 minutes at tt. On the way its control script read `<` as a redirection, so every level printed
  nothing, and its PWL times collided at four digits; it uses `lt` and times in ns with a decimal now.

## Ring layout

- The ring is drawn by `layout/ring.tcl` on the kit's generators in two halves: the bias, V-to-I, mirrors and
  fixed-line low-pass left of two supply spines, and the three stages with the bank below them on the right.
  Each stage is a column of 15.5 um, its seven bank units and three plate holds under it, so the 21 units form
  one array. The ring nodes run on three met3 tracks of equal length over all three columns, which makes the
  return from stage 3 the same wire as the other two. Extracted (C only), each ring node carries 35.3, 35.8 and
  35.9 fF of wiring against the 4 fF that the schematic estimated; about 6 fF of it lies between the
  inverters' own drain and source stripes and 7 fF between the node's met4 strap and the bank plates below it.
- Added to the schematic, the core's extracted capacitance ran the top band at 939 MHz at tt against 1361 MHz
  (a scratch copy of the ring with the wiring of the first core layout, schematic devices). Scaling the starvers
  moved both ends of the range: twice the width on every starver gave 1129 MHz at ss_hot but about 680 MHz for
  band 0 at tap 0 at ff_cold, over the 600 MHz of range_low. The fixed starvers set the low end and the tuning
  starvers most of the top, so only the tuning starvers were widened: 2.4 times gave 1136 MHz at ss_hot and
  539 MHz at ff_cold in that estimate, and 1536.9, 1228.8 and 1998.3 MHz at the top and 389.7, 294.1 and
  526.7 MHz at the bottom on the whole extracted ring. We kept twice the width, which leaves 13% at the top at
  ss_hot for less gain: 1419.2, 1133.8 and 1846.2 MHz at band 7, tap 31 and 353.2, 265.3 and 477.3 MHz at
  band 0, tap 0 at tt, ss_hot and ff_cold (signoff run of signoff/ring.toml, extracted).
- Magic's first generator call in a session draws nothing, so devs.tcl makes one in a scratch cell. Once Magic
  has loaded a DRC style, its GDS output loses the resistor implant (86/20), and the resistors extract as
  res_generic_po, so the GDS is written before any DRC. A via1 painted over a via2 breaks the met1 enclosure of
  the stacked contact; via1 is painted first. Whatever is painted into a fresh cell before its first generator
  call is lost, so the bias half starts with a device.
- With the bias and the buffer as cells of the ring's configuration, signoff failed the range row because they
  have no layout. They are the bench's own schematic fixtures there, included by the deck, like its stand-in
  for the divider; in the PLL's configuration, where they are cells, signoff drops those copies.
- The model splits the ring's noise into the stages' devices and the bias chain's by the devices' names, and
  an extracted ring's devices are numbered, so every device of the drawn ring counted as the bias chain's. The
  FM check then read 2.869 dB at tt against 3 (model bench, extracted ring, before the fix). The split now
  takes the stage devices from their nets (a ring node, a starved supply or a band plate on the channel or on
  either end), which picks the same 48 devices of the schematic as the names did.
- On the drawn ring the logic bench's wrong-band case stopped before it ran: at N = 16 every band now reaches
  800 MHz (band 7 at tap 5.9 in the tt parameters), so no forced band could miss N f_ref. The case now takes the
  first of N = 12 and N = 20 at which the far band cannot reach (0 failures of 18, `signoff sim` of the logic
  bench on the drawn ring's parameters).
- In the CI run of eb906b5 the loop bench's ten transistor cycles at ff_cold went from -49.7 to +69.7 ps where
  the continuous-time loop with the run's Icp (26.8 uA), Kvco (1226.8 MHz/V) and filter gives +8.4 ps, and the
  tt run went to +32.5 ps against +6.9 ps, so the drawn ring's loop corrects harder than its measured gain
  predicts. On the schematic ring the ff_cold run went from +48.6 to +34.0 ps, where the held ring alone would
  have drifted +31.9 ps (CI run of 11e6b2b). The cause is not traced yet; the spur at ff_cold also rose from -64.6 to -55.1 dBc.
- The MIM units of the bank and of the 5 pF lines are drawn as units (m=2 and m=4 of 2.7 um, m=4 of 25 um, since
  the generator stops at 30 um), and xrdeg as 46 strips of xrdegr's size. The units' extra edge moved band 0 at
  tap 0 from 318.4 to 310.8 MHz at tt before the layout (ring bench, schematic).

## Drift bench

- A DC sweep of vctrl through the pump needed dynamic gmin stepping at every point, about 0.4 s a point, so a
  pump window took minutes. The bench drives vctrl with a staircase in one transient instead (40 mV steps held
  60 ns, the last 5 ns of each step averaged). With 50 ns steps it read about 2% below the DC sweep near the
  window's edge (tt, -40 C, 1.71 V).
- One ngspice run for each band and control voltage took about 22 s, so the first form of the bench would have
  taken about 28 minutes a corner. The ring is now stepped through its levels in one run (bands at V_mid for the band table, then
  control voltages around the expected answer), and a corner takes about 11 minutes.
- The band table's frequency at V_mid and a search level 6 mV above it came out in the wrong order by about
  1.3 MHz,
  since the two runs differ in time step and settling, and the search stopped on a falling curve. The
  searches now use their own levels only.

- The drift bench's 9 ns levels do not settle at the low end of band 0 at 125 C (ff_cold, 1.89 V). A level
  from 0.66 to 0.82 V still rose 9 ns after the step (544, 576, 589 and 593 MHz period by period), and the
  same level read 582.6 MHz in one run and 587.1 MHz in another, so the printed gains move by up to 17% with
  a 1 ns shift of the start (drift bench, schematic). The margin row moved by under 6 mV. Not fixed yet.

- The drift bench runs the divider's clock gate and driver (same sizes, with 45 fF for the flip-flop clocks) in
  place of the divider. The counter took five sixths of the run time and moved the ring by at most 0.0006% (ss_hot,
  bands 0, 3 and 7); a divider held in reset saved nothing (78 s against 85 s). The bench went from 10.6 to 25
  minutes a corner to 4.2 to 4.4. The ring bench uses the same stand-in (8.1 to 1.4 minutes at tt with every
  figure unchanged to 0.01 MHz).

- The drift bench's stand-in for the divider had 45 fF on its clock node without the divider's 5 fF wire estimate,
  where the ring bench had 50 fF. With the divider's late clock its driver grew to 6/3 um for nine flip-flop
  clocks, and both stand-ins now carry that driver and 60 fF. The drift margin read 520.8, 400.8 and 452.9 mV in
  the clean-clone CI run of 11e6b2b (514.2, 403.8 and 453.2 before, on the lines of 800 kohm and the plate levels
  of 0.3 pF).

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

- The pfdcp bench's static phase error moved with the solver's step by up to 2.5 ps at the default
  tolerances. At ff_cold with one mismatch draw it read 5.3, 5.9 and 3.4 ps at 5, 10 and 20 ps steps. The
  charge tolerances are now tight (`reltol=1e-4 chgtol=1e-16`), and the charge sums agree to 0.1 ps between
  5 and 100 ps steps (plain ngspice, schematic).

- The pfdcp bench set code 50, while calibration on the drawn ring picks codes 14 to 50 and the DAC and the
  table reach 12. At code 12 the same bench gave 144.3, 170.5 and 146.2 ps worst of 16 samples at tt, ss_hot
  and ff_cold. The bench now judges code 50 at tap 16 and code 12 at taps 0, 16 and 31, takes ref from the
  loop's reference source (80 ps edges through 50 ohm) and div from the divider's own output stage
  (`divider_output`, which the divider instantiates), and finds the div lag at which the charge per cycle is
  zero from the measured lags of a late and an early cycle.
- The late, runt UP seen in the loop at ff_cold is the `up` line, which drives only the up dummy's gate. Its
  driver has a weak pull-up (1 um against 3 um) so that the dummy lets go only after the output switch has
  taken the current, and in a 150 ps pulse it reaches about 1.1 V (plain ngspice of the former pfdcp
  deck at code 12 at tt, before the change below). That is enough to turn the dummy pfet off anywhere in the window, and `upb`, which drives the output
  switch, swings rail to rail. The PFD's input paths were therefore not the cause of the lock point, and the
  PFD is unchanged apart from the `upb` driver below.
- A sweep over codes 12, 24, 50 and 127 at tt (nominal devices, plain ngspice of the new bench at each code
  and tap, schematic) splits each lock point into a part that does not depend on the code (the PFD's and
  switches' timing) and a part that goes as 1/code (charge per cycle that does not scale with the code).
  Before the change below, the lock lag at code 12 was +116.8, +70.4 and +228.6 ps at taps 0, 16 and 31, of
  which +155.9, +124.2 and +264.9 ps came from a fixed sink of about 1.9, 1.5 and 3.2 fC, and the timing part
  was -35 to -51 ps. A second split with a series source on each switch showed the fixed charge in the switch
  that is most strongly on: the 16 um up pfet at the top tap (-4.6 fC at tt) and the 4 um down nfet at the
  bottom tap (-2.5 fC). It scaled with the switch width, and halving both switches halved it.
- With the up switches at 4 um and the down nfets at 1 um, the fixed charge fell below 1 fC, but at ss_hot
  the 1 um down nfet is barely on near the top tap (1.26 V at 1.71 V, its source 1.2 V above the body), so its
  threshold mismatch against the dummy moved the sink node between the two states and gave up to 168 ps at
  tap 31 (6 samples). The down switches are now transmission gates (a 1 um pfet beside each 1 um nfet).
  Halving the sink cascode as well cut tap 31 further but starved the sink at code 127 at ff_cold (19.2%
  up/down mismatch), so the cascode stays at 16 fingers. The upb driver's pull-up doubled, to 2 um, which
  takes about 12 ps off the timing part.
- After the change the same sweep gives lock lags at code 12 of +32.0, -11.3 and -3.7 ps at taps 0, 16 and
  31, and -28 to -40 ps at code 127, with fixed parts of 0.85, 0.38 and 0.30 fC. The pfdcp row with 16
  samples reads 90.8, 103.9 and 119.0 ps worst at tt, ss_hot and ff_cold (`signoff sim` of commit 046bb2e,
  schematic), against 120 ps. The worst samples are code 12 at tap 0 at ff_cold, where the down nfet is
  strongly on and the 4 um up pfet weak (mean +61.5 ps, sigma 34.0 ps), and code 12 at tap 31 at ss_hot
  (sigma 64.6 ps). The fixed charge at tap 0 still exceeds the 0.39 fC that the error budget allows it, so
  the row's margin is thin there. Up/down mismatch is 2.82% at code 127 at tap 0 at ss_hot (2.01% before),
  against the project's 3%.
- A transmission gate on the up side as well (a 1 um nfet beside each up pfet, gated by up and upb) raised
  code 12 at tap 0 at ff_cold to 274.7 ps worst of 16 samples (plain ngspice of the bench, schematic),
  because that nfet is strongly on at the bottom tap and adds its channel charge there. The up switches stay
  pfets.

- The 16 samples of the specification's row left out the tail. The same pfdcp bench over seeds 1 to 32 (row
  static_phase_error_32) gave 139.5, 302.4 and 132.1 ps worst at tt, ss_hot and ff_cold, seed 30 at code 12
  each time (`signoff sim` of bd51a1c, schematic). The cause was the replica trim amplifier: it holds the
  dummy node off vctrl by the trim current that the loop needs divided by its transconductance, and the
  switch nodes carry that offset into vctrl as charge at every pulse. A 20 mV offset put into the
  amplifier's input moved the lock point at code 12 by 68 ps at tt, tap 0 (3.4 ps per mV; nominal devices,
  plain ngspice of the bench). At the operating point, vdum - vctrl was -42.0 mV in seed 30 at tt, tap 0
  (mean -9.4 mV, standard deviation 11.8 mV over the 32 seeds) and -39.4 mV at ss_hot, tap 31; the DACs'
  unit mismatch set most of that spread (11.8 to 7.6 mV with the DACs' mismatch switched off). A single
  pair gives at most 1/(2 n UT) of transconductance per unit of trim range, and the two 2 uA tails against
  the 20 uA sink diode cost about 7 mV of offset for each 1% of sink current to be trimmed.
- First attempt: tails of 32 units, an 80-unit sink diode and short pfet mirrors. Tails of 8 units on the
  20-unit diode had let a 20 mV step on vctrl at code 127 overshoot by 66% at ff_cold (25% before); the
  faster 80 uA diode brought that to 7%. The row then read 67.0, 83.2 and 65.3 ps worst of 32 (`signoff sim`
  at each corner, schematic) and up/down mismatch 1.16%, but the drift margin at tt fell to -14.5 mV. The
  drift bench holds one switch on, which drives the trim to the end of its range, now 40% of the sink
  current, and the pump window's low edge at 1.71 V and 125 C rose from 0.362 to 0.765 V.
- Second attempt: the same with 8-unit tails, a tenth of the diode's current as before. The window came
  back (0.340 V) but the offset's spread did not (12.7 mV at tt, tap 0), since a pair's gain and range
  scale together.
- The fix gave the amplifier two stages. The complementary pairs with 32-unit tails fed low-threshold pfet
  diode loads (a gain of 3.1 at tap 0 and 4.4 at taps 16 and 31, tt, nominal devices), and one low-threshold
  nmos pair with an 8-unit tail turned that into the trim, so a held switch moves the sink by a tenth of the
  80 uA diode at most. With standard-threshold devices in that stage 2 its tail sat at 30 to 43 mV at ss,
  1.71 V, -40 C; the low-threshold pair left it at least 97 mV.
  The offset's spread is 6.1 mV at tt, tap 0 (mean -2.7 mV), the step overshoots 19% at ff_cold, and the
  window's low edge is 0.319 V (plain ngspice of the bench's operating point over 32 seeds, of the step and
  of the drift bench's pump deck, schematic). The pump's bias branches carry 158 uA more by their sizes.
- After the change the row reads 83.4, 96.8 and 78.4 ps worst of 32 samples at tt, ss_hot and ff_cold, and
  the specification's 16 samples 74.8, 82.6 and 77.3 ps (`signoff sim` of beb5ec3, schematic). Up/down
  mismatch is 0.06, 0.99 and 0.11%, the drift margin 431.4, 408.5 and 403.5 mV, and the loop bench's lock
  error 34.3, 51.4 and 38.1 ps, its spur -70.1, -64.9 and -63.8 dBc and its power 7.55, 7.00 and 9.43 mW
  (`signoff sim` of beb5ec3 at each corner, schematic). The nominal fixed
  charge at tt is 0.69, 0.36 and 0.08 fC at taps 0, 16 and 31 (0.86, 0.38 and 0.33 fC before; lock points
  at codes 12 and 127, nominal devices, plain ngspice of the bench), so tap 0 is still past the 0.39 fC that the error budget allows it; the margin comes from the
  smaller spread.

- The low-threshold devices broke the specification's rule that the loop uses nfet_01v8 and pfet_01v8, and
  no check read device types. A test over every netlist in `analog/` now fails on any other device than
  nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1 (wire-estimate capacitors aside).
- The stack that sets the amplifier's headroom is a load, stage 2's pair and its tail. A standard pfet diode
  drops 1.18 V at 16 uA at ss, 1.71 V, -40 C, which leaves a standard nmos pair behind it no room for its
  tail. Stage 1 now drives resistor loads to ground (18.8 kohm of
  res_high_po, 0.3 V at 16 uA), and stage 2 is a standard pmos pair, whose tail keeps at least 0.16 V
  there. The pmos pair drains straight into the loads, and the nmos pair through pfet mirrors of
  w = 2.5 um, l = 0.5 um (1.12 V at 16 uA there), which keep it saturated at tap 31 (0.107 V across it).
  Stage 2 drains one side into vbn and mirrors the other out of it. The trim range, the tails and the rest
  of the pump did not change.
- Attempts on the way (plain ngspice of the pump's operating point over taps 0 to 31 at five corners, of a
  20 mV vctrl step at code 127 and of 32 mismatch seeds, schematic):
  - 9.4 kohm loads halved the gain. The nominal offset at ss_hot, code 127, tap 0 was 27.1 mV (14.7 mV with
    the low-threshold loads).
  - One path for each input pair, with the nmos pair's loads at VDD and a stage 2 of each type, halved the
    trim range at the end taps. The trim ran out at tap 0 (-244 mV at ss_hot) and in the gap at ss, -40 C,
    where neither pair is fully on at tap 8.
  - Folding mirrors of w = 1 um, l = 1 um drop 1.21 V, and the nmos pair went into triode at tap 31 at ss,
    -40 C (Vds 0.03 V). Mirrors of w = 2.5 um, l = 1 um or w = 5 um, l = 0.5 um overshot the step by 25 to
    29% at ff_cold, against 23% for the low-threshold amplifier and for the one built.
- With resistor loads the gain follows the pairs' current. Where both pairs conduct at mid taps the loads sit
  higher (0.41 V at tt, tap 8), and in the gap at ss, -40 C, tap 8 they fall to 0.10 V, where the nominal
  offset is still 1.3 mV. Over 32 seeds at tt (operating point), the offset's standard deviation is
  4.3 mV at tap 0 and 4.6 mV at tap 16 (5.9 and 3.9 mV with the low-threshold amplifier). Doubling the area
  of the folding mirrors took it to 3.8 mV at tap 16, at the cost of their pole (the 25 to 29% overshoot
  above), and doubling the pairs, the loads or stage 2 moved it by at most 0.1 mV. The DACs' mismatch,
  which the trim must take up, sets most of the rest.
- After the change (`signoff sim` of dae8b22, schematic) the pfdcp row reads 87.7, 94.0 and 86.5 ps worst of
  16 samples at tt, ss_hot and ff_cold, and 87.7, 101.2 and 86.5 ps worst of 32. The nominal lock lags
  agree with the low-threshold amplifier's to 0.3 ps at tt (plain ngspice of the bench), but the samples'
  draws differ between the two netlists, so the worst sample and its value moved. At ss_hot the standard deviation
  over the 32 samples is 39.4, 25.7 and 27.8 ps at code 12 and taps 0, 16 and 31 and 16.7 ps at code 50,
  against 45.5, 28.9, 27.2 and 17.5 ps with the low-threshold amplifier (`signoff sim` of the same bench on
  each). Up/down mismatch is 0.065, 1.06 and 0.128%. The clean-clone CI run of efc95c9 gave the same pfdcp
  and pump figures, drift margins of 431.4, 408.2 and 403.8 mV, the loop bench's lock error 35.9, 51.1 and
  35.2 ps, spur -70.1, -65.0 and -65.2 dBc and power 7.59, 7.03 and 9.49 mW, worst bandwidths of 2.165,
  1.873 and 2.240 MHz with phase margins of 61.46, 60.50 and 59.90 degrees, and FDC-mode lock in 14.28,
  14.38 and 14.08 us (model), at tt, ss_hot and ff_cold.
- At the ss, 1.71 V, -40 C crossing (`sweeps/crossings.toml`, nominal devices, schematic) the pump's
  mismatch is 0.109%, phasebig misses none, and the static phase error is 93.1 ps, at code 12, tap 31. The
  amplifier holds the dummy node within 0.7 mV of vctrl there. The low-threshold amplifier gave 91.2 ps and
  the single-stage amplifier of bd51a1c 77.2 ps on the same deck, so the figure is the pump's at its top
  tap when cold. No mismatch samples were run at the crossing. With the spread seen at the three corners,
  samples there could pass 120 ps.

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

- At ss, 1.71 V and -40 C, a crossed corner, vtune settled in 28.5 ns after a tap step, against the project's
  20 ns (calhold bench, make crossings, schematic). At VDD/2 both devices of the mux's two series transmission
  gates have almost no overdrive, and the tap of ladder A dips 36 mV when the ring's input is connected and
  recovers in about 5 ns. Switches of twice the width gave 24.5 ns, because they add junction capacitance.
  The logic's 30 ns wait still covers it. Not fixed yet.

- The fdcint bench started its lower search at a fixed 0.38 V, above vr at 125 C (0.376 V), so it printed no
  lower end at two crossed corners. It also took its reference slope during the roughly 5% settling in the
  first 40 ns after the test current starts, which gave an upper end of 0.775 V at ff, 1.71 V, 125 C. The
  search now starts 10 mV below the measured vr, and the reference slope is taken between 0.8 and 1.0 V. At
  tt the range is now 0.112 to 1.575 V (fdcint bench, schematic).
- The FDC block benches fed `ib_fdc` from an ideal 10 uA source, which hid the bias current's spread over
  corners (6.9 to 14.7 uA at the crossed corners). That spread scales the front end's pump and gamma charges
  by -31% to +47% (fdcfront bench, make crossings, schematic). The benches now take the current from the bias
  block. The effect on a reading at the crossed corners has not been run on the fdc bench.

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
- The divider is now a synchronous five-bit down-counter of TSPC flip-flops with 387 transistors, down from 568. It
  loads mod at Q = 1 and counts down. The carry rises as Q reaches nhalf + 3 and falls as Q reaches 3, so mod is
  latched three ring periods after the fall. The rise is decoded one count ahead (Q = nhalf + 4), or from mod
  itself when the carry must rise at the load (mod = nhalf + 3).
- A spurious carry appeared at the start of the divider bench (33 carries). With the clock low at the operating
  point the reset flip-flop's output floated high, so the first edge loaded the counter before div_rst was
  registered. An nfet pulled by div_rst now asserts the reset at once, and the release stays synchronous.
- The carry rose one period late at 1.6 GHz at tt, because it compared the counter's next state, behind the
  decrement and load multiplexers (about 640 ps), with nhalf + 3. The count is now compared with nhalf + 4 one
  count ahead.
- After the multiplexers were widened the counter toggled between 6 and 7: the qn0 inverter was too weak for the
  wider select lines and left the next-state node near 0.7 V. The load multiplexers are narrow again and every
  counter output has a buffer.
- At 2.0 GHz at tt the carry never fell, because the fall decode sat two levels behind the counter and settled 160
  ps before the edge. The fall is now one NAND5 of the flip-flop nodes.
- Open: at ss_hot the divider counts every modulus up to 1.5 GHz and fails at 1.6 GHz, short of 1.3 times the top
  band (1.76 GHz). The load select decoded from Q = 1 arrives late, so a load and a decrement mix. A registered
  load select with a single-gate carry-set path (407 transistors) still failed at 1.76 GHz and was not kept (plain
  ngspice, schematic).

- The divider bench took 3.9 minutes at tt. Its first transient takes about 130 to 160 s (34278 points at 50
  steps a period of the test clock), and the walks over every sample in the control language took 22.4 s more
  (time stamps in the log, plain ngspice, tt). Crossings and charge windows now come from whole vectors, and the
  walk tests one flag where nothing crosses, which takes 2.9 s. Every printed figure is unchanged at tt, ss_hot
  and ff_cold (signoff sim, schematic). Bypass from 20 ps into each run saved 2% and was not kept.

- The divider bench takes its test frequency from the supply, so at 1.71 V it tests 1.3 GHz, at or below the
  ring's top band at the crossings. With the frequency forced it counts 1.3 times the top band at ff_hot_low
  (1980 MHz) and ff_passives_high (2178 MHz), and fails at ss_cold (1697 MHz, 100 errors) and
  ss_passives_low (1886 MHz, 106 errors) (plain ngspice, schematic).

- The FDC's modulus was registered on the carry's falling edge with an adder after it, about 0.54 ns before
  the divider's latch at 1.3 GHz. The divider now gives the logic a late clock (`clk_div`, the carry delayed by
  two TSPC flip-flops on the ring's clock), and the logic registers y and the next modulus on its rising edge:
  nhalf + 1 ring periods before the latch, 3.93 ns at 1.3 GHz at ss_hot after the late clock's own delay and the
  latch's 1 ns set-up (divider bench, `signoff sim`, schematic). It costs about 36 uA at 1 GHz.
- The divider bench's new logic-clock check first counted 33 errors at tt: the second stage of the late clock is
  a dynamic TSPC node, and the bench's operating point left `clk_div` high at the start, so one extra falling
  edge shifted every later comparison. Both stages are now held by the divider's reset, which is also low while
  en is low, and the check counts 0 at the three corners.

## Closed loop

- The operating point of the whole loop was singular with the FDC powered down, because `fdc_y0` and `fdc_y1`
  floated. The loop deck ties them to ground through 1 Gohm, as the logic's input would.
- A net fed only by an ideal current source in a stand-in bias block made ngspice exit with a segmentation
  fault and an empty log. The ring search now reports the exit code instead of failing silently.
- The whole transistor loop (about 1,500 MOSFETs) ran 55 ns in 63 s at tt with KLU and 20 ps steps, so a 2 us
  run takes about 38 minutes a corner. KLU cut the transient time by 31% against the default solver. The
  loop bench runs 1 us from a 2 ns step. It first used 25 ps steps, which is 40 steps a ring period, and now
  uses 20 ps (50 steps). At 25 ps the loaded ring read 0.07% slower than at 20 ps, and at 10 ps 0.09% faster
  (ring search deck, ss_hot, schematic).
- At ss_hot the first loop run slipped cycles at once: vctrl fell from its 0.92 V preset to 0.51 V within
  90 ns. The phase detector was enabled from the operating point, where both of its flip-flops sit set, so
  the pump started with UP and DN high and the replica loop far from vctrl. The loop bench now raises
  `pfd_en` 1 ns after the operating point, as the sequencer closes the loop.
- A 2 ns phase step leaves a slow tail. After a phase step the integral of the phase error must return to
  zero, so the first excursion is paid back by a tail of the other sign that decays with the filter zero
  (R*C1 of about 320 ns). In a 36-cycle run the largest error over the last 10 cycles was 147.8 ps at tt, and
  at 0.68 us the error was still 82 ps at tt and 290 ps at ss_hot (loop bench, schematic). The bench now runs
  50 cycles (1 us), which gave 56.0 ps at tt, 240.1 ps at ss_hot and 9.2 ps at ff_cold (first CI run,
  schematic). A continuous-time model with the same R, C1, C2, Kvco and Icp*R leaves 45 ps at tt and 70 to
  77 ps at ss_hot after 1 us (design review, model), so the tail alone does not explain ss_hot.
- The rest at ss_hot came from the ring's band plates. A plate whose switch is off floats, and the operating
  point leaves it at 0 V. Once the ring runs, the plate swings with 0.84 of its stage's swing and its switch
  conducts whenever the plate goes below ground, so the plate pumps itself up over microseconds and the ring
  speeds up with it. In a 600 ns run of the loaded ring (ss_hot, band 6, 0.9237 V) the frequency rose from
  1000.6 to 1013.3 MHz and was still rising, while the lowest point of stage 1's floating plates rose from
  -0.58 V to -0.22 V (ring search deck, schematic). The search had read 1000.1 MHz at that voltage in its
  10 to 40 ns window, and the loop deck's held ring ran 1019.9 MHz there with its plates preset. The loop
  thus started about 2% off in frequency and followed a ring that kept speeding up, which is why the C1 node
  was still falling at 1 us. The same settling probably explains why the fdc bench's held ring, read over a
  longer run, was 1.08% faster than the search; the fdc bench was not rerun.
- Both the ring search and the loop deck now start the ring with n1 high and n2, n3 low, and every band plate
  at 0.84 of its stage node's level plus 50 mV, a little above the level where it settles. The held ring's
  frequency is then flat within 0.04 MHz over three divider cycles. The plate's level still moves the
  frequency a little through the switch's junction capacitance (about 0.3 MHz between lowest points of
  29 mV and 48 mV on every floating plate, ss_hot).
- Enabled from its disabled state with the plates preset, the ring took 19 ns to start at ss_hot, past the
  search's 10 ns settling time, and the search read 993.9 MHz where the settled ring ran 998.6 MHz. The
  search's ring is now enabled from the operating point and released from the disabled state's levels, and
  it starts within 2 ns.
- The loop bench measures its preset in its own deck: the whole `pll_analog` with `pfd_en` low, the
  reference held low and the filter preset, read over three whole divider cycles. It steps vctrl with the
  search's gain, then by secant, until the held ring is within 0.25 MHz of 1 GHz, and the last held run times
  the first divider edge for the step. At ss_hot the search read 1000.111 MHz at 0.88153 V and the held ring
  ran 1000.175 MHz there, so loads, supply, hold path and bias sharing move the frequency by under 0.01%
  (loop bench, schematic).
- With the plates preset and the preset measured in the loop's own deck, the 2 ns step leaves 20.8 ps at tt,
  65.3 ps at ss_hot and 18.2 ps at ff_cold over the last 10 of 50 cycles (loop bench, schematic). A
  continuous-time loop with each run's measured Kvco, Icp, R, C1 and C2 (`loopgain.step_error`) gives 43.2,
  70.0 and 11.2 ps, and differs from the transistor response by at most 4.5%, 6.0% and 5.6% of the step.
  The transistor loop undershoots further (-384 ps against -304 ps at ss_hot).
- The 1 us transistor run took 32.1 minutes at tt, 32.5 at ss_hot and 35.5 at ff_cold, with the machine's
  8 cores fully loaded, against 18 to 23 minutes at 25 ps steps in the CI run.

- The loop bench took 46 to 52 minutes a corner in the clean-clone CI run. It repeated the model bench's block
  runs, searched for 1 GHz with 24 runs of the ring with its divider, and ran 50 cycles from a 2 ns step.
  It now takes the band and a first vtune from the ring table's deck (ring and buffer alone, about five times
  cheaper a run), refines them in 2 to 5 search runs, and no longer repeats the model's block runs, because
  every model row is the model bench's figure. The held ring then agreed with the search within 0.044 MHz at
  every corner, so one held run sufficed.
- `.option bypass=1` from the start of the loop deck gave a false operating point. Dynamic gmin stepping
  failed, and true gmin stepping settled with the bias block's enable node at 0.77 V and vtune at 0.898 V,
  so the held ring read 891.9 MHz at ss_hot where the search read 1000.0 MHz (loop bench, schematic). The deck
  then stopped after its first 20 ps step, set bypass and resumed, but that bypass never acted: the `option`
  command sets ngspice's default task, and `resume` goes on with the running one. A 60 ns cut at ff_cold ran
  the same 3,428 points and 16,804 iterations with and without the line, so the 9% first credited to it was
  the spread of run times on a loaded machine (plain ngspice, schematic). The deck now runs one plain
  transient, which moved the divider's edges in that cut by under 0.05 ps.
- Bypass that does act, with the deck's whole operating point from a run without bypass given as initial
  conditions and `uic`, took about a third off each Newton iteration but moved the figures. Rerun over the whole
  CI decks of f63db37, the lock error at ff_cold went from 18.1 to 44.7 ps and the agreement from 5.3% to 8.0%,
  and the spur at ss_hot went from -61.1 to -46.2 dBc (plain ngspice, schematic). The ring with its divider read
  0.22% fast with bypass, and still 0.13% fast with reltol at 1e-4. In the ring table's deck bypass moved
  frequencies by up to 0.18% and the model's bandwidth by 0.15%. Bypass stays out of every loop deck.
- The whole transistor run takes about five Newton iterations a time point, and 75% of its time goes to loading
  the devices (ff_cold, 40 ns cut, plain ngspice). The ring search's deck, with ring, divider, buffer and bias
  alone, also takes 4.97 iterations a point, and 3.84 at 10 ps steps, so the count comes from the ring's and the
  divider's edges within a 20 ps step rather than from a floating node. No point needed more than 6 iterations,
  and reltol at 1e-2 still gave 4.77. abstol at 1e-10, vntol at 1e-5, rshunt at 1e12, xmu at 0.45, itl4 at 6 or
  30 and leaving out `ngbehavior=hsa` each changed the iterations by under 4%. trtol at 30 saved 8% of the
  points and 6% of the iterations in that cut. Over the whole run at ff_cold it saved 6.7% of the points and
  4.1% of the iterations but moved the spur from -61.8 to -64.8 dBc and the lock error from 18.1 to 19.7 ps, so
  it was not taken. Of the loop's 1,317 MOSFETs, the calhold (410) and the FDC (195) sit still in this run but
  are loaded at every iteration, and the divider has 387. With the plain transient the whole run took 19.7, 19.3
  and 22.2 minutes at tt, ss_hot and ff_cold (`signoff sim`, two corners at a time on the shared machine,
  schematic), with 44,322, 48,064 and 43,348 points and 192,637, 195,625 and 215,256 iterations, and every
  figure within 0.1 ps, 0.1 dB, 0.01 points and 0.001 mW of the clean-clone CI run of f63db37.
- In the clean-clone CI run of 36381f2 the whole transistor run took 19.6, 19.4 and 22.3 minutes at tt, ss_hot
  and ff_cold, against 27.5, 29.2 and 30.0 in the run of f63db37, whose decks took the same time points and
  Newton iterations within 0.04% (the figures agree within 0.15 ps and 0.15 dB). The difference is the load on
  the machine, whose cores stayed busy for longer in the earlier run. No corner measured a run over the
  specification's 30 minutes, so the two-run form is not used.
- The run length is set by the filter zero's tail, slowest at ss_hot, where 11.95 kohm and 35.96 pF put the
  zero at 370 kHz against 497 kHz at tt. The step is now 1.1 ns, and each corner runs until the
  continuous-time loop with its own Kvco, Icp, R, C1 and C2 leaves at most half the lock limit over the last
  10 cycles: 42 cycles at tt, 46 at ss_hot and 39 at ff_cold. At ff_cold the transistor loop settles to
  about +22 ps, its static phase error, rather than to a tail.

- The whole transistor loop took 36 to 38 minutes a corner on the split ring, past the specification's 30, so two
  runs stand in its place. The settling run keeps bias, phase detector, pump, filter, calhold and the reference's
  50 ohm on transistors, with a behavioural oscillator (the band's table curve, scaled to the search's Kvco and
  moved to the held run's frequency at the preset, into a 1 pF phase integrator, with the ring's 254 to 285 fF on
  vtune measured by an AC run) and a behavioural divider (the held run's delay and edge). The transistor run is
  the whole deck for ten reference cycles, started in lock 50 ps off the divider's first edge, with the sign of
  the offset that the held ring's own frequency error would enlarge, so drift alone cannot pass as a correction.
  A 100 ps offset would have left about 90 ps after one cycle against the 100 ps row.
- Started from its disabled state the ring's off band plates and their hold levels settle over about 60 ns (tt
  1003 to 998.8 MHz), so the held and transistor runs start from the state at the end of a 100 ns run of the ring
  alone.
- At ff_cold a 50 ps largest step jumped across the behavioural divider's 33 ps edge, the PFD's down flop never
  set and the settling run slipped cycles (agreement 659%). `trtol=1` at 50 ps resolves each edge; breakpoints
  around each reference edge were slower, and steps of 100 ps or more moved single edges by 20 to 100 ps.
- The loop deck's operating point needed about 50 s of gmin stepping, so the held run's operating point is given
  as nodesets to the later runs of the same deck (they agreed within 0.14 mV).
- Open: the ring-and-buffer deck runs 1 to 2 MHz slower than the ring inside `pll_analog` at the same vtune, which
  costs a second held run at ss_hot and ff_cold.
- The first clean-clone CI run after the loop bench's two runs and the model bench's paced table were merged
  failed at the loop bench's first step at every corner: the loop bench called the ring table's old function for
  a list of points, whose signature the paced table had replaced (TypeError). Each part had passed its own runs
  and the unit tests mocked the function. The loop bench now takes its window ends and band taps from
  `ring_frequencies`, and its test mocks that function; the CI run of 3a09dff passed the bench at every corner.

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
- KLU made the reading deck slower. Over its first 150 ns at tt it took 220,553 Newton iterations against
  28,942 with the default solver, and 457 s against 155 s (plain ngspice, schematic). The FDC bench uses the
  default solver, while the loop bench keeps KLU.
- The reading deck held the whole of calhold, although its precharge ladder, the precharge mux and their
  switches carry no signal during a reading. The ring's side of calhold (enable, ladder A, its mux and the
  hold switch) is now the subcircuit `calhold_ring`, which `calhold` instantiates and the reading deck uses
  alone. The loop filter starts at the tap's voltage behind the open hold switch. The calhold bench still
  gives 12.97, 17.45 and 8.84 ns of vtune settling at tt, ss_hot and ff_cold. The deck now settles 25 ns
  before the divider's release instead of 60 ns, which is past the 20 ns of the vtune_settle row. A corner
  still takes 41 to 75 minutes of wall time on this machine (59.8 at tt, 56.7 at ss_hot and 75.4 at ff_cold for
  N = 20, and 41.0 at tt for N = 12), because the divider's 568 transistors switch at the ring's frequency through all
  2.6 us. The step limit stays at 40 ps. The solver adds its own steps around the edges (about 30 accepted
  steps a ring period), and the reading is compared with the ring edges of the same waveform.
- The held ring is not steady during a reading. Its frequency rises by about 0.8% over the 2.6 us run at
  N = 20, most of it in the first microsecond (1001.8 MHz over the first 100 ns and 1009.5 MHz over the last
  at ss_hot, fdc bench, schematic). This is why the reading deck's ring runs faster than the short search
  runs measured at the same tap. A sinc2 reading weighs the middle of the run most, so against the plain
  mean frequency of the run the drift alone accounts for 0.0054, 0.0080 and 0.0019 count at tt, ss_hot and
  ff_cold. The
  bench prints this as `ring_drift_counts`, and the reading's error against the sinc2-weighted ring
  frequency as `weighted_error_counts` (0.0013, 0.0025 and 0.0005 count, where the row's figure is 0.0041,
  0.0056 and 0.0014 count). The row's `error_pct` is still taken against the plain mean. The
  drift came from the floating band plates (see below). At N = 12 (band 1) the drift is only 0.0004 count.
- The first samples after the start read about 1.5 steps high, and the carry phase reaches 11.6 ring periods
  at tt and 12.3 at ss_hot at the third sample, against at most 10.7 and 10.9 after the tenth. The cause is
  the amplifier's lag on the ramps. On the 49 mV/ns ramps at tt the summing node sits about 75 mV above vr
  at the end of each Q ramp and about 80 mV below it during the gamma ramp, and takes about 2 ns to turn,
  which puts the amplifier's unity-gain frequency near 100 MHz. In reset the amplifier is at rest with the
  summing node at vr. The charge on C_int at the first carry is therefore 1.5 to 1.9 steps away from where
  the running FDC holds it at the same point of the cycle. The bench prints this offset of the summing node
  as `start_offset_mv`: 76 mV at tt, 94 mV at ss_hot and 61 mV at ff_cold for N = 20, and 45 mV at tt for N = 12, so it scales
  with N as the ramp's slope does. The loop works it off within about 10 samples. The sinc2 window's second
  difference is one at its start, so an initial offset of k steps moves a reading by about k/4096 count,
  the same for both readings of a calibration, and most of it cancels in their difference. Not fixed yet.
  A reset through a resistor of about 1/(2 pi f_u C_int) would give the reset state the same lag, but the
  first sample would then read one step low, so the logic would have to skip it, which changes the start
  sequence.
- The integrator's excursion over a reading at N = 20 is 0.601 V at tt and 0.528 V at ss_hot (12.0 and
  10.6 steps of 50 mV) against the 0.625 V (12.5 steps) planned, and 0.424 V at tt for N = 12 against
  8.5 steps. It is the sampled span, the gamma ramp of N/2 steps and the summing node's turn at each carry
  edge, which the output follows through C_int. The deepest dips of the summing node come when the sink
  switches off at the carry's falling edge (204 mV below vr at tt). The fdcint bench measures the
  amplifier's linear range with a slow ramp: 0.23 to 1.525 V at tt, 0.225 to 1.375 V at ss_hot and 0.255
  to 1.65 V at ff_cold (plain ngspice on the fdc runs' netlists, schematic). At ss_hot the low side was
  searched from 0.35 V in a copy of the deck, because vr is 0.378 V there and the bench starts that search
  at 0.38 V. The integrator's lowest point stays inside the range at tt (0.258 V) and at ss_hot (0.227 V,
  within one 25 mV band of its end). At ff_cold it runs from 0.239 to 0.990 V (0.751 V, 15.0 steps), so its lowest point is 16 mV below
  the range's low end of 0.255 V. The held samples lie between 0.31 and 0.48 V, far inside
  the range, and the summing node recovers within about 2 ns of each edge, long before the next sample, so
  the brief dips do not change the charge that is read. We keep the amplifier for now, and the
  margin at the bottom is listed as open.
- The sink delivers about 6% less gamma charge than the source, so the carry phase settles near 9.35 ring
  periods instead of 10. That only shifts the FDC's phase offset.
- After the ring's temperature compensation the FDC row failed at ss_hot: 0.0608% against 0.05% (clean-clone CI
  run, schematic), where it had been 0.0205%. At ss_hot 1 GHz now falls in band 7, and the held ring ran from
  1009.6 MHz over the first 100 ns of the run to 1024.6 MHz over the last, so the run's mean frequency is not
  the frequency that the reading's window saw (0.0141 count of drift). Against the ring's frequency weighted as
  the sinc2 weights it, the reading erred by 0.0017 count.
- The cause of that drift is the band plates whose switches are off, and in band 7 all nine are. From the
  operating point such a plate starts at 0 V and follows its stage down to about -0.5 V, where the off
  switch's junction and channel conduct. Each cycle leaves a little charge on it, and the ring speeds up as
  the plates rise. In a run of the held ring alone (bias, calhold_ring, ring and buffer at band 7, tap 15,
  20 ps step, plain ngspice, schematic) the plates' lowest points rose from about -0.52 V to -0.19 V over
  2.4 us, and the ring from 1016.6 MHz at 200 ns to 1024.8 MHz at 2.4 us, the same drift as in the reading.
- In the product a plate floats from the band's last change. The sequencer then runs the tap search and the
  reading's start delay, 156 reference cycles (3.12 us), before reading A begins. The bench now runs the ring
  alone (bias, ring and buffer, vtune from a source as in the search runs) at the chosen band and tap for
  3.12 us from its operating point, fits each floating plate against its stage over the last 20 ns, and
  starts the reading with the plates at those levels and the stages at the ring search's start state. At
  ss_hot the fits give a coupling of 0.83 to 0.85 and offsets of -0.18 to -0.21 V, with at most 4.8 mV of
  residual. The ring then ran from 1020.9 to 1026.2 MHz during the reading, the drift term fell from 0.0141
  to 0.0032 count, and the error from 0.0608% to 0.0068% (fdc bench, signoff sim, schematic). The plates still
  rise after 3.12 us, so reading B, which starts 2.72 us later, sees less drift than reading A. At the
  reading's 40 ps step they likely also rise faster than they would at 20 ps (see below). With the plate run
  at 40 ps, as first built, the figures were 0.0053% at ss_hot, 0.0015% at tt (the ring ran from 998.5 to
  999.0 MHz against 993.9 to 998.8 MHz in the CI run, and the CI run's error was 0.0193%) and 0.0025% at
  ff_cold (0.0037% in the CI run). At tt the 20 ps plate run gives 0.0025%.
- The plate run first used the reading's 40 ps step. A floating plate sums a small net charge each cycle, and
  at 40 ps some plates gained far more than at 20 ps: after 3 us at ss_hot the lowest points spread from
  -167 to -7 mV against -199 to -168 mV at 20 ps (ring alone, vtune from a source, plain ngspice, schematic).
  With calhold_ring in place of the source, 20 ps gave the same levels within 2 mV. The plate run now uses
  20 ps, which costs about 10% more time than 40 ps in that deck.
- The tap search still runs from the operating point with the plates at 0 V, so it reads the ring about 2.5%
  slow at ss_hot and picks a tap on which the reading's ring runs 1024 to 1028 MHz (0.48 to 0.55 count).
- Halving the step to 20 ps at ss_hot (plain ngspice on the bench's deck with the plate run at 40 ps, measured
  with the bench's own code, schematic) moved the held ring from 1027.72 to 1029.36 MHz and the reading by the same amount, from 0.5532
  to 0.5864 count. The error moved from 0.0053% to 0.0040% (0.0011 to 0.0008 count). The reading follows the
  simulated ring's own edges, so 25 steps a ring period are enough for this row, though not for the ring's
  frequency itself.
- The reading deck sets the bench's time. Over 300 ns at ss_hot it took 204 s (plain ngspice, schematic). The
  same deck without the co-simulated logic and its bridges (modulus from sources) took 163 s, and without the
  FDC as well 121 s, so the divider, ring and calhold_ring take about 60% and the FDC and the logic about 20%
  each. KLU took 30 Newton iterations a time point against 4.7 without it, and 3.8 times as long over
  100 ns. A reltol of 0.002 saved nothing (207 s). With the plate run at 20 ps the bench took 30.2 and 24.1
  minutes at tt and ss_hot, and with it at 40 ps 27.6, 27.2 and 49.4 minutes at tt, ss_hot and ff_cold
  (signoff sim, with other work on the machine), against 39.4, 33.6 and 66.6 minutes in the CI run. The search
  runs take 1 to 1.5 minutes, the plate run 1 to 3 minutes and the reading the rest. We have not traced why
  the reading ran faster than in the CI run. The aim of 12 minutes a corner is not reached.
- We traced the reading deck's time block by block on the decks of the clean-clone CI run of f63db37 at ff_cold,
  over their first 100 ns (plain ngspice, schematic). Other work shared the machine, so the times vary by about a
  third between runs, while the iteration and time-point counts repeat exactly.

  | Deck at ff_cold, 100 ns | Newton iterations | Time points | Time (s) |
  |---|---|---|---|
  | Reading deck | 29,743 | 3,952 | 82 |
  | Logic and bridges replaced by sources on the modulus | 29,043 | 3,887 | 85 |
  | FDC removed as well | 29,553 | 3,926 | 75 |
  | calhold_ring replaced by a source on vtune as well | 30,526 | 3,986 | 51 |
  | Divider removed as well (bias, ring and buffer) | 29,253 | 4,091 | 4.1 |

  The divider (387 MOSFETs) takes about 57% of the time and calhold_ring about 29%, although its 208 MOSFETs and
  128 ladder resistors sit still during a reading. The FDC and the logic take about 10% and the ring with its bias
  about 5%. Device bypass is worth 2.5 times: without it the same 100 ns took 205 s.
- ff_cold costs about twice tt because each time point takes more Newton iterations, and ngspice iterates the
  whole circuit until its slowest device converges. Bias, ring and buffer alone took 29,253 iterations over
  100 ns at ff_cold against 15,430 at tt, for 4,091 and 3,428 time points. In band 0, where no plate floats,
  they still took 25,971, and with a 30 uA sink in place of the bias block 31,171, so neither the floating plates
  nor the bias block sets the count. The divider and calhold_ring pay for the ring's iterations. No option
  lowered them: rshunt of 1e12 and 1e9 ohm, abstol 1e-9, vntol 1e-4, gmin 1e-10, xmu 0.45 and KLU gave 28,596 to
  29,392, while reltol 0.003, chgtol 1e-12 and trtol 20 rejected fewer steps but took 33,600 to 35,239.
- The 19 bridges that bring out the result word, done and the illegal count cost nothing measurable, because
  their outputs change only at done. Over 200 ns at ff_cold the deck without them, with the word read from the
  logic's events through `eprvcd`, took 63,812 iterations and 8,062 time points against 64,999 and 8,128. The
  bench keeps the bridges.
- KLU was 18 to 24% faster than the default solver on the decks without the co-simulated logic, at the same
  iteration count (39 s against 51 s for bias, ring, buffer and divider, and 70 s against 85 s with calhold_ring
  and the FDC added). With the logic in the deck, even with only its 5 modulus bridges, it ran more than 2.5
  times as long as the default solver and was stopped. The dac_bridges cause it: with the adc_bridge and the
  co-simulated logic in the deck but the modulus from sources, KLU took 29,234 iterations and 49 s over the same
  100 ns against 28,925 iterations and 81 s with the default solver (both runs side by side). The modulus
  bridges drive the divider and stay, so the reading deck keeps the default solver until a way around this is
  found.
- At ff_cold the reading deck's operating point is a false one. Dynamic gmin stepping fails, and true gmin
  stepping ends with the logic's nodes near 0.83 V, the bias block's internal enable at 0.82 V and ib_ring at
  0.84 V, where the ring runs of the same corner start at 0.57 V. The transient leaves it, but vr is still rising
  at the release (0.4095 V at 40 ns, 0.4149 V at 50 ns and 0.4167 V at 100 ns, within the switching ripple after
  that). A `.nodeset` or `.ic` on the eight enables, itl1 = 1000 and source stepping did not mend it. ngspice's
  transient operating point (`optran 0 0 0 100p 2n 0`) gave the logic and the bias block their right levels, but
  it dropped the ring's initial conditions and ended with the integrator at 1.91 V and a comparator tail at
  -2.45 V, so the bench does not use it. The false start's effect on the reading has not been measured.
- With the bench unchanged apart from logging the reading's iterations, a signoff sim of the fdc bench alone took
  31.5, 27.4 and 52.7 minutes at tt, ss_hot and ff_cold (other work on the machine, schematic). The search runs
  took 0.9 to 1.2 minutes, the plate run 1.6 to 1.8 and the reading deck 28.8, 24.6 and 49.6 minutes for 89,743,
  82,700 and 108,458 time points at 5.1, 4.7 and 8.2 iterations each. Every printed figure matched the CI run of
  f63db37 digit for digit. The 15 minutes a corner we aimed for need a smaller divider or calhold_ring, or a
  cure for the ring's iterations at ff_cold, since no option of the bench reached them.
- The false operating point came from device bypass, and it was false at every corner, not only at ff_cold. With
  `.option bypass=1` the reading deck's operating point ends with the logic near mid-supply and the supply
  delivering 0.347 A at tt, 0.328 A at ss_hot and 1.636 A at ff_cold (bias block's enable inverter output at
  0.770, 0.762 and 0.816 V with its input at VDD). The same deck without bypass converges to 1.34, 1.21 and
  1.70 mA, with the enable inverter's output below 20 uV, ib_ring at 0.546, 0.555 and 0.569 V (the ring runs' own
  start) and vr at 0.3977, 0.3778 and 0.4175 V (plain ngspice on the bench's decks, schematic). Bypass keeps a
  device's last evaluation while its terminals move by less than the tolerances, which most likely lets the gmin
  stepping end on currents that no longer match the voltages (not traced in ngspice's source).
- The bench now finds the operating point in a run of the reading's circuit without bypass (one 40 ps step,
  16 s at tt and 40 s at ff_cold) and gives every node but the initial conditions to the reading deck as a
  `.nodeset`. The reading deck, with bypass, then converges on it at once, without gmin stepping, and the bench
  fails when any node of its start differs from that operating point by more than 5 mV (`start_shift_mv`, about
  1 uV at tt, ss_hot and ff_cold). At ff_cold vr now holds within 0.2 mV of 0.4174 V from 10 ns to the release,
  where it used to rise by 7 mV (plain ngspice, 100 ns of the reading deck, schematic). The transient keeps
  bypass, and its iteration count over 100 ns at ff_cold (32,729 for 4,069 points) is close to the false
  start's (29,743 for 3,952).
- The plate run is gone. The ring now holds a band plate whose switch is off, so the operating point sets
  every plate, and both the FDC and loop benches start the ring from it with only the stage nodes forced
  (n1 high, n2 and n3 low). The plate run took 1.6 to 1.8 minutes a corner in the fdc bench runs above and 3.9
  and 4.1 minutes at tt and ff_cold on a loaded machine (signoff sim, its deck's file times), so a CI run saves
  about 5 to 12 minutes of bench time, less the time of the operating-point run.
- With the plate holds in the ring, the operating point at ff_cold is harder to find. Both gmin steppings fail
  and source stepping finds it, in the FDC operating-point run and in the loop deck alike, with the off plates
  at 0.911 V, the bias block's enable inverter output at 67 nV and ib_ring at 0.569 V. The FDC operating-point
  run then took 179 s against 40 s with the floating plates, while the reading deck, given its nodesets,
  converged at once (plain ngspice, schematic). At tt dynamic gmin stepping still succeeds, and the off plates
  sit at 0.868 V.
- A signoff sim of the fdc bench at tt with the held plates did not finish within the bench's 90 minutes on a
  loaded machine, so no figure came of it. Its search runs took 2.4 minutes and its operating-point run 22 s,
  and the reading ran for 87 minutes. The first 100 ns of the same reading deck took 16,741 iterations for
  3,389 time points (4.9 each, against 5.1 for the whole reading before the hold) in 159 s (plain ngspice,
  schematic), so the hold did not add iterations and the machine ran about 2.4 times slower than in the runs
  above.

- The reading deck ran with ngspice's device bypass. On the split ring the stale gate charges of bypassed devices
  pushed about 0.2 uA into the fixed nfet line (800 kohm, 5 pF) once the low-pass bypass opened at 100 ns, which
  no physical gate current can supply. The line rose about 4 mV each 100 ns and the held ring climbed from 998 to
  1117 MHz over a reading at tt, so the integrator saturated and the error read 2.29% at tt and 1.20% at ss_hot
  (`signoff sim`, schematic). With the low-pass bypass held closed, or with device bypass off, the same deck held
  the ring flat (997.7 and 997.2 MHz over 400 to 600 ns, scratch runs); a 20 ps step, gear integration and
  switches without dummies still drifted. The reading deck now runs without device bypass, which costs 10 to 25%
  more time.
- The reading deck's time follows its transistor count (911: divider 387, calhold_ring 208 of which 114 decode
  the tap, FDC 195, ring 95). Cuts of 100 ns with one block at a time replaced by its loads put the divider at about
  half the time (64% at ff_cold) and the idle calhold_ring at about a quarter; neither sets the time step, and
  tolerances, itl4 and KLU did not help. About 5 Newton iterations a point at tt and 7.6 at ff_cold are intrinsic.
  A whole reading takes about 65 to 75 minutes at tt and about 130 at ff_cold, so the bench runs outside CI as
  `make fdc` until a leaner divider and the tap decode in the logic bring it down.

- With the divider's late clock and the slow corner's cell delays (2.76 ns) on the modulus in the co-simulation,
  the reading on the ring and divider of 11e6b2b is 0.00450%, 0.00607% and 0.00267% at tt, ss_hot and ff_cold
  (`signoff sim` of sweeps/fdc.toml, schematic, 89.5, 77.6 and 151.0 minutes). The integrator swings 0.598,
  0.575 and 0.814 V against the 0.625 V planned. A first launch of these runs used the co-simulation library
  built before the RTL change, because `signoff sim` does not build it; they were stopped and started again
  after `make rtl`.

## Logic

- The first pll_ctrl cleared the FDC logic's sums and readings with fdc_rst, which goes high again two cycles
  before each step ends, so the sequencer read zeros (every reading 0 in the logic bench, 9 of 11 cases failing).
  The sums and readings are now held until the step ends.
- The gain division started on the edge that loaded reading B, so it divided by the previous reading (code 80 at N
  = 20 where 37.7 was expected). It now starts in the first cycle of the gain step.
- With an FDC front end whose phase wraps, a 16-sample sign at N = 12 came out wrong with the ring 3.9 counts fast
  or 3 counts slow (RTL testbench model). Each FDC step now also checks when its result arrives: late counts as
  slow and early as fast.
- The m rule put reading B past 0.75 count in the logic bench's convex_ring_band_move case (B at 3273/4096, so
  calibration fell back to the table). It predicted B from the 32-sample sums at k and k + 1 (-1 and 4) with no
  room for their rounding, which m multiplies, nor for a gain that grows about 9% a tap. The rule now adds 2m - 1
  counts for a one-count error in each sum and gain x m(m - 1)/16 for a gain that grows by up to 1/8 a tap, and
  predicts in the direction in which B is taken. The case now takes m = 2 and code 63 against the plant's 63.16
  (logic bench, tt, model).
- Open: below tap 5 the tt ring's gain grows 38 to 130% a tap, past the 1/8 a tap that the m rule allows for. A
  sweep of the rule over the tt parameters (model) puts reading B past 0.75 count at 7 of 19,312 targets, all with
  k from 2 to 4, where calibration falls back to the table.
- The tap search released the divider 10 ns after each tap change while vtune needs up to 17.5 ns to settle to 1 mV
  at ss_hot (calhold bench). Each tap step now waits one cycle, so the release comes 30 ns after the change. The
  gain step was cut from 16 to the 11 cycles that the nine-bit division needs, so the worst FDC sequence is 748
  cycles (14.96 us).

- The logic bench's first rule for `lpf_bypass` (never high while an FDC step runs) failed the case
  `restart_in_reading`: a restart closes the bypass on a rising edge, while the divider's release falls only on
  the next falling edge. That half cycle is harmless, so the rule is judged at each FDC release and at the loop's
  closing, with the bypass level from before that edge.
- The lock wait left only on `lock_found`, so a loop that never settles (a wrong override band, or `phase_big`
  once in 12 cycles) waited for ever with STATUS calibrated. The wait now times out after 128 cycles and
  calibrates again from the band search; the second time-out sets `lock_fail`.
- With lock judged as ten carries within 100 ps instead of the detector's 1 ns, the case `gain_out_of_range`
  failed: the ring shaped for it has a fifth of the corner's gain, and on the table's code the loop still rang at
  -55 to -102 ps 30 us after enable (logic bench, tt, model). That ring is outside every corner, so the case is
  judged by the detector's 1 ns window and says so; every other case is judged within 100 ps.
- The band-move path, judged within 100 ps, locks at 14.82 us at ss_hot against 11.54 us for the path without a
  move (RTL on the plant with the parameters of the CI run of 94f0a72, model). The move costs 121 cycles and the
  settling after `locked` 0.86 us; the margin under 15 us is 0.18 us and is listed.
- The band-move path spent a whole second tap pass. Since the band search read the new band's V_mid beyond the
  target, the target lies in the half of the new band next to the old one, so the second pass now starts at its
  second step on that half and saves 21 cycles. The worst lock is 14.26, 14.32 and 14.04 us at tt, ss_hot and
  ff_cold (model bench, `signoff sim` at each corner, model). A ring that drifts by more than about 11% between
  the band search and the tap search now leaves the target in the other half, where the earlier logic would have
  calibrated on a whole second pass; such a pass ends at tap 16 and calibration takes the table with `cal_fail`.
- The first end rule for that half pass tested tap 16 at the fifth decision, which lands only on odd taps, so it
  never fired. A half pass meets tap 16 only in its last 32-sample step, and the end is now judged from that sum
  (RTL cases `fail_half_window_low` and `fail_half_window_high` caught it).

## Logic testbench and plant

- The first plant released the FDC integrator together with fdc_rst, so its first sample held a whole Q ramp with
  no gamma ramp and the FDC needed many samples to recover. The transistor front end keeps the integrator reset
  until the first carry, and the plant now does the same.
- The plant first changed fdc_y in the same simulator step as the carry's rising edge, so logic that registered y
  on that edge (the planted one-sample-late fault) still saw the new sample and the fault passed every case. The
  quantizer now decides half a ring period after the carry, and that fault fails 10 of 12 cases.
- When the loop could not reach its target the plant's control voltage ran up to 7 V. The filter is now held within
  the rails.
- cocotb's runner passes the calling process's sys.path to the simulator as PYTHONPATH and drops a PYTHONPATH given
  in extra_env, so the testbench puts the project's root on sys.path before it runs.
- The plant started its divider with the first carry a whole modulus after `div_rst` fell. The transistor
  divider leaves reset at Q = 0 and loads nhalf + 3, so its first carry comes 1.90, 2.02 and 1.81 ring periods
  after the release at tt, ss_hot and ff_cold (divider bench's 1 GHz run, `make first-carry` on e3827f9,
  schematic), one
  reference period before the sequencer expected it. With the plant's divider started that way, the logic bench
  failed 11 of 18 cases at each corner's delay. Every in-range tap step arrived one count early and was counted as
  fast, the search ran to a window end, and calibration fell back to the table. The plant takes the delay from
  `first_carry_periods` (the model bench measures it at its corner, and `make first-carry` writes the three
  corners' values that the logic bench runs every case with), and the RTL testbench's divider gives its first
  carry on the second ring edge, with the FDC integrator held until that carry.
- Releasing the divider one cycle later (50 ns after a tap change) put the results back where the step's windows
  expect them, but three cases still failed at every corner: `gain_out_of_range` with `lock_fail` after 27.9 us, `taps_29_30` bracketing
  tap 30 for a target at 29.5, and `convex_ring_band_move` within 100 ps only from 15.14 to 15.22 us (logic
  bench, model). The first carry lands about 1.9 + x/2 ring periods later than the phase at which the running
  FDC holds it (x the ring's offset in counts), and the first samples pay that back, so a 16-sample sum reads about
  two counts low (plant test at 1.9 periods). The close had the same cause: the first carry came about 2 ns after
  the reference edge that enabled the phase detector, which took it as a divider edge and pumped down for nearly
  a whole reference period.
- pll_ctrl now makes the count that the first carry starts two ring periods short, so the second carry comes
  where the first was due, for FDC steps and for the closed loop alike, and enables the phase detector after the
  first clk_div edge. Every case passes with each corner's first carry. With the tt delay every band, tap and
  code is the old plant's, every lock time within 0.06 us and every reading within 2/4096 count (logic bench,
  model). The
  transistor FDC bench still releases its divider so that the first carry falls at mid-period and runs
  fdc_logic alone, so it does not see the short first count; it was not run again. In the clean-clone CI run of
  570c77b the FDC mode holds 1.877 to 2.245 MHz and at least 59.92 deg over N at the three corners, with no
  calibration failure, and locks within 14.28, 14.38 and 14.08 us at tt, ss_hot and ff_cold (model, extracted
  ring). The band search's first trial now counts about one divider edge more, so at tt it takes band 4 for
  N = 18 where it took band 5, which lowers the fallback mode's bandwidth there from 1.879 to 1.794 MHz.

## Model

- The phase margin with the reference sampling taken as a T/2 delay is 55 degrees, where the exact sampled loop
  gives 61.5 degrees at tt. The delay form counts half a period of lag on top of the C2 pole, but in the sampled
  loop most of the pole's lag falls within the sampling period. A loop stepped in time with real PFD pulse widths
  matches the sampled form within 1.3% of a 2 ns step, so we judge on the sampled form and print the delay form
  beside it.
- The model's own tap search chose other bands and taps than the RTL, because the RTL picks m from coarse tap-
  search sums. The model now calibrates at the RTL's band and taps, and the RTL's code matches the model's within
  1.
- Each of the 18 lock sequences of a corner (N = 12 to 20, FDC and fallback) ran in its own simulator process,
  and starting the simulator took about 1.4 s of each 2.5 s run. They now run in one simulation, each from its
  own reset and plant, and every record (band, taps, readings, code and lock time) is unchanged at tt (model
  bench). The sequences take 18 s instead of about 54 s with the Verilator build.
- A pump DAC bit planted at half weight showed that the model's pump table, interpolated between 12 sampled codes,
  hid the error at codes 49 to 63 and invented one at codes 25 to 31. The current of a code is now the trend of the
  sampled codes plus the code's own bit pattern against that trend, since every single-bit code is measured.

## Block measurements

- A slow ramp of vtune gave rising and falling sweeps 4.4% apart, because the V-to-I mirrors lag by about 3 ns. The
  ring table is made at fixed taps (nine a band).
- With one pump switch held on at a DC operating point, code 12 gave 12.3 uA up and 14.1 uA down, because the
  replica loop settles where pulses never take it. Pump currents are taken from pulses, as in the pump bench.
- .noise aborted with "Too many iterations" because its input source had no AC value; the source now has `ac 1`.
- A charge kick with a pulse width of 0 lasted the whole run, because ngspice takes a zero width as the stop time.
  Kicks are trapezoids of 2 fC. The ISF's mean grows by about 2.6% per fC of kick, so the 1 MHz figure reads
  about 0.75 dB higher than with 1 fC kicks (blocks bench at tt), which leaves the jitter estimate pessimistic.
- With the noise of the ring's bias chain now summed over the cycle, the first estimate of the ring's phase noise
  was -66.3 dBc/Hz at 1 MHz at tt (blocks bench, schematic, ISF and .noise). The bias block gave 70% of it and the
  ring's starving mirrors 26%, because the mirrors multiply the bias current by about 47 on its way to the stages
  and carry its relative noise in full. See the ring's notes for the redesign.
- The noise plot's sampled loop repeats every f_ref and is infinite at whole multiples of it, so its error
  transfer drops to zero at 50 and 100 MHz. We plot the sampled form up to f_ref / 2 and the delayed form above
  it. The jitter integral ends at 25 MHz in either case.
- The model bench took 5.3 minutes at tt run alone (8.6 in the clean-clone CI run of f63db37), and the pump DAC
  fault repeats it at every corner. The ring table took 154 s of it, the pump runs 34 s, the kicks 62 s and the
  RTL's lock sequences about 54 s. The ring table now runs each point for 20 ns instead of 30 ns and runs again
  for 30 ns only the points that give fewer than seven edges after 4 ns (none at tt, eight at ss_hot). The table
  moved by up to 465 ppm at tt and 657 ppm at ss_hot, and every row figure but jitter_ps kept its printed value
  at the three corners (signoff sim, schematic). The pulsed pump run uses KLU, which gave the same currents to
  1e-9. The bench took 2.9 minutes at tt alone.
- jitter_ps moved from 51.65 to 51.95 ps at tt, from 61.3 to 61.88 ps at ss_hot and from 47.53 to 47.65 ps at
  ff_cold with the shorter ring table, because the kick spacing follows the table's frequency at the noise
  setting, which moved by 160, 455 and 56 ppm. Moving only the kick spacing of the old bench by -100 and +100 ppm
  moved the ring's phase noise by +0.04 and +0.07 dB at tt and by -0.07 and +0.16 dB at ss_hot, that is up to
  1.9% of jitter. The ISF estimate therefore scatters by about 2% with where the kicks land, and the moves above
  lie within it. A 12 ns or 20 ns settling time before the first kick moved it by 0.05 and 0.03 dB (tt), so the
  30 ns stays.
- Stepping each ring table run at 80 steps a period of the run before (at least 73 a period) cut the table's
  points by another third, but the bandwidth moved from 1.865 to 1.868 MHz at ss_hot, where one calibration code
  changed (signoff sim, schematic). The table keeps its 10 ps step.
- Kicks of one sign read the ISF's cycle mean c0, which converts slow noise, about 40% high at tt: +2 fC gave
  214 s/C, +1 fC 183 and -2 fC 88, because a kick's response has an even part that does not cancel over the
  cycle. A DC current of 1 uA into n1 gave 153. The ISF is now half the difference of a run with +2 fC kicks
  and one with -2 fC kicks (152 s/C), in the same two transients as before. L(1 MHz) of the first ring moved
  from -71.0 to -72.2 dBc/Hz at tt (model bench, schematic).
- The white-plus-flicker fit of each phase point's .noise read the density 1.3 dB low at 1 MHz and too high
  above 10 MHz. The estimate reads the spectrum itself at each offset, and the ISF estimate and the FM check then
  agree within 2 dB at 3 and 10 MHz on the first ring.
- The FM check counted pbias twice at first (-73.1 against -74.4 dBc/Hz at tt), because pushing nbias also moves
  pbias through its mirror. Each FM run records every line, and the sensitivities are solved as a matrix.
- With the stage nodes held, a current into a gate line reaches the nodes 1.2 (tt) to 1.4 (ss_hot) times as
  strongly as the running ring's frequency shift shows, and .noise gives each device's weighted amplitude
  without its sign, so a device whose weighted transfer changes sign over the cycle is added as if it did not.
  The estimate's bias-chain part therefore reads above the FM check: 2.2 and 3.4 dB on the first ring at tt and
  ss_hot (model bench, schematic), and more on the split ring (below). The estimate stays as the jitter row's
  figure, since it errs high.
- ngspice 45 writes each device's part of a .noise output only with a summary count of 1. A kit MOSFET's total
  is `onoise.m.<path>.msky130_fd_pr__nfet_01v8` beside its sub-sources, and a res_high_po comes in two parts,
  rbody and rhead, which the estimate joins into one device. The devices must add up to the total within 0.1%.
- On the split ring the kicks, 30 ns into the run, left gaps of 0.099 cycles at tt and 0.266 at ss_hot, more
  than the two spacings (0.0625) that the estimate allows. Started from its operating point, the ring's period
  settles from 997.8 to 1003.5 ps with a time constant of about 25 ns at ss_hot (plain ngspice, 400 ns), as
  the fixed lines take their running level through the closed bypass. The kicks now start 120 ns into the run,
  where the period has settled within 0.1 ps, and the transient decks hold the bypass closed.

- The ring's fixed gate lines settle after the start with a time constant of about 12 ns at tt, 20 ns at ss_hot
  and 7 ns at ff_cold (plain ngspice, bypass closed, schematic), and the ring's period is within 100 ppm of its
  settled value after about 52, 88 and 29 ns. The kicks started at a fixed 120 ns; they now start where the
  deck's own plain run has settled to 100 ppm, three periods apart at 100 steps a period, which cut the ISF runs
  from 4.7 to about 1.3 min at tt while L(1 MHz) moved by 0.02 dB (model bench, schematic).
- The ring table's runs read a ring that is still settling (0.3 to 0.6% fast at 4 ns). Pacing each run by the run
  before it (70 steps to the shortest possible period, 8 periods of the longest) halved its points and moved the
  table by up to 0.23%; the worst bandwidth moved from 2.135 to 2.16 MHz at tt and from 2.133 to 1.858 MHz at
  ss_hot through one tap choice and one code step (model bench, `signoff sim` at each corner, schematic and
  model). That figure moves by a code step for table changes of 0.02 to 0.4%.

## Model against the transistor loop

- We compare the model's phase step with the transistor loop through the sampled model built from the run's own
  measured Icp, Kvco, R, C1 and C2. In the 1 us tt run the largest difference was 115 ps (5.8% of the 2 ns step)
  at the fourth reference edge (loop bench through the model bench, schematic against model). The transistor
  loop pulls in more slowly over the first edges, and its tail sits 12 to 30 ps above the model. A
  continuous-time model differs by 4.5%, so the two models bracket the transistor response. The cause of the
  slower start is not traced yet.

# Crossed corners

The specification's three corners pair the slow process with heat and low supply and the fast process with cold
and high supply, with the passives following the transistors. Its ranges also allow the crossings, and we ran
the shortest bench of each block once at each of them:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | typical |
| ff_hot_low | ff | 1.71 V | 125 C | typical |
| ss_passives_low | ss | 1.71 V | 125 C | low |
| ff_passives_high | ff | 1.89 V | -40 C | high |

The corners and benches are in `sweeps/crossings.toml`. Every figure below is from the schematics with junction
areas and estimated wire loads. All but those of the four FDC block benches were made by `make crossings JOBS=1`
at commit 4d01ae0 on 20 December 2026, which
runs `signoff sim sweeps/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high -j 1`
for each bench, one ngspice run at a time. The loop filter has no bench of its own and is simulated inside the
`pfdcp`, `phasebig` and `calhold` benches. These runs are not part of CI, and the whole sweep took 95 minutes.
The traces and forced runs under Findings are plain ngspice on copies of those runs' decks, changed as each
says, with the same netlists.

The four FDC block benches (fdcfront, fdcint, fdcsh and fdcquant) were rerun after their ideal 10 uA source on
`ib_fdc` was replaced by the bias block, enabled at 2 ns with its ring and pump outputs loaded by diode-connected
pfets as in the bias bench, and after the fdcint bench's range search was mended (Findings). Their figures below
come from `signoff sim sweeps/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_passives_low,ff_passives_high -j 2`
at commit d87d69b (fdcfront) and commit dd7e74c (the other three) on 20 December 2026, schematic. Every
other bench's figures still come from the earlier run at commit 4d01ae0. Each rerun bench also prints the bias
block's fdc current at the start of its measurement (`ib_fdc_ua`) and the time from enable until that current
has settled to 1% (`ib_fdc_settle_ns`), which is well before each measurement starts. The exception is the
fdcquant bench at ff_passives_high (293.7 ns), where the 1% bound is crossed again after the bias has settled,
most likely by the comparators' kicks on the bias line at each carry, since the same bench settles in 33 ns at
the other three crossings. We did not trace it. The thresholds are found near 0.6 and 1.5 us, long after that.
The front end's switches kick the bias line in the same way, so the fdcfront bench averages the current over
each 20 ns reference period and reports the start of the first period from which every period lies within 1%.

## Rows

| Bench | Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | Limit | Status |
|---|---|---|---|---|---|---|---|
| ring | f_low_mhz (band 0, tap 0) | 433.8 | 355.0 | 483.1 | 376.3 | at most 600 MHz, the specification's | met |
| ring | f_high_mhz (band 7, tap 31) | 1305.1 | 1525.6 | 1450.7 | 1675.6 | at least 1000 MHz, the specification's | met |
| ring | overlap_pct, worst pair | 64.2 | 68.4 | 74.0 | 64.5 | at least 15%, the specification's | met |
| pfdcp | static_phase_error_ps, nominal devices | 93.1 | 18.6 | 20.5 | 18.5 | at most 120 ps, the specification's | met |
| pump | pump_mismatch_pct, worst case | 0.109 | 1.517 | 0.416 | 0.763 | at most 3%, the project's | met |
| phasebig | phase_big_misses | 0 | 0 | 0 | 0 | 0, the project's | met |
| divider | count_errors at the bench's test frequency | 0 | 0 | 0 | 0 | 0, the project's | met |
| buffer | rise_ps | 55.7 | 46.8 | 54.8 | 37.6 | at most 120 ps, the project's | met |
| buffer | fall_ps | 40.2 | 41.2 | 46.9 | 29.1 | at most 120 ps, the project's | met |
| calhold | vtune_settle_ns | 28.5 | 12.2 | 12.7 | 12.9 | at most 20 ns, the project's | missed at ss_cold (the bench's step from tap 6 to tap 16) |

The static phase error is the nominal circuit's. The specification's row holds every one of 16 mismatch samples,
which stays with the three corners of `signoff/pll.toml`. The pump's trim amplifier has had two stages since
the run at 4d01ae0, on standard-threshold devices since commit dae8b22. The pump, pfdcp and phasebig benches
were rerun at ss_cold alone on that commit (`signoff sim sweeps/crossings.toml BENCH --corner ss_cold -j 8`,
23 December 2026), so their ss_cold figures here come from that run and the other three crossings' from
4d01ae0. The pfdcp bench no longer prints reset_pulse_ps and lock_supply_ua, which are from 4d01ae0 at every
crossing. At ss_cold the static phase error is 93.1 ps, at code 12, tap 31. The run at 4d01ae0 gave 30.8 ps
on the bench of that commit, which set code 50 alone, and the single-stage amplifier of commit bd51a1c gives
77.2 ps on the present deck (plain ngspice, design notes, Phase detector and pump). No mismatch samples were run at the crossing, so the row's case is listed here as met by
the nominal circuit only.

Figures that have no row are set beside the design's own aims where it has one. The integrator's swing was not
run at the crossings (it comes from the fdc bench), so its range is set beside the swing that the fdc bench measured at the three
corners (design notes, FDC bench) and is not judged.

| Bench | Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | Aim | Status |
|---|---|---|---|---|---|---|---|
| fdcquant | decision_ns | 0.685 | 0.53 | 0.731 | 0.407 | 0.4 to 1 ns | met |
| fdcint | int_low_v | 0.117 | 0.166 | 0.166 | 0.131 | below the integrator's lowest point (about 0.23 to 0.26 V at N = 20) | not judged, fdc bench not run at the crossings |
| fdcint | int_high_v | 1.50 | 1.43 | 1.43 | 1.70 | above the integrator's highest point (about 0.76 to 0.99 V at N = 20) | not judged, fdc bench not run at the crossings |
| divider | f_test_mhz | 1300 | 1300 | 1300 | 2000 | at least 1.3 times the ring's top band | test frequency below the aim at every crossing |

## Other figures

Every other figure that the benches print, with no row or aim:

| Bench | Figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias | ib_ring_ua | 8.41 | 11.39 | 15.21 | 7.04 |
| bias | ib_cp_ua | 8.37 | 11.35 | 15.14 | 7.01 |
| bias | ib_fdc_ua | 8.32 | 11.25 | 14.96 | 6.99 |
| bias | ib_fdc_off_ua | 0.0043 | 0.0057 | 0.0066 | 0.0037 |
| bias | supply_off_ua | 1.2e-05 | 0.00093 | 0.00066 | 1.5e-05 |
| bias | supply_on_ua | 43.5 | 58.2 | 76.9 | 37.2 |
| bias | settle_ns | 33.3 | 32.1 | 31.6 | 29.8 |
| pump | icp12_ua | 12.11 | 10.59 | 12.73 | 11.86 |
| pump | icp127_ua | 124.5 | 112.2 | 133.9 | 119.3 |
| pump | icp_off_leak_na | 0.00086 | 0.38 | 0.56 | 0.0028 |
| pump | pump_off_supply_na | 0.41 | 1611 | 68.7 | 0.84 |
| pfdcp | reset_pulse_ps | 179.8 | 129.9 | 179.8 | 109.9 |
| pfdcp | lock_supply_ua | 158.1 | 169.5 | 201.4 | 151.6 |
| divider | carries | 32 | 32 | 32 | 32 |
| divider | k_edges | 2 | 2 | 2 | 2 |
| divider | clk_to_out_ps | 430.7 | 326.3 | 446.7 | 258.9 |
| divider | cin_osc_ff | 4.06 | 4.69 | 3.98 | 4.25 |
| divider | idd_test_ua | 466.1 | 521.0 | 505.6 | 807.1 |
| divider | idd_off_ua | 0.14 | 8.50 | 0.53 | 0.16 |
| divider | div_out_off_v | 8.3e-10 | 0.00015 | 3.9e-06 | 1.9e-08 |
| divider | idd_1ghz_ua | 360.8 | 402.1 | 390.8 | 406.0 |
| buffer | power_uw | 588.6 | 626.4 | 612.3 | 721.4 |
| buffer | clk_out_off_v | 1.1e-05 | 0.00022 | 1.9e-05 | 1.5e-05 |
| calhold | ladder_off_na | 0.31 | 3553 | 184 | 1.68 |
| calhold | tap0_error_mv | 0.41 | 1.13 | 1.34 | 0.11 |
| calhold | tap16_error_mv | 1.12 | 0.35 | 0.66 | 0.92 |
| calhold | tap31_error_mv | 2.56 | 1.75 | 2.55 | 1.89 |
| calhold | filter_settle_us | 2.87 | 1.30 | 1.62 | 1.46 |
| fdcfront | ib_fdc_ua | 8.16 | 11.0 | 14.7 | 6.88 |
| fdcfront | ib_fdc_settle_ns | 38.5 | 38.5 | 38.5 | 38.5 |
| fdcfront | front_off_na | 0.0823 | 1615 | 75.1 | 0.696 |
| fdcfront | pump_fc_n12 | 102.1 | 137.9 | 178.8 | 87.6 |
| fdcfront | gamma_fc_n12 | 83.8 | 127.2 | 166.8 | 73.4 |
| fdcfront | pump_fc_n20 | 162.5 | 219.8 | 289.7 | 137.9 |
| fdcfront | gamma_fc_n20 | 150.2 | 217.4 | 288.4 | 128.7 |
| fdcfront | pump_error_pct_n12 | 14.9 | 14.9 | 49.0 | 27.0 |
| fdcfront | gamma_error_pct_n12 | 30.2 | 6.01 | 39.0 | 38.8 |
| fdcfront | pump_error_pct_n20 | 18.8 | 9.92 | 44.9 | 31.1 |
| fdcfront | gamma_error_pct_n20 | 24.9 | 8.69 | 44.2 | 35.7 |
| fdcfront | net_lsb_n12 | 0.915 | 0.532 | 0.598 | 0.711 |
| fdcfront | net_lsb_n20 | 0.617 | 0.123 | 0.0679 | 0.46 |
| fdcint | reset_offset_mv | 0.673 | 1.55 | 1.67 | 0.753 |
| fdcint | bias_settle_ns | 136.4 | 116.3 | 106.0 | 139.5 |
| fdcint | delta_v_mv | 49.8 | 49.4 | 56.4 | 44.0 |
| fdcint | cint_ff | 402.0 | 404.6 | 354.8 | 454.8 |
| fdcint | reset_settle_ns | 10.5 | 9.51 | 62.2 | 7.86 |
| fdcint | fdc_off_na | 0.165 | 3564 | 135.1 | 1.28 |
| fdcint | ib_fdc_ua | 8.16 | 11.0 | 14.7 | 6.88 |
| fdcint | ib_fdc_settle_ns | 91.9 | 58.1 | 57.3 | 85.8 |
| fdcint | int_below_ref_v | 0.26 | 0.21 | 0.21 | 0.285 |
| fdcint | int_above_ref_v | 1.12 | 1.05 | 1.05 | 1.28 |
| fdcsh | ib_fdc_ua | 8.16 | 11.0 | 14.7 | 6.88 |
| fdcsh | ib_fdc_settle_ns | 33.4 | 32.0 | 31.8 | 29.6 |
| fdcsh | droop_mv | 0.0243 | 0.509 | 0.471 | 0.184 |
| fdcsh | hold_step_mv | 2.09 | 0.793 | 2.90 | 2.66 |
| fdcsh | kickback_mv | 0.769 | 1.47 | 0.049 | 1.14 |
| fdcsh | track_lag_mv | 23.7 | 23.3 | 23.4 | 21.8 |
| fdcquant | ib_fdc_ua | 8.16 | 11.0 | 14.7 | 6.88 |
| fdcquant | ib_fdc_settle_ns | 33.6 | 33.3 | 33.5 | 293.7 |
| fdcquant | thr_lo_mv | 21.6 | 22.3 | 22.3 | 23.5 |
| fdcquant | thr_hi_mv | 25.4 | 24.7 | 24.7 | 28.5 |
| fdcquant | thr_spacing_mv | 47.0 | 47.0 | 47.0 | 52.0 |
| fdcquant | thr_center_mv | 1.89 | 1.22 | 1.17 | 2.55 |
| fdcquant | thr_lo_error_mv | 2.14 | 1.47 | 1.42 | 2.80 |
| fdcquant | thr_hi_error_mv | 1.64 | 0.969 | 0.92 | 2.30 |
| fdcquant | hold_errors | 1e-05 | 6.7e-05 | 1.4e-05 | 2.6e-06 |
| fdcquant | kickback_mv | 1.61 | 2.11 | 1.91 | 2.08 |
| fdcquant | quant_supply_ua | 118.5 | 218.7 | 236.1 | 143.1 |

`thr_lo_offset_mv` and `thr_hi_offset_mv` equal the two threshold errors at every crossing. The ring bench's
frequencies (MHz) of each band at taps 0 and 31, loaded by the divider and the buffer, are:

| Band | Tap | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| 0 | 0 | 433.8 | 355.0 | 483.1 | 376.3 |
| 0 | 31 | 660.0 | 725.7 | 817.6 | 701.8 |
| 1 | 0 | 470.7 | 389.7 | 521.0 | 416.4 |
| 1 | 31 | 712.9 | 787.8 | 873.3 | 770.6 |
| 2 | 0 | 511.7 | 429.6 | 564.4 | 461.5 |
| 2 | 31 | 771.0 | 856.8 | 935.7 | 846.5 |
| 3 | 0 | 564.0 | 482.7 | 617.0 | 522.1 |
| 3 | 31 | 843.9 | 944.7 | 1009.2 | 948.6 |
| 4 | 0 | 615.8 | 538.3 | 676.0 | 579.4 |
| 4 | 31 | 915.2 | 1032.0 | 1089.1 | 1041.2 |
| 5 | 0 | 693.0 | 627.1 | 752.6 | 681.3 |
| 5 | 31 | 1019.4 | 1161.2 | 1189.2 | 1198.8 |
| 6 | 0 | 785.3 | 743.6 | 845.7 | 807.9 |
| 6 | 31 | 1141.2 | 1314.4 | 1306.3 | 1390.1 |
| 7 | 0 | 912.8 | 923.8 | 965.5 | 1014.4 |
| 7 | 31 | 1305.1 | 1525.6 | 1450.7 | 1675.6 |

At ff_hot_low the off currents of the pump (1.6 uA), the FDC front end (1.6 uA), the four FDC blocks (3.6 uA),
the tap ladder (3.6 uA) and the divider (8.5 uA) are far above the other corners. That is most likely leakage of
the fast devices when hot, and no corner of `signoff/pll.toml` combines the two. The power row is set at the
typical corner and is not affected.

## Findings

### Control hold at ss_cold

After the bench's tap step (tap 6 to tap 16, 267 mV) vtune settles to 1 mV in 28.5 ns at ss_cold, against the
project's 20 ns and 13.0 ns at tt. We traced it in a copy of the ss_cold deck run with plain ngspice. vtune is
17.6 mV short 10 ns after the step, 3.6 mV after 20 ns and 1 mV after 28 ns. The ladder's tap (ta16) dips by
36 mV when the mux connects the ring's 0.3 pF input and recovers with a time constant of about 5 ns, and the two
transmission gates in series add the rest: 10 ns after the step vtune still lies 13.8 mV below the tap. Tap 16
sits at VDD/2 (0.855 V), where at ss, -40 C and 1.71 V the nfet of each gate, with its source at mid-rail and its
body at ground, has almost no overdrive and the pfet is below its threshold. Doubling both ranks of the mux
(wfirst = 12, wsecond = 16, in the same copy) gave 24.5 ns, because the wider switches add junction capacitance
to the tap and to the output. Width alone does not mend it.

The logic releases the divider 50 ns after a tap change. A step that ends above mid-rail, such as tap 16 to 24,
is not settled when the divider is released 50 ns after it. We propose, untested, a single rank of 32 switches
in place of the two in series, so that one mid-rail gate leaves the path, with ladder A at half its resistance (4 kohm, about 0.2 mA more while
the ladder is on) so that the tap recovers twice as fast. Both need the calhold bench at the three corners and
at ss_cold, and the loop and fdc benches after them.

### FDC integrator at the hot crossings

In the earlier run the fdcint bench printed no lower end of the integrator's range at ff_hot_low and
ss_passives_low, and an upper end of 0.775 V at ff_hot_low. Both were faults of the bench. Its lower search
started at 0.38 V, above vr at 125 C (0.376 V). Its reference slope was taken between 0.5 and 0.7 V, inside the
first 40 ns after the test current starts, where the output's slope is still settling. In a copy of the
ff_hot_low deck the slope fell by 5%, from 10.39 V/us at 0.45 V to 9.90 V/us at 0.8 V, and then stayed within
0.4% up to 1.25 V, so the bench compared the later bands with a slope that was too steep.

The bench now starts the lower search 10 mV below the measured vr and takes its reference slope between 0.8 and
1.0 V, where the output has settled. The lower swing lies wholly within the settling, so its reference is half the
settled upper slope, the two test currents being exactly 2 to 1. `delta_v_mv` and `cint_ff` come from the settled
slope too. At tt (`signoff sim` of the fdcint bench at tt, schematic) the figures before and after the change,
the second also with the bias block in place of the ideal source, are:

| Figure | Before | After |
|---|---|---|
| int_low_v | 0.23 | 0.112 |
| int_high_v | 1.525 | 1.575 |
| delta_v_mv | 50.27 | 49.61 |
| cint_ff | 397.9 | 403.1 |
| reset_offset_mv | 1.02 | 1.02 |

The lower end moves most, because the old reference from 0.38 to 0.33 V lay in the fastest part of the settling.
At the crossings the range now ends at 0.166 V at both hot crossings and at 1.425 V above, where the
integrator must reach about 0.23 to 0.26 V and 0.76 to 0.99 V at N = 20. At ss_passives_low C_int is 355 fF, so a
step is 56.4 mV instead of 50 mV and the swing at N = 20 grows in proportion. Whether it stays within 0.166 V
needs the fdc bench there, which takes about an hour a corner and was not run. The fdc bench was not run at
ff_hot_low either, so whether the settling tail moves an FDC reading is still open.

### FDC front end on the bias block

With the bias block in place of the ideal 10 uA source, the front end's charges follow the bias current, which is
8.16 uA at ss_cold, 11.04 uA at ff_hot_low, 14.66 uA at ss_passives_low and 6.88 uA at ff_passives_high. The
pump and gamma charges therefore lie 6 to 49% from the 120 and 200 fC of the bench's reference, which assumes
10 uA. The errors that the earlier run printed (0.04 to 12%) were those of the front end on an ideal 10 uA and
are replaced by these. Pump and gamma come from the same mirror, so their ratio moves much less than either
charge. How much a common scaling of both moves the FDC's reading of the ring gain needs the fdc bench at the
crossings, which was not run.

At ss_cold the integrator's reset now settles to 1 mV in 10.5 ns, against 91.9 ns in the earlier run. Its
reset offset there (0.67 mV) lies close to the 1 mV bound of that figure, so the figure is most likely sensitive
to small changes of the bias. We did not trace it.

### Divider against the ring's top band

The divider bench chooses its test frequency from the supply alone, 1.3 GHz at 1.71 V and 2.0 GHz at 1.89 V. At
the three crossings at 1.71 V the ring's top band (band 7, tap 31) runs 1305 MHz (ss_cold), 1526 MHz (ff_hot_low)
and 1451 MHz (ss_passives_low), so the bench there tests at or below the ring's own top frequency, where the
project aims at 1.3 times it (1697, 1983 and 1886 MHz, and 2178 MHz at ff_passives_high, where it tests
2.0 GHz). Copies of the divider deck with the test frequency forced (plain ngspice, schematic) gave these counts.
The run at 1980 MHz is 0.2% short of 1.3 times the top band at ff_hot_low.

| Corner | Test frequency | count_errors |
|---|---|---|
| ss_cold | 1697 MHz | 100 (11 of 32 carries) |
| ff_hot_low | 1530 MHz | 0 |
| ff_hot_low | 1980 MHz | 0 |
| ss_passives_low | 1451 MHz | 0 |
| ss_passives_low | 1886 MHz | 106 (10 of 32 carries) |
| ff_passives_high | 2178 MHz | 0 |

At ff_hot_low and ff_passives_high the divider keeps up with 1.3 times the ring's top band (at ff_hot_low less
0.2%). At ss_cold and ss_passives_low it counts about the top band itself (1300 MHz against 1305 MHz at ss_cold)
but fails at 1.3 times it, as it does at ss_hot above 1.5 GHz. This adds to the open divider speed item. We
propose that the divider bench sweep its test frequency upwards and print the highest that counts every modulus,
so that each corner reports its own margin.

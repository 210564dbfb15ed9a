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
areas and estimated wire loads, made by `make crossings JOBS=1` at commit 4d01ae0 on 20 December 2026, one
ngspice run at a time (`signoff sim sweeps/crossings.toml BENCH --corner
ss_cold,ff_hot_low,ss_passives_low,ff_passives_high -j 1` for each bench). The loop filter has no bench of its
own and is simulated inside the `pfdcp`, `phasebig` and `calhold` benches. These runs are not part of CI.

## Results

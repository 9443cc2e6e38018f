# Crossings

The specification asks that each block's shortest bench run once, outside CI, at the crossings that its ranges allow, before the corners count as closed. `benches/crossings.toml` holds those crossings and the same benches and limits as the sign-off. It lives outside `signoff/`, so CI does not run it. Every bench simulates the extracted core (Magic, capacitance only), with the other blocks from their schematic netlists.

| Crossing | Process | Input | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot_high | ss | 1.98 V | 100 C | high |
| ff_cold_low | ff | 1.70 V | -40 C | low |
| sf_cold_low | sf | 1.70 V | -40 C | typical |
| fs_cold_low | fs | 1.70 V | -40 C | typical |
| sf_hot_high | sf | 1.98 V | 100 C | typical |
| fs_hot_high | fs | 1.98 V | 100 C | typical |
| ss_passives_low | ss | 1.70 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 100 C | high |

## Commands

- `make crossings JOBS=6`, which runs `signoff run benches/crossings.toml -j 6 --out build/crossings`, on commit 0a6ca3e (SIGNOFF PASS, 12 of 12 rows), after the flying capacitors grew to seven units and the kick's replica and bias branches were halved. The accuracy rows run nominal and with five mismatch samples at each crossing.
- The first run of the crossings, on commits 3297d54 and 38beaf6 with five-unit flying capacitors, found VBOOST under the core's own bound at two crossings (below).

## Figures

Accuracy with five samples gives the worst sample, and the phase margin at load the lower of 1 and 10 mA. The quiescent current is bounded at the typical corner alone and is printed here only.

| Crossing | function % | gate clamp V | oxide V | wake-up us | undershoot mV | rejection dB | accuracy % | accuracy, 5 samples % | PM 1/10 mA deg | PM no load deg | Iq uA | power-down uA | VBOOST min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 0.231 | 1.068 | 1.734 | 1.70 | 145.5 | 32.7 | 0.231 | 0.472 | 85.4 | 59.5 | 256.4 | 18.7 | 3.559 |
| ff_cold_low | 0.002 | 1.210 | 1.491 | 1.98 | 111.4 | 30.4 | 0.002 | 0.408 | 84.5 | 66.0 | 234.2 | 6.9 | 2.995 |
| sf_cold_low | 0.002 | 1.155 | 1.494 | 2.24 | 112.6 | 30.2 | 0.002 | 0.412 | 85.2 | 66.3 | 205.5 | 5.9 | 3.062 |
| fs_cold_low | 0.001 | 1.203 | 1.489 | 2.46 | 110.1 | 30.1 | 0.001 | 0.415 | 85.2 | 66.6 | 208.3 | 5.8 | 3.070 |
| sf_hot_high | 0.103 | 1.006 | 1.737 | 1.48 | 146.7 | 32.6 | 0.103 | 0.369 | 84.6 | 58.8 | 283.7 | 36.5 | 3.479 |
| fs_hot_high | 0.231 | 1.071 | 1.731 | 1.66 | 143.4 | 32.6 | 0.231 | 0.472 | 84.7 | 59.3 | 283.5 | 18.1 | 3.485 |
| ss_passives_low | 0.002 | 1.171 | 1.485 | 2.50 | 113.2 | 30.7 | 0.002 | 0.406 | 84.6 | 66.2 | 233.7 | 6.9 | 2.985 |
| ff_passives_high | 0.129 | 1.012 | 1.740 | 1.51 | 143.4 | 32.4 | 0.129 | 0.379 | 85.5 | 59.5 | 257.4 | 30.8 | 3.561 |

Room left above the pass gate at 10 mA (VBOOST less GATE, lowest over twenty clock periods), from the core bench: 1.56 V at ss_hot_high, 0.98 V at ff_cold_low, 1.06 V at sf_cold_low, 1.00 V at fs_cold_low, 1.54 V at sf_hot_high, 1.48 V at fs_hot_high, 0.92 V at ss_passives_low, 1.61 V at ff_passives_high.

Input error FB - VREF at 1 mA with no mismatch, from the regulation bench: between -0.30 mV (ss_hot_high and fs_hot_high) and -0.001 mV (fs_cold_low). The nominal output error at every crossing is at most 0.231 % (fs_hot_high and ss_hot_high), and most of that is load regulation at 100 C (2.64 mV from 1 to 10 mA).

## What missed, and what was done

- **Undershoot margin at 1.98 V and 100 C.** sf_hot_high reads 146.7 mV and ss_hot_high 145.5 mV against 150 mV, the thinnest margins of any row at the crossings, slightly worse than the sign-off's ff corner (144.1 mV). Met, nothing mended.
- **Quiescent current at hot crossings.** 283.7 uA at sf_hot_high and 283.5 uA at fs_hot_high. The specification bounds it at the typical corner alone, so this is printed, not judged.
- **VBOOST, first run.** With five-unit flying capacitors, the lowest pump output read 2.782 V at ss_passives_low and 2.858 V at ff_cold_low, against the core's own bound of 2.9 V, while every row of the specification was met there (`signoff sim benches/crossings.toml core_vboost -j 6`, commit 38beaf6). Three attempts, recorded in the failure notes, lifted it, and the third was kept. It now reads 2.985 and 2.995 V there.

Every row is met at every crossing. No block stopped working at any crossing.

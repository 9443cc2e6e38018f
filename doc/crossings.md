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

- `signoff run benches/crossings.toml -j 2 --out build/crossings` (what `make crossings` runs), on the files of commit 3297d54. Its accuracy rows failed, because the regulation bench then read the kick's device by its schematic name, which the extracted core does not have (see "Kick current read as zero on the extracted core" in the failure notes), so those rows came from the next command.
- `signoff sim benches/crossings.toml regulation -j 6 --out build/crossings_regulation`, commit 3297d54: the accuracy rows, nominal and with five mismatch samples at each crossing.
- `signoff sim benches/crossings.toml core_vboost -j 6 --out build/crossings_vboost`, commit 38beaf6, which adds the room above the pass gate to the core bench's print.

## Figures

Accuracy with five samples gives the worst sample, and the phase margin at load the lower of 1 and 10 mA. The quiescent current is bounded at the typical corner alone and is printed here only.

| Crossing | function % | gate clamp V | oxide V | wake-up us | undershoot mV | rejection dB | accuracy % | accuracy, 5 samples % | PM 1/10 mA deg | PM no load deg | Iq uA | power-down uA | VBOOST min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 0.233 | 1.066 | 1.734 | 2.13 | 145.9 | 32.7 | 0.233 | 0.461 | 85.5 | 59.6 | 262.5 | 18.7 | 3.424 |
| ff_cold_low | 0.003 | 1.086 | 1.491 | 2.67 | 111.8 | 30.4 | 0.003 | 0.229 | 84.6 | 66.2 | 236.6 | 6.9 | 2.858 |
| sf_cold_low | 0.003 | 1.090 | 1.494 | 2.84 | 112.8 | 30.2 | 0.003 | 0.237 | 85.2 | 66.4 | 208.0 | 5.9 | 2.951 |
| fs_cold_low | 0.002 | 1.122 | 1.489 | 3.36 | 110.5 | 30.1 | 0.002 | 0.228 | 85.3 | 66.7 | 211.6 | 5.8 | 2.929 |
| sf_hot_high | 0.105 | 1.004 | 1.737 | 1.86 | 147.2 | 32.6 | 0.105 | 0.338 | 84.6 | 59.0 | 288.9 | 36.5 | 3.316 |
| fs_hot_high | 0.234 | 1.069 | 1.731 | 2.12 | 144.0 | 32.6 | 0.234 | 0.455 | 84.8 | 59.4 | 289.6 | 18.1 | 3.317 |
| ss_passives_low | 0.004 | 1.074 | 1.485 | 3.40 | 113.7 | 30.6 | 0.004 | 0.231 | 84.7 | 66.3 | 236.8 | 6.9 | 2.782 |
| ff_passives_high | 0.131 | 1.011 | 1.740 | 1.83 | 143.7 | 32.3 | 0.131 | 0.360 | 85.5 | 59.6 | 262.7 | 30.8 | 3.428 |

Room left above the pass gate at 10 mA (VBOOST less GATE, lowest over twenty clock periods), from the core bench: 1.43 V at ss_hot_high, 0.84 V at ff_cold_low, 0.94 V at sf_cold_low, 0.86 V at fs_cold_low, 1.38 V at sf_hot_high, 1.31 V at fs_hot_high, 0.72 V at ss_passives_low and 1.48 V at ff_passives_high.

Input error FB - VREF at 1 mA with no mismatch, from the regulation bench: between -0.31 mV (fs_hot_high and ss_hot_high) and -0.007 mV (fs_cold_low). The first cut's kick put -1.8 uA into GATE at sf and -40 C, an output error of -0.66 %; with the kick's mirror resting off, the nominal output error at every crossing is at most 0.234 % (fs_hot_high), and most of that is load regulation at 100 C (2.66 mV from 1 to 10 mA).

## What missed, and what was done

- **VBOOST below the core's own bound.** The lowest pump output reads 2.782 V at ss_passives_low and 2.858 V at ff_cold_low, against the bound of 2.9 V that `signoff/core.toml` holds at its three corners (there ss at 1.70 V and -40 C with passives high reads 3.03 V). Both crossings are cold at the lowest input with the passives low. Every row of the specification is met at both: wake-up 3.40 and 2.67 us, undershoot 113.7 and 111.8 mV, accuracy with five samples 0.231 and 0.229 %, phase margin 84.7 and 84.6 deg. The room left above the pass gate there is 0.72 and 0.84 V, above the roughly 0.45 V that the output mirror and its cascode need (an estimate from their saturation voltages of about 0.2 V each, not a run). The pump is not enlarged, since the quiescent current at tt already reads 249.4 uA on the extracted core against 250 uA, and each pF switched at 10 MHz costs about 18 uA. The case stands in `signoff/pending` as `crossing-vboost`.
- **Undershoot margin at 1.98 V and 100 C.** sf_hot_high reads 147.2 mV and ss_hot_high 145.9 mV against 150 mV, the thinnest margins of any row at the crossings, slightly worse than the sign-off's ff corner (144.7 mV). Met, nothing mended.
- **Quiescent current at hot crossings.** 288.9 uA at sf_hot_high and 289.6 uA at fs_hot_high. The specification bounds it at the typical corner alone, so this is printed, not judged.

Every other row is met at every crossing. No block stopped working at any crossing.

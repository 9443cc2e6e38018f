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

- Run X: `make crossings JOBS=4`, which runs `signoff run benches/crossings.toml -j 4 --out build/crossings`, on commit 99c5c2a (SIGNOFF PASS, 18 of 18 rows, the quiescent row printed only). This is the circuit after the fourth stage: the 30 uA divider, the high-resistance gate hold, the current limit and the amplifier tail at 24 units. The accuracy rows run nominal and with five mismatch samples at each crossing.
- The previous record, on commit 0a6ca3e before the fourth stage, read every row met too. The first run of the crossings, on commits 3297d54 and 38beaf6 with five-unit flying capacitors, found VBOOST under the core's own bound at two crossings (below).

## Figures

Accuracy with five samples gives the worst sample, and the phase margin at load the lower of 1 and 10 mA. The quiescent current is bounded at the typical corner alone and is printed here only. All figures are from run X, on the extracted core with the other blocks from their schematic netlists.

| Crossing | function % | gate clamp V | oxide V | wake-up us | undershoot mV | rejection dB | accuracy % | accuracy, 5 samples % | PM 1/10 mA deg | PM no load deg | Iq uA | power-down uA | VBOOST min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 0.263 | 1.067 | 1.749 | 1.78 | 145.9 | 32.5 | 0.263 | 0.444 | 85.6 | 57.0 | 232.2 | 10.4 | 3.588 |
| ff_cold_low | 0.002 | 1.007 | 1.498 | 1.99 | 111.7 | 30.0 | 0.001 | 0.458 | 84.6 | 63.5 | 209.5 | 0.7 | 3.024 |
| sf_cold_low | 0.002 | 1.001 | 1.499 | 2.28 | 112.9 | 29.9 | 0.002 | 0.457 | 85.3 | 64.4 | 184.1 | 0.7 | 3.089 |
| fs_cold_low | 0.002 | 1.072 | 1.498 | 2.45 | 110.4 | 29.9 | 0.001 | 0.462 | 85.4 | 64.6 | 187.8 | 0.6 | 3.088 |
| sf_hot_high | 0.117 | 1.005 | 1.753 | 1.52 | 147.1 | 32.3 | 0.117 | 0.417 | 84.8 | 56.6 | 256.4 | 23.2 | 3.514 |
| fs_hot_high | 0.260 | 1.070 | 1.748 | 1.72 | 143.8 | 32.3 | 0.260 | 0.450 | 84.9 | 56.9 | 256.3 | 9.1 | 3.519 |
| ss_passives_low | 0.002 | 1.067 | 1.498 | 2.50 | 113.6 | 30.3 | 0.002 | 0.457 | 84.6 | 63.7 | 208.9 | 0.7 | 3.016 |
| ff_passives_high | 0.148 | 1.012 | 1.752 | 1.61 | 143.7 | 32.2 | 0.148 | 0.416 | 85.6 | 56.9 | 233.8 | 20.8 | 3.588 |

The current limit at the same crossings, from the limit's short, threshold and release benches of run X. The short's oxide figure is the largest voltage across the pass device's gate oxide and across any terminal pair of the limit's replica, from the short on.

| Crossing | short current mA | oxide in the short V | threshold mA | VOUT after release V | back within 2 % us |
|---|---|---|---|---|---|
| ss_hot_high | 20.5 | 1.396 | 19.4 | 1.399 | 1.74 |
| ff_cold_low | 22.3 | 1.668 | 44.5 | 1.400 | 1.32 |
| sf_cold_low | 17.1 | 1.673 | 37.2 | 1.400 | 1.73 |
| fs_cold_low | 19.5 | 1.731 | 40.1 | 1.400 | 1.59 |
| sf_hot_high | 23.9 | 1.372 | 38.1 | 1.400 | 1.31 |
| fs_hot_high | 23.2 | 1.397 | 39.8 | 1.399 | 1.52 |
| ss_passives_low | 18.1 | 1.706 | 58.3 | 1.400 | 1.50 |
| ff_passives_high | 21.1 | 1.391 | 33.0 | 1.400 | 1.76 |

Rejection at the hot crossings runs at their own 1.98 V, so the row's 1.70 V condition is met at the cold crossings alone (29.9 to 30.3 dB). Room left above the pass gate at 10 mA and the input error of the regulation bench were not tabulated in run X.

## What missed, and what was done

- **Undershoot aim.** The fourth stage aimed at 130 mV at every crossing. Run X reads 147.1 mV at sf_hot_high, 145.9 mV at ss_hot_high and 143.7 to 143.8 mV at the other hot crossings, all within the specification's 150 mV but over the aim. A stronger kick that met the aim (123.4 to 128.4 mV at the hot crossings) was withdrawn because it drove GATE over the oxide limit in a short, as the failure notes describe.
- **Power-down aim.** 23.2 uA at sf_hot_high and 20.8 uA at ff_passives_high, within the aim of 25 uA.
- **Limit threshold at ss_hot_high.** 19.4 mA, the lowest of any crossing and 4.4 mA above its bound. The threshold folds back as VOUT falls, and at 1.98 V and 100 C on the slow corner the slow load ramp reaches the knee earliest.
- **Quiescent current at hot crossings.** 256.4 uA at sf_hot_high and 256.3 uA at fs_hot_high. The specification bounds it at the typical corner alone, so this is printed, not judged.
- **VBOOST, first run.** With five-unit flying capacitors, the lowest pump output read 2.782 V at ss_passives_low and 2.858 V at ff_cold_low, against the core's own bound of 2.9 V, while every row of the specification was met there (`signoff sim benches/crossings.toml core_vboost -j 6`, commit 38beaf6). Three attempts, recorded in the failure notes, lifted it, and the third was kept. Run X reads 3.016 and 3.024 V there.

Every row is met at every crossing. No block stopped working at any crossing.

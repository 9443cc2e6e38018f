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

- Run K: `signoff run benches/crossings.toml -j 4 --out build/crossings` (the command of `make crossings` with four jobs) on commit f76f5b9, SIGNOFF PASS, 24 of 24 rows, the quiescent row printed only. This circuit adds the divider's 15 pF feed-forward capacitor to run Y's, and the crossings gain the row phase_margin_cext (no load, 220 pF added on VOUT). The accuracy rows run nominal and with five mismatch samples at each crossing.
- Run Y, on commit d6941d7 before the feed-forward capacitor, with the thick NMOS gate clamp and the bounded, parked stronger kick, read every row met (22 of 22). Run Z, the rejection bench at 1.70 V at the four crossings at 1.98 V on the same commit, read 28.10 to 28.27 dB, and the row rejection_170 now runs it at every crossing.
- Run X, on commit 99c5c2a before the clamp and the kick were changed, read every row met too, with the undershoot over our aim of 130 mV. The first run of the crossings, on commits 3297d54 and 38beaf6 with five-unit flying capacitors, found VBOOST under the core's own bound at two crossings (below).

## Figures

Accuracy with five samples gives the worst sample, and the phase margin at load the lower of 1 and 10 mA. Rejection runs at the crossing's own input and at 1.70 V. The quiescent current is bounded at the typical corner alone and is printed here only. All figures are from run K, on the extracted core with the other blocks from their schematic netlists.

| Crossing | function % | gate clamp V | oxide V | wake-up us | undershoot mV | rejection dB | rejection 1.70 V dB | accuracy % | accuracy, 5 samples % | PM 1/10 mA deg | PM no load deg | PM no load, 220 pF deg | Iq uA | power-down uA | VBOOST min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 0.778 | 1.056 | 1.746 | 1.78 | 125.5 | 34.3 | 30.43 | 0.024 | 0.276 | 100.8 | 69.3 | 52.7 | 236.4 | 14.0 | 3.582 |
| ff_cold_low | 0.028 | 0.980 | 1.488 | 2.43 | 81.9 | 32.6 | 32.59 | 0.005 | 0.269 | 100.9 | 75.9 | 54.5 | 212.6 | 4.2 | 3.019 |
| sf_cold_low | 0.317 | 0.955 | 1.490 | 2.94 | 91.4 | 32.3 | 32.28 | 0.003 | 0.274 | 101.6 | 75.7 | 56.9 | 186.7 | 3.8 | 3.081 |
| fs_cold_low | 0.068 | 1.061 | 1.486 | 3.03 | 82.4 | 32.2 | 32.20 | 0.002 | 0.270 | 101.6 | 75.5 | 57.0 | 190.9 | 3.7 | 3.082 |
| sf_hot_high | 0.271 | 0.953 | 1.784 | 2.11 | 123.9 | 34.6 | 30.66 | 0.153 | 0.276 | 100.5 | 68.9 | 50.9 | 260.4 | 18.6 | 3.507 |
| fs_hot_high | 0.250 | 1.087 | 1.737 | 1.76 | 123.1 | 34.4 | 30.45 | 0.022 | 0.277 | 100.6 | 68.9 | 51.0 | 260.6 | 14.3 | 3.515 |
| ss_passives_low | 0.041 | 1.032 | 1.484 | 2.87 | 88.7 | 32.8 | 32.81 | 0.003 | 0.267 | 101.0 | 75.8 | 54.7 | 212.2 | 4.4 | 3.015 |
| ff_passives_high | 0.967 | 0.996 | 1.769 | 1.71 | 126.5 | 34.0 | 30.19 | 0.084 | 0.279 | 100.9 | 69.5 | 52.8 | 237.6 | 19.0 | 3.583 |

The feed-forward capacitor raised the rejection at 1.70 V by 2.1 to 2.6 dB over runs Y and Z and the margin at no load by 11.5 to 12.7 deg over run Y's. It changed the wake-up by -0.04 to +0.66 us, to 3.03 us at worst (fs_cold_low), and the function bench's error after the overload reads up to 0.97 % (ff_passives_high, 0.08 % in run Y), because VOUT is still creeping back at the bench's reading window. Both stay within their limits.

The current limit and the two shorts at the same crossings, run K. The oxide figure is the largest voltage across the pass device's gate oxide and across any terminal pair of the limit's replica, from the short on. The threshold is read on a load rising 15 mA per microsecond from 10 mA, so the static threshold is lower.

| Crossing | 0.5 Ohm short mA | GATE over VOUT V | oxide V | threshold mA | VOUT after release V | back within 2 % us | 0.1 Ohm short mA | GATE over VOUT V | oxide V | back within 2 % us |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 11.5 | 1.201 | 1.376 | 35.1 | 1.400 | 2.75 | 11.3 | 1.527 | 1.527 | 3.09 |
| ff_cold_low | 20.5 | 1.168 | 1.168 | 44.7 | 1.400 | 1.85 | 20.2 | 1.435 | 1.435 | 2.12 |
| sf_cold_low | 15.2 | 1.139 | 1.139 | 37.2 | 1.400 | 2.44 | 15.0 | 1.427 | 1.427 | 2.73 |
| fs_cold_low | 17.6 | 1.282 | 1.282 | 40.5 | 1.400 | 2.49 | 17.3 | 1.538 | 1.538 | 2.87 |
| sf_hot_high | 3.6 | 1.076 | 1.523 | 34.4 | 1.400 | 2.31 | 3.6 | 1.423 | 1.526 | 2.63 |
| fs_hot_high | 16.7 | 1.226 | 1.334 | 71.7 | 1.400 | 2.29 | 16.4 | 1.527 | 1.527 | 2.59 |
| ss_passives_low | 17.7 | 1.241 | 1.241 | 59.9 | 1.400 | 1.98 | 17.4 | 1.506 | 1.506 | 2.24 |
| ff_passives_high | 6.6 | 1.125 | 1.471 | 33.1 | 1.400 | 2.90 | 6.6 | 1.458 | 1.475 | 3.25 |

## What missed, and what was done

- **Gate clamp in a short.** Run X had no row on GATE over VOUT in a short, and runs outside it read 1.780 V in the 0.5 Ohm short and 1.882 V in the 0.1 Ohm short at ss and 1.98 V, over the clamp's 1.6 V. With the thick NMOS clamp, run Y read at most 1.286 V and 1.545 V, and run K reads 1.282 V and 1.538 V (all at fs_cold_low), 62 mV under 1.6 V in the hard short.
- **Undershoot aim.** Run X read 147.1 mV at sf_hot_high against our aim of 130 mV. With the stronger kick bounded and parked, run Y read at most 126.8 mV and run K reads 126.5 mV (both ff_passives_high).
- **Oxide at sf_hot_high.** The function bench's thin-oxide figure reads 1.784 V there against 1.8 V in runs Y and K (1.753 V in run X), the smallest margin of any crossing. The clamp leaks from the held gate into VOUT in power-down at 100 C, and the stiffer hold ladder recovers most, not all, of what that costs. The failure notes record the ladders tried.
- **Short current at the hot crossings.** With VOUT near ground the clamp's knee at 100 C falls under the gate drive that the limit's threshold would need, so the clamp holds GATE lower and the short draws only 3.6 mA at sf_hot_high and 6.6 mA at ff_passives_high. VOUT still comes back within 2 % in at most 3.25 us after the hard short is removed (run K, ff_passives_high).
- **Rejection at 1.70 V and 100 C.** 28.10 to 28.27 dB in run Z, within our aim of 28 dB by 0.1 dB. With the feed-forward capacitor, run K reads 30.19 to 30.66 dB there.
- **Quiescent current at hot crossings.** 260.4 and 260.6 uA at sf_hot_high and fs_hot_high in run K (256.4 uA in run X). The specification bounds it at the typical corner alone, so this is printed, not judged.
- **VBOOST, first run.** With five-unit flying capacitors, the lowest pump output read 2.782 V at ss_passives_low and 2.858 V at ff_cold_low, against the core's own bound of 2.9 V (`signoff sim benches/crossings.toml core_vboost -j 6`, commit 38beaf6). Three attempts, recorded in the failure notes, lifted it. Run K reads 3.015 and 3.019 V there.

Every row is met at every crossing. No block stopped working at any crossing.

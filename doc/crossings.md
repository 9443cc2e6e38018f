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

- Run Y: `make crossings JOBS=3`, which runs `signoff run benches/crossings.toml -j 3 --out build/crossings`, on commit d6941d7 (SIGNOFF PASS, 22 of 22 rows, the quiescent row printed only). This is the circuit with the thick NMOS gate clamp, the stiffer gate hold and the bounded, parked stronger kick. It adds the hard-short bench (0.1 Ohm, 1 ns edges) and GATE over VOUT in both shorts. The accuracy rows run nominal and with five mismatch samples at each crossing.
- Run Z: the rejection bench at 1.70 V at the four crossings at 1.98 V (`signoff sim benches/crossings.toml rejection --corner CROSSING --at vdd=1.70`, one run each), on the same commit. `benches/crossings.toml` now holds this as the row rejection_170, so the next `make crossings` runs it at every crossing.
- Run X, on commit 99c5c2a before the clamp and the kick were changed, read every row met too, with the undershoot over our aim of 130 mV. The first run of the crossings, on commits 3297d54 and 38beaf6 with five-unit flying capacitors, found VBOOST under the core's own bound at two crossings (below).

## Figures

Accuracy with five samples gives the worst sample, and the phase margin at load the lower of 1 and 10 mA. The quiescent current is bounded at the typical corner alone and is printed here only. All figures are from run Y, on the extracted core with the other blocks from their schematic netlists.

| Crossing | function % | gate clamp V | oxide V | wake-up us | undershoot mV | rejection dB | accuracy % | accuracy, 5 samples % | PM 1/10 mA deg | PM no load deg | Iq uA | power-down uA | VBOOST min V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 0.028 | 1.056 | 1.746 | 1.82 | 125.8 | 32.4 | 0.028 | 0.278 | 85.7 | 56.7 | 236.4 | 14.0 | 3.581 |
| ff_cold_low | 0.005 | 0.979 | 1.488 | 2.01 | 82.1 | 29.9 | 0.005 | 0.268 | 84.7 | 63.3 | 212.6 | 4.2 | 3.019 |
| sf_cold_low | 0.007 | 0.955 | 1.490 | 2.28 | 91.7 | 29.8 | 0.005 | 0.276 | 85.5 | 64.2 | 186.7 | 3.8 | 3.081 |
| fs_cold_low | 0.005 | 1.059 | 1.486 | 2.49 | 82.7 | 29.8 | 0.004 | 0.272 | 85.4 | 63.8 | 190.9 | 3.7 | 3.082 |
| sf_hot_high | 0.155 | 0.952 | 1.784 | 1.58 | 124.3 | 32.2 | 0.155 | 0.278 | 85.1 | 56.5 | 260.5 | 18.6 | 3.507 |
| fs_hot_high | 0.024 | 1.087 | 1.737 | 1.67 | 123.4 | 32.2 | 0.022 | 0.276 | 85.1 | 56.4 | 260.6 | 14.3 | 3.515 |
| ss_passives_low | 0.003 | 1.031 | 1.484 | 2.51 | 89.1 | 30.2 | 0.003 | 0.267 | 84.7 | 63.1 | 212.2 | 4.4 | 3.015 |
| ff_passives_high | 0.081 | 0.996 | 1.769 | 1.62 | 126.8 | 32.1 | 0.081 | 0.279 | 85.9 | 57.0 | 237.6 | 19.0 | 3.583 |

Rejection at the crossings at 1.98 V runs at their own input in run Y. Run Z takes the row's 1.70 V at those four crossings' process and temperature: 28.27 dB at ss_hot_high, 28.27 dB at sf_hot_high, 28.11 dB at fs_hot_high and 28.10 dB at ff_passives_high. The four crossings at 1.70 V read 29.8 to 30.2 dB in run Y.

The current limit and the two shorts at the same crossings, run Y. The oxide figure is the largest voltage across the pass device's gate oxide and across any terminal pair of the limit's replica, from the short on.

| Crossing | 0.5 Ohm short mA | GATE over VOUT V | oxide V | threshold mA | VOUT after release V | back within 2 % us | 0.1 Ohm short mA | GATE over VOUT V | oxide V | back within 2 % us |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_high | 11.5 | 1.202 | 1.376 | 34.9 | 1.400 | 1.77 | 11.3 | 1.531 | 1.531 | 2.12 |
| ff_cold_low | 20.5 | 1.169 | 1.169 | 44.7 | 1.400 | 1.39 | 20.2 | 1.436 | 1.436 | 1.66 |
| sf_cold_low | 15.2 | 1.142 | 1.142 | 37.2 | 1.400 | 1.82 | 15.0 | 1.434 | 1.434 | 2.12 |
| fs_cold_low | 17.6 | 1.286 | 1.286 | 40.3 | 1.400 | 1.91 | 17.4 | 1.545 | 1.545 | 2.30 |
| sf_hot_high | 3.6 | 1.077 | 1.523 | 30.4 | 1.400 | 1.53 | 3.6 | 1.425 | 1.526 | 1.85 |
| fs_hot_high | 16.7 | 1.225 | 1.334 | 70.2 | 1.400 | 1.58 | 16.4 | 1.529 | 1.529 | 1.88 |
| ss_passives_low | 17.7 | 1.243 | 1.243 | 59.8 | 1.400 | 1.57 | 17.4 | 1.509 | 1.509 | 1.84 |
| ff_passives_high | 6.6 | 1.126 | 1.471 | 29.9 | 1.400 | 1.91 | 6.6 | 1.463 | 1.475 | 2.26 |

## What missed, and what was done

- **Gate clamp in a short.** Run X had no row on GATE over VOUT in a short, and runs outside it read 1.780 V in the 0.5 Ohm short and 1.882 V in the 0.1 Ohm short at ss and 1.98 V, over the clamp's 1.6 V. With the thick NMOS clamp, run Y reads at most 1.286 V and 1.545 V (both fs_cold_low), 55 mV under 1.6 V in the hard short.
- **Undershoot aim.** Run X read 147.1 mV at sf_hot_high against our aim of 130 mV. With the stronger kick bounded and parked, run Y reads at most 126.8 mV (ff_passives_high).
- **Oxide at sf_hot_high.** The function bench's thin-oxide figure reads 1.784 V there against 1.8 V (1.753 V in run X), the smallest margin of any crossing. The clamp leaks from the held gate into VOUT in power-down at 100 C, and the stiffer hold ladder recovers most, not all, of what that costs. The failure notes record the ladders tried.
- **Short current at the hot crossings.** With VOUT near ground the clamp's knee at 100 C falls under the gate drive that the limit's threshold would need, so the clamp holds GATE lower and the short draws only 3.6 mA at sf_hot_high and 6.6 mA at ff_passives_high. VOUT still comes back within 2 % in at most 2.30 us after the hard short is removed.
- **Rejection at 1.70 V and 100 C.** 28.10 to 28.27 dB in run Z, within our aim of 28 dB by 0.1 dB.
- **Quiescent current at hot crossings.** 260.5 and 260.6 uA at sf_hot_high and fs_hot_high (256.4 uA in run X). The specification bounds it at the typical corner alone, so this is printed, not judged.
- **VBOOST, first run.** With five-unit flying capacitors, the lowest pump output read 2.782 V at ss_passives_low and 2.858 V at ff_cold_low, against the core's own bound of 2.9 V (`signoff sim benches/crossings.toml core_vboost -j 6`, commit 38beaf6). Three attempts, recorded in the failure notes, lifted it. Run Y reads 3.015 and 3.019 V there.

Every row is met at every crossing. No block stopped working at any crossing.

# Echora

Echora is a 1.40 V linear regulator for the PLL domain of an application processor on SKY130. An nfet_01v8_lvt follower passes 1 to 10 mA from a 1.70 to 1.98 V input, and its gate is driven by a folded-cascode error amplifier that runs from a local charge-pump doubler. The regulator wakes from power-down to within 2 % of its output in 5 us and holds 10 mA load steps with 100 pF of on-chip capacitance. Enable is a pin, and there is no logic.

```
            VIN ──┬──────────────────────────────┐
                  │                              │ drain
 CLK ──► pump ────┤ VBOOST                ┌──────┴──────┐
  (doubler, 10 MHz)                       │  pass, lvt  │ in deep n-well
                  ▼                       │  W/L 3000/0.5
 VREF ──► (+) amplifier ── GATE ─────────►│ gate        │
 FB ────► (−) + bias                      └──────┬──────┘
            │     ▲ kick from VOUT          C_G  │ source, p-well
            │     │                         60 pF├───────────┬──► VOUT
            │     └─────────────────────────────┤   clamp    │
            │                                    │  (2 diodes)├─ 100 pF
            └──────────────── divider 2:1 ◄──────┘            │
 EN ──► enable: buffer, level shift, gate hold and pull-down, output discharge
```

| Block | Schematic | What it holds |
|---|---|---|
| echora_core | `xschem/echora_core.sch` | pump, bias and amplifier on VBOOST |
| echora_pass | `xschem/echora_pass.sch` | follower of W/L 3000/0.5, 60 pF gate capacitor, well diodes |
| echora_divider | `xschem/echora_divider.sch` | 2:1 res_high_po divider, 17.5 kOhm arms |
| echora_enable | `xschem/echora_enable.sch` | enable buffer and level shift, gate hold at VIN/9, gate pull-down, 5 kOhm output discharge, gate clamp |
| echora_output_cap | `xschem/echora_output_cap.sch` | 100 pF of cap_mim_m3_1 |

The top level `spice/echora.spice` is written by hand, and the block netlists in `spice/` are generated from the schematics by `make netlists`. The schematics themselves are generated from the block sources in `xschem/src/` by `xschem/generate.py`.

## Results

Every figure below is from the schematic netlists, not from an extracted layout. Each comes from `signoff sim signoff/echora.toml BENCH --corner CORNER`, run on commit 7752609 at the tt, ss and ff corners one bench at a time, and the accuracy row from the same command with `--samples 10` (ten mismatch samples at each corner and input). The measured column gives the worst corner.

| Row | Limit | Measured | Worst at | Status |
|---|---|---|---|---|
| function_tt | at most 3 % | 0.19 % | tt | met |
| function | at most 3 % | 0.29 % | ff | met |
| gate_clamp | at most 1.6 V | 1.29 V | tt | met |
| accuracy | at most 3 % | 1.60 % | ff, 1.70 V, sample 7 | met, with mismatch |
| undershoot | at most 150 mV | 141.9 mV | ff | met on the schematic, while the row asks for the extracted core, which is not drawn yet |
| wakeup | at most 5 us | 4.85 us | ss | met |
| rejection | at least 26 dB | 26.3 dB | ff | met |
| phase_margin | at least 45 deg | 86.6 deg | ss, 10 mA | met |
| quiescent | at most 250 uA | 235 uA | tt | met |
| powerdown | at most 40 uA | 29.3 uA | ff | met |
| startup | at most 3 % | 0.13 % | tt | met |
| model_undershoot | at most 20 % | none | | not built yet |
| rejection_5mhz (stretch) | at least 20 dB | 29.2 dB | ff | met |
| ripple (stretch) | at most 3 mV | 1.45 mV | ff | met |
| oxide_stress (own row) | at most 1.8 V | 1.74 V | ss, 1.98 V | met |
| phase_margin_no_load (own row) | at least 45 deg | 81.7 deg | ff | met |

The margins are thin for rejection at ff (0.3 dB), wake-up at ss (0.15 us) and quiescent current (15 uA). The loop crosses over near 0.4 MHz, well below the plan's 1.3 MHz, because the gate kick loads the gate like a 40 pF capacitor for small signals. The kick's fast local loop gives back most of the rejection that the lower crossover costs. `signoff/pending` lists what is not built yet: the core's layout, the pump model and its row, the error budget, the datasheet and two of the three planted faults.

## Running it

The project needs ngspice 45, xschem, magic, netgen, klayout, openvaf and `signoff` on the PATH, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and Python 3 with pip. `signoff` is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off, and an OPEN verdict means that every failure is listed in `signoff/pending`.

The main job runs the function bench at the typical corner, prints its figures and writes the wake-up and load-step waveform to `build/function_tt.png`:

```
make main
```

The tests of the Python measurements:

```
make test
```

Both install numpy, scipy, pytest and matplotlib first. CI (`.ci/run`) rebuilds the netlists and checks them against the committed ones, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and then runs `make test`.

## Notes on the kit models

The combined sky130 diode models carry series terms of 600e-12 and 900e-12 that ngspice divides by the area in square microns, giving about 1e-13 Ohm. The current of such a diode then moves in steps of 0.5 mA, which stalled the transient at the clamp and put current from no source into VOUT through the pass device's well diodes. The clamp diodes pass `rs_int=600`, the kit's discrete-model value, and `benches/sources.spice` sets the well diodes' series term to 900 with `altermod`. A bench whose models did not take that value stops with no figure. `doc/failures.md` has the full story of these and the other design failures.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | block sources, generated schematics and symbols, and their generator |
| `spice/` | generated block netlists and the hand-written top level |
| `benches/` | one ngspice deck per row, with the shared sources |
| `echora/` | Python measurements called as the benches' post steps |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest of the measurements, their inputs, and the planted faults |
| `doc/` | review findings and failure notes |

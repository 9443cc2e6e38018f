# Echora

Echora is a 1.40 V linear regulator for the PLL domain of an application processor on SKY130. An nfet_01v8_lvt follower passes 1 to 10 mA from a 1.70 to 1.98 V input, and its gate is driven by a folded-cascode error amplifier that runs from a local charge-pump doubler. The regulator wakes from power-down to within 2 % of its output in 5 us and holds 10 mA load steps with 100 pF of on-chip capacitance. Enable is a pin, and there is no logic.

```
            VIN ──┬──────────────────────────────┬───────────────┐
                  │                              │ drain         │ sense
 CLK ──► pump ────┤ VBOOST                ┌──────┴──────┐  ┌─────┴─────┐
  (doubler, 10 MHz)                       │  pass, lvt  │  │ limit:    │
                  ▼                       │  W/L 3000/0.5  │ replica   │
 VREF ──► (+) amplifier ── GATE ─────────►│ gate        │◄─┤ finger,   │
 FB ────► (−) + bias                      └──────┬──────┘  │ pulls GATE│
            │     ▲ kick from VOUT          C_G  │ source  │ down      │
            │     │                         60 pF├─────────┴─┬─────────┴──► VOUT
            │     └─────────────────────────────┤   clamp    │
            │                                    │   (NMOS)   ├─ 100 pF
            └──────────────── divider 2:1 ◄──────┘            │
 EN ──► enable: buffer, level shift, gate hold and pull-down, output discharge
```

| Block | Schematic | What it holds |
|---|---|---|
| echora_core | `xschem/echora_core.sch` | pump, bias and amplifier on VBOOST, drawn by `layout/echora_core.tcl` |
| echora_pass | `xschem/echora_pass.sch` | follower of W/L 3000/0.5, 60 pF gate capacitor, well diodes |
| echora_divider | `xschem/echora_divider.sch` | 2:1 res_high_po divider, 23.3 kOhm arms, 30 uA |
| echora_enable | `xschem/echora_enable.sch` | enable buffer and level shift, gate hold at 2/17 of VIN from a 520 kOhm ladder with a fast hold at power-down entry, gate pull-down, 50 kOhm output discharge, gate clamp of a diode-connected thick NMOS 2 mm wide with its body on VSS |
| echora_limit | `xschem/echora_limit.sch` | current limit: a 10 um replica finger of the follower sensed from VIN through 1 kOhm, a threshold that folds back with VOUT, and a pull-down on GATE |
| echora_output_cap | `xschem/echora_output_cap.sch` | 100 pF of cap_mim_m3_1 |

The top level `spice/echora.spice` is written by hand, and the block netlists in `spice/` are generated from the schematics by `make netlists`. The pump, bias, amplifier, enable block, limit and core are drawn in xschem, and their pictures are in `doc/schematics/` (`make schematic-png`). The three regular blocks (pass device, divider, output capacitor) are typed out from their sources in `xschem/src/` by `xschem/generate.py`. `make compare-netlists`, which CI runs, checks that the drawn blocks still give the netlists that were typed out before they were drawn, comments and instance order aside.

The pump also has an averaged model, `model/echora_pump.va`, compiled by OpenVAF (`make model`). It is a rail of 2·VIN behind an output resistance into a node capacitance, part of which sits across VIN as the connected flying capacitor does, with a first-order rise after ON. The `model` bench fits it from the core's own extracted pump at each corner and runs the load step and the 1 MHz rejection on the regulator with the model in place of the pump and on the transistors.

## Results

The datasheet, `doc/datasheet.md`, holds every row with its typical and worst figure, the curves, the model's fitted parameters, the planted faults and what was not run. The worst figures below come from run E, the sign-off of the whole regulator inside CI (`bash .ci/run` on a clean clone of commit 99c5c2a, whose `signoff run signoff/echora.toml` reads SIGNOFF PASS), and run F, the core's own in the same CI run (`signoff run signoff/core.toml`, SIGNOFF PASS). Every bench simulates the drawn core from its extracted netlist (Magic, capacitance only) and the other five blocks from their schematic netlists. signoff labels run E's figures "schematic" because of those five blocks.

| Row | Limit | Worst | At | Run |
|---|---|---|---|---|
| function_tt | at most 3 % | 0.002 % | tt | E |
| function | at most 3 % | 0.113 % | ff | E |
| gate_clamp | at most 1.6 V | 1.07 V | ss | E |
| accuracy | at most 3 % | 0.46 % | ss, 1.98 V, sample 5 | E |
| undershoot | at most 150 mV | 144.6 mV | ff | E |
| wakeup | at most 5 us | 2.71 us | ss | E |
| rejection | at least 26 dB | 28.4 dB | ff, 1.70 V | E |
| phase_margin | at least 45 deg | 84.0 deg | ff, 1 mA | E |
| quiescent | at most 250 uA | 220.9 uA | tt | E |
| powerdown | at most 40 uA | 21.6 uA | ff | E |
| startup | at most 3 % | 0.021 % | ff | E |
| model_undershoot | at most 20 % | 0.14 % | ff | E |
| rejection_5mhz (stretch) | at least 20 dB | 26.3 dB | ff, 1.70 V | E |
| ripple (stretch) | at most 3 mV | 0.18 mV | ff | E |
| short_current (own) | at most 50 mA | 28.9 mA | ff | E |
| limit_threshold (own) | at least 15 mA | 33.8 mA | ss | E |
| release_overshoot, at the corner's input and at 1.98 V (own) | at most 1.60 V | 1.400 V | every corner | E |
| release_settle, at the corner's input and at 1.98 V (own) | at most 5 us | 2.20 us | ss, 1.98 V | E |
| short_oxide_stress (own) | at most 1.8 V | 1.780 V | ss, 1.98 V | E |
| other own rows (oxide stress, no-load margin, signed errors, divider) | see the datasheet | all met | | E |
| vboost (core) | at least 2.9 V | 3.13 V | ss | F |
| DRC and LVS (core) | clean, match | clean, 83 devices and 40 nets | | F |

The untrimmed error budget (`make budget` on run E) is 1.77 % at worst (ff) against 3 %. `signoff/pending` lists a planted pump fault that no row catches, the reservoir cut to two of its eleven units, as a miss. The crossings of the specification's ranges (`make crossings`, `doc/crossings.md`) meet every row. Of the aims we set before the rest is drawn, the quiescent current (220.9 uA against 225 uA), the power-down current (21.6 uA against 25 uA), the rejection (28.4 dB against 28 dB) and the wake-up (2.71 us against 4 us) are met, and the undershoot (144.6 mV against 130 mV) is missed, as `doc/design_review.rst` and `doc/failures.md` record.

The gate clamp, the gate hold's ladder and the short benches changed after run E, and no whole sign-off has run on them yet. Their figures so far come from single-bench runs (`signoff sim`) on the extracted core with the other blocks schematic, listed in `doc/failures.md`. With the new clamp the hard-short bench (0.1 Ohm, 1 ns edges) reads at most 1.551 V from GATE to VOUT over the corners and crossings (fs_cold_low), and the limit's short bench at most 1.303 V (fs_cold_low).

## Running it

The project needs ngspice 45, xschem, magic, netgen, klayout, openvaf and `signoff` on the PATH, the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`), and Python 3 with its venv module. `signoff` is the project's sign-off. Only a run whose last line reads SIGNOFF PASS is signed off, and an OPEN verdict means that every failure is listed in `signoff/pending`.

The main job runs the function bench at the typical corner, prints its figures and writes the wake-up and load-step waveform to `build/function_tt.png`:

```
make main
```

The tests of the Python measurements:

```
make test
```

Both first install numpy, scipy, pytest and matplotlib into a virtual environment, `build/venv`, made with `python3 -m venv`. Every Python step of the Makefile runs from it, and its `bin/` leads the PATH of every recipe, so the benches' post steps that `signoff` calls as `python3` find the same packages. The interpreter that made it is never installed into, which matters where it is marked externally managed. CI (`.ci/run`) rebuilds the netlists and checks them against the committed ones, draws the core (`make layout`, a Magic script that writes `build/layout/echora_core.gds`), compiles the pump model (`make model`), runs `signoff run` on every configuration in `signoff/`, runs the error budget (`make budget`), prints `signoff/pending` and then runs `make test`.

Longer runs, outside CI: `make breakdown` (the input current split by block at no load and in power-down, at tt and ff, on the core's schematic), `make mismatch` (100 mismatch samples of the accuracy bench at ff and 1.70 V), `make crossings` (each block's shortest bench at the crossings of the specification's ranges), and `make sweep`, `make bode` and `make noise` (rejection from 10 kHz to 50 MHz, .ac loop gain and output noise on the regulator with the averaged pump); `JOBS=N` sets their cores. `make datasheet-plots` redraws the datasheet's other curves from the last whole sign-off run, `make layout-png` the layout picture and `make schematic-png` the schematics.

## Notes on the kit models

The combined sky130 diode models carry series terms of 600e-12 and 900e-12 that ngspice divides by the area in square microns, giving about 1e-13 Ohm. The current of such a diode then moves in steps of 0.5 mA, which stalled the transient at the former diode clamp and put current from no source into VOUT through the pass device's well diodes. `benches/sources.spice` sets the well diodes' series term to 900, the kit's discrete-model value, with `altermod`. A bench whose models did not take that value stops with no figure. `doc/failures.md` has the full story of these and the other design failures.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | drawn schematics, the typed-out blocks' sources and their generator, symbols, and the netlist comparison |
| `spice/` | generated block netlists and the hand-written top level |
| `model/` | the averaged pump in Verilog-A |
| `benches/` | one ngspice deck per row, with the shared sources, and the crossings configuration |
| `echora/` | Python measurements called as the benches' post steps, and the error budget |
| `layout/` | the Magic Tcl script that draws the core from the kit's device generators |
| `signoff/` | configurations of the whole regulator and of the drawn core, locked limits and the pending list |
| `tests/` | pytest of the measurements, their inputs, and the planted faults |
| `doc/` | the datasheet with its curves, the schematics and layout pictures with their scripts, review findings, crossings and failure notes |

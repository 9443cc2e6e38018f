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
| echora_core | `xschem/echora_core.sch` | pump, bias and amplifier on VBOOST, drawn by `layout/echora_core.tcl` |
| echora_pass | `xschem/echora_pass.sch` | follower of W/L 3000/0.5, 60 pF gate capacitor, well diodes |
| echora_divider | `xschem/echora_divider.sch` | 2:1 res_high_po divider, 17.5 kOhm arms |
| echora_enable | `xschem/echora_enable.sch` | enable buffer and level shift, gate hold at VIN/9, gate pull-down, 5 kOhm output discharge, gate clamp |
| echora_output_cap | `xschem/echora_output_cap.sch` | 100 pF of cap_mim_m3_1 |

The top level `spice/echora.spice` is written by hand, and the block netlists in `spice/` are generated from the schematics by `make netlists`. The pump, bias, amplifier, enable block and core are drawn in xschem, and their pictures are in `doc/schematics/` (`make schematic-png`). The three regular blocks (pass device, divider, output capacitor) are typed out from their sources in `xschem/src/` by `xschem/generate.py`. `make compare-netlists`, which CI runs, checks that the drawn blocks still give the netlists that were typed out before they were drawn, comments and instance order aside.

The pump also has an averaged model, `model/echora_pump.va`, compiled by OpenVAF (`make model`). It is a rail of 2·VIN behind an output resistance into a node capacitance, part of which sits across VIN as the connected flying capacitor does, with a first-order rise after ON. The `model` bench fits it from the core's own extracted pump at each corner and runs the load step and the 1 MHz rejection on the regulator with the model in place of the pump and on the transistors.

## Results

The datasheet, `doc/datasheet.md`, holds every row with its typical and worst figure, the curves, the model's fitted parameters, the planted faults and what was not run. The worst figures below come from run D, the sign-off of the whole regulator (`signoff run signoff/echora.toml -j 6` on commit 0a6ca3e, SIGNOFF PASS), and run C, the core's own (`signoff run signoff/core.toml -j 2` on the same commit, SIGNOFF PASS). Every bench simulates the drawn core from its extracted netlist (Magic, capacitance only) and the other four blocks from their schematic netlists. signoff labels run D's figures "schematic" because of those four blocks.

| Row | Limit | Worst | At | Run |
|---|---|---|---|---|
| function_tt | at most 3 % | 0.001 % | tt | D |
| function | at most 3 % | 0.100 % | ff | D |
| gate_clamp | at most 1.6 V | 1.23 V | tt | D |
| accuracy | at most 3 % | 0.73 % | ff, 1.70 V, sample 9 | D |
| undershoot | at most 150 mV | 144.1 mV | ff | D |
| wakeup | at most 5 us | 2.66 us | ss | D |
| rejection | at least 26 dB | 28.8 dB | ff, 1.70 V | D |
| phase_margin | at least 45 deg | 83.9 deg | ff, 1 mA | D |
| quiescent | at most 250 uA | 245.0 uA | tt | D |
| powerdown | at most 40 uA | 35.8 uA | ff | D |
| startup | at most 3 % | 0.017 % | ff | D |
| model_undershoot | at most 20 % | 0.15 % | ff | D |
| rejection_5mhz (stretch) | at least 20 dB | 26.3 dB | ff, 1.70 V | D |
| ripple (stretch) | at most 3 mV | 0.19 mV | ff | D |
| own rows (oxide stress, no-load margin, signed errors, divider) | see the datasheet | all met | | D |
| vboost (core) | at least 2.9 V | 3.12 V | ss | C |
| DRC and LVS (core) | clean, match | clean, 73 devices and 10 ports | | C |

The untrimmed error budget (`make budget` on run D) is 2.03 % at worst (ff) against 3 %. `signoff/pending` lists a planted pump fault that no row catches, the reservoir cut to two of its eleven units, as a miss.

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

Both install numpy, scipy, pytest and matplotlib first. CI (`.ci/run`) rebuilds the netlists and checks them against the committed ones, draws the core (`make layout`, a Magic script that writes `build/layout/echora_core.gds`), compiles the pump model (`make model`), runs `signoff run` on every configuration in `signoff/`, runs the error budget (`make budget`), prints `signoff/pending` and then runs `make test`.

Longer runs, outside CI: `make mismatch` (100 mismatch samples of the accuracy bench at ff and 1.70 V), `make crossings` (each block's shortest bench at the crossings of the specification's ranges), and `make sweep`, `make bode` and `make noise` (rejection from 10 kHz to 50 MHz, .ac loop gain and output noise on the regulator with the averaged pump); `JOBS=N` sets their cores. `make datasheet-plots` redraws the datasheet's other curves from the last whole sign-off run, `make layout-png` the layout picture and `make schematic-png` the schematics.

## Notes on the kit models

The combined sky130 diode models carry series terms of 600e-12 and 900e-12 that ngspice divides by the area in square microns, giving about 1e-13 Ohm. The current of such a diode then moves in steps of 0.5 mA, which stalled the transient at the clamp and put current from no source into VOUT through the pass device's well diodes. The clamp diodes pass `rs_int=600`, the kit's discrete-model value, and `benches/sources.spice` sets the well diodes' series term to 900 with `altermod`. A bench whose models did not take that value stops with no figure. `doc/failures.md` has the full story of these and the other design failures.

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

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

Two runs give every figure below. Run S is the sign-off of the whole regulator, `signoff run signoff/echora.toml -j 6`, on the files of commit 3297d54: every bench simulates the drawn core from its extracted netlist (Magic, capacitance only) and the other four blocks from their schematic netlists, at tt, ss and ff, and the accuracy rows with ten mismatch samples at each corner and input. Its verdict was SIGNOFF OPEN, with only the model's row open. Run C is the core's own sign-off, `signoff run signoff/core.toml -j 6`, on commit 38beaf6 (SIGNOFF PASS). signoff labels run S's figures "schematic" in its table and `values.csv` and run C's "layout"; run S's note lists the four blocks that it simulates from their schematic netlists, and the core is not among them. The measured column gives the worst corner.

| Row | Limit | Measured | Worst at | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| function_tt | at most 3 % | 0.001 % | tt | extracted core | S | met |
| function | at most 3 % | 0.103 % | ff | extracted core | S | met |
| gate_clamp | at most 1.6 V | 1.20 V | tt | extracted core | S | met |
| accuracy | at most 3 % | 0.46 % | ss, 1.98 V, sample 8 | extracted core | S | met, with mismatch |
| undershoot | at most 150 mV | 144.7 mV | ff | extracted core | S | met |
| wakeup | at most 5 us | 3.38 us | ss | extracted core | S | met |
| rejection | at least 26 dB | 28.7 dB | ff, 1.70 V | extracted core | S | met |
| phase_margin | at least 45 deg | 83.9 deg | ff, 1 mA | extracted core | S | met |
| quiescent | at most 250 uA | 249.4 uA | tt | extracted core | S | met, 0.6 uA to spare |
| powerdown | at most 40 uA | 35.8 uA | ff | extracted core | S | met |
| startup | at most 3 % | 0.019 % | ff | extracted core | S | met |
| model_undershoot | at most 20 % | none | | model | | not built yet |
| rejection_5mhz (stretch) | at least 20 dB | 26.3 dB | ff, 1.70 V | extracted core | S | met |
| ripple (stretch) | at most 3 mV | 0.23 mV | ff | extracted core | S | met |
| oxide_stress (own row) | at most 1.8 V | 1.74 V | ss, 1.98 V | extracted core | S | met |
| phase_margin_no_load (own row) | at least 45 deg | 58.6 deg | ff | extracted core | S | met |
| output_error_1ma (own row) | within ±2 % | +0.63 % | ss, 1.98 V | extracted core | S | met, mean and three sigma |
| output_error_10ma (own row) | within ±2 % | -0.69 % | ff, 1.70 V | extracted core | S | met, mean and three sigma |
| input_error (own row) | within ±1.5 % | +0.42 % | ss, 1.98 V | extracted core | S | met, mean and three sigma |
| divider_ratio (own row) | within ±0.9 % | +0.72 % | ss | divider schematic | S | met, mean and three sigma |
| vboost (core row) | at least 2.9 V | 3.03 V | ss | extracted core | C | met |
| DRC, both decks | no violation | none | | layout | C | met |
| LVS | match | 73 devices, 10 ports | | layout | C | met |

The untrimmed error budget from run S's values (`make budget`) is 1.61 % at tt, 1.63 % at ss and 1.69 % at ff against 3 %. The highest VOUT after a 5 Ohm overload is released is 1.80 V at tt, 1.70 V at ss and 1.53 V at ff, and the overshoot when the 10 mA step is released is 143.2 mV at ff; both are datasheet figures, not rows. The quiescent current has almost no margin left on the extracted core: the schematic reads 235.8 uA. In run S's extracted netlist the pump's bottom plates carry 97 and 107 fF to ground, and each top plate about 45 fF to ground and VBOOST. A further 458 and 461 fF lies between each top and bottom plate, in parallel with its flying capacitor. The rest of the 13.6 uA rise has not been traced to a node. The crossings of the specification's ranges are in `doc/crossings.md`: every row is met there, and the core's own VBOOST bound misses at two cold crossings with the passives low, which `signoff/pending` lists. `signoff/pending` also lists the pump model and its row, the datasheet and the fault that must move a model figure.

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

Both install numpy, scipy, pytest and matplotlib first. CI (`.ci/run`) rebuilds the netlists and checks them against the committed ones, draws the core (`make layout`, a Magic script that writes `build/layout/echora_core.gds`), runs `signoff run` on every configuration in `signoff/`, runs the error budget (`make budget`), prints `signoff/pending` and then runs `make test`.

Longer runs, outside CI: `make mismatch` (100 mismatch samples of the accuracy bench at ff and 1.70 V) and `make crossings` (each block's shortest bench at the crossings of the specification's ranges); `JOBS=N` sets their cores. `make layout-png` redraws `doc/echora_core_layout.png`.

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
| `doc/` | review findings, crossings, failure notes and the layout picture with its script |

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
| echora_core | `xschem/echora_core.sch` | pump, bias and amplifier on VBOOST, with a gate kick whose mirror is capped by a floor and parked in a short, drawn by `layout/echora_core.tcl` |
| echora_pass | `xschem/echora_pass.sch` | follower of W/L 3000/0.5, 60 pF gate capacitor, well diodes |
| echora_divider | `xschem/echora_divider.sch` | 2:1 res_high_po divider, 23.3 kOhm arms, 30 uA |
| echora_enable | `xschem/echora_enable.sch` | enable buffer and level shift, gate hold at 2/17 of VIN from a 520 kOhm ladder with a fast hold at power-down entry, gate pull-down, 50 kOhm output discharge, gate clamp of a diode-connected thick NMOS 2 mm wide with its body on VSS |
| echora_limit | `xschem/echora_limit.sch` | current limit: a 10 um replica finger of the follower sensed from VIN through 1 kOhm, a threshold that folds back with VOUT, and a pull-down on GATE |
| echora_output_cap | `xschem/echora_output_cap.sch` | 100 pF of cap_mim_m3_1 |

The top level `spice/echora.spice` is written by hand, and the block netlists in `spice/` are generated from the schematics by `make netlists`. The pump, bias, amplifier, enable block, limit and core are drawn in xschem, and their pictures are in `doc/schematics/` (`make schematic-png`). The three regular blocks (pass device, divider, output capacitor) are typed out from their sources in `xschem/src/` by `xschem/generate.py`. `make compare-netlists`, which CI runs, checks that the drawn blocks still give the netlists that were typed out before they were drawn, comments and instance order aside.

The pump also has an averaged model, `model/echora_pump.va`, compiled by OpenVAF (`make model`). It is a rail of 2·VIN behind an output resistance into a node capacitance, part of which sits across VIN as the connected flying capacitor does, with a first-order rise after ON. The `model` bench fits it from the core's own extracted pump at each corner and runs the load step and the 1 MHz rejection on the regulator with the model in place of the pump and on the transistors.

## Results

The datasheet, `doc/datasheet.md`, holds every row with its typical and worst figure, the curves, the model's fitted parameters, the planted faults and what was not run. The worst figures below come from run I, the sign-off of the whole regulator (`signoff run signoff/echora.toml -j 7` on commit f76f5b9, SIGNOFF PASS, 36 of 36 rows and 4 of 4 faults), which CI run J repeats on the same netlists and benches (`bash .ci/run` on a clean clone of commit b08c1a9 with an empty HOME: rc 0 in 17 min 7 s, both configurations SIGNOFF PASS, 4 of 4 faults, budget met, 393 tests passed), and the core's own rows from run J's sign-off of the core alone (`signoff run signoff/core.toml`). The input ramp row, added after run J, comes from run L (`signoff sim signoff/echora.toml input_ramp --corner tt,ss,ff` on commit 5f0b832). Every bench simulates the drawn core from its extracted netlist (Magic, capacitance only) and the other five blocks from their schematic netlists. signoff labels the figures "schematic" because of those five blocks.

| Row | Limit | Worst | At | Run |
|---|---|---|---|---|
| function_tt | at most 3 % | 0.23 % | tt | I |
| function | at most 3 % | 0.37 % | ss | I |
| gate_clamp | at most 1.6 V | 1.04 V | ss | I |
| accuracy | at most 3 % | 0.33 % | ss, 1.98 V, sample 6 | I |
| undershoot | at most 150 mV | 121.0 mV | ff | I |
| wakeup | at most 5 us | 3.55 us | ss | I |
| rejection | at least 26 dB | 30.9 dB | ff, 1.70 V | I |
| phase_margin | at least 45 deg | 100.0 deg | ff, 1 mA | I |
| quiescent | at most 250 uA | 224.4 uA | tt | I |
| powerdown | at most 40 uA | 22.7 uA | ff | I |
| startup | at most 3 % | 0.019 % | ff | I |
| model_undershoot | at most 20 % | 0.45 % | ss | I |
| rejection_5mhz (stretch) | at least 20 dB | 26.5 dB | ff, 1.70 V | I |
| ripple (stretch) | at most 3 mV | 0.27 mV | ff | I |
| phase_margin_no_load (own) | at least 45 deg | 68.6 deg | ff | I |
| phase_margin_cext, no load with 220 pF added on VOUT (own) | at least 45 deg | 48.8 deg | ff | I |
| short_gate_clamp, 0.5 Ohm short, at the corner's input and at 1.98 V (own) | at most 1.6 V | 1.274 V | ss, 1.98 V | I |
| hard_short_gate_clamp, 0.1 Ohm short with 1 ns edges, at the corner's input and at 1.98 V (own) | at most 1.6 V | 1.535 V | ss, 1.98 V | I |
| hard_short_oxide_stress (own) | at most 1.8 V | 1.535 V | ss, 1.98 V | I |
| short_current and hard_short_current (own) | at most 50 mA | 18.4 mA | tt, 1.98 V, 0.1 Ohm | I |
| hard_short_recover (own) | at most 5 us | 3.51 us | ss | I |
| limit_threshold, on a load rising 15 mA per microsecond, so the static threshold is lower (own) | at least 15 mA | 34.7 mA | ss | I |
| release_overshoot, at the corner's input and at 1.98 V (own) | at most 1.60 V | 1.400 V | every corner | I |
| release_settle, at the corner's input and at 1.98 V (own) | at most 5 us | 3.15 us | ss | I |
| short_oxide_stress (own) | at most 1.8 V | 1.456 V | ff, 1.98 V | I |
| input_ramp_oxide_stress, VIN from 0 V to 1.98 V in 50 us with EN low (own) | at most 1.8 V | 1.754 V | ss | L |
| other own rows (oxide stress, signed errors, divider) | see the datasheet | all met | | I |
| vboost (core) | at least 2.9 V | 3.128 V | ss | J |
| DRC and LVS (core) | clean, match | no violation; 89 devices and 10 ports match | | J |

The untrimmed error budget (`make budget` on run I) is 1.63 % at worst (ff) against 3 %. `signoff/pending` lists a planted pump fault that no row catches, the reservoir cut to two of its eleven units, as a miss, and the trimmed reference and the second output, which are not built yet.

The loop holds 45 deg of phase margin at every corner and load with up to 220 pF added on VOUT beside the block's own 100 pF, which the datasheet gives as the allowed range (`make capacitance`). Our aim was 470 pF, where the no-load margin reads 40.8 deg at ff. Three recorded attempts did not meet it together with the wake-up aim of 4 us, and the failure notes give them with the best figure, 49.9 deg at a wake-up of 5.77 us. The divider's 15 pF feed-forward capacitor that sets this range also raised the rejection at 1 MHz by about 2.5 dB and slowed the wake-up at ss from 2.70 to 3.55 us.

The crossings of the specification's ranges meet every row (run K, the command of `make crossings` on commit f76f5b9, `doc/crossings.md`). Every aim we set before the rest is drawn, other than the 470 pF above, is met at every corner and crossing: GATE within 1.6 V of VOUT in both shorts (1.538 V at worst), undershoot at most 130 mV (126.5 mV at ff_passives_high), quiescent at most 225 uA at tt (224.4 uA), rejection at least 28 dB (30.19 dB at ff_passives_high and 1.70 V), wake-up at most 4 us (3.55 us at ss) and phase margin at least 50 deg at 0, 1 and 10 mA (68.6 deg at no load). The margin table is in the datasheet's section on the clamp and the limit.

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

Longer runs, outside CI: `make breakdown` (the input current split by block at no load and in power-down, at tt and ff, on the core's schematic), `make mismatch` (100 mismatch samples of the accuracy bench at ff and 1.70 V), `make crossings` (each block's shortest bench at the crossings of the specification's ranges), `make sweep`, `make bode`, `make poles` and `make noise` (rejection from 10 kHz to 50 MHz, .ac loop gain, the loop's poles at no load without and with 220 and 470 pF on VOUT, and output noise on the regulator with the averaged pump), and `make capacitance` (the loop bench's phase margin against added capacitance on VOUT from 0 to 680 pF at 0, 1 and 10 mA, worst of tt, ss and ff, with its table in `build/capacitance/capacitance.txt`); `JOBS=N` sets their cores. `make datasheet-plots` redraws the datasheet's other curves from the last whole sign-off run, `make layout-png` the layout picture and `make schematic-png` the schematics.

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

# Echora datasheet

Echora is a 1.40 V linear regulator for a PLL domain on SKY130. An nfet_01v8_lvt source follower in a deep n-well passes up to 10 mA from a 1.70 to 1.98 V input, and its gate is driven by a PMOS-input folded-cascode amplifier that runs from a local charge-pump doubler, so the dropout carries no threshold. It wakes from power-down to within 2 % of its output in under 5 us and holds 1 to 10 mA load steps with 100 pF of on-chip MIM capacitance. A replica of the follower limits the current into a short to between 14.7 and 28.9 mA over the corners. The pump, bias and amplifier form the drawn core. The pass device, divider, enable block, current limit and output capacitor are schematics.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | input, 1.70 to 1.98 V, also the pump's supply |
| VSS | ground | ground and substrate |
| EN | input | enable, high at VIN level wakes the regulator, low powers it down and discharges VOUT through 50 kOhm |
| CLK | input | pump clock, 10 MHz square wave at VIN level |
| VREF | input | reference, 0.70 V, the output is twice VREF |
| VOUT | output | 1.40 V, with its 100 pF output capacitor inside the block |

## Operating conditions

| Condition | Range |
|---|---|
| Input VIN | 1.70 to 1.98 V |
| Temperature | -40 to 100 C |
| Load | 0 to 10 mA, steps of 1 to 10 mA with edges of 10 ns or more |
| Clock | 10 MHz, driven through 50 Ohm with 1 ns edges in every bench |
| Reference | 0.70 V through 1 kOhm in every bench, with no error of its own |
| Enable | VIN level through 1 kOhm with 1 ns edges |

There is no logic, and nothing needs to be sequenced. The clock may run during power-down, since EN gates it inside the pump. The accuracy figures leave 1 % of the 3 % limit for the reference, which the integrator supplies.

## Performance

Every figure below comes from one of these runs, at the corners tt (1.80 V, 27 C), ss (1.70 V, -40 C, passives high) and ff (1.98 V, 100 C, passives low), and on the extracted core (Magic, capacitance only) with the other five blocks from their schematic netlists:

| Run | Command | Files | Verdict |
|---|---|---|---|
| E | `bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run signoff/echora.toml` | commit 99c5c2a | SIGNOFF PASS |
| F | the same CI run's `signoff run signoff/core.toml` | commit 99c5c2a | SIGNOFF PASS |
| D | `signoff run signoff/echora.toml -j 6`, before the fourth stage, for the model's fitted table alone | commit 0a6ca3e | SIGNOFF PASS |

signoff marks run E's figures "on the schematic" because five blocks are schematics; its notes name them, and the core is not among them. In the Netlist column, "extracted core" means the extracted core with the other blocks from their schematics. A row at a named supply or load runs at that condition at every corner. Accuracy rows carry ten mismatch samples at each corner and at 1.70 and 1.98 V. Margin is to the worst corner.

| Row | Limit | Typical (tt) | Worst | Worst at | Margin | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Function, typical corner | at most 3 % | 0.002 % | 0.002 % | tt | 3.0 % | extracted core | E |
| Function, every corner | at most 3 % | 0.002 % | 0.113 % | ff | 2.89 % | extracted core | E |
| Gate clamp, gate above output | at most 1.6 V | 1.05 V | 1.07 V | ss | 0.53 V | extracted core | E |
| Accuracy over line and load, with mismatch, untrimmed | at most 3 % | 0.45 % | 0.46 % | ss, 1.98 V, sample 5 | 2.54 % | extracted core | E |
| Undershoot, 1 to 10 mA in 10 ns | at most 150 mV | 127.3 mV | 144.6 mV | ff | 5.4 mV | extracted core | E |
| Wake-up to 2 % at 5 mA | at most 5 us | 1.88 us | 2.71 us | ss | 2.29 us | extracted core | E |
| Rejection at 1 MHz, 10 mA, 1.70 V | at least 26 dB | 29.2 dB | 28.4 dB | ff | 2.4 dB | extracted core | E |
| Phase margin at 1 and 10 mA | at least 45 deg | 85.0 deg | 84.0 deg | ff, 1 mA | 39.0 deg | extracted core | E |
| Quiescent current, no load, pump included | at most 250 uA | 220.9 uA | 220.9 uA | tt | 29.1 uA | extracted core | E |
| Power-down input current, at 100 C on the fast corner | at most 40 uA | not run | 21.6 uA | ff | 18.4 uA | extracted core | E |
| Start-up with EN held high, slow input ramp | at most 3 % | 0.001 % | 0.021 % | ff | 2.98 % | extracted core | E |
| Model undershoot against the transistors | at most 20 % | 0.07 % | 0.14 % | ff | 19.9 % | model and extracted core | E |
| Rejection at 5 MHz (stretch) | at least 20 dB | 27.7 dB | 26.3 dB | ff | 6.3 dB | extracted core | E |
| Pump ripple at the output, 10 mA (stretch) | at most 3 mV | 0.10 mV | 0.18 mV | ff | 2.82 mV | extracted core | E |
| Thin-oxide stress at 1.98 V (own row) | at most 1.8 V | 1.745 V | 1.750 V | ff | 0.050 V | extracted core | E |
| Phase margin at no load (own row) | at least 45 deg | 60.3 deg | 56.0 deg | ff | 11.0 deg | extracted core | E |
| Output error at 1 mA, mean and three sigma (own row) | within ±2 % | +0.69 % | +0.71 % | ss, 1.98 V | 1.29 % | extracted core | E |
| Output error at 10 mA, mean and three sigma (own row) | within ±2 % | +0.69 % | -0.77 % | ff, 1.70 V | 1.23 % | extracted core | E |
| Amplifier input error, mean and three sigma (own row) | within ±1.5 % | -0.56 % | -0.59 % | ff, 1.70 V | 0.91 % | extracted core | E |
| Divider ratio error, mean and three sigma (own row) | within ±0.9 % | +0.61 % | +0.62 % | ss | 0.28 % | divider schematic | E |
| Current into a 0.5 Ohm short, settled (own row) | at most 50 mA | 21.0 mA | 28.9 mA | ff | 21.1 mA | extracted core | E |
| Limit threshold, load where VOUT has fallen 2 % (own row) | at least 15 mA | 38.0 mA | 33.8 mA | ss | 18.8 mA | extracted core | E |
| VOUT after a 5 Ohm overload is released (own row) | at most 1.60 V | 1.400 V | 1.400 V | every corner | 0.20 V | extracted core | E |
| The same at 1.98 V (own row) | at most 1.60 V | 1.400 V | 1.400 V | every corner | 0.20 V | extracted core | E |
| Back within 2 % after the release (own row) | at most 5 us | 1.49 us | 1.94 us | ss | 3.06 us | extracted core | E |
| The same at 1.98 V (own row) | at most 5 us | 1.46 us | 2.20 us | ss | 2.80 us | extracted core | E |
| Thin-oxide stress in a short at 1.98 V, pass device and replica (own row) | at most 1.8 V | 1.662 V | 1.780 V | ss | 0.020 V | extracted core | E |
| Error budget, untrimmed (`make budget`) | at most 3 % | 1.70 % | 1.77 % | ff | 1.23 % | extracted core | E |
| Lowest VBOOST, core alone (core row) | at least 2.9 V | 3.22 V | 3.13 V | ss | 0.23 V | extracted core alone | F |
| DRC, both decks | no violation | | none | | | layout | F |
| LVS | match | | 83 devices and 40 nets on both sides, pins equivalent | | | layout | F |

The quiescent current reads 220.9 uA on the extracted core and 204.4 uA on the schematic (`make breakdown` on commit 99c5c2a). Against 245.0 uA before, the divider now passes 30 uA instead of 40 uA and the amplifier's tail is 24 units instead of 28, and the current limit takes about 2 uA. The design review table splits the quiescent and power-down currents by block at tt and ff.

In power-down the output rests a little above ground, where the pass device's own leak, with GATE held at 2/17 of VIN, meets the load and the 50 kOhm discharge. With 1.4 kOhm on VOUT it rests at 27.5 mV at ff (run E's powerdown bench) and 1.7 mV at tt (`make breakdown`). With no load it rises higher, until the leak falls off with its own Vgs. That case was not run.

## Curves

The wake-up, load-step, regulation and budget curves are drawn by `make datasheet-plots PLOTS_RUN=...` from run E's folders, and the rejection, loop-gain and noise curves by their own make targets on commit 0a6ca3e, before the fourth stage. Those three were not drawn again after it. Each picture names its run folder in its footer.

![Wake-up](plots/wakeup.png)

Wake-up at 5 mA. VOUT enters its 2 % band 1.88 us after EN at tt, 2.71 us at ss and 1.35 us at ff. It starts to rise only once the pump has lifted VBOOST, and the pump alone takes 0.18 to 0.29 us to reach 63 % of its rise (ff and ss, the model bench of run E).

![Load step](plots/load_step.png)

Load step from 1 to 10 mA at 7 us and its release at 11 us, with 10 ns edges. The undershoot is 127.3 mV at tt, 111.6 mV at ss and 144.6 mV at ff, and the overshoot at the release is 125.5, 108.8 and 144.1 mV (run E). GATE is dragged down by 11.6 to 12.9 mV at the edge (the bench's `gate_lift_mv`) and then rises as the kick and the loop respond, so the drop is close to the follower's own change of gate-source voltage.

![Rejection against frequency](plots/rejection_sweep.png)

Supply rejection from 10 kHz to 50 MHz at ff, 1.70 V and 10 mA, drawn by `make sweep JOBS=2` on commit 0a6ca3e, on the regulator with the averaged pump in place of the transistor pump, fitted by its own run of the model bench at ff and 1.70 V. Each point is a transient with a 20 mV input sine, read by lock-in. Rejection falls from 58.8 dB at 10 kHz to 28.75 dB at 1 MHz and 26.28 dB at 5 MHz, the lowest point up to 5 MHz, so the specification's 1 MHz point is not the worst one. The two squares are the transistor pump at 1 and 5 MHz from the same run (28.76 and 26.28 dB), and they agree with the averaged pump within 0.01 dB. Above 5 MHz the points come from the averaged model alone, which does not hold there, so they are drawn open and shaded.

![Loop gain](plots/bode.png)

Loop gain by Tian's two injections in an .ac run (`make bode`) on the regulator with the averaged pump at ff, 1.98 V, where the pump's clock is held by construction and the operating point is a true DC one. The dots are the seven transient Tian tones of the loop bench with the transistor pump running. At 1 mA the .ac run crosses over at 0.861 MHz with 84.1 deg of phase margin, against 0.860 MHz and 83.9 deg from the transient tones, and at 10 mA at 0.845 MHz with 85.6 deg against 0.845 MHz and 85.5 deg (`make bode JOBS=2` on commit 0a6ca3e).

![Output noise](plots/noise.png)

Output noise density at tt, 1.80 V and 10 mA, by .noise on the regulator with the averaged pump (`make noise`). This is an estimate: ngspice has no periodic noise analysis, so the pump's switching noise and its folding are missing. The integrated output noise from 10 Hz to 10 MHz is 39.2 uV rms (`make noise` on commit 0a6ca3e). The density is 160 nV/√Hz at 1 kHz and 39 nV/√Hz at 100 kHz, and it rises as 1/f below about 10 kHz. The largest contributors are the four diode halves of the amplifier's recycling mirrors (XM3A and XM4A, 10.7 uV rms each). The 42 poly resistor elements give 24.7 uV rms of it, and the divider's density at 10 Hz is within 0.2 % in power of 4kT of its arms, so the resistors' noise is present. One power-down switch in the bias (gate on ON_H, fully on) shows the kit's negative thermal noise, -4e-19 V² integrated against 1.5e-9 V² in all, which is negligible.

![Line and load regulation](plots/regulation.png)

VOUT at 1 and 10 mA against input at each corner, the mean and three sigma of ten mismatch samples from run E's accuracy rows. The mean load regulation from 1 to 10 mA is at most 1.4 mV (ff, 1.70 V), and the mean line regulation from 1.70 to 1.98 V at most 0.20 mV (ff, 10 mA), both from `make budget` on run E.

![Error budget](plots/budget.png)

The untrimmed error budget per corner from run E (`make budget`): the 1 % reference allowance, the largest systematic error, and three sigma of the output's mismatch, 1.70 % at tt, 1.71 % at ss and 1.77 % at ff against 3 % and the goal of 2.7 %. The ten-sample output sigma, 0.22 % at each corner, lies inside its chi-square interval about the amplifier's and divider's own sampled sigma. A 100-sample run at ff and 1.70 V (`make mismatch JOBS=6`) was made on the core before its last resizing (commit 3297d54, output sigma 0.263 % against 0.194 % from ten samples there) and has not been repeated.

![Core layout](echora_core_layout.png)

The drawn core, 184 840 um² by run F (`make layout-png` draws the picture). Every device is a kit generator cell with its own guard ring, the pump is mirrored about its centre line, the amplifier's input quad is common-centroid, and its mirrors are interdigitated with dummies. The capacitors stand in one row. The schematics of the drawn blocks are in `schematics/`.

## Averaged pump model

`model/echora_pump.va` averages the pump into a rail: 2·VIN less a small shortfall, behind an output resistance, into a node capacitance of which a part (the feedthrough) sits across VIN as the connected flying capacitor does, with a first-order rise of the drive after ON and, with ON low, a fall toward VIN less a diode. The model bench cuts the pump out of the extracted core at each corner and fits the parameters from the pump alone: output resistance and shortfall from two resistive loads (80 and 27 kOhm), node capacitance and feedthrough from 10 mV VIN tones at 0.5 and 2 MHz, and the rise from a wake-up. It then runs the load step and rejection benches on the regulator with the model in place of the pump and on the transistors. The table is from the model bench of run D (commit 0a6ca3e), before the fourth stage. In run E the undershoot reads 127.2, 111.5 and 144.4 mV on the model against 127.3, 111.6 and 144.6 mV on the transistors at tt, ss and ff, an error of 0.07, 0.02 and 0.14 %.

| Figure | tt | ss | ff |
|---|---|---|---|
| Output resistance | 2.98 kOhm | 3.05 kOhm | 3.15 kOhm |
| Shortfall from 2·VIN, open circuit | 67 mV | 44 mV | 88 mV |
| Node capacitance | 27.7 pF | 24.5 pF | 26.0 pF |
| Feedthrough | 0.14 | 0.00 | 0.18 |
| Rise of the drive after ON | 138 ns | 207 ns | 88 ns |
| Pump alone, 63 % of its rise | 231 ns | 290 ns | 179 ns |
| Drop below VIN with ON low | 0.91 V | 1.01 V | 0.78 V |
| Tone fit residual (VBOOST over VIN) | 0.049 | 0.063 | 0.019 |
| Undershoot, model | 126.9 mV | 111.3 mV | 143.9 mV |
| Undershoot, transistors | 127.0 mV | 111.3 mV | 144.1 mV |
| Undershoot error (row, at most 20 %) | 0.07 % | 0.02 % | 0.15 % |
| Rejection at 1 MHz, model less transistors | +0.001 dB | 0.000 dB | +0.001 dB |
| VBOOST ripple at 1 MHz, model less transistors | -0.06 dB | -0.30 dB | +0.08 dB |
| VBOOST ripple at 5 MHz, model less transistors | +0.15 dB | +0.80 dB | +0.57 dB |

The feedthrough fits at 0 to 0.18, below the 0.34 that the ratio of flying to reservoir capacitance gives, and at ss the fit sits at its lower bound of zero. We have not traced why, and the tone fit leaves a residual of 0.02 to 0.06 in VBOOST over VIN. The undershoot and the 1 MHz rejection of VOUT agree within 0.15 % and 0.001 dB, so on these figures the regulator barely depends on the pump's dynamics. VBOOST's own ripple on the whole regulator shows the model better. It follows the transistors within 0.3 dB at 1 MHz and 0.8 dB at 5 MHz, where the review of the first cut estimated 1.4 to 2.6 dB and 9 to 11 dB high for a rail without the feedthrough. The model bench runs at each corner's own supply, so its rejection is not the row's 1.70 V figure.

## Current limit and overload

A replica finger of the follower (W/L 10/0.5, one three-hundredth of its width) shares GATE and VOUT and draws its current from VIN through a 1 kOhm sense resistor. Once the drop across that resistor passes a reference drop, which shrinks as VOUT falls, the excess pulls GATE down. The threshold therefore folds back: the load at which VOUT has fallen 2 % is 38.0 mA at tt, 33.8 mA at ss and 45.6 mA at ff, and a 0.5 Ohm short draws 21.0, 14.7 and 28.9 mA once settled (run E). At the crossings the threshold is at least 19.4 mA (ss_hot_high) and the short at most 23.9 mA (sf_hot_high). In a short the pass device holds the whole input from drain to source, 1.98 V at most, which is not across its gate oxide. The gate oxide and every terminal pair of the replica see at most 1.780 V (ss, 1.98 V), at the onset of the short, before the clamp and the limit bring GATE down.

A 5 Ohm load from 14 to 15 us in the function bench pulls VOUT down against the limit, and the gate clamp holds GATE within 1.07 V of VOUT at worst (ss). When the overload is released, GATE has not wound up, so VOUT returns to 1.400 V without overshoot: the highest VOUT after the release is 1.400 V at tt, ss and ff, at the corner's own input (1.80 V at tt) and at 1.98 V, both in the function bench and in the limit's release bench (run E). VOUT is back within 2 % of 1.40 V 1.05 to 1.94 us after the release at the corner's input, and 1.05 to 2.20 us at 1.98 V. The release of an ordinary 10 to 1 mA step overshoots by at most 144.1 mV (ff).

## Planted faults

| Fault | Where | Caught by | Runs |
|---|---|---|---|
| One divider arm shorted (`tests/faults/divider_short_arm.patch`) | divider schematic | spec:function_tt | E |
| One flying capacitor's top plate on the wrong pump node (`tests/faults/core_fly_cap_wrong_node.patch`) | core layout | lvs | F |
| Both flying capacitors with three units in place of seven (`tests/faults/core_fly_caps_three_units.patch`) | pump schematic and layout together | spec:vboost of the core | F |
| The limit's replica drawn 1 um wide in place of 10 um (`tests/faults/limit_replica_narrow.patch`) | limit schematic | spec:short_current | E |

The third fault moves the model's figures. With its patch applied to a copy of commit 0a6ca3e, the model bench at ss (`signoff sim signoff/echora.toml model --corner ss`) fits an output resistance of 20.1 kOhm against 3.05 kOhm and a node capacitance of 6.8 pF against 24.5 pF, and the core bench (`signoff sim signoff/core.toml core_vboost --corner ss`) reads VBOOST at 2.74 V lowest, with 0.68 V of room left above GATE, so the regulator still works. A reservoir cut to two of its eleven units was tried too (`tests/faults/core_reservoir_two_units.patch`). On a copy of the same commit it matches in LVS, moves the fitted node capacitance at ss from 24.5 to 9.3 pF, and no row that was run catches it: VBOOST reads 3.03 V lowest (ss) in the core's own sign-off rows, and the ripple bench 0.46 mV at ff against 3 mV. It is listed in `signoff/pending` as a miss and is not a fault entry.

## What was not run

- Wire resistance and inductance are not extracted. The core's extraction is capacitance only, as the kit's flow and the configuration set it.
- The pass device, divider, enable block, current limit and output capacitor are simulated as schematics, since only the core is drawn. The limit's replica will sit in the pass device's array once that is drawn.
- With EN low, the gate hold settles with a time constant of about 20 us, so an input that rises much faster than that with EN low leaves GATE behind and puts more of VIN across the pass device's gate-drain oxide for a while. No bench ramps VIN with EN low, so this was not simulated.
- Mismatch runs on the accuracy rows only (ten samples each). Five-sample spreads of rejection, wake-up and undershoot, and the 100-sample run of the accuracy bench, were made on commit 3297d54, before the last resizing, and are recorded in the design review table. Neither was repeated.
- The crossings of the supply, temperature and process ranges (`make crossings JOBS=4`, commit 99c5c2a) run outside CI. Every row is met at all eight (`doc/crossings.md`), the undershoot with 2.9 mV to spare at sf and 1.98 V, 100 C.
- Noise, the .ac loop gain and the rejection sweep use the averaged pump, and the sweep's points above 5 MHz are outside that model. Noise is an estimate.
- The planted faults' model figures come from single runs at ss on a patched copy, not from CI, which checks only that each fault's row fails.

## Open items

`signoff/pending` holds one row, the reservoir cut above, a planted case that no row catches, kept as a listed miss. No row of the specification is unmet, and none stands as out of reach. Our own aim of 130 mV of undershoot, set to leave room for the drawing of the pass device and the output wiring, is missed: 144.6 mV at ff and 147.1 mV at the worst crossing, within the specification's 150 mV. A stronger gate kick met it but drove GATE over the oxide limit in a short, and the failure notes record the attempts.

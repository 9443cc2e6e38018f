# Echora datasheet

Echora is a 1.40 V linear regulator for a PLL domain on SKY130. An nfet_01v8_lvt source follower in a deep n-well passes up to 10 mA from a 1.70 to 1.98 V input, and its gate is driven by a PMOS-input folded-cascode amplifier that runs from a local charge-pump doubler, so the dropout carries no threshold. It wakes from power-down to within 2 % of its output in under 5 us and holds 1 to 10 mA load steps with 100 pF of on-chip MIM capacitance, and it stays stable with up to 220 pF of the integrator's own capacitance added on VOUT. A thick-oxide NMOS clamp keeps GATE within 1.6 V of VOUT in every short that the benches apply, and a replica of the follower limits the current into a short to at most 18.4 mA over the corners. The pump, bias and amplifier form the drawn core. The pass device, divider, enable block, current limit and output capacitor are schematics.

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
| Input rise from 0 V to 1.98 V | 50 us or longer with EN low (run L), 10 us or longer with EN tied to VIN (run M) |
| Temperature | -40 to 100 C |
| Load | 0 to 10 mA, steps of 1 to 10 mA with edges of 10 ns or more |
| Capacitance added on VOUT | 0 to 220 pF beside the block's own 100 pF (cell supply, decoupling, varactors) |
| Clock | 10 MHz, driven through 50 Ohm with 1 ns edges in every bench |
| Reference | 0.70 V through 1 kOhm in every bench, with no error of its own |
| Enable | VIN level through 1 kOhm with 1 ns edges |

There is no logic. An input that rises from 0 V to 1.98 V in 10 us with EN low, or in 1 us with EN tied to VIN, puts more than 1.8 V across the pass device's gate-drain oxide (1.840 and 1.959 V at ss, run M). The clock may run during power-down, since EN gates it inside the pump. The wake-up figures count from EN with the clock already running. A clock that starts after EN delays the wake-up by as much. The accuracy figures leave 1 % of the 3 % limit for the reference, which the integrator supplies.

## Performance

Every figure below comes from one of these runs, at the corners tt (1.80 V, 27 C), ss (1.70 V, -40 C, passives high) and ff (1.98 V, 100 C, passives low), and on the extracted core (Magic, capacitance only) with the other five blocks from their schematic netlists:

| Run | Command | Files | Verdict |
|---|---|---|---|
| I | `signoff run signoff/echora.toml -j 7`, outside CI | commit f76f5b9 | SIGNOFF PASS, 36 of 36 rows, 4 of 4 faults |
| J | `bash .ci/run` on a clean clone with an empty HOME, which runs `signoff run` on both configurations | commit b08c1a9 | SIGNOFF PASS on both configurations (core: 6 checks, echora: 36 of 36 rows, 4 of 4 faults), budget met, 393 tests passed, 17 min 7 s; its echora figures equal run I's |
| K | `signoff run benches/crossings.toml -j 4 --out build/crossings`, the command of `make crossings` (`doc/crossings.md`) | commit f76f5b9 | SIGNOFF PASS, 24 of 24 rows |
| L | `signoff sim signoff/echora.toml input_ramp --corner tt,ss,ff`, which runs our input ramp row, outside CI | commit 5f0b832 | the row met at tt, ss and ff; not a sign-off |
| M | hand runs on a copy of commit 5f0b832: the input ramp bench at 10 and 20 us (`--at vdd=1.98 --at t_rise=10e-6,20e-6`), the same bench at 50 us at the eight crossings, added to a copy of the crossings configuration, the start-up deck with its ramp made a parameter and the gate oxide read, at 1 and 10 us and 1.98 V, and run L's three decks rerun with VOUT and GATE read at their end | commit 5f0b832 and scratch copies | figures only, no row |

signoff marks the figures "on the schematic" because five blocks are schematics; its notes name them, and the core is not among them. In the Netlist column, "extracted core" means the extracted core with the other blocks from their schematics. A row at a named supply or load runs at that condition at every corner. Accuracy rows carry ten mismatch samples at each corner and at 1.70 and 1.98 V. Margin is to the worst corner.

| Row | Limit | Typical (tt) | Worst | Worst at | Margin | Netlist | Run |
|---|---|---|---|---|---|---|---|
| Function, typical corner | at most 3 % | 0.23 % | 0.23 % | tt | 2.77 % | extracted core | I |
| Function, every corner | at most 3 % | 0.23 % | 0.37 % | ss | 2.63 % | extracted core | I |
| Gate clamp, gate above output (wake-up and a 5 Ohm overload) | at most 1.6 V | 1.02 V | 1.04 V | ss | 0.56 V | extracted core | I |
| Accuracy over line and load, with mismatch, untrimmed | at most 3 % | 0.13 % | 0.33 % | ss, 1.98 V, sample 6 | 2.67 % | extracted core | I |
| Undershoot, 1 to 10 mA in 10 ns | at most 150 mV | 102.5 mV | 121.0 mV | ff | 29.0 mV | extracted core | I |
| Wake-up to 2 % at 5 mA | at most 5 us | 2.54 us | 3.55 us | ss | 1.45 us | extracted core | I |
| Rejection at 1 MHz, 10 mA, 1.70 V | at least 26 dB | 31.6 dB | 30.9 dB | ff | 4.9 dB | extracted core | I |
| Phase margin at 1 and 10 mA | at least 45 deg | 101.0 deg | 100.0 deg | ff, 1 mA | 55.0 deg | extracted core | I |
| Quiescent current, no load, pump included | at most 250 uA | 224.4 uA | 224.4 uA | tt | 25.6 uA | extracted core | I |
| Power-down input current, at 100 C on the fast corner | at most 40 uA | not run | 22.7 uA | ff | 17.3 uA | extracted core | I |
| Start-up with EN held high, input ramp from 0 V in 10 us | at most 3 % | 0.012 % | 0.019 % | ff | 2.98 % | extracted core | I |
| Model undershoot against the transistors | at most 20 % | 0.007 % | 0.45 % | ss | 19.6 % | model and extracted core | I |
| Rejection at 5 MHz (stretch) | at least 20 dB | 27.8 dB | 26.5 dB | ff | 6.5 dB | extracted core | I |
| Pump ripple at the output, 10 mA (stretch) | at most 3 mV | 0.16 mV | 0.27 mV | ff | 2.73 mV | extracted core | I |
| Thin-oxide stress at 1.98 V (own row) | at most 1.8 V | 1.735 V | 1.759 V | ff | 0.041 V | extracted core | I |
| Thin-oxide stress while VIN rises from 0 V to 1.98 V in 50 us with EN low, no load (own row) | at most 1.8 V | 1.749 V | 1.754 V | ss | 0.046 V | extracted core | L |
| Phase margin at no load (own row) | at least 45 deg | 71.7 deg | 68.6 deg | ff | 23.6 deg | extracted core | I |
| Phase margin at no load with 220 pF added on VOUT (own row) | at least 45 deg | 53.5 deg | 48.8 deg | ff | 3.8 deg | extracted core | I |
| Output error at 1 mA, mean and three sigma (own row) | within ±2 % | +0.55 % | -0.58 % | ss, 1.70 V | 1.42 % | extracted core | I |
| Output error at 10 mA, mean and three sigma (own row) | within ±2 % | -0.55 % | -0.63 % | ff, 1.70 V | 1.37 % | extracted core | I |
| Amplifier input error, mean and three sigma (own row) | within ±1.5 % | +0.53 % | +0.56 % | ss, 1.98 V | 0.94 % | extracted core | I |
| Divider ratio error, mean and three sigma (own row) | within ±0.9 % | +0.61 % | +0.62 % | ss | 0.28 % | divider schematic | I |
| Current into a 0.5 Ohm short, settled (own row) | at most 50 mA | 16.6 mA | 16.6 mA | tt | 33.4 mA | extracted core | I |
| Limit threshold, load where VOUT has fallen 2 %, on a load rising 15 mA per microsecond, so the static threshold is lower (own row) | at least 15 mA | 38.0 mA | 34.7 mA | ss | 19.7 mA | extracted core | I |
| VOUT after a 5 Ohm overload is released (own row) | at most 1.60 V | 1.400 V | 1.400 V | every corner | 0.20 V | extracted core | I |
| The same at 1.98 V (own row) | at most 1.60 V | 1.400 V | 1.400 V | every corner | 0.20 V | extracted core | I |
| Back within 2 % after the release (own row) | at most 5 us | 2.26 us | 3.15 us | ss | 1.85 us | extracted core | I |
| The same at 1.98 V (own row) | at most 5 us | 2.20 us | 3.02 us | ss | 1.98 us | extracted core | I |
| Thin-oxide stress in a 0.5 Ohm short at 1.98 V, pass device and replica (own row) | at most 1.8 V | 1.330 V | 1.456 V | ff | 0.344 V | extracted core | I |
| GATE over VOUT in a 0.5 Ohm short (own row) | at most 1.6 V | 1.181 V | 1.250 V | ss | 0.350 V | extracted core | I |
| The same at 1.98 V (own row) | at most 1.6 V | 1.193 V | 1.274 V | ss | 0.326 V | extracted core | I |
| GATE over VOUT in a 0.1 Ohm short with 1 ns edges (own row) | at most 1.6 V | 1.480 V | 1.527 V | ss | 0.073 V | extracted core | I |
| The same at 1.98 V (own row) | at most 1.6 V | 1.480 V | 1.535 V | ss | 0.065 V | extracted core | I |
| Thin-oxide stress in the 0.1 Ohm short (own row) | at most 1.8 V | 1.480 V | 1.527 V | ss | 0.273 V | extracted core | I |
| The same at 1.98 V (own row) | at most 1.8 V | 1.480 V | 1.535 V | ss | 0.265 V | extracted core | I |
| Current into the 0.1 Ohm short, settled (own row) | at most 50 mA | 16.4 mA | 16.4 mA | tt | 33.6 mA | extracted core | I |
| The same at 1.98 V (own row) | at most 50 mA | 18.4 mA | 18.4 mA | tt | 31.6 mA | extracted core | I |
| Back within 2 % after the 0.1 Ohm short is removed (own row) | at most 5 us | 2.53 us | 3.51 us | ss | 1.49 us | extracted core | I |
| The same at 1.98 V (own row) | at most 5 us | 2.47 us | 3.38 us | ss | 1.62 us | extracted core | I |
| Error budget, untrimmed (`make budget`) | at most 3 % | 1.56 % | 1.63 % | ff | 1.37 % | extracted core | I |
| Lowest VBOOST, core alone (core row) | at least 2.9 V | 3.216 V | 3.128 V | ss | 0.228 V | extracted core alone | J |
| DRC, both decks | no violation | | no violation | | | layout | J |
| LVS | match | | 89 devices and 10 ports match | | | layout | J |

The quiescent current reads 224.4 uA on the extracted core against 220.9 uA before the gate kick was strengthened. The stronger kick's larger source and its park detectors cost 3.5 uA at tt, and neither the clamp nor the divider's feed-forward capacitor adds anything measurable at no load. The design review table splits the quiescent and power-down currents by block at tt and ff, on the circuit before this change.

In power-down the output rests a little above ground, where the pass device's own leak, with GATE held at 2/17 of VIN, meets the load and the 50 kOhm discharge. With 1.4 kOhm on VOUT it rests at 24.6 mV at ff (run I's powerdown bench). The gate hold's ladder is about 520 kOhm, so that it can carry the gate clamp's leak at 100 C and keep GATE at its hold. With no load VOUT rises higher, until the leak falls off with its own Vgs: 30 us after the input has reached 1.98 V in run L's decks, it reads 33 mV at tt, 1 mV at ss and 106 mV at ff (run M), and whether it had settled by then was not read.

With EN low, GATE follows its hold through a switch from the ladder's tap, about 54 kOhm, into C_G's 60 pF, a time constant of at least 3 us, so it lags an input that rises fast and the pass device's drain sees nearly all of VIN. On a rise from 0 V to 1.98 V with EN low and no load, the largest voltage across the pass device's gate oxide is 1.749 / 1.754 / 1.750 V at tt / ss / ff in 50 us (run L, our row), 1.774 / 1.790 / 1.768 V in 20 us and 1.817 / 1.840 / 1.800 V in 10 us (run M). A 20 us rise is thus within the 1.8 V limit by 10 mV at ss, and the datasheet names 50 us. At the eight crossings the 50 us rise reads at most 1.763 V (ff_passives_high, run M). With EN tied to VIN and the start-up bench's 1.4 kOhm, a 10 us rise reads 1.371 / 1.499 / 1.239 V and a 1 us rise 1.954 / 1.959 / 1.942 V (run M), since a 1 us input is up before the pump and amplifier lift GATE.

## Curves

The wake-up, load-step, regulation and budget curves are drawn by `make datasheet-plots PLOTS_RUN=build/signoff/echora` from run I's folders, and the rejection, loop-gain, capacitance and noise curves by their own make targets. Each picture names its run folder in its footer, and its caption the commit.

![Wake-up](plots/wakeup.png)

Wake-up at 5 mA. VOUT enters its 2 % band 2.54 us after EN at tt, 3.55 us at ss and 1.81 us at ff (run I), against 1.88, 2.70 and 1.39 us before the divider's feed-forward capacitor. It starts to rise only once the pump has lifted VBOOST, and the pump alone takes 0.18 to 0.29 us to reach 63 % of its rise (ff and ss, the model bench of run I). The last part of the rise is a creep with the time constant of the divider's upper arm and its feed-forward capacitor, 0.36 us, once the loop holds FB at VREF.

![Load step](plots/load_step.png)

Load step from 1 to 10 mA at 7 us and its release at 11 us, with 10 ns edges. The undershoot is 102.5 mV at tt, 89.4 mV at ss and 121.0 mV at ff, and the overshoot at the release is 122.5, 107.3 and 140.1 mV (run I). The kick lifts GATE by 14.2 to 22.5 mV within the edge (the bench's `gate_lift_mv`), where the weaker kick before it let GATE be dragged down by 11.6 to 12.9 mV, so the drop is now less than the follower's own change of gate-source voltage.

![Rejection against frequency](plots/rejection_sweep.png)

Supply rejection from 10 kHz to 50 MHz at ff, 1.70 V and 10 mA, drawn by the two steps of `make sweep`, run by hand with two jobs on commit f76f5b9, on the regulator with the averaged pump in place of the transistor pump, fitted by its own run of the model bench at ff and 1.70 V. Each point is a transient with a 20 mV input sine, read by lock-in. Rejection falls from 56.4 dB at 10 kHz to 30.93 dB at 1 MHz and 26.44 dB at 5 MHz, the lowest point up to 5 MHz, so the specification's 1 MHz point is not the worst one. The two squares are the transistor pump at 1 and 5 MHz from the same run (30.93 and 26.46 dB), and they agree with the averaged pump within 0.02 dB. The divider's feed-forward capacitor raised the 1 MHz point by 2.7 dB, since it brings the loop's feedback from a half towards the whole of VOUT above its zero. Above 5 MHz the points come from the averaged model alone, which does not hold there, so they are drawn open and shaded.

![Loop gain](plots/bode.png)

Loop gain by Tian's two injections in an .ac run (`make bode`) on the regulator with the averaged pump at ff, 1.98 V, where the pump's clock is held by construction and the operating point is a true DC one. The dots are the seven transient Tian tones of the loop bench with the transistor pump running. At 1 mA the .ac run crosses over at 1.189 MHz with 100.1 deg of phase margin, against 1.177 MHz and 100.0 deg from the transient tones, and at 10 mA at 1.168 MHz with 102.3 deg against 1.156 MHz and 102.1 deg (the three steps of `make bode`, run by hand with one job on the netlists of commit f76f5b9). The divider's feed-forward capacitor doubles the feedback above its zero, so the crossover moved up from about 0.74 MHz and the phase there gained about 16 deg.

![Phase margin against capacitance on VOUT](plots/phase_margin_capacitance.png)

Phase margin of the loop bench against capacitance added on VOUT beside the block's own 100 pF, the worst of tt, ss and ff at each point, from `make capacitance JOBS=7` on the netlists of commit f76f5b9 (extracted core, 54 runs, each one transient of Tian's injections with the pump running). At no load the follower carries only the divider's 30 uA, so its output pole falls as capacitance is added and no load is the worst case. The margin there is 68.6 deg with nothing added, 48.8 deg with 220 pF and 44.4 deg with 330 pF, all at ff. At 1 and 10 mA it stays above 86 deg up to 680 pF. The allowed range is therefore 0 to 220 pF, and our own row holds it at every corner (53.5 / 58.9 / 48.8 deg at tt / ss / ff, run I) and at the crossings (run K). Our aim was 470 pF, where the margin at no load is 45.3 / 50.5 / 40.8 deg. The design review's capacitance section and the failure notes give the attempts.

The loop's poles at no load, by .ac on the regulator with the averaged pump at ff (the two steps of `make poles` with 0, 220 and 470 pF, run by hand on commit f76f5b9; `make poles JOBS=2` on commit 426efe1 gave the same follower poles before the feed-forward capacitor):

| Added on VOUT | Amplifier pole | Follower's output pole | Crossover | Phase margin (.ac) |
|---|---|---|---|---|
| none | 167 Hz | 1.0 MHz | 0.80 MHz | 70.3 deg |
| 220 pF | 167 Hz | 0.36 MHz | 0.51 MHz | 51.0 deg |
| 470 pF | 167 Hz | 0.21 MHz | 0.39 MHz | 41.9 deg |

The divider's 15 pF feed-forward capacitor from VOUT to FB puts a zero near 0.45 MHz and its pole an octave above, which is where the follower's pole sits once the integrator adds 100 to 300 pF. Without it the .ac margin at ff reads 57.3 deg with nothing added and 27.8 deg with 470 pF (`make poles` on commit 426efe1).

![Output noise](plots/noise.png)

Output noise density at tt, 1.80 V and 10 mA, by .noise on the regulator with the averaged pump (the two steps of `make noise`, run by hand on commit f76f5b9). This is an estimate: ngspice has no periodic noise analysis, so the pump's switching noise and its folding are missing. The integrated output noise from 10 Hz to 10 MHz is 32.3 uV rms, against 40.8 uV rms before the divider's feed-forward capacitor, which brings the loop's noise gain from 2 down towards 1 above its zero. The density is 167 nV/√Hz at 1 kHz, 41 nV/√Hz at 100 kHz and 12 nV/√Hz at 1 MHz, and it rises as 1/f below about 10 kHz. The largest contributors are the four diode halves of the amplifier's recycling mirrors (XM3A and XM4A, 9.9 uV rms each). The 102 poly resistor elements give 17.3 uV rms of it, and the divider's density at 10 Hz is within 0.2 % in power of 4kT of its arms, so the resistors' noise is present. One power-down switch in the bias (gate on ON_H, fully on) shows the kit's negative thermal noise, -4e-20 V² integrated against 1.05e-9 V² in all, which is negligible.

![Line and load regulation](plots/regulation.png)

VOUT at 1 and 10 mA against input at each corner, the mean and three sigma of ten mismatch samples from run I's accuracy rows. The mean load regulation from 1 to 10 mA is at most -0.091 % (1.3 mV, ff, 1.70 V), and the mean line regulation from 1.70 to 1.98 V at most +0.024 % (0.34 mV, ss at 1 mA and ff at 10 mA), both from `make budget` on run I.

![Error budget](plots/budget.png)

The untrimmed error budget per corner from run I (`make budget`): the 1 % reference allowance, the largest systematic error, and three sigma of the output's mismatch, 1.56 % at tt, 1.58 % at ss and 1.63 % at ff against 3 % and the goal of 2.7 %. The ten-sample output sigma, 0.18 to 0.19 %, lies inside its chi-square interval about the amplifier's and divider's own sampled sigma. The 100-sample run at ff and 1.70 V (`make mismatch JOBS=4` on commit d6941d7, before the feed-forward capacitor, which carries no DC current) reads an output sigma of 0.253 % at 10 mA (95 % interval 0.222 to 0.294 %) and 0.252 % at 1 mA, with the worst sample at 0.62 % against 3 %. With that sigma in place of the ten-sample one, the budget at ff would read 1.83 %.

![Core layout](echora_core_layout.png)

The drawn core, 217 171 um² by run J (`make layout-png` draws the picture). The 20 pF coupling capacitor of the stronger kick is now the tallest column of the capacitor row. Every device is a kit generator cell with its own guard ring, the pump is mirrored about its centre line, the amplifier's input quad is common-centroid, and its mirrors are interdigitated with dummies. The capacitors stand in one row. The schematics of the drawn blocks are in `schematics/`.

## Averaged pump model

`model/echora_pump.va` averages the pump into a rail: 2·VIN less a small shortfall, behind an output resistance, into a node capacitance of which a part (the feedthrough) sits across VIN as the connected flying capacitor does, with a first-order rise of the drive after ON and, with ON low, a fall toward VIN less a diode. The model bench cuts the pump out of the extracted core at each corner and fits the parameters from the pump alone: output resistance and shortfall from two resistive loads (80 and 27 kOhm), node capacitance and feedthrough from 10 mV VIN tones at 0.5 and 2 MHz, and the rise from a wake-up. It then runs the load step and rejection benches on the regulator with the model in place of the pump and on the transistors. The table is from the model bench of run I (commit f76f5b9). The fitted pump figures equal run G's, since the feed-forward capacitor is outside the pump.

| Figure | tt | ss | ff |
|---|---|---|---|
| Output resistance | 2.99 kOhm | 3.03 kOhm | 3.15 kOhm |
| Shortfall from 2·VIN, open circuit | 66 mV | 44 mV | 87 mV |
| Node capacitance | 27.2 pF | 25.7 pF | 24.3 pF |
| Feedthrough | 0.10 | 0.00 | 0.10 |
| Rise of the drive after ON | 139 ns | 203 ns | 93 ns |
| Pump alone, 63 % of its rise | 231 ns | 290 ns | 179 ns |
| Drop below VIN with ON low | 0.91 V | 1.01 V | 0.78 V |
| Tone fit residual (VBOOST over VIN) | 0.054 | 0.106 | 0.065 |
| Undershoot, model | 102.5 mV | 89.8 mV | 121.0 mV |
| Undershoot, transistors | 102.5 mV | 89.4 mV | 121.0 mV |
| Undershoot error (row, at most 20 %) | 0.007 % | 0.45 % | 0.06 % |
| Rejection at 1 MHz, model less transistors | -0.009 dB | -0.096 dB | -0.013 dB |
| VBOOST ripple at 1 MHz, model less transistors | +0.18 dB | -0.26 dB | +0.34 dB |
| VBOOST ripple at 5 MHz, model less transistors | +0.55 dB | +0.12 dB | +0.85 dB |

The feedthrough fits at 0 to 0.10, below the 0.34 that the ratio of flying to reservoir capacitance gives, and at ss the fit sits at its lower bound of zero. We have not traced why, and the tone fit leaves a residual of 0.05 to 0.11 in VBOOST over VIN. The undershoot and the 1 MHz rejection of VOUT agree within 0.45 % and 0.1 dB, so on these figures the regulator barely depends on the pump's dynamics. VBOOST's own ripple on the whole regulator shows the model better. It follows the transistors within 0.34 dB at 1 MHz and 0.85 dB at 5 MHz, where the review of the first cut estimated 1.4 to 2.6 dB and 9 to 11 dB high for a rail without the feedthrough. The model bench runs at each corner's own supply, so its rejection is not the row's 1.70 V figure.

## Gate clamp, current limit and overload

The gate clamp is a diode-connected nfet_g5v0d10v5 from GATE to VOUT, 2 mm wide at L = 0.6 um in two devices of 50 fingers, with its body on VSS. While VOUT sits at 1.40 V the body effect lifts its knee above the follower's own gate drive, so at 10 mA it takes 0.34 to 0.39 uA at ff and 100 C over ten mismatch samples (the regulation bench's `clamp_10ma_ua` in run I), 0.01 uA at tt and under 0.1 nA at ss. At the highest GATE over VOUT of a wake-up (0.43 to 0.56 V) it takes at most 2.6 uA (ff, the function bench's `clamp_wake_ua`). When a short pulls VOUT down, the body effect goes and the knee falls with it, which is when the clamp must carry C_G's charge, near 90 mA during a 1 ns edge.

A replica finger of the follower (W/L 10/0.5, one three-hundredth of its width) shares GATE and VOUT and draws its current from VIN through a 1 kOhm sense resistor. Once the drop across that resistor passes a reference drop, which shrinks as VOUT falls, the excess pulls GATE down. The threshold therefore folds back: on a load rising 15 mA per microsecond from 10 mA, the load at which VOUT has fallen 2 % is 38.0 mA at tt, 34.7 mA at ss and 45.4 mA at ff (run I). The load runs past the limit before VOUT has fallen, so the static threshold is lower. A 0.5 Ohm short draws 16.6, 13.5 and 8.3 mA once settled (run I). At ff the clamp, not the limit, sets the short's current, since with VOUT near ground its knee sits under the follower's drive at 100 C and it passes the amplifier's current into the short. At the crossings the threshold on the same ramp is at least 33.1 mA (ff_passives_high) and a 0.5 Ohm short draws 3.6 to 20.5 mA (run K). In a short the pass device holds the whole input from drain to source, 1.98 V at most, which is not across its gate oxide.

The gate kick is parked in a short. A detector sees GATE stand a threshold over VOUT, or VOUT fall under about 1.0 to 1.1 V, opens the kick's common gate and leaves its mirror off, so the short no longer drains VBOOST into GATE. A floor on the mirror's input caps its output at about twice what a 1 to 10 mA step draws from it (2.6 mA in the short at ss and 1.98 V, schematic core).

GATE over VOUT and VBOOST's lowest point in the two short benches, run I:

| Short | Corner | GATE over VOUT | Worst thin oxide | Settled current | VOUT back within 2 % | Lowest VBOOST |
|---|---|---|---|---|---|---|
| 0.5 Ohm, 10 ns edge (`limit_short`) | tt | 1.181 V | 1.181 V | 16.6 mA | | 2.83 V |
| | ss | 1.250 V | 1.250 V | 13.5 mA | | 2.77 V |
| | ff | 1.103 V | 1.456 V | 8.3 mA | | 3.01 V |
| | ss, 1.98 V | 1.274 V | 1.290 V | 16.1 mA | | 3.39 V |
| 0.1 Ohm, 1 ns edges, 2 us, then removed (`short_hard`) | tt | 1.480 V | 1.480 V | 16.4 mA | 2.53 us | 2.82 V |
| | ss | 1.527 V | 1.527 V | 13.5 mA | 3.51 us | 2.78 V |
| | ff | 1.420 V | 1.460 V | 8.2 mA | 1.95 us | 2.95 V |
| | ss, 1.98 V | 1.535 V | 1.535 V | 16.1 mA | 3.38 us | 3.41 V |

The worst thin oxide is the largest of the pass device's gate to drain and gate to source and of every terminal pair of the limit's replica, from the short on. At the crossings GATE over VOUT reads at most 1.282 V in the 0.5 Ohm short and 1.538 V in the 0.1 Ohm short, both at fs_cold_low (run K, `doc/crossings.md`). Before this clamp, two p+/n-well diodes in series read 1.780 V in the 0.5 Ohm short and 1.881 V in the 0.1 Ohm short at ss and 1.98 V.

A 5 Ohm load from 14 to 15 us in the function bench pulls VOUT down against the limit, and the gate clamp holds GATE within 1.04 V of VOUT at worst (ss). When the overload is released, GATE has not wound up, so VOUT returns to 1.400 V without overshoot at tt, ss and ff, at the corner's own input and at 1.98 V, both in the function bench and in the limit's release bench (run I). VOUT is back within 2 % of 1.40 V 1.74 to 3.15 us after the release at the corner's input, and 1.74 to 3.02 us at 1.98 V, against 1.17 to 2.36 us before the feed-forward capacitor, whose creep slows the last part of the recovery. The release of an ordinary 10 to 1 mA step overshoots by at most 140.1 mV (ff).

### Margin against our aims

The aims are ours, set before the rest of the regulator is drawn. A miss is written down here and in the failure notes, not listed as pending. The crossings' figures are from run K (`doc/crossings.md`).

| Aim | Result | Run |
|---|---|---|
| GATE over VOUT, 0.5 Ohm short, every corner and crossing, at most 1.6 V | 1.181 / 1.250 / 1.103 V at tt / ss / ff, 1.274 V at ss and 1.98 V, 1.282 V at the worst crossing (fs_cold_low). Met | I, K |
| GATE over VOUT, 0.1 Ohm 1 ns short, every corner and crossing, at most 1.6 V | 1.480 / 1.527 / 1.420 V, 1.535 V at ss and 1.98 V, 1.538 V at the worst crossing (fs_cold_low). Met | I, K |
| undershoot, every corner and crossing, at most 130 mV | 102.5 / 89.4 / 121.0 mV, 126.5 mV at the worst crossing (ff_passives_high). Met | I, K |
| quiescent at tt, at most 225 uA | 224.4 uA. Met, with 0.6 uA to spare | I |
| rejection at 1 MHz, 10 mA, 1.70 V, at least 28 dB | 31.6 / 32.2 / 30.9 dB, 30.19 dB at the worst crossing (ff_passives_high at 1.70 V). Met | I, K |
| wake-up, at most 4 us | 2.54 / 3.55 / 1.81 us, 3.03 us at the worst crossing (fs_cold_low). Met | I, K |
| phase margin at 0, 1 and 10 mA, at least 50 deg | 101.0 / 101.8 / 100.0 deg at 1 and 10 mA and 71.7 / 76.3 / 68.6 deg at no load, 100.5 and 68.9 deg at the worst crossings (sf_hot_high at 1 mA and at no load). Met | I, K |
| phase margin at least 45 deg at 0, 1 and 10 mA with up to 470 pF added on VOUT, every corner | 45.3 / 50.5 / 40.8 deg at no load with 470 pF, at least 90.0 deg at 1 and 10 mA. Not met at ff. Three attempts are recorded in the failure notes, the best at 49.9 deg with a wake-up of 5.77 us at ss. The datasheet allows 220 pF, where the margin is 53.5 / 58.9 / 48.8 deg, and 50.9 deg at the worst crossing (sf_hot_high) | `make capacitance`, I, K |

## Planted faults

| Fault | Where | Caught by | Runs |
|---|---|---|---|
| One divider arm shorted (`tests/faults/divider_short_arm.patch`) | divider schematic | spec:function_tt | I, J |
| The limit's replica drawn 1 um wide in place of 10 um (`tests/faults/limit_replica_narrow.patch`) | limit schematic | spec:short_current | I, J |
| Each half of the gate clamp entered with its finger width, 20 um in one finger, in place of 1000 um in fifty (`tests/faults/enable_clamp_one_finger.patch`) | enable schematic | spec:hard_short_gate_clamp | I, J |
| The divider's feed-forward capacitor entered across the lower arm, FB to VSS, in place of VOUT to FB (`tests/faults/divider_lead_on_lower_arm.patch`) | divider schematic | spec:phase_margin_cext | I, J |
| One flying capacitor's top plate on the wrong pump node (`tests/faults/core_fly_cap_wrong_node.patch`) | core layout | lvs | J |
| Both flying capacitors with three units in place of seven (`tests/faults/core_fly_caps_three_units.patch`) | pump schematic and layout together | spec:vboost of the core | J |

In run I the divider fault regulates 12.5 % off at tt. The clamp's fault lifts GATE to between 1.669 and 1.771 V over VOUT in the hard short at the three corners, against 1.420 to 1.527 V without it, and the narrow replica lets 76.9 mA into the 0.5 Ohm short at ss. The misplaced feed-forward capacitor reads 14.6 deg at ff with 220 pF at no load, against 48.8 deg, and 17.8 and 27.0 deg at tt and ss (`signoff sim signoff/echora.toml loop --corner tt,ss,ff --at iload=0 --at cext=220e-12` on a patched copy of commit f76f5b9). The last fault moves the model's figures. With its patch applied to a copy of commit 0a6ca3e, the model bench at ss (`signoff sim signoff/echora.toml model --corner ss`) fits an output resistance of 20.1 kOhm against 3.05 kOhm and a node capacitance of 6.8 pF against 24.5 pF, and the core bench (`signoff sim signoff/core.toml core_vboost --corner ss`) reads VBOOST at 2.74 V lowest, with 0.68 V of room left above GATE, so the regulator still works. A reservoir cut to two of its eleven units was tried too (`tests/faults/core_reservoir_two_units.patch`). On a copy of the same commit it matches in LVS, moves the fitted node capacitance at ss from 24.5 to 9.3 pF, and no row that was run catches it: VBOOST reads 3.03 V lowest (ss) in the core's own sign-off rows, and the ripple bench 0.46 mV at ff against 3 mV. It is listed in `signoff/pending` as a miss and is not a fault entry.

## What was not run

- Wire resistance and inductance are not extracted. The core's extraction is capacitance only, as the kit's flow and the configuration set it.
- The pass device, divider, enable block, current limit and output capacitor are simulated as schematics, since only the core is drawn. The limit's replica will sit in the pass device's array once that is drawn, and the 2 mm clamp will add wiring capacitance on GATE and VOUT.
- The input's rise is a row only with EN low, in 50 us to 1.98 V at tt, ss and ff. The rises of 10 and 20 us, the 50 us rise at the crossings and the rises with EN tied to VIN come from the hand runs M, and no row holds them. An input that dips and comes back was not run.
- The kick's park detector MKW, which sees GATE stand a threshold over VOUT, trips near 0.71 V at sf and 100 C on a device sweep, about 0.1 V over the largest GATE over VOUT of a load step (0.61 V). It did not trip in any load-step run at the corners or crossings, but no mismatch run of the load step was made, so that margin is not known with mismatch.
- Mismatch runs on the accuracy rows only (ten samples each, and the 100-sample run above). Five-sample spreads of rejection, wake-up and undershoot were made on commit 3297d54, long before the kick changed, and are recorded in the design review table. They were not repeated.
- The crossings of the supply, temperature and process ranges (run K) run outside CI. Every row is met at all eight (`doc/crossings.md`), the thin-oxide stress in power-down with 16 mV to spare at sf and 1.98 V, 100 C.
- Capacitance added on VOUT is an ideal capacitor in the loop bench, with no series resistance or inductance. Only the phase margin is run with it (our row at no load with 220 pF, and `make capacitance` at 0, 1 and 10 mA up to 680 pF). The load step, rejection and wake-up rows run with the block's own 100 pF alone. Waking into 470 pF at no load at ff peaks at 1.43 V, from a hand run of the loop bench's deck that also writes VOUT, and no row holds that case.
- Noise, the .ac loop gain and the rejection sweep use the averaged pump, and the sweep's points above 5 MHz are outside that model. Noise is an estimate.
- The planted faults' model and short figures come from single runs on a patched copy, not from CI, which checks only that each fault's row fails.
- The kick's current into GATE in a short (2.6 mA at its peak, 5.6 pC in the first microsecond at ss and 1.98 V) comes from a probe of the short bench on the schematic core, since the extracted core's devices carry no names.

## Open items

`signoff/pending` holds the reservoir cut above, a planted case that no row catches, kept as a listed miss, and the trimmed reference and the second output, which the specification names as later work and which are not built yet. No row of the specification is unmet, and none stands as out of reach. One aim of ours is missed: 45 deg at no load with 470 pF added on VOUT reads 40.8 deg at ff, after three recorded attempts (the failure notes), so the datasheet allows 220 pF. Every other aim in the margin table above is met, the quiescent current with 0.6 uA to spare at tt. Waking up faster, so that C_G can grow, is the way we see to 470 pF.

# Design failures

Each note gives what failed, why, and what we changed.

## Pass device found no model
A single nfet_01v8_lvt instance of W/L 2000/0.5 stopped ngspice with "could not find a valid modelname". The kit bins the lvt model by total width, and its widest bin ends at 1.01 mm. The follower is now two instances of W/L 1000/0.5 with 100 fingers each, which is the same device.

## Function bench crawled at wake-up
The function bench at tt (`signoff sim signoff/echora.toml function --corner tt`) did not finish 24 us in five minutes: at 1.36 us, as GATE rose past VOUT, ngspice took steps of 30 fs. The clamp node between the two p+/n-well diodes was ringing. The kit's pd2nw_05v5 diode carries a series term of 600e-12, which ngspice divides by the area in square microns, giving 2.4e-13 Ohm for a 50 by 50 um diode. A DC sweep of one such diode alone read zero current up to 0.6 V and then jumped by 0.49 mA, a rounding step of that conductance. The clamp diodes now pass `rs_int=600`, the kit's own instance parameter, at the value of the kit's discrete model, which gives 0.24 Ohm here. The generator writes the instance with its own format, since the kit symbol passes only area and perimeter. The bench then ran in 9 s.

## Output crept and sat high, by a rectified kick current
With the clamp fixed, the function bench at tt read 2.8 % (4.5 % at 1.98 V): VOUT crept up for 6 us after wake-up and sat 16 to 39 mV high. Device currents at 7.9 us showed the kick source at 11.8 uA and its cancelling sink at 15.1 uA, and the kick current swinging by 7 uA at the pump clock. The kick gate is held by a 0.57 us RC, so the 0.1 V pump ripple on VBOOST sat across its source and gate; in weak inversion that ripple is rectified into a DC shift, and the two ten-unit mirrors also parted by their drain voltages. The kick now rests at one bias unit (1.3 uA) against a one-unit sink, its diode is the same device as the kick, and a 2 pF capacitor from its gate to VBOOST halves the ripple across it. The bench then read 0.41 % at tt and 0.67 % at 1.98 V.

## Current from nowhere into VOUT
The load step at ss read 186 mV while the pass device's own gate-source step from 1 to 10 mA, from a DC sweep, was 103 mV. Device currents in the bench showed the pass device carrying 124 uA at 1 mA of load, and the input supplying 234 uA in all: about 0.9 mA reached VOUT from no source. The pass device's p-well and deep n-well diodes have the same fault as the clamp diodes, a series term of 900e-12 that ngspice reads as 3.5e-13 Ohm, and their internal nodes settle with up to 0.5 mA of unbalanced current. Their models take no instance parameter, so every bench now sets the kit's discrete-model value of 900 with `altermod` from the shared sources file, and stops with no figure if the models did not take it; the two benches that reload the circuit set it again. The load step at ss then read 120 mV.

## Load step over the limit at ff, and wake-up slowed by the kick
With the well diodes fixed, the load step read 164 mV at ff against 150 mV, and the gate fell 23 mV with VOUT instead of rising. Six changes were tried, each run at ff by `signoff sim signoff/echora.toml load_step --corner ff`: twice the mirror gain (160 mV), a shorter mirror (157 mV, but VOUT rose 2.6 % on the mismatch of the short devices), a cascoded mirror (162 mV), 35 pF of gate capacitance (159 mV), twice the stage's rest current (156 mV), and a 4 pF coupling capacitor with a 2 pF bypass on the common gate (150 mV). The common gate's bias, first taken from the cascode bias through a resistor, then also pulled that bias down during wake-up, and the wake-up at ss read 7.4 us. It now has a bias branch of its own. Wake-up at ss still read 5.4 us: a common-gate kick acts as a capacitor of its mirror gain times its coupling capacitor from VOUT to GATE, so the rise of VOUT in wake-up switched the stage off and its cancelling sink then took 26 uA from the slewing current. A sink that followed the kick through a low-pass (5.4 us) only moved the loss to the end of the ramp, where VOUT overshot. The mirror now sees only the stage's current above a fixed three quarters of its rest: a fall of VOUT kicks, a rise costs at most the mirrored quarter. Wake-up at ss then read 4.65 us, the load step at ff 142 mV, and the function bench at tt 0.21 %.

## Gate pulled to ground at wake-up
The function bench at 1.98 V read 1.94 V across the pass device's gate-drain oxide, against 1.8 V. At wake-up the kick's cancelling sink, driven from VBN, came on with the bias while the kick itself waited for its bias capacitor, and VBN overshot to 1.3 V during start-up, so the sink drew 83 uA and pulled GATE to 0.04 V. A sink driven from the kick's own bias diode, so that it came up with the kick, brought the stress to 1.74 V. Once the kick was rectified (see the load-step note), the sink went back to VBN, since it now cancels only the mirrored quarter of the kick's rest, and at wake-up the kick's stage charging its coupling capacitor pushes GATE up ahead of it. The function bench at 1.98 V still reads 1.74 V.

## Rejection lost to the boosted rail's ripple
The rejection bench at tt read 24.5 dB against 26 dB, and a larger tail current gained only 0.6 dB. VBOOST carries 1.5 times the input ripple, and the PMOS bias line VBP, loaded by 0.7 pF of source gates behind a 26 kOhm diode, lagged it at 1 MHz, so every PMOS source on VBOOST passed part of that ripple, ten times over in the kick mirror. A 2 pF capacitor from VBP to VBOOST brought tt to 27.9 dB and ff to 26.3 dB.

## Loop gain measured above the crossover
The loop bench failed at every corner with |T| of 0.82 at its lowest tone, 0.5 MHz. The kick acts for small signals as a 40 pF capacitor from VOUT into GATE, which lowers the loop's crossover to about 0.4 MHz. The seven tones now run from 0.125 to 4 MHz over an 8 us window, and the phase margin reads 86 to 93 degrees.

## Output left charged in power-down at ss
At ss the function bench left VOUT at 0.51 V four microseconds after EN fell. The gate discharged only through the hold divider's tap, about 32 kOhm against 46 pF, and the follower held VOUT a threshold below it. A diode-connected g5v0d10v5 NMOS, switched in power-down, now pulls GATE quickly down to about one threshold, where the hold divider takes over, and VOUT then read 0.7 mV.

## Output error over its budget from the kick's rest
The error budget of the first cut read 3.0 to 3.6 % against 3 %, and most of the spread came from the current that the kick put into GATE at rest. A large, slow PMOS source that took all but a twentieth of the common-gate stage's rest before the ten-unit mirror, with a replica of the whole kick as the cancelling sink, did not cure it: `signoff sim signoff/echora.toml regulation --corner ss` (ten samples) still read a sigma of 2.4 to 2.6 uA into GATE and 0.77 % at the output, which puts the budget near 3.7 % at ss. The stage's rest was set by VBN and the source above the mirror by VBP, so the small difference that the mirror saw carried both bias lines' own mismatch, ten times over, and the replica's mismatch was independent of the kick's. The kick's mirror now rests off. A copy of the stage's rest (XMKT, on VBN like XMKS) is turned toward VBOOST by a 20-unit diode and fed back 1.05 times (21 units) into the mirror input, so the source tracks the stage by construction and the diode carries nothing until VOUT falls a few mV. The replica sink is gone. The same bench then read a sigma of 1.84 mV at FB and 0.39 % at the output, 1.14 % with mean and three sigma at ss, and the quiescent current at tt fell by 24 uA.

## Load step slowed when the kick rested off
With the mirror off at rest, the load step at ff (`signoff sim signoff/echora.toml load_step --corner ff`) read 159.5 mV against 145.1 mV with the old rest. The mirror node KD sat at VBOOST, and the stage's first current went into pulling it down by a threshold, so the kick came on 8 ns into the 10 ns edge. A larger coupling capacitor (158.1 mV), a larger stage rest alone (159.4 mV) and a larger mirror gain (160.2 mV) did not help, which showed that the delay, not the kick's strength, set the figure. A mirror at the shortest length with a fifth of the gate area (154.3 mV), a threshold of 1.05 instead of 1.45 times the rest (149.1 mV), a smaller common-gate device for less drain capacitance on KD (147.3 mV) and a stage rest of 7.5 uA (145.4 mV) each cut the delay. The last few mV came from the follower, widened from 2000 to 3000 um with C_G raised from 50 to 60 pF to keep rejection: together the load step at ff read 138.5 mV, with rejection 28.7 dB at ff, wake-up 3.36 us at ss and 235.8 uA at tt.

## Output mirror in triode at ff
The first cut's load regulation at ff and 1.70 V read 5.7 mV. With VBOOST near 2.6 V and GATE near 1.9 V at 10 mA, the PMOS output mirror and its cascode, sized at W/L 4 and 8, had no room to saturate in the 0.7 V left above GATE. The cascodes are now W/L 48 and the mirror W/L 24, for a saturation voltage near 0.2 V, and the folding cascode's bias was raised so that the K = 3 recycling mirrors leave their triode edge.

## Start-up at ss left the output at the input
Once the follower was widened to 3000 um, the start-up bench at ss (`signoff sim signoff/echora.toml startup --corner ss`) read 1.66 V, 18.4 % high, with GATE near ground and VOUT following the input ramp. The start-up bench drives its own clock and enable from the ramp, so it did not include the shared sources, and with them it missed the fix of the well diodes' series term (see "Current from nowhere into VOUT"). With the larger wells the current from no source was enough to hold the output up. The fix now lives in a file of its own that the shared sources and the start-up bench both include, and start-up read 0.001 % at ss, 0.0005 % at tt and 0.018 % at ff.

## Kick current read as zero on the extracted core
Once every bench simulated the extracted core, the regulation bench still printed the current into GATE at rest from the kick's output device by its schematic name. The extracted netlist names its devices by number, so ngspice found no such device and the measurement read 0 uA with no error, leaving only the clamp's share in the printed figure. The bench now prints the clamp's current at rest alone, under its own name. The kick's mirror rests off by construction, and any current it does put into GATE shows in the input error that the error budget reads.

## Divider fault no longer applied
When the resistors moved to the kit's 1.41 um cells, the planted divider fault's patch still named the old resistor lines. The sign-off's fault check then failed: the patch could not be applied, and the fault was never simulated. The patch is now made against the divider as it stands, and the sign-off of `signoff/echora.toml` reads it as caught by function_tt again.

## Pump cut stopped on wiring capacitance
The model bench cuts the pump out of the extracted core by its nets: every element on a pump net (xpump_*, CLK, ON or VIN) goes to the pump, and the reservoir goes with it. Its first cut stopped on `Cw121 VOUT xpump_fly1`, one of several wiring capacitors of 0.1 to 0.3 fF that Magic extracts between a flying-capacitor node and an amplifier net (6.1 fF in all at tt). The averaged pump has no inner nets to couple from, so each such capacitor is now cut in two, each half to VSS on its own side, and a transistor between the pump and the amplifier still stops the cut.

## First pump fault was caught by no row
The first pump fault we planted cut the reservoir to two of its eleven units, in the schematic and in the layout. On the core of the time (five-unit flying capacitors) LVS matched and the model bench at ss fitted 7.5 pF of node capacitance against 21.7 pF, but the core's vboost row still read 2.93 V at ss against 2.9 V, and the ripple bench 0.56 mV at ff against 3 mV. After the flying capacitors grew to seven units it reads 3.03 V and 0.46 mV (9.3 pF fitted against 24.5 pF). It stays in `tests/faults/` as a listed miss in `signoff/pending`. The fault entry gives both flying capacitors three units instead, which the vboost row catches (2.74 V at ss on today's core) and which moves the fitted output resistance at ss from 3.05 to 20.1 kOhm. Two units collapsed VBOOST to 1.9 V at ss on the five-unit core, which no longer tests the model.

## Bode script took a repeated parameter for two
The first `make bode` run failed in its Python step, because signoff's copy of the loop deck repeats `.param iload` after `.endc`, and the reader took the second copy for a conflicting value. It now accepts a repeated identical value and still fails on two different ones.

## VBOOST under the core's bound at two cold crossings
At the crossings ss_passives_low and ff_cold_low (ss and ff, 1.70 V, -40 C, passives low) the lowest VBOOST read 2.782 and 2.858 V against the core's own bound of 2.9 V, while every row of the specification was met. The pump's output resistance is mostly 1/(2 f C_fly), and the quiescent current had 0.6 uA to spare, so three changes were tried on a copy, each on the extracted core with `signoff sim benches/crossings.toml core_vboost --corner CROSSING` and `signoff sim signoff/echora.toml quiescent --corner tt`:

| Attempt | Change | VBOOST, ss_passives_low / ff_cold_low | Quiescent at tt |
|---|---|---|---|
| 1 | flying capacitors of six units in place of five | 2.910 / 2.927 V | 252.71 uA, over 250 |
| 2 | attempt 1, with the kick's replica XMKT and its diode XMKJ at half current (XMKI at 21 units then gives 2.1 times the half copy, the same 1.05 of the stage's rest) | 2.930 / 2.941 V | 245.10 uA |
| 3 | attempt 2, with seven units and the common-gate bias branch XMKP and XMKB at half current, at the same current density | 2.985 / 2.995 V | 245.05 uA |

The third was kept. On the copy it read 28.76 dB of rejection at ff and 1.70 V, 2.66 us of wake-up at ss and 144.1 mV of undershoot at ff, and LVS matched. The core grew 12.6 % in area, since the flying capacitors stand 67 um taller. On the schematic at ss_passives_low, doubling the cross-coupled switches or the plate drivers did not help (2.819 and 2.820 V against 2.833 V, for 7 and 13 uA more at tt), and a reservoir of 16 units in place of 11 read 2.783 V.

## Power-down current held up by the gate hold
The powerdown bench at ff (`signoff sim signoff/echora.toml powerdown --corner ff`) read 35.8 uA against our own aim of 25 uA, left for a second output. Of that, 28.4 uA was the pass device's subthreshold current at 0.22 V of Vgs and 7.3 uA the VIN/9 hold ladder, whose bottom switch XMH1 also dropped 30 mV and lifted GATE to 0.247 V. The held gate draws no DC, so the ladder can have far more resistance. Three ladders were tried by ngspice on that run's deck with the enable block swapped:

| Attempt | Hold | Power-down at ff | Oxide stress |
|---|---|---|---|
| 1 | nine units of ten times the resistance, tap at 1/9 of VIN | 19.8 uA | 1.761 V |
| 2 | eight such units, tap at 1/8 | 26.4 uA | 1.735 V |
| 3 | seventeen res_high_po_0p35 units of 175 kOhm, tap at 2/17, discharge raised from 5 to 50 kOhm | 21.7 uA | 1.749 V |

The first met the aim but lost the 30 mV that XMH1 had added to GATE, so the oxide margin fell to 39 mV. The third was kept. With the discharge at 50 kOhm the leak lifts VOUT a little (27 mV in place of 24 mV with the bench's 1.4 kOhm load), which is worth 1.7 uA. On commit 14309be the crossings read at most 23.3 uA (sf_hot_high, `signoff sim benches/crossings.toml powerdown --corner sf_hot_high`, 36.5 uA before).

## Power-down entry slowed by the high-resistance hold
The new hold settled GATE twenty times more slowly. Once the diode pull-down XMQ1 stops near one threshold, GATE reaches the hold only through the tap's 300 kOhm against about 76 pF. On commit 14309be the function bench read VOUT 4 to 5 us after EN fell (vout_off_v) at 0.198 V at ff, 0.311 V at ss and 0.243 V at tt, against 0.051 and 0.036 V before (`signoff sim signoff/echora.toml function --corner CORNER`). A fast hold now runs for a few microseconds after EN falls. It is a 2/17 divider of about 40 kOhm whose tap is joined to HOLD while a delayed copy of ON_H is high. Three versions were tried on the function bench's deck at ff and ss:

| Attempt | Fast hold | vout_off_v at ff / ss |
|---|---|---|
| 1 | delay from ON, tap joined to HOLD by a W/L 8 switch on the delay, XMH2 at W/L 8 | 0.113 / 0.296 V |
| 2 | delay from ON_H, W/L 20 switches, tap switch and XMH2 at W/L 20 | 0.065 / 0.0001 V |
| 3 | attempt 2 with the tap switch XMF2 on a tap at three quarters of the delay | 0.053 / 0.0001 V |

In the first, ON_DELAYED started at VIN, and the switches, with their sources at the tap and a threshold near 1 V at ss and -40 C, hardly conducted. In the second, GATE rose 23 mV at ff after the pulse, because the fast divider's bottom switch opened while XMF2 still leaked VIN into HOLD. The third was kept.

## Current limit starved by the pump it loaded
The first limit fed the replica's drain from VBOOST through a PMOS mirror, with a cascode whose gate followed GATE through a PMOS source follower biased from that same mirror. On a probe deck (`ngspice -b` on a copy of the function bench's `run.sp` at tt, with a 5 Ohm overload and a 0.5 Ohm short) the replica carried 3.7 nA at 10 mA of load: with no current in the mirror the follower had no bias, the cascode stayed off, and nothing started it. With a fixed bias on the follower the replica worked at 10 mA, but under the 5 Ohm load its 1/300 share of the overload (about 0.9 mA) pulled VBOOST from 3.18 to 2.5 V within 25 ns, its drain fell to VOUT, and the output settled at 0.94 V and 195 mA. The replica's drain now takes its current from VIN through a 1 kOhm sense resistor, VBOOST only biases the cascode's gate (tens of nA), and the same deck then read 47 mA at 0.024 V in the short.

## Current limit's comparator could not pull GATE down
The second limit compared the sense node with a reference node set by a 330 kOhm chain, with the comparator's output transistor sourced from that chain. The chain's drop grew with the transistor's own current, so the pull-down never exceeded about 50 uA, the amplifier held GATE at 1.47 V, and the short on the probe deck at tt read 387 mA. The diode of the pair now sits on the reference chain at a fixed current, the output transistor on the low-impedance sense node, and its deficit against I1 is mirrored twenty times and then fifty times into GATE. A mirror of one 1 um unit into a 10 um device gave 2.6 in place of 10, from the thick PMOS's narrow-width threshold, so every mirror is now made of equal fingers.

## Current limit with one bias for the threshold and the pull-down
To keep the threshold above 15 mA while the short stays under 50 mA, the reference current folds back with VOUT. With the comparator's I1 taken from the same folded bias, the largest pull-down fell with VOUT, and the probe deck's short read 185 mA at tt and 124 mA at ss after a slow ramp had engaged the limit. I1 now has a bias of its own from ON, and only the reference current folds back. The short then read 23, 15 and 30 mA at tt, ss and ff, and the threshold 37, 33 and 54 mA.

## Current into GATE at 10 mA from the limit's pull-down
With the separate biases, the same ramp deck at ss read 1.2 uA flowing from GATE into the limit at 10 mA (0.7 uA at tt), with no current in the pull-down's mirror. The gate node X of the pull-down floated at 0.78 V: pump ripple on GATE, coupled through the 100 um pull-down's drain capacitance and rectified by its diode, charged it. A 40 nA bleed on X, a copy of the bias, brought the current into GATE at 10 mA to 17 pA at tt and 1.5 nA at ff.

## Undershoot over the 130 mV aim, and the kick still late
Before the pass device and the output wiring are drawn, we aim the undershoot at 130 mV at every corner and hot crossing. The load step read 144.1 mV at ff and 145.5 mV at ss_hot_high on the extracted core, with GATE falling 12.8 mV at the edge, and the kick reached its peak only at the end of the 10 ns edge: KD had to fall a whole threshold, about 1 V, from VBOOST before the mirror conducted. Deleting KD's 55 fF of extracted wiring capacitance alone gave 5.4 mV, so KD's capacitance, not the kick's strength, still set the figure. Each attempt ran `signoff sim signoff/echora.toml load_step --corner ff` and `signoff sim benches/crossings.toml load_step --corner ss_hot_high` on the extracted core:

| Attempt | Change | ff | ss_hot_high | Why it missed |
|---|---|---|---|---|
| 1 | KD's devices side by side, XMKI in one piece at their end | 142.8 mV | 144.4 mV | KD still 40 fF of wiring and a whole threshold to fall |
| 2 | attempt 1, with a cascode (XMKE, on VCP) between XMKI and KD, twice the mirror gain and an 8 pF coupling capacitor | 132.0 mV | 136.6 mV | the threshold delay, worse at ss |
| 3 | the first layout, with KD held just short of the diode's threshold by a follower (XMKU) that takes XMKI's excess, gain 10, the replica set for a mirror rest of 1.5 uA | 137.1 mV | 139.1 mV | VOUT sat 6.8 mV high from the rest in GATE, and gain 10 was too weak |
| 4 | attempts 2 and 3 together, gain 60 from a 1 um diode, the replica set for a rest near 0.1 uA, a 12 pF coupling capacitor and KD on the track nearest its row | 119.7 mV | 125.5 mV | met, but see the next note |

Attempts 2 and 3 were run on a copy of the extracted netlist with the devices added by hand, and attempts 1 and 4 on the drawn core. In the circuit of the next note, KD rests about 0.45 V below VBOOST instead of at it, and its wiring is 25 fF. The replica pair MKR and MKQ sets KB from VBN at about 0.2 uA, and the mirror then puts about 0.1 uA into GATE at ff and 100 C, which moves VOUT by less than 0.5 mV. Its spread is a fraction of that, so the error budget does not see it. A wider follower was left alone: on attempt 3's circuit with an 8 pF coupling capacitor, 4000 um gained only 1 mV, since Cgs grows with it, and it would raise the power-down leak. The shortest lvt length (0.35 um) gained 9 mV but leaks more in power-down as well.

## Output slow to come back after an overload, from the strong kick
With attempt 4 of the last note, the function bench (`signoff sim signoff/echora.toml function --corner ss`) read 2.70 % at 1.98 V against 0.1 % before: three microseconds after the 5 Ohm overload let go, VOUT still sat 38 mV high. After the overload VOUT falls back slowly, and the kick takes any fall faster than the excess of its source over the stage's rest, 0.45 uA through 12 pF or 37 mV/us, for a load step. Sixty times over, it then held GATE up against the amplifier. Two changes were tried on a copy of the extracted netlist:

| Change | function, ss, 1.98 V | undershoot, ss_hot_high |
|---|---|---|
| mirror output into a 3.6 pF capacitor to GATE, with a sink on its far plate, so that the kick carries no DC | 1.0 % | 124.1 mV |
| excess of 2.2 uA (XMKI at 25 units, 1.25 times the rest), with MKU five times wider so that KD rests where it did | 0.11 % | 127.2 mV |

The capacitor stored the slow fall's charge and gave it back out of GATE afterwards, so VOUT then sat 14 mV low. The second was taken, until the short of the next note undid the stronger kick, with the replica diode MKR at 2 um and a coupling capacitor of 16 pF to win back the undershoot. On the drawn core it reads 0.10 % in the function bench at ss and 1.98 V, and the undershoot reads 123.4 mV at ff, 127.5 mV at ss_hot_high and 128.4 mV at ff_passives_high, the worst crossing, where the bias resistor's high corner lowers the stage's rest. The larger excess costs 3.0 uA at the input (`signoff sim signoff/echora.toml quiescent --corner tt`, 228.6 to 231.6 uA).

## Stronger kick drove GATE over the oxide limit in a short
Once the limit and the kick of the last two notes met on one netlist, the short bench at ss failed both of its rows on the extracted core (`signoff sim signoff/echora.toml limit_short --corner ss`): 79.4 mA through the 0.5 Ohm short against 50 mA, and 1.849 V from GATE to VOUT at 1.98 V against 1.8 V. A short drops VOUT by more than a volt within its 10 ns edge, ten times faster than a load step. Through the 16 pF coupling capacitor that pulled KS below ground, KD followed it down, and the sixty-fold mirror put 6.6 mA into GATE. That dragged VBOOST down to GATE, lifted GATE by 0.22 V while VOUT fell, and held the output up against the limit's pull-down for microseconds. Four ways of bounding the kick were tried on the schematic core, each with the short bench at ss (1.70 and 1.98 V) and the load step at ff and ss_hot_high:

| Change to the kick | Short at ss | GATE over VOUT at ss, 1.98 V | Undershoot ff / ss_hot_high |
|---|---|---|---|
| none (the kept kick of the last note) | 39.4 mA | 1.839 V | 116.4 / 120.4 mV |
| an NMOS diode (W/L 1/0.5) from VBOOST to KD, so that KD stops a threshold below VBOOST | 17.1 mA | 1.827 V | 118.9 / 123.1 mV |
| KS held by a second common gate on a bias 0.1 V below KV | 16.4 mA | 1.819 V | 118.2 / 122.4 mV |
| mirror gain of 15 in place of 60 | 15.2 mA | 1.787 V | 130.1 / 132.5 mV |
| gain 60 with the gate clamp's diodes at four times their area | 16.9 mA | 1.793 V | 121.0 mV at ff |

Every kick stronger than the old one left GATE less than 15 mV under the oxide limit in the short, or over it, while the old kick reads 1.780 V there. The schematic core reads about 8 mV under the extracted one in undershoot, so the bounded kicks would land near or over 130 mV once extracted. We went back to the old kick (ten-fold mirror, 4 pF, a 1.05 subtraction) and kept the amplifier tail at 24 units. On the drawn core that reads 14.7 mA and 1.780 V in the short at ss, and 144.6 mV of undershoot at ff and 145.9 mV at ss_hot_high. The undershoot aim of 130 mV is therefore missed. Its best figure with every row met is 144.6 mV at ff on the extracted core, and the short's oxide margin of 20 mV at ss and 1.98 V is what stops a stronger kick.

## Core bench lost the limit
Once the top level instantiated `echora_limit`, the core's own configuration (`signoff run signoff/core.toml`) failed its vboost row at every corner with "unknown subckt: echora_limit", and its pump fault then counted as caught by nothing. The core bench includes the other blocks' netlists by hand, since that configuration lists the core alone, and the limit's was not among them. The bench now includes `spice/echora_limit.spice`, and the configuration read SIGNOFF PASS again (VBOOST 3.13 V at ss).

## Gate over the clamp's limit in a short, from a diode clamp that knees too late
The limit's short bench at ss and 1.98 V read 1.780 V from GATE to VOUT (`signoff sim signoff/echora.toml limit_short --corner ss --at vdd=1.98`), and the new hard-short bench, 0.1 Ohm with 1 ns edges after waking at 10 mA, read 1.881 V (`signoff sim signoff/echora.toml short_hard --corner ss --at vdd=1.98`), against the clamp's 1.6 V. C_G returns to VSS and holds GATE while the short pulls VOUT down, so the clamp must carry C_G's charge, near 90 mA during a 1 ns edge. Two p+/n-well diodes in series need most of 1.6 V at -40 C before they conduct at all. The clamp is now a diode-connected nfet_g5v0d10v5 from GATE to VOUT with its body on VSS. While VOUT sits at 1.40 V the body effect lifts its knee above the follower's own gate drive, and the knee falls as the short pulls VOUT down, which is when the clamp must conduct. One instance of 2 mm found no model, as the pass device did, because the kit bins by total width up to 1 mm, so the clamp is drawn as two devices of 1000 um in 50 fingers. Each attempt was run on the extracted core with the other blocks schematic. A range of clamp current spans ten mismatch samples, and a single value is the nominal run:

| Attempt | Clamp | GATE over VOUT at ss, 1.98 V, 0.5 Ohm / 0.1 Ohm short | Clamp current at 10 mA, ff, 1.98 V | Undershoot at ff |
|---|---|---|---|---|
| 1 | two p+/n-well diodes of 50 by 50 um, as built | 1.780 / 1.881 V | 0.47 uA | 144.6 mV |
| 2 | NMOS, 2 mm at L=0.5 | 1.231 / 1.502 V | 1.57 to 1.62 uA | 143.9 mV |
| 3 | NMOS, 3 mm at L=0.6 | 1.262 / 1.501 V | 0.52 uA | 144.5 mV |
| 4 | NMOS, 2 mm at L=0.6 | 1.286 / 1.544 V | 0.34 to 0.35 uA | 143.8 mV |

The second drew 1.57 to 1.62 uA from GATE at 10 mA over ten mismatch samples at ff and 1.98 V (1.74 to 1.79 uA at 1.70 V), which the amplifier has to supply, and the load regulation at ff grew from 1.3 mV to 4.7 to 6.0 mV (`signoff sim signoff/echora.toml regulation --corner ff --at vdd=1.70,1.98`). A length of 0.6 um raises the knee at VOUT = 1.40 V by about 90 mV at ff and 100 C, which cuts that current by four to five times, and costs about 0.1 V of drive in a short at ss and -40 C. The third held the short as well as the second and added 0.7 mV of undershoot against the fourth. The fourth was kept, because every extra micron of clamp also leaks into the held gate in power-down (next note). Its worst GATE over VOUT is 1.546 V in the hard short at ss and 1.70 V, and 1.551 V at the fs_cold_low crossing (`signoff sim benches/crossings.toml short_hard --corner fs_cold_low`). The undershoot at ff fell by 0.8 mV against the diodes, rather than rising with the clamp's capacitance from GATE to VOUT. We did not separate the cause, but the diodes' series junction capacitance from GATE to VOUT was likely larger than the capacitance of the new device, which stays in weak inversion with its body on VSS.

## Held gate pulled down by the clamp in power-down
With the NMOS clamp of 2 mm at L=0.5, the function bench at ff read 1.822 V across the pass device's gate-drain oxide against 1.8 V (`signoff sim signoff/echora.toml function --corner ff`). In power-down GATE is held at 2/17 of VIN through the ladder's tap, about 310 kOhm, and VOUT is discharged to a few tens of mV. At ff and 100 C the clamp already draws a few tenths of a microamp at 0.15 to 0.2 V, and it pulled GATE from 0.233 V down to 0.158 V. A longer channel does not help here, since VOUT is near VSS and the body effect that raises the knee in normal operation is gone. Note that the clamp then also holds GATE within about 0.2 V of VOUT, so a hold tap set higher would not lift GATE much at ff. The ladder was made stiffer instead. Each change was run with the function bench at ff on the extracted core:

| Clamp | Hold ladder | GATE in power-down | Oxide stress |
|---|---|---|---|
| 2 mm, L=0.5 | 17 units of L=175 (3.3 MOhm), as built | 0.158 V | 1.822 V |
| 3 mm, L=0.6 | 3.3 MOhm | 0.136 V | 1.845 V |
| 3 mm, L=0.6 | units of L=58 (1.1 MOhm) | 0.181 V | 1.799 V |
| 2 mm, L=0.6 | units of L=35 (670 kOhm) | 0.212 V | 1.768 V |

The last met the row at ff, but the sf_hot_high crossing then read 1.795 V (`signoff sim benches/crossings.toml function --corner sf_hot_high`). There the clamp leaks about as much as at ff, while the ladder's resistors sit at their typical value. A stiffer ladder lifts GATE, and the pass device, whose leak makes up most of the power-down current at the hot corners, then leaks more. Four ladders were tried with the 2 mm clamp, each with the function bench (oxide) and the powerdown bench (current) on the extracted core:

| Hold ladder | Oxide stress, sf_hot_high | Power-down, sf_hot_high | Oxide stress, ff | Power-down, ff |
|---|---|---|---|---|
| 3.3 MOhm with the diode clamp, as built | 1.753 V | 23.2 uA | 1.750 V | 21.6 uA |
| units of L=35 (670 kOhm) | 1.795 V | 15.4 uA | 1.768 V | 19.5 uA |
| units of L=27 (520 kOhm) | 1.785 V | 18.6 uA | 1.759 V | 22.7 uA |
| units of L=20 (380 kOhm) | 1.773 V | 22.8 uA | 1.749 V | 27.0 uA |
| units of L=12 (240 kOhm) | 1.752 V | 32.3 uA | not run | not run |

The units of L=27 were kept. They leave 15 mV of oxide margin at sf_hot_high and keep the power-down current at ff under our aim of 25 uA, which the second output will need. The ladder of L=20 units buys 12 mV more margin for 4.3 uA at ff. The as-built figures at sf_hot_high are from the crossings record (run X).

## Stronger kick bounded by a floor and a park
The stronger kick came back with two bounds. A floor on KD (MKF, an NMOS from VBOOST with its gate on KT) stops KD about a threshold under KT, so the mirror gives at most about twice the peak that a 1 to 10 mA step draws from it (1.0 to 1.35 mA on the schematic at fs_cold_low, ff and ss_hot_high, 2.6 mA in the short at ss and 1.98 V). A park opens the common gate's drain while GATE stands a threshold over VOUT or VOUT is low, so the kick stops and KS falls onto its junctions instead of drawing CK's charge from VBOOST. Each attempt ran `signoff sim signoff/echora.toml load_step --corner ff` and `signoff sim benches/crossings.toml load_step --corner ss_hot_high` on the extracted core, with the other blocks from their schematics:

| Attempt | Change | ff | ss_hot_high | Why it missed |
|---|---|---|---|---|
| 0 | the stronger kick as it was withdrawn, with no bound | 123.8 mV | 127.9 mV | fails the short, see "Stronger kick drove GATE over the oxide limit in a short" |
| 1 | floor MKF 4/0.5, park with the PMOS switch MKG 8/0.5 in XMKC's drain and a pull-up MKH on KD, 16 pF | 130.3 mV | 133.9 mV | MKG's well sits on VBOOST, so as KD falls its threshold rises and it starves the common gate |
| 2 | attempt 1 with a 20 pF coupling capacitor | 129.1 mV | 133.4 mV | as attempt 1 |
| 3 | MKG 4/0.5, MKF 2/0.5, then the park held by VOUT as well (next note) | 128.4 mV | 132.9 mV | as attempt 1 |
| 4 | attempt 3 without MKH (second note below) | 127.8 mV | 132.4 mV | as attempt 1 |
| 5 | an NMOS cascode MKM on PK between KD and MKG | 123.2 mV | 127.5 mV | met |

Attempt 5 also reads 126.0 mV at sf_hot_high and 128.2 mV at ff_passives_high. The cascode keeps the drain capacitance of MKG and XMKC off KD, and MKG now switches at KN, a threshold under VBOOST. With the VOUT reference of the third note below and MKI at 24 units, the kick reads 121.9 mV at ff, 126.6 mV at ss_hot_high, 124.9 mV at sf_hot_high and 127.2 mV at ff_passives_high. In the short (`signoff sim signoff/echora.toml limit_short --corner ss --at vdd=1.98`) GATE stands at most 1.635 V over VOUT against 1.780 V with the old kick, and 14.7 to 16.3 mA flow at 1.70 and 1.98 V.

A series PMOS in XMK's source, gated from VBP, was tried first on the schematic. At VBP's low overdrive it needed 240 um to reach 2.5 to 3 mA, and its drop still took 22 % off the kick's peak (8 mV of undershoot at ff), so the floor replaced it.

## Park released in a settled short
With the park sensing only GATE over VOUT (MKW), the short bench at ss and 1.98 V read 76.8 mA against 50 mA (attempt 3 above). Once the limit has settled, it holds GATE only 0.82 V over VOUT, under MKW's threshold, so the park let go while VBOOST had sagged to 2.9 V. The kick then came back on and fought the limit. A second detector MKO, from PK to VOUT, holds the park while VOUT is low, and the short read 16.7 mA.

## Park pull-up on KD fed the follower MKU
A pull-up MKH from VBOOST to KD held the mirror off during the park, but it fought the follower MKU, which sinks from KD to VSS whenever KD rises over KB. About 80 uA flowed through the two for as long as the short lasted, and VBOOST fell to 2.31 V against 2.51 V with the old kick (schematic core, ss, 1.98 V). Once MKG opens, nothing pulls KD down and MKI brings it back within about 10 ns, so MKH was removed. VBOOST's lowest point rose to 2.77 V, and the kick's charge into GATE in the first microsecond went from 4.0 to 5.3 pC.

## Kick held VOUT up against the limit in an overload
With MKO's gate on VCN it tripped only under about 0.4 V, and the release bench (`signoff sim signoff/echora.toml limit_release --corner ss --at vdd=1.98`) read 198 mA through the 5 Ohm overload with VOUT at 0.99 V. The overload pulls VOUT down slowly, and the kick takes any fall faster than the excess of MKI over the stage's rest, so it held GATE up and the limit could not bring VOUT down. GATE stood only 1.02 V over VOUT, under MKW's threshold at -40 C (1.08 V at 1 uA). MKO's gate now sits on VR, two NMOS diodes at about 0.15 uA from VBP. The upper diode matches MKO, so MKO trips with VOUT near VM, 1.09 V at ss. The overload then reads 24.0 mA, VOUT comes back to 1.400 V with no overshoot and settles in 2.18 us. The reference's 0.15 uA was paid for by cutting MKI from 25 to 24 units (1.2 times the stage's rest), and the quiescent current reads 224.4 uA at tt.

## Bench deck rerun by hand read a different short
A probe deck made from a bench's `run.sp` and run with ngspice in its folder read 114 mA through the short where signoff had read 16.7 mA. signoff runs each deck with its own `.spiceinit` (under the run's `spice/` folder), which sets `ngbehavior=hsa` among other options, and the hand run did not read it. Copying that file into the run's folder gave the same figures as signoff.

## Loop margin read from a wrapped phase
With 2.2 nF on VOUT at no load and ss, the loop bench printed `phase_margin_deg=395.08`. |T| was 1.14, 2.02 and 0.25 at 0.125, 0.25 and 0.5 MHz, and `np.angle` gave +167, -127 and +179 deg, so the loop already lay past -180 deg where its gain was above 1. `echora/loop.py` unwrapped the phase from whatever branch the first tone fell on and took the margin from that. Each tone's phase now lies between -360 and 0 deg by itself. A tone past -180 deg with |T| above 1, or a margin under 0 deg, fails the measurement with the tone, its |T| and its phase in the message, and a later tone whose |T| is above the first tone's is noted on stderr. The tests in `tests/test_loop.py` cover a first tone just either side of -180 deg, a margin of -5 deg and the resonant loop above.

## Margin lost to capacitance on VOUT at no load
The loop bench (`signoff sim signoff/echora.toml loop --corner ff --at iload=0 --at cext=C`, extracted core, commit 5b4504d with the new `cext` parameter) read 56.1 deg with nothing on VOUT beside the block's 100 pF and 29.4 deg with 470 pF, with the crossover falling from 0.61 to 0.33 MHz. `make poles JOBS=2` on commit 426efe1 (the same circuit, .ac on the regulator with the averaged pump at ff) gives the cause:

| Added on VOUT | Amplifier pole | Follower's output pole | Crossover | Phase margin |
|---|---|---|---|---|
| none | 167 Hz | 1.04 MHz | 0.62 MHz | 57.3 deg |
| 470 pF | 167 Hz | 0.21 MHz | 0.36 MHz | 27.8 deg |

At no load the follower carries only the divider's 30 uA, about 0.75 mS in weak inversion, so its pole at gm over the whole capacitance on VOUT falls under the crossover. More current through the follower was not open to us, since the quiescent current stands 0.6 uA under our 225 uA aim. Each attempt below ran the loop bench at no load with 470 pF at ff, and the wake-up bench at ss (`signoff sim signoff/echora.toml wakeup --corner ss`), on the extracted core unless it says schematic:

| Attempt | Change | Margin at ff, 470 pF | Wake-up at ss | Why it was not kept |
|---|---|---|---|---|
| 1 | a feed-forward capacitor from VOUT to FB, 10 / 15 / 22 / 31 pF | 38.5 / 40.8 / 41.7 / 40.7 deg | 3.18 / 3.55 / 4.10 us / not run | short of 45 deg at every size. With 22 pF tt and ss read 45.4 and 49.7 deg |
| 2 | a 26 pF feed-forward capacitor and C_G of 60 units (103 pF) in place of 35 | 49.9 deg | 5.77 us | wake-up over the specification's 5 us, since the amplifier slews the larger C_G |
| 3 | a 22 pF feed-forward capacitor and the amplifier's input quad at L = 5 um in place of 1 um, schematic core | 46.3 deg (56.1 deg at ss) | 4.56 us | wake-up over our 4 us aim. The longer devices lower the amplifier's gm at the same current, so the slew stays, but the loop settles more slowly. L = 3 and 8 um read 44.8 and 47.6 deg, 4.40 and 4.80 us |

The feed-forward capacitor's cost is its own settling. With the loop fast, FB is held at VREF while VOUT creeps to 1.40 V with the time constant of the upper arm and the feed-forward capacitor (0.36 us at 15 pF), so a wake-up that ends its slew 10 to 15 % low takes two of those to enter the 2 % band. A 22 pF feed-forward capacitor also let VOUT overshoot to 1.58 V when waking into 470 pF at no load at ff: the kick's park let go at 1.2 V while KS had sunk during the slow final ramp, and the kick fired into GATE. At 15 pF the same wake-up peaks at 1.43 V, and at 1.44 V with no feed-forward capacitor. These three figures come from copies of the loop bench's deck that also write VOUT, run by hand in a folder with signoff's `.spiceinit`.

We kept the 15 pF feed-forward capacitor. It adds 10 to 14 deg at no load, and with it the loop holds 45 deg at every corner and load up to 220 pF (48.8 deg at ff, `make capacitance JOBS=7` on the netlists of commit f76f5b9), which the datasheet gives as the allowed range. 470 pF stays short of 45 deg at ff (40.8 deg). The best figure for it, 49.9 deg, comes with attempt 2's wake-up of 5.77 us. Meeting both would take a faster wake-up, for example GATE precharged towards its working level for the first microsecond, so that C_G can grow.

## Loop bench read the wake-up instead of the loop
With 470 pF added on VOUT at no load and ff, the loop bench stopped with |T| of 0.90 at its first tone, where an .ac probe of the same circuit crossed over at 0.4 MHz. The bench waked the regulator and read its tones over the last 8 us of 14 us, and waking into 570 pF at no load overshot and took until about 8 us to settle, so the window held the end of the wake-up. The bench now runs 20 us, and the same case reads 41.7 deg (`signoff sim signoff/echora.toml loop --corner ff --at iload=0 --at cext=470e-12`, with the 22 pF capacitor of attempt 1 above).

## Bode flow found two loop runs at one load
`make bode` runs the loop bench at 1 and 10 mA, and the new row at 220 pF then ran there too, so `echora.bode` stopped with "two loop runs at 1 mA". The transient runs are now taken only where the deck copy's last `cext` is zero, since the .ac deck has nothing added on VOUT, and the tests in `tests/test_bode.py` cover it.

## Input ramp with EN low over the oxide limit
The datasheet gave the input as 1.70 to 1.98 V with nothing to sequence and no rise time, and no bench ramped VIN with EN low. With EN low, GATE reaches its hold of 2/17 of VIN through a switch and about 54 kOhm into C_G, so it lags a fast input and the pass device's drain sees nearly all of VIN. A rise from 0 V to 1.98 V in 10 us reads 1.840 V across the gate oxide at ss, and with EN tied to VIN a 1 us rise reads 1.959 V, against 1.8 V (runs M and L in the datasheet, on commit 5f0b832). The circuit was not changed. Our row `input_ramp_oxide_stress` ramps VIN in 50 us with EN low at tt, ss and ff (1.754 V at ss), and the datasheet names 50 us with EN low and 10 us with EN tied to VIN as the fastest rises. 20 us read 1.790 V at ss, which leaves only 10 mV, so it was not named.

## Wake-up figures silent on the clock
The datasheet let the clock run during power-down and said nothing needs to be sequenced, which reads as leave to start the clock with or after EN. The pump cannot lift VBOOST without its clock, so a clock that starts after EN delays the wake-up by as much. No bench was run for this. The datasheet now says that the wake-up figures count from EN with the clock already running.

## Limit threshold read on a fast ramp and called slow
The limit threshold bench adds 90 mA of conductance over 6 us, about 15 mA per microsecond, and its title, its row's description and the datasheet called that a slow ramp. The load runs past the limit before VOUT has fallen 2 %, so the figures (38.0 / 34.7 / 45.4 mA, run I) are higher than the static threshold. The bench is unchanged. Its title, both rows' descriptions, the datasheet and the crossings record now name the ramp and say that the static threshold is lower. No slower ramp was run here, so the static threshold has no figure of ours.

Design review findings
======================

We keep one row for each finding of the plan's design review (1 to 9), for each case of the second review (10 to 12), and for each finding of the review of the first cut that the second stage answers (13 to 17 and 19 to 22). Findings 18 and 23 are answered by the third stage, and the last table gives every finding's figure after it. In the first table the first-cut figures are from the schematic netlists at commit 7752609, each from ``signoff sim signoff/echora.toml BENCH --corner CORNER``, and none is from an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - First cut
   * - 1
     - Rejection at 1 MHz, 10 mA, 1.70 V falls below 26 dB because the drain path and the gate path add in phase.
     - high
     - 36 uA tail for a larger gm, a 40 pF gate capacitor, and VBP bypassed to VBOOST so that the PMOS sources do not pass the boosted rail's ripple into GATE. The gate kick adds a fast local loop from VOUT to GATE.
     - rejection row, every corner (``rejection`` bench)
     - 27.9 dB at tt, 29.5 dB at ss, 26.3 dB at ff. Met, with 0.3 dB of margin at ff. Without the VBP bypass the bench read 24.5 dB at tt.
   * - 2
     - Wake-up at ss and -40 C is slew-limited, because a folded cascode sources only what its branches carry.
     - high
     - The output mirror sources up to 1.5 times the 36 uA tail when slewing. The kick is rectified so that a rising VOUT costs the slewing source at most the kick's small mirrored rest.
     - wakeup row, every corner (``wakeup`` bench)
     - 4.85 us at ss, 3.40 us at tt, 2.48 us at ff. Met. Before the kick was rectified, ss read 5.4 us.
   * - 3
     - Undershoot at ff and 100 C for 1 to 10 mA in 10 ns. The gate is dragged down with VOUT by Cgs, and a kick biased near off passes too little current within the edge.
     - high
     - A common-gate kick stage from VOUT through 4 pF, mirrored ten times into GATE. Its rest current is cancelled by a ten-unit sink. The load-step bench was run at ff first.
     - undershoot row, every corner, on the extracted core since the second stage (``load_step`` bench)
     - 141.9 mV at ff, 123.8 mV at tt, 105.2 mV at ss, on the schematic. The gate holds its level at the edge (within 0.3 mV at ff) rather than rising by 70 mV as the plan asked, so the drop is about the pass device's own ΔVgs from 1 to 10 mA.
   * - 4
     - Current into GATE at rest unbalances the amplifier by I/gm, which costs accuracy at ff and 100 C.
     - high
     - The kick's rest is cancelled by a sink of the same bias units, and the gm is raised by fix 1. The regulation bench printed the current into GATE at rest. Since the second stage the kick's mirror rests off (finding 14), and the bench prints the clamp's share alone.
     - accuracy row with mismatch (``regulation`` bench, ten samples), and the error budget's amplifier line, gate current included
     - Nominal current into GATE at rest of -0.37 uA at tt and -0.14 uA at ff, with 0.13 uA of it clamp leakage at ff. With mismatch it ranges from about -3 to +3 uA, which is the largest term of the accuracy spread (worst 1.60 % at ff).
   * - 5
     - Gate clamp at ss and -40 C with VOUT held low by an overload.
     - medium
     - Two p+/n-well diodes of 50 by 50 um, and a 5 Ohm overload from 14 to 15 us in the function bench. The output stage sources up to about 54 uA during the overload, more than the plan's 25 uA cap, and the clamp still holds.
     - gate_clamp row, every corner (``function`` bench)
     - 1.29 V at tt, 1.28 V at ss, 1.12 V at ff. Met.
   * - 6
     - In power-down at 1.98 V, thin oxide on VIN and the pass device's gate-drain oxide see more than 1.8 V.
     - high
     - Every enable device is g5v0d10v5, and GATE is held at VIN/9 in power-down. The function and powerdown benches print the largest thin-oxide voltage.
     - oxide_stress row at 1.98 V (``function`` bench), the powerdown row, and the stress printed by the ``powerdown`` bench
     - 1.74 V at tt and ss, 1.73 V at ff, all at 1.98 V. Met. Power-down current 29.3 uA at ff.
   * - 7
     - An ideal load sink left on in power-down drives VOUT below ground.
     - medium
     - Static loads are resistors, and the step sinks are on only while EN is high. The function bench prints the lowest VOUT.
     - every bench's sources, and ``vout_min_v`` of the ``function`` bench
     - Lowest VOUT of -0.05 mV at ss, 1.1 mV at tt, 23 mV at ff.
   * - 8
     - Stability at no load, where only the divider current flows.
     - medium
     - The divider draws 40 uA through 17.5 kOhm arms.
     - phase_margin_no_load, the project's own row at 45 degrees (``loop`` bench)
     - 83.5 deg at tt, 84.8 deg at ss, 81.7 deg at ff. Met.
   * - 9
     - An .ac loop gain with the pump held in one phase starves the amplifier.
     - high
     - Tian's two injections in a transient with the pump running, read by lock-in at seven tones from 0.125 to 4 MHz. The tones were first set from 0.5 MHz, and the measurement then failed, because the crossover lies near 0.4 MHz.
     - phase_margin row, every corner (``loop`` bench)
     - 92.3 deg at tt, 86.6 deg at ss, 91.9 deg at ff, the worst of 1 and 10 mA. Met.
   * - 10
     - Nothing reads the pass device's gate-drain oxide in power-down at 1.98 V, and the plan allowed the hold to be dropped.
     - high
     - The hold is kept at every corner. The project's own row oxide_stress takes the largest voltage across the thin oxide through power-down entry, power-down and wake-up at 1.98 V at every corner, and fails above 1.8 V. A wake-up fault that pulled GATE to 0.04 V was found by it and fixed.
     - oxide_stress row (``function`` bench at 1.98 V, every corner)
     - 1.74 V at worst (ss). Met.
   * - 11
     - Accuracy can pass with a bench reference that is exact and the worst of ten samples, while the untrimmed budget with three sigma and the reference allowance exceeds 3 %.
     - high
     - An error-budget script that takes mean and sigma of the accuracy runs at each corner, adds three sigma and the 1.0 % reference allowance, and fails above 3 % or on a missing corner.
     - ``make budget`` in CI, built in the second stage (finding 13)
     - Not built. The accuracy spread of the first cut (up to 1.60 % at ff from ten samples) suggests the budget would exceed 3 % today, mostly from the kick's mismatch.
   * - 12
     - A kick that couples VOUT to the gate of the slewing source turns that source off during wake-up.
     - high
     - The kick has a source of its own beside the slewing source, whose gate is not coupled. The kick's mirror passes only its stage's current above three quarters of rest, and the mirrored quarter is cancelled by a sink.
     - wakeup row (``wakeup`` bench)
     - 4.85 us at ss. Met.

Review of the first cut
-----------------------

Figures after the second stage come from the extracted core (Magic, capacitance only) with the other blocks from their schematic netlists, unless a cell says schematic. The sign-off run is ``signoff run signoff/echora.toml -j 6 --out build/lead/full`` on the files of commit 3297d54 (SIGNOFF OPEN, with only the model's row open), and the core's is ``signoff run signoff/core.toml -j 6`` on commit 38beaf6 (SIGNOFF PASS). The error budget is ``python3 -m echora.budget`` on that sign-off run's ``spec/values.csv``, which is what ``make budget`` runs after CI's sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - After the second stage
   * - 13
     - The untrimmed error budget gives 3.0 to 3.6 % against 3 %, while the accuracy row (worst of ten samples) passes.
     - high
     - The kick's mirror rests off behind a tracked subtraction, so neither rest current nor its spread enters GATE, and the sink is gone. An error-budget script sums the reference allowance, the systematic error and three sigma at each corner.
     - ``make budget`` in CI, the accuracy row, and the signed output and input error rows of our configuration
     - Budget 1.61 % at tt, 1.63 % at ss, 1.69 % at ff (worst), within the goal of 2.7 %. Output sigma 0.19 to 0.21 % from ten samples, against 0.57 to 0.69 % in the first cut. Accuracy row 0.46 % (ss, 1.98 V, sample 8).
   * - 14
     - The kick's rest is cancelled by a sink from other bias units, so the balance moves with process skew (-1.8 uA at sf and -40 C, output -0.66 %).
     - medium
     - The subtracting source is a copy of the common-gate stage's rest on the same bias line, turned by a 20-unit diode and fed back 1.05 times, so it tracks the stage by construction, and the mirror carries nothing at rest.
     - regulation bench at the eight crossings, recorded in the crossings record
     - Input error with no mismatch between -0.31 and -0.007 mV at every crossing; output error at most 0.234 % (fs, 1.98 V, 100 C), mostly load regulation at 100 C; five samples give at most 0.461 %.
   * - 15
     - Margins under 0.3 dB, 0.15 us and 8 mV on rejection, wake-up and undershoot, which extraction threatens.
     - high
     - Follower widened from 2000 to 3000 um with C_G from 40 to 60 pF, and the kick's delay cut (see finding 20).
     - rejection, wakeup and undershoot rows on the extracted core, every corner
     - Rejection 28.71 dB at ff (schematic 28.7), wake-up 3.38 us at ss (schematic 3.36), undershoot 144.7 mV at ff (schematic 138.5). The schematic met the aims of 27 dB, 4.6 us and 140 mV; extraction took 6.2 mV of undershoot, so 144.7 mV misses the 140 mV aim while meeting the 150 mV limit. Mismatch spreads below.
   * - 16
     - Every resistor is res_high_po of W = 1 um, which the kit's generator cannot draw, so LVS of the drawn core would fail.
     - high
     - Every resistor of the core, divider and enable block is the kit's 1.41 um cell, sky130_fd_pr__res_high_po_1p41, resized for the same value.
     - ``signoff run signoff/core.toml`` (lvs, drc) and its layout fault
     - LVS: 73 devices and 10 ports match. DRC: no violation in either deck. The layout fault (one flying capacitor's top plate on the wrong pump node) is caught by lvs.
   * - 17
     - After the 5 Ohm overload is released, VOUT reached 1.97 V at ss and 1.98 V for about 0.5 us.
     - low
     - Reported as a datasheet figure beside the load step's release overshoot.
     - ``vout_max_after_overload_v`` of the function bench, ``release_overshoot_mv`` of the load-step bench
     - Highest VOUT after the overload 1.80 V at tt, 1.70 V at ss, 1.53 V at ff. Release overshoot of the 10 to 1 mA step 124.8 mV at tt, 108.3 mV at ss, 143.2 mV at ff.
   * - 19
     - The budget's sigma rests on ten samples, which bound it only loosely.
     - high
     - The budget checks the ten-sample output sigma against the chi-square interval and the root-sum-square of the amplifier's and divider's sampled sigma; ``make mismatch`` runs 100 samples at the worst corner.
     - ``make budget``, ``make mismatch``
     - At ff and 1.70 V: ten samples 0.194 %, 100 samples 0.263 % (95 % interval 0.231 to 0.305 %), inside the ten-sample interval of 0.133 to 0.354 %. The budget at ff with the 100-sample mean and sigma would be 1.0 + 0.080 + 3 x 0.263 = 1.87 %. The input error's sigma is 0.129 % from ten samples and 0.195 % from 100. The divider's and amplifier's sampled sigma (0.256 %) lie inside the ten-sample interval at every corner. The budget takes its sigma lines from sampled runs only; no line is computed from the kit's mismatch coefficients.
   * - 20
     - Shrinking the kick's rest delays it, and growing its devices slows its mirror.
     - high
     - The common-gate stage's rest is subtracted at the mirror input by the tracked 1.05 source, so the fast mirror carries nothing at rest. The load step at ff was run with every kick change.
     - undershoot row at ff, with every kick change
     - On the schematic at ff: 145.1 mV with the first cut's rest, 159.5 mV with the mirror off at rest, then 154.3, 149.1, 147.3 and 145.4 mV as the mirror was shortened, the threshold set to 1.05, the common-gate device made smaller and the stage's rest set to 7.5 uA, and 138.5 mV with the wider follower. 144.7 mV on the extracted core.
   * - 21
     - A wider follower raises Cgd, which costs rejection, and restoring it with C_G costs wake-up.
     - medium
     - Width and C_G were changed together (3000 um with 60 pF) and the three rows run together. No slew boost was built, since wake-up at ss kept 1.6 us of margin.
     - undershoot, rejection and wakeup rows at every corner
     - On the schematic after the change: undershoot 138.5 mV at ff, rejection 28.7 dB at ff, wake-up 3.36 us at ss. Extracted: 144.7 mV, 28.71 dB, 3.38 us.
   * - 22
     - The quiescent aim of 250 uA leaves nothing for extraction, since each pF switched at 10 MHz costs 18 uA.
     - medium
     - Aim at 240 uA on the schematic; flying capacitors' metal3 bottom plates on the driven side over field with no shield.
     - quiescent row, extracted
     - 235.8 uA at tt on the schematic, 249.4 uA extracted: met with 0.6 uA to spare. In the extracted netlist the pump's bottom plates carry 97 and 107 fF to ground and each top plate about 45 fF to ground and VBOOST, while 458 and 461 fF lie between each top and bottom plate, in parallel with the flying capacitor; the rest of the 13.6 uA rise has not been traced to a node. Not mended: a smaller pump would lower VBOOST, which the crossings already put under the core's own bound.

Mismatch spreads, extracted core
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Five samples at each row's worst corner, on commit 3297d54:

- ``signoff sim signoff/echora.toml rejection --corner ff --samples 5 --at vdd=1.70``: nominal 28.71 dB, samples 28.56 to 28.90 dB (sigma 0.15 dB); at 5 MHz nominal 26.31 dB, samples 26.25 to 26.41 dB (sigma 0.07 dB). An earlier run without ``--at vdd=1.70`` sampled at ff's own 1.98 V and read 32.5 to 32.8 dB; those figures are not the row's.
- ``signoff sim signoff/echora.toml wakeup --corner ss --samples 5``: nominal 3.384 us, samples 3.345 to 3.404 us (sigma 0.022 us).
- ``signoff sim signoff/echora.toml load_step --corner ff --samples 5``: nominal 144.74 mV, samples 144.07 to 145.23 mV (sigma 0.54 mV); release overshoot 143.07 to 143.31 mV.
- ``make mismatch JOBS=6`` (100 samples of the regulation bench at ff and 1.70 V): output error sigma 0.263 % at 1 and 10 mA, means +0.013 % and -0.080 %; worst sample 0.752 % (sample 71).

Third stage
-----------

The third stage drew the leaf schematics, built the averaged pump model, and resized the pump and the kick's replica branches so that VBOOST holds the core's own bound at every crossing. Figures come from run D, ``signoff run signoff/echora.toml -j 6`` on commit 0a6ca3e (SIGNOFF PASS, the model bench included), and run C, ``signoff run signoff/core.toml -j 2`` on the same commit (SIGNOFF PASS), both on the extracted core with the other blocks from their schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 25 16 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - After the third stage
   * - 18
     - The leaf schematics were typed out as a grid of devices joined by labels, which no designer can read as a circuit.
     - medium
     - The pump, bias, amplifier, enable block and core are drawn in xschem with signal flow left to right, supplies at the top, local nets as wires and the reason for each size beside its device, and the drawings are their source. The pass device, divider and output capacitor stay typed out by the short generator.
     - ``make compare-netlists`` inside ``make check-netlists`` in CI, against the netlists typed out before the drawing (the reference carries the later resizing), and lvs of the core
     - Both netlists match their references, comments, line breaks and instance order aside. LVS matches 73 devices and 10 ports (run C). A broken copy (VCN and VCP swapped at the amplifier) fails the comparison.
   * - 23
     - A rail of 2·VIN less I·R_out has a flat response to VIN, while the transistor pump passes VIN through the connected flying capacitor, so the model's VBOOST ripple read 1.4 to 2.6 dB high at 1 MHz and 9 to 11 dB high at 5 MHz.
     - medium
     - The model has R_out into a node capacitance, a fitted part of which sits across VIN. The model bench fits it from 0.5 and 2 MHz VIN tones on the pump alone at each corner, prints the 1 MHz rejection error and VBOOST's ripple error on the whole regulator beside the undershoot error, and the sweep labels its points above 5 MHz as outside the model.
     - model_undershoot row at every corner, the model bench's printed errors, ``make sweep``
     - Fitted feedthrough 0.14 at tt, 0 at ss (its lower bound) and 0.18 at ff, below the plan's 0.34, with a tone fit residual of 0.02 to 0.06. VBOOST's ripple on the whole regulator, model less transistors, is -0.06, -0.30 and +0.08 dB at 1 MHz and +0.15, +0.80 and +0.57 dB at 5 MHz at tt, ss and ff. The undershoot error is 0.07, 0.02 and 0.15 % against 20 %, and the 1 MHz rejection error of VOUT at most 0.001 dB. The sweep (``make sweep JOBS=2`` on commit 0a6ca3e) labels its three points above 5 MHz as outside the model, and agrees with the transistors within 0.01 dB at 1 and 5 MHz.

Every finding after the third stage:

.. list-table::
   :header-rows: 1
   :widths: 4 60 12

   * - #
     - Figure after the third stage
     - Run
   * - 1
     - Rejection at 1 MHz and 1.70 V: 29.46 dB at tt, 30.19 dB at ss, 28.76 dB at ff.
     - D
   * - 2
     - Wake-up 1.84 us at tt, 2.66 us at ss, 1.34 us at ff.
     - D
   * - 3
     - Undershoot 127.0 mV at tt, 111.3 mV at ss, 144.1 mV at ff; GATE falls 11.5 to 12.8 mV at the edge.
     - D
   * - 4
     - Accuracy 0.73 % (ff, 1.70 V, sample 9); input error, mean and three sigma, within -0.96 and +0.94 %.
     - D
   * - 5
     - Gate clamp 1.23 V at tt, 1.19 V at ss, 1.01 V at ff, with the overload case.
     - D
   * - 6
     - Thin-oxide stress at 1.98 V 1.74 V at worst (ss); power-down current 35.8 uA at ff.
     - D
   * - 7
     - Lowest VOUT in the function bench 1.7 mV at tt, -0.06 mV at ss, 29.8 mV at ff.
     - D
   * - 8
     - Phase margin at no load 62.4 deg at tt, 67.5 deg at ss, 58.5 deg at ff.
     - D
   * - 9
     - Phase margin by the transient Tian injections 83.9 deg at worst (ff, 1 mA). The .ac Tian run on the averaged pump with its clock held (``make bode JOBS=2`` on commit 0a6ca3e) gives 84.1 deg at 1 mA and 85.6 deg at 10 mA at ff, against 83.9 and 85.5 deg from the transient tones.
     - D, bode
   * - 10
     - The oxide_stress row reads 1.74 V at worst (ss, 1.98 V).
     - D
   * - 11
     - Error budget 2.03 % at worst (ff) against 3 %.
     - D
   * - 12
     - Wake-up 2.66 us at ss.
     - D
   * - 13
     - Error budget 1.94 % at tt, 1.96 % at ss, 2.03 % at ff, within the goal of 2.7 %. The ten-sample output sigma rose from 0.19 to 0.31 % with the resizing, since the flat extracted netlist's devices draw their mismatch in a new order once the device count changes.
     - D
   * - 14
     - At the eight crossings (``make crossings JOBS=6`` on commit 0a6ca3e) the input error with no mismatch lies between -0.30 and -0.001 mV, and the nominal output error is at most 0.231 % (fs_hot_high), mostly load regulation at 100 C.
     - crossings
   * - 15
     - Rejection 28.76 dB, wake-up 2.66 us, undershoot 144.1 mV, each at its worst corner.
     - D
   * - 16
     - DRC clean in both decks, LVS 73 devices and 10 ports; both core faults caught.
     - C
   * - 17
     - Highest VOUT after the overload 1.80 V at tt, 1.70 V at ss, 1.56 V at ff; release overshoot 124.8, 108.3 and 143.2 mV.
     - D
   * - 18
     - Netlists of the drawn blocks equal their references; LVS matches.
     - C, CI
   * - 19
     - Ten-sample output sigma at ff and 1.70 V 0.30 %, inside its interval (0.21 to 0.55 %). The 100-sample run (0.263 %, commit 3297d54) was made before the resizing and not repeated.
     - D
   * - 20
     - Undershoot at ff 144.1 mV.
     - D
   * - 21
     - Undershoot 144.1 mV, rejection 28.76 dB and wake-up 2.66 us together, after the pump and kick resizing too.
     - D
   * - 22
     - Quiescent current 245.0 uA at tt against 250 uA (229.0 uA on the schematic).
     - D
   * - 23
     - VBOOST's ripple on the whole regulator within 0.3 dB of the transistors at 1 MHz and 0.8 dB at 5 MHz; undershoot error at most 0.15 %.
     - D, sweep

Fourth stage
------------

The fourth stage opened margin on the schematic before the rest of the regulator is drawn, and added a current limit (findings 24 to 28 of the review of the second and third stages). The core stays drawn and extracted, and the other blocks, the new limit among them, are schematics with their wire loads. Figures at tt, ss and ff come from run E, the sign-off inside CI (``bash .ci/run`` on a clean clone of commit 99c5c2a, which runs ``signoff run signoff/echora.toml`` and ``signoff run signoff/core.toml``), and figures at the crossings from run X (``make crossings JOBS=4`` on the same commit, ``doc/crossings.md``).

Where the current goes
^^^^^^^^^^^^^^^^^^^^^^

``make breakdown`` runs ``benches/breakdown.sp`` at tt and ff (``signoff sim benches/breakdown.toml breakdown --corner tt`` and ``--corner ff``). The deck splits the regulator at its blocks' supply pins with an ammeter each, and splits the core into pump, bias and amplifier, which only the core's schematic netlist has. Its figures are therefore on the core's schematic, which reads 16 uA under the extracted core at tt. The pump's switching loss is its input current less twice what it delivers on VBOOST. Awake at no load, as the quiescent bench, in uA:

.. list-table::
   :header-rows: 1

   * - Block
     - tt, commit e8dc189
     - tt, commit 99c5c2a
     - ff, commit e8dc189
     - ff, commit 99c5c2a
   * - whole regulator (schematic core)
     - 229.0
     - 204.4
     - 305.8
     - 273.8
   * - pump input
     - 189.0
     - 172.1
     - 261.1
     - 237.4
   * - of which delivered on VBOOST, twice
     - 2 x 87.0
     - 2 x 78.3
     - 2 x 121.3
     - 2 x 109.0
   * - of which switching loss
     - 14.9
     - 15.6
     - 18.5
     - 19.5
   * - amplifier, on VBOOST
     - 80.0
     - 70.9
     - 111.7
     - 99.1
   * - bias, on VBOOST
     - 7.0
     - 7.0
     - 9.6
     - 9.6
   * - enable level shift, on VBOOST
     - 0.0
     - 0.2
     - 0.0
     - 0.1
   * - enable block, on VIN (the limit's bias hangs from ON)
     - 0.0
     - 0.7
     - 0.0
     - 1.0
   * - pass device, on VIN (the divider's current)
     - 40.0
     - 30.5
     - 44.7
     - 34.1
   * - current limit, on VIN and on VBOOST
     - none
     - 1.1 and 0.05
     - none
     - 1.3 and 0.16

At e8dc189 the amplifier's 80.0 uA at tt split into the tail (32.9 uA), the two output branches (14.4 uA each) and the kick (8.7 uA in the common-gate stage and its source, 4.4 uA in the source's copy, 1.3 uA in the common gate's bias), from device currents read with ``@m...[id]`` in a copy of the same deck. The quiescent row itself, on the extracted core, went from 245.0 to 220.9 uA at tt: 9.5 uA came from the divider's 40 to 30 uA, about 17 uA from the tail's 28 to 24 units (the output branches follow the tail), and the limit took about 2 uA back.

In power-down, with the bench's 1.4 kOhm still on VOUT, in uA:

.. list-table::
   :header-rows: 1

   * - Block
     - tt, commit e8dc189
     - tt, commit 99c5c2a
     - ff, commit e8dc189
     - ff, commit 99c5c2a
   * - whole regulator
     - 7.61
     - 1.86
     - 35.83
     - 21.64
   * - pass device, three devices
     - 1.61 (3 x 0.54)
     - 1.25 (3 x 0.42)
     - 28.46 (3 x 9.47)
     - 20.89 (3 x 6.95)
   * - hold ladder (enable block on VIN)
     - 6.00
     - 0.60
     - 7.35
     - 0.72
   * - pump
     - 0.004
     - 0.004
     - 0.012
     - 0.012
   * - current limit
     - none
     - 0.003
     - none
     - 0.017
   * - GATE, V
     - 0.223
     - 0.214
     - 0.247
     - 0.231
   * - VOUT, mV
     - 1.7
     - 1.7
     - 29.9
     - 27.5

Margin against the fourth stage's aims
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every row of the specification and every row of our own stays met in run E and run X. The aims are ours, so a miss is written down here and in ``doc/failures.md``, not listed as pending.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 26 22 12

   * - Figure
     - Aim
     - Before (run D)
     - tt / ss / ff (run E)
     - Worst crossing (run X)
     - Verdict
   * - undershoot, 1 to 10 mA in 10 ns
     - at most 130 mV
     - 144.1 mV (ff)
     - 127.3 / 111.6 / 144.6 mV
     - 147.1 mV (sf_hot_high), 145.9 mV (ss_hot_high)
     - missed
   * - quiescent at tt
     - at most 225 uA
     - 245.0 uA
     - 220.9 uA at tt
     - printed only (256.4 uA at sf_hot_high)
     - met
   * - power-down at ff, 100 C
     - at most 25 uA
     - 35.8 uA
     - 21.6 uA at ff
     - 23.2 uA (sf_hot_high)
     - met
   * - rejection at 1 MHz, 10 mA, 1.70 V
     - at least 28 dB
     - 28.8 dB (ff)
     - 29.2 / 30.0 / 28.4 dB
     - 29.9 dB (sf_cold_low and fs_cold_low, the crossings at 1.70 V)
     - met
   * - wake-up at 5 mA
     - at most 4 us
     - 2.66 us (ss)
     - 1.88 / 2.71 / 1.35 us
     - 2.50 us (ss_passives_low)
     - met

The undershoot aim was met by a stronger kick (123.4 mV at ff and 128.4 mV at the worst hot crossing on the extracted core), which then drove GATE over the oxide limit in a short at ss and 1.98 V and let 79 mA into the short. Seven attempts are recorded in ``doc/failures.md`` ("Undershoot over the 130 mV aim, and the kick still late", "Output slow to come back after an overload, from the strong kick" and "Stronger kick drove GATE over the oxide limit in a short"). The kept circuit reads 144.6 mV at ff, which is its best figure with every row met.

The undershoot with and without the limit, on the files of commit 99c5c2a, with the limit's instance deleted from a copy of the top level for the second column (``signoff sim signoff/echora.toml load_step --corner CORNER``):

.. list-table::
   :header-rows: 1

   * - Corner
     - With the limit (run E)
     - Without the limit
     - Moved by
   * - tt
     - 127.30 mV
     - 127.34 mV
     - -0.04 mV
   * - ss
     - 111.55 mV
     - 111.60 mV
     - -0.04 mV
   * - ff
     - 144.55 mV
     - 144.58 mV
     - -0.03 mV

Findings of the review of the second and third stages
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Findings 29 to 32 concern the second output and the on-chip reference, which are not built yet, and are not answered here.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 16 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - After the fourth stage
   * - 24
     - A 5 Ohm load pulls about 260 mA through the follower, and nothing limits its current into a short.
     - high
     - ``echora_limit``: a 10 um replica finger of the follower on GATE and VOUT, fed from VIN through a 1 kOhm sense resistor and a thick cascode, whose drop is compared with a reference drop that folds back as VOUT falls. The excess pulls GATE down through a g5v0d10v5 NMOS.
     - short_current and limit_threshold rows, every corner (``limit_short`` and ``limit_threshold`` benches), the limit's planted fault, run X
     - Short current 21.0 / 14.7 / 28.9 mA at tt / ss / ff against 50 mA, and at most 23.9 mA at the crossings. Threshold 38.0 / 33.8 / 45.6 mA against 15 mA, and 19.4 mA at ss_hot_high. The fault (replica 1 um wide) is caught by short_current in run E. Met.
   * - 25
     - After the 5 Ohm overload is released at 1.98 V, VOUT reaches 1.971 V because GATE has wound up.
     - medium
     - The limit holds GATE where the replica sets it, so nothing winds up.
     - release_overshoot and release_settle rows at each corner's supply and at 1.98 V (``limit_release`` bench), and ``vout_max_after_overload_v`` of the function bench
     - Highest VOUT after the release 1.400 V at every corner and supply, back within 2 % in at most 2.20 us (ss, 1.98 V). The function bench reads 1.400 V at tt, ss and ff at both supplies. Met.
   * - 26
     - Undershoot at 100 C is 144 to 147 mV against 150 mV, and drawing the pass device and output wiring will add capacitance on GATE and VOUT.
     - high
     - Aim at 130 mV on the schematic. A stronger kick met it and was withdrawn because of the short (above); the kept kick is the third stage's.
     - undershoot row at every corner, run X
     - 127.3 / 111.6 / 144.6 mV at tt / ss / ff, 147.1 mV at sf_hot_high. Within 150 mV, aim missed.
   * - 27
     - Quiescent 245.0 uA leaves nothing for the reference or for extraction of the other blocks.
     - high
     - The breakdown above, then the divider at 30 uA and the amplifier tail at 24 units. The limit takes about 2 uA.
     - quiescent row at tt, ``make breakdown``
     - 220.9 uA at tt. Met. The quiescent row with the reference is not built yet.
   * - 28
     - Power-down 35.8 uA at ff, 28.4 uA of it the pass device's subthreshold current at the VIN/9 hold and 7.4 uA the ladder.
     - high
     - One hold ladder of seventeen 175 kOhm units tapped at 2/17 of VIN, a fast hold for a few microseconds after EN falls, and a 50 kOhm discharge. The pass device now leaks 20.9 uA with GATE at 0.231 V and VOUT at 27.5 mV.
     - powerdown row at ff, ``make breakdown``, run X
     - 21.6 uA at ff, 23.2 uA at sf_hot_high. Thin oxide at 1.98 V 1.750 V at worst in run E (our own row). Met. The row with both channels is not built yet.

Clamp and kick
--------------

The review of the fourth stage (findings 33 to 42) found that the two p+/n-well diodes of the gate clamp let GATE rise 1.780 V over VOUT in the limit's own short and 1.882 V in a 0.1 Ohm short with 1 ns edges, and that the stronger kick, which the undershoot aim needs, made that worse. The clamp is now a thick-oxide NMOS diode, and the kick is bounded and parked in a short. Figures at tt, ss and ff come from run G (``signoff run signoff/echora.toml -j 5`` on commit d6941d7, SIGNOFF PASS, outside CI), which the CI run H repeats on the same netlists and benches, figures at the crossings from run Y (``make crossings JOBS=3`` on the same commit, ``doc/crossings.md``), and the rejection at 1.70 V at the four crossings at 1.98 V from run Z (``signoff sim benches/crossings.toml rejection --corner CROSSING --at vdd=1.70`` on the same commit). The core's own figures are from run H's ``signoff run signoff/core.toml``. Findings 43 and 44 concern capacitance added on VOUT and belong to the next stage.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 16 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - After this stage
   * - 33
     - The limit's short bench (0.5 Ohm, 10 ns edge) at ss and 1.98 V reads 1.780 V from GATE to VOUT, and the locked gate_clamp row reads only the function bench.
     - high
     - The clamp is one diode-connected nfet_g5v0d10v5, 2 mm at L = 0.6 um, gate and drain on GATE, source on VOUT, body on VSS. The short bench prints GATE over VOUT and VBOOST's lowest point.
     - short_gate_clamp and short_gate_clamp_198 rows at every corner, run Y at the crossings
     - 1.182 / 1.259 / 1.103 V at tt / ss / ff, 1.276 V at ss and 1.98 V, 1.286 V at the worst crossing (fs_cold_low). Met.
   * - 34
     - A 0.1 Ohm short with 1 ns edges after waking at 10 mA reads 1.882 V from GATE to VOUT at ss, 1.98 V and -40 C, over the follower's 1.8 V.
     - high
     - The same clamp, sized for a 1 ns short's charge at ss and -40 C. A new bench ``short_hard`` applies the short for 2 us and removes it.
     - hard_short_gate_clamp, hard_short_oxide_stress, hard_short_current and hard_short_recover rows at every corner's supply and at 1.98 V, run Y, and the clamp's planted fault
     - GATE over VOUT 1.483 / 1.542 / 1.425 V, oxide at most 1.542 V, settled current at most 18.4 mA, back within 2 % in at most 2.75 us (ss). At the crossings GATE over VOUT reads at most 1.545 V (fs_cold_low) and the settled current at most 20.2 mA (ff_cold_low). The fault (each half of the clamp 20 um in one finger) is caught by hard_short_gate_clamp in run G. Met.
   * - 35
     - Undershoot 144.6 mV at ff and 147.1 to 147.2 mV at the 1.98 V, 100 C crossings of sf and ss, before the pass device and the wiring are drawn.
     - high
     - The stronger kick is back (a sixty-fold mirror from a 1 um diode, KD held near threshold, a 20 pF coupling capacitor), bounded by a floor on KD and parked in a short.
     - undershoot row, run Y
     - 102.7 / 89.9 / 121.4 mV at tt / ss / ff, 126.8 mV at the worst crossing (ff_passives_high). Aim of 130 mV met.
   * - 36
     - ``signoff/pending`` listed only the reservoir miss, while the specification's later work is not built.
     - low
     - The trimmed reference and the second output, each with its planted fault, stand in ``signoff/pending`` under keys with no colon.
     - ``signoff/pending``, printed by CI
     - Four rows added.
   * - 37
     - ``.ci/run`` installs the Python packages into the first ``python3``, which stops where that interpreter is marked externally managed.
     - medium
     - ``make python-deps`` makes ``build/venv`` with ``python3 -m venv`` and installs into it. Every Python step of the Makefile runs from it, and its ``bin/`` leads PATH in the Makefile and in CI, so the benches' ``python3`` post steps use it too.
     - ``.ci/run``
     - ``make python-deps`` with the system Python 3.13 first on PATH made the environment and installed the four packages. CI run H made and used it.
   * - 38
     - Returning C_G to VOUT raises the undershoot, about 160 mV with a tenth of it moved.
     - high
     - Not taken. C_G stays on VSS, and the clamp carries its charge.
     - undershoot row, run Y
     - C_G is on VSS. The clamp alone, before the kick changed, moved the undershoot at ff from 144.6 to 143.8 mV (``signoff sim signoff/echora.toml load_step --corner ff``).
   * - 39
     - The same move makes the part of C_G left on VSS the dominant pole and takes the no-load phase margin to 32 to 44 deg.
     - high
     - Not taken.
     - phase_margin and phase_margin_no_load rows, run Y
     - 84.3 deg at 1 and 10 mA and 56.1 deg at no load at worst (ff). At the crossings 84.7 and 56.4 deg. Met.
   * - 40
     - In a 0.5 Ohm short the kick's coupling capacitor drives KS below ground and XMK turns fully on, several mA into GATE, and VBOOST falls from 3.71 to 2.55 V at ss and 1.98 V.
     - medium
     - A floor on KD (MKF, from VBOOST with its gate on KT) caps the mirror at about twice a step's peak. A park, set while GATE stands a threshold over VOUT (MKW) or VOUT is under a two-diode reference (MKO), opens the common gate's drain through a switch behind an NMOS cascode.
     - short benches print VBOOST's lowest point; the channel-2 row comes with the second output
     - The kick's peak into GATE in the short at ss and 1.98 V is 2.6 mA and its charge in the first microsecond 5.6 pC, against 35 pC for the old kick (schematic core, a probe of the bench). VBOOST's lowest point in that short is 3.39 V (run G), and 2.77 to 3.01 V at the corners' own supply.
   * - 41
     - A stack of MOS diodes has no window across the corners.
     - medium
     - One thick-oxide NMOS, whose body effect sets the knee.
     - short rows, the clamp's current printed by the regulation and function benches, accuracy rows
     - At 10 mA the clamp takes 0.34 to 0.39 uA at ff over ten samples, 0.01 uA at tt. Accuracy 0.34 % at worst and the budget 1.63 % (ff). Met.
   * - 42
     - A smaller C_G alone buys at most 13 to 28 mV, and p+/n-well clamp diodes are the emitters of the kit's vertical PNP.
     - medium
     - The p+/n-well diodes are gone, so no substrate current is left to model.
     - short rows
     - No p+/n-well diode remains on GATE.

Margin against the aims of this stage
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every row of the specification and every row of our own is met in runs G, Y and Z. The aims are ours.

.. list-table::
   :header-rows: 1
   :widths: 30 55 10

   * - Aim
     - Result
     - Run
   * - GATE over VOUT, 0.5 Ohm short, every corner and crossing, at most 1.6 V
     - 1.182 / 1.259 / 1.103 V at tt / ss / ff, 1.276 V at ss and 1.98 V, 1.286 V at the worst crossing (fs_cold_low). Met
     - G, Y
   * - GATE over VOUT, 0.1 Ohm 1 ns short, every corner and crossing, at most 1.6 V
     - 1.483 / 1.542 / 1.425 V, 1.540 V at ss and 1.98 V, 1.545 V at the worst crossing (fs_cold_low). Met
     - G, Y
   * - undershoot, every corner and crossing, at most 130 mV
     - 102.7 / 89.9 / 121.4 mV, 126.8 mV at the worst crossing (ff_passives_high). Met
     - G, Y
   * - quiescent at tt, at most 225 uA
     - 224.4 uA. Met, with 0.6 uA to spare
     - G
   * - rejection at 1 MHz, 10 mA, 1.70 V, at least 28 dB
     - 29.1 / 29.9 / 28.3 dB, 28.10 dB at the worst crossing (ff_passives_high at 1.70 V). Met
     - G, Y, Z
   * - wake-up, at most 4 us
     - 1.88 / 2.70 / 1.39 us, 2.51 us at the worst crossing (ss_passives_low). Met
     - G, Y
   * - phase margin at 0, 1 and 10 mA, at least 50 deg
     - 85.2 / 86.1 / 84.3 deg at 1 and 10 mA and 59.9 / 64.3 / 56.1 deg at no load, 84.7 and 56.4 deg at the worst crossings (ss_passives_low at 1 mA, fs_hot_high at no load). Met
     - G, Y

Capacitance on VOUT
-------------------

Findings 43 and 44 came from loop runs with capacitance added on VOUT. The loop bench now takes that capacitance as its parameter ``cext``, runs 12 us before its 8 us window so that a wake-up into it has settled, and the measurement reads each tone's phase on its own branch. A 15 pF feed-forward capacitor across the divider's upper arm raises the margin at no load. Figures at tt, ss and ff come from run I (``signoff run signoff/echora.toml -j 7`` on commit f76f5b9, SIGNOFF PASS, 36 of 36 rows and 4 of 4 faults), figures at the crossings from run K (``signoff run benches/crossings.toml -j 4``, the command of ``make crossings``, on the same commit, ``doc/crossings.md``), the margin against capacitance from ``make capacitance JOBS=7`` on the same netlists, and the poles from ``make poles`` at ff, before the feed-forward capacitor on commit 426efe1 (``make poles JOBS=2``) and after it on commit f76f5b9 (its two steps run by hand).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 25 16 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - After this stage
   * - 43
     - With capacitance added on VOUT beside the block's 100 pF, the no-load margin at ff falls from 56.0 deg to 42.9, 34.4 and 28.7 deg with 100, 220 and 470 pF.
     - high
     - The follower's output pole at no load is 1.04 MHz with nothing added and 0.21 MHz with 470 pF, under the 0.36 MHz crossover (``make poles``, commit 426efe1). A 15 pF feed-forward capacitor from VOUT to FB puts a zero near 0.45 MHz. The datasheet allows 0 to 220 pF on VOUT.
     - phase_margin_cext row at no load with 220 pF at every corner and in run K, its planted fault (the feed-forward capacitor across the lower arm), ``make capacitance``
     - At 220 pF 53.5 / 58.9 / 48.8 deg at tt / ss / ff, 50.9 deg at the worst crossing (sf_hot_high), and at least 95.1 deg at 1 and 10 mA. The aim of 470 pF at 45 deg is not met: 45.3 / 50.5 / 40.8 deg at no load. Of three recorded attempts the best, 49.9 deg at ff, needs C_G of 103 pF and wakes in 5.77 us at ss (failure notes, "Margin lost to capacitance on VOUT at no load").
   * - 44
     - With 2.2 nF at no load and ss the loop bench printed 395.08 deg for a loop already past -180 deg where ``|T|`` was above 1.
     - high
     - Each tone's phase lies between -360 and 0 deg by itself. A tone past -180 deg with ``|T|`` above 1, or a margin under 0 deg, fails the measurement, and a rise of ``|T|`` above its first tone is noted.
     - ``tests/test_loop.py``: a first tone at -179.5 and at -180.5 deg, a margin of -5 deg, and the resonant loop of this finding, end to end through the post
     - The tests pass in ``make test``. On the 20 us bench the same case (no feed-forward capacitor, ss, 2.2 nF) now stops with ``|T|`` of 0.85 at the first tone, and with the feed-forward capacitor it reads 33.1 deg (``signoff sim signoff/echora.toml loop --corner ss --at iload=0 --at cext=2.2e-9``).

Margin against the aims, after the feed-forward capacitor
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every row of the specification and every row of our own is met in runs I and K. The aims are ours. The feed-forward capacitor's settling slowed the wake-up and the recovery after an overload or a short, and all of them stay within their limits.

.. list-table::
   :header-rows: 1
   :widths: 30 55 10

   * - Aim
     - Result
     - Run
   * - phase margin at least 45 deg at 0, 1 and 10 mA with up to 470 pF added on VOUT, every corner
     - 45.3 / 50.5 / 40.8 deg at no load with 470 pF, at least 90.0 deg at 1 and 10 mA. Not met at ff after three recorded attempts, the best 49.9 deg with a wake-up of 5.77 us. The datasheet allows 220 pF: 53.5 / 58.9 / 48.8 deg, 50.9 deg at the worst crossing
     - ``make capacitance``, I, K
   * - quiescent at tt, at most 225 uA
     - 224.4 uA. Met, with 0.6 uA to spare, since the feed-forward capacitor draws no current
     - I
   * - rejection at 1 MHz, 10 mA, 1.70 V, at least 28 dB
     - 31.6 / 32.2 / 30.9 dB, 30.19 dB at the worst crossing (ff_passives_high). Met, 2.1 to 2.6 dB higher than before the feed-forward capacitor
     - I, K
   * - undershoot, every corner and crossing, at most 130 mV
     - 102.5 / 89.4 / 121.0 mV, 126.5 mV at the worst crossing (ff_passives_high). Met
     - I, K
   * - wake-up, at most 4 us
     - 2.54 / 3.55 / 1.81 us, 3.03 us at the worst crossing (fs_cold_low). Met, against 2.70 us at ss before the feed-forward capacitor
     - I, K
   * - GATE over VOUT in both shorts, every corner and crossing, at most 1.6 V
     - 1.274 V in the 0.5 Ohm short and 1.535 V in the 0.1 Ohm short at worst (ss, 1.98 V), 1.282 and 1.538 V at the worst crossing (fs_cold_low). Met
     - I, K
   * - phase margin at 0, 1 and 10 mA, at least 50 deg
     - 100.0 deg at 1 and 10 mA and 68.6 deg at no load at worst (ff), 100.5 and 68.9 deg at the worst crossings (sf_hot_high). Met
     - I, K


Input rise
----------

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Finding
     - Fix
     - Run
   * - A fast input with EN low lifts the gate oxide over 1.8 V (1.840 V at ss in 10 us)
     - Our input_ramp_oxide_stress row at 50 us, 1.754 V; the datasheet names 50 us
     - datasheet runs L, M

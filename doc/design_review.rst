Design review findings
======================

We keep one row for each finding of the plan's design review (1 to 9) and for each case of the second review (10 to 12). The first-cut figures are from the schematic netlists at commit 7752609, each from ``signoff sim signoff/echora.toml BENCH --corner CORNER``. None is from an extracted layout yet.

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
     - undershoot row, every corner, extracted core still to come (``load_step`` bench)
     - 141.9 mV at ff, 123.8 mV at tt, 105.2 mV at ss, on the schematic. The gate holds its level at the edge (within 0.3 mV at ff) rather than rising by 70 mV as the plan asked, so the drop is about the pass device's own ΔVgs from 1 to 10 mA.
   * - 4
     - Current into GATE at rest unbalances the amplifier by I/gm, which costs accuracy at ff and 100 C.
     - high
     - The kick's rest is cancelled by a sink of the same bias units, and the gm is raised by fix 1. The regulation bench prints the current into GATE at rest.
     - accuracy row with mismatch (``regulation`` bench, ten samples), and the error budget's gate-current line once built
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
     - ``error-budget`` on the pending list, not built yet
     - Not built. The accuracy spread of the first cut (up to 1.60 % at ff from ten samples) suggests the budget would exceed 3 % today, mostly from the kick's mismatch.
   * - 12
     - A kick that couples VOUT to the gate of the slewing source turns that source off during wake-up.
     - high
     - The kick has a source of its own beside the slewing source, whose gate is not coupled. The kick's mirror passes only its stage's current above three quarters of rest, and the mirrored quarter is cancelled by a sink.
     - wakeup row (``wakeup`` bench)
     - 4.85 us at ss. Met.

Design review
=============

The plan of the stage was read in three review passes that had no part in
writing it, each looking for one kind of failure: ordinary operation, limits
and mode changes, and the budgets. Each finding below changed the plan, and none eased a limit. The last
column names the test or run that covers the finding, or says plainly that it
is not built yet. Rows that are not built yet also stand in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix in the plan
     - covering test or run
   * - R1
     - At ss 125 C the extracted wiring has typical sheet resistance and no
       temperature coefficient, so a path that prints 1.40 ohm is really 1.50
       to 1.54 ohm.
     - high
     - Switches sized for 1.05 ohm of devices; devices plus extracted wiring,
       each resistor scaled by its layer's factor k, held at 1.40 ohm; k kept
       per layer and per via; a 'tool:' row names the gap.
     - ``make wire-corner KIT=sky130`` in CI (the ron bench at ss_hot on the
       scaled extraction, 1.5 ohm); tests/test_wiring.py (k per layer against
       the kit's sheet values and coefficients).
   * - R2
     - Taper stage counts rounded per taper give N = 8 and N = 7 at
       Cin1 = 8 fF, which inverts one gate and turns both switches on.
     - high
     - One N of the parity the logic needs for both tapers, A recomputed.
     - tests/test_equations.py (Cin1 = 8 fF and 15 fF). The dead bench at
       every corner is not built yet.
   * - R3
     - Efficiency over three periods from the DC state counts the filter's
       stored energy and prints 102 to 107%.
     - high
     - Pic at the block's terminals over whole periods, from the computed
       periodic state, until the settling error is under 1%.
     - Not built yet (efficiency bench).
   * - R4
     - Jitter and duty timed during the filter's start-up move the edges by 1
       to 4 ns with no aggressor.
     - medium
     - Every transient bench starts from the periodic state; the quiet-jitter
       row holds the bench's control run.
     - Not built yet (jitter, duty and dead benches).
   * - R5
     - The logic rail lost while switching leaves the latches holding one leg
       high and 3.3 V across the earpiece.
     - high
     - A rail monitor forces both legs to idle while the logic rail is absent.
     - Not built yet (rail monitor, sequence bench).
   * - R6
     - The switch node swings a diode drop past the rails during the dead
       time, and the body diodes inject charge near the latch.
     - medium
     - Peak device voltages printed and held to the kit's ratings; collector
       ring around the nfet arrays; injection study.
     - Not built yet (device-voltage check, collector ring, injection study).
   * - R7
     - The delay-cell fault planted as a wire across the cell turns the chain
       into a keeper, so the run voids or the fault is missed.
     - medium
     - Each feedback input reads the delay cell's input net instead; the
       same care for the low-side fault, whose schematic and layout are
       rebuilt together.
     - The low_side_quarter [[fault]] (fails spec:path_resistance with LVS
       passing). The delay-cell fault is not built yet.
   * - R8
     - An impossible power (200 mW) is accepted and sized.
     - medium
     - Sizing refuses a power above the full-scale sine limit through the
       specification's 1.5 ohm.
     - tests/test_design.py (150 mW passes; 157 mW, a negative power and
       RL = 0 fail).
   * - R9
     - CI on two cores exceeds its budget several times over.
     - high
     - Budgets in core-minutes; the committed fit with one point per device
       re-simulated in CI; short benches from the periodic state.
     - The measured core-minutes of the sign-off run and the two-core CI run
       in the closing note of each kit's first issue.
   * - R10
     - The idle current counted only the high sides, while the last taper
       stages leak as much again.
     - low
     - Every device that holds a level is counted.
     - Not built yet (idle bench and its prediction).

Second review
-------------

These cases were found by reading the plan and the specification. Each holds
for the plan as it stood, and each concerns a block that is not built yet, so
the rule went into the block's description (see The output stage, Blocks not
built yet) and the case into the reason of the pending row that the block will
close.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix in the plan
     - covering test or run
   * - S1
     - With 4 ns symmetric delay cells, a 7 ns input pulse ends while the NOR's
       feedback still reports the high side off, so both gates move at 7 ns and
       the dead time is about 0 ns. Pulses this short occur near the peaks of a
       full-scale sine, which the power limit admits.
     - high
     - One-sided feedback delay: block at once, delay only the release.
     - Not built yet: a dead-time run sweeping the input pulse width from 0 to
       20 ns (pending row dead_time).
   * - S2
     - If the level shifter stops flipping at 0.9 V and the monitor trips at
       0.6 V, a slowly decaying logic rail leaves the latches holding one leg
       high, about 3.15 V across the load.
     - high
     - The trip point lies above the shifter's lowest working rail and below
       the lowest logic rail less its ripple, over corners and mismatch.
     - Not built yet: slow rail ramps up and down in the sequence bench
       (pending row logic_rail_absent).
   * - S3
     - The half-circuit load returned to ground makes the leg source current at
       every duty, so dead time shortens every pulse and the duty error reads
       11 ns where the bridge has 21 ns (0.53%, over the 0.5% limit).
     - medium
     - RH and CH return to an ideal PVDD/2 source, with the periodic state
       computed for that load, and one duty point checked against the bridge.
     - Not built yet: the duty bench (pending row duty_error).

Review of the new rules
-----------------------

A fresh review pass that saw only the specification, the plan and the rules
above worked each case with arithmetic and one ngspice run of a single
nfet_g5v0d10v5 (W = 10 um, L = 0.5 um, tt models, Vds = 3.3 V, Vgs
swept at -40, 27 and 125 C). Each finding changed the rules in The output stage,
Blocks not built yet. All of them concern blocks that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - V1
     - The usual one-sided form, the OR of a gate output and its own delayed
       copy, meets the first rule in words. With d = 4 ns and a 7 ns input
       pulse the high side is on for 3 ns, which never reaches the delayed copy
       (or is swallowed by a starved delay cell), so the NOR is released at once
       and the dead time is about 0.2 ns for every width from d to 2d.
     - high
     - Set and reset timing element in each feedback path: strong reset at
       turn-on, timed release from turn-off. The OR form is named as not
       acceptable.
     - Not built yet: the dead-bench pulse sweep must show at least 1 ns at
       d + 0.5 ns and 2d - 0.5 ns.
   * - V2
     - A sweep as separate runs, 21 widths by 2 polarities by 11 corner and
       mismatch runs, comes to 462 runs and far over the 40 core-minute budget.
       Widths under d never turn the incoming switch on, and the rule said
       nothing of what is printed then.
     - medium
     - One pulse train per run with both polarities, from the train's periodic
       state; a dead time is printed only where both gates cross.
     - Not built yet: the dead bench's run time recorded with its first run.
   * - V3
     - With an inverting timing element, the planted fault that reads the
       element's input net would invert the feedback, so the run may fail to
       converge instead of failing the dead-time row. Step 5 also left out the
       combining gate's delay.
     - low
     - The element is non-inverting from input to output, so the fault as the
       plan names it removes only the delay. The prediction includes the
       combining gate.
     - Not built yet: the delay_cell_bypassed [[fault]] must fail
       spec:dead_time with a figure under 1 ns.
   * - V4
     - The window can be empty. Sized only at 1.62 V, the shifter keeps 0.84 of
       its pull-down current at 1.52 V and -40 C, so with a 1.2x margin it stops
       flipping near the window's upper bound. The nfet threshold moves 0.26 V
       over temperature (0.786 V at -40 C, 0.528 V at 125 C, tt).
     - high
     - The shifter is sized to flip at the monitor's lowest trip point less
       100 mV, at ss and both temperature ends, including ss at -40 C.
     - Not built yet: a gate-drive ramp bench printing the shifter's last
       working rail and the trip rail per corner, temperature and sample.
   * - V5
     - The window's upper bound moved with an unbounded ripple (the ripple row
       has only a minimum), and it bounded the trip point but not the release.
     - medium
     - The bound uses the largest ripple that the jitter bench prints at
       ss_hot, and binds both trip and release.
     - Not built yet: a jitter run on the whole block at ss_hot showing no
       monitor trip.
   * - V6
     - At the 100 mW duty, normal switching already puts 1.79 V DC across the
       load, so a frozen latch can't be told from normal operation by the
       sequence bench's figure. Ramps slow enough to expose a window broken by
       50 mV cost about 81 core-minutes at three corners.
     - medium
     - The window is checked on the gate-drive cells alone. One whole-block
       ramp at 50% duty, where normal switching gives 0 V across the load, runs
       outside CI.
     - Not built yet: the gate-drive ramp bench; the 50% whole-block ramp at
       ss_hot, outside CI.
   * - V7
     - A monitor acting on the NAND and NOR directly while a high side is on
       moves both gates together, about 3 A of shoot-through, which the
       sequence bench's DC figure can't see.
     - low
     - The force enters ahead of the non-overlap generator, on the shifted
       input.
     - Not built yet: the sequence bench prints the trip edge's dead time and
       the peak PVDD current.
   * - V8
     - With the load returned to PVDD/2, the dead time adds in full to the
       duty error at 10% duty, and no step budgeted the drivers' rise and fall
       asymmetry against it.
     - medium
     - Step 6 holds asymmetry plus the largest predicted dead time under 8 ns
       (0.2% at 250 kHz) at every corner.
     - Not built yet: the duty bench at 10% and 90% at ss_hot, at the
       crossings and under mismatch.
   * - V9
     - The whole-bridge check had no duty point or tolerance. At 50% duty a
       wrong return differs by only d/T.
     - low
     - The check runs at 10% duty, within 0.05 percentage points.
     - Not built yet: one whole-block duty run at 10% at ss_hot.

The same pass found that each of the three cases of the second review
holds for the plan as it stood.

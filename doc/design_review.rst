Design review
=============

The plan of the stage was read by reviewers who had no part in it, each looking
for one kind of failure: ordinary operation, limits and mode changes, and the
budgets. Each finding below changed the plan, and none eased a limit. The last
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
